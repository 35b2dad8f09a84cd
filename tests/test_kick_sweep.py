import importlib.util
import json
import math
import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.waveform import MeasureError

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("kick_sweep", ROOT / "benches" / "kick_sweep.py")
kick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kick)

CARRIER = 3993.6e6
WOKEN = 20e-9


def wake_run(tail, tau_ns=2.0, step_mv=30.0, stop=100e-9, before=0.0):
    """A tone whose output is off until core_en and then 1 + tail e^(-t / tau) of its settled level.

    core_en rises through a 100 ps ramp at 20 ns, and g1 and vb step by step_mv and decay with tau.
    """
    step = 1 / CARRIER / 40
    time = np.arange(0, stop, step)
    after = time > WOKEN
    enable = np.clip((time - WOKEN + 50e-12) / 100e-12, 0, 1) * 1.2
    source = 0.01 * np.cos(2 * np.pi * CARRIER * time)
    decay = np.exp(-(time - WOKEN) / (tau_ns * 1e-9))
    gain = np.where(after, 1 + tail * decay, before)
    output = 2.5 * gain * source
    g1 = 0.6 + np.where(after, step_mv * 1e-3 * decay, 0.0)
    vb = 0.6 - np.where(after, 0.5 * step_mv * 1e-3 * decay, 0.0)
    return time, source, output, enable, g1, vb


def crossing_ns(tail, limit_db, tau_ns=2.0):
    """Time after core_en at which 1 + tail e^(-t / tau) comes within limit_db of 1."""
    bound = 10 ** (limit_db / 20) - 1 if tail > 0 else 1 - 10 ** (-limit_db / 20)
    return tau_ns * math.log(abs(tail) / bound)


# KNOWN ANSWERS

@pytest.mark.parametrize("tail", [0.5, -0.4])
def test_settling_times_above_and_below_the_settled_gain(tail):
    figures = kick.wake_figures(*wake_run(tail), CARRIER)
    assert figures["settled_gain_ns"] == pytest.approx(crossing_ns(tail, 0.5), abs=0.15)
    assert figures["wake_ns"] == pytest.approx(crossing_ns(tail, 1.0), abs=0.15)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 2.5), abs=0.01)
    assert figures["error_after_3ns_db"] == pytest.approx(20 * math.log10(1 + tail * math.exp(-1.5)), abs=0.05)


def test_slower_tail_settles_later():
    fast = kick.wake_figures(*wake_run(0.5, tau_ns=2.0), CARRIER)
    slow = kick.wake_figures(*wake_run(0.5, tau_ns=4.0), CARRIER)
    assert slow["settled_gain_ns"] == pytest.approx(2 * fast["settled_gain_ns"], rel=0.05)


@pytest.mark.parametrize("step_mv", [30.0, -20.0])
def test_steps_of_g1_and_vb_keep_their_sign(step_mv):
    figures = kick.wake_figures(*wake_run(0.5, step_mv=step_mv), CARRIER)
    # the carrier average over one period smooths the first 0.25 ns of a 2 ns decay
    assert figures["g1_step_mv"] == pytest.approx(step_mv, rel=0.1)
    assert figures["vb_step_mv"] == pytest.approx(-0.5 * step_mv, rel=0.1)
    assert figures["g1_error_3ns_mv"] == pytest.approx(step_mv * math.exp(-1.5), rel=0.1)


# FAILURES

def test_core_that_was_not_off_fails():
    with pytest.raises(MeasureError):
        kick.wake_figures(*wake_run(0.5, before=1.0), CARRIER)


def test_core_en_that_only_falls_fails():
    time, source, output, enable, g1, vb = wake_run(0.5)
    with pytest.raises(MeasureError):
        kick.wake_figures(time, source, output, 1.2 - enable, g1, vb, CARRIER)


def test_another_carrier_fails():
    with pytest.raises(MeasureError):
        kick.wake_figures(*wake_run(0.5), CARRIER + 499.2e6)


def test_run_too_short_for_the_settled_window_fails():
    with pytest.raises(MeasureError):
        kick.wake_figures(*wake_run(0.5, stop=60e-9), CARRIER)


def test_tail_that_never_settles_fails():
    time, source, output, enable, g1, vb = wake_run(0.5)
    output = output * np.where(time > 95e-9, 1.5, 1.0)
    with pytest.raises(MeasureError):
        kick.wake_figures(time, source, output, enable, g1, vb, CARRIER)


# CANDIDATES

CORE = (".subckt lna d2 g1 vb core_en_b vss\nxrb vb g1 vss rppd w=0.5u l=19u m=1 b=0\n"
        "xckick g1 kick cap_cmim w=4.85u l=4.85u m=1\nxrkick1 kick kick_mid vss rppd w=0.5u l=19.25u m=1 b=0\n"
        "xrkick2 kick_mid core_en_b vss rppd w=0.5u l=19.25u m=1 b=0\nckick kick vss 1f\n.ends lna\n"
        ".subckt sagpulse_core lna_in core_en vdda vss\nxlna d2 g1 vb core_en_b vss lna\n"
        "xcin g1 lna_in cap_cmim w=14.55u l=14.55u m=1\nxen core_en cg core_en_b vdda vss enable\n.ends sagpulse_core\n")


def test_cure_comes_out_with_its_parasitics():
    text = kick.without_cure(CORE)
    for name in ("xckick", "xrkick1", "xrkick2", "ckick"):
        assert name not in text
    assert "xcin g1 lna_in cap_cmim" in text
    assert "xrb vb g1" in text


def test_core_without_a_cure_fails():
    with pytest.raises(MeasureError):
        kick.without_cure(kick.without_cure(CORE))


def test_candidate_goes_inside_the_core_alone():
    text = kick.add_to_core(CORE, kick.Coupled(30.0))
    core = text[text.index(".subckt sagpulse_core"):]
    assert "xkcg g1 kick_g1 cap_cmim" in core[:core.index(".ends")]
    assert "xkcg" not in text[:text.index(".subckt sagpulse_core")]
    assert "xckick" not in text
    assert text.count(".ends") == 2


@pytest.mark.parametrize("candidate, length", [(kick.Rb(6e3), "11.400"), (kick.Dummies(8.0, 16.0), "9.500")])
def test_rb_is_set_for_each_candidate(candidate, length):
    assert f"xrb vb g1 vss rppd w=0.5u l={length}u m=1 b=0" in kick.add_to_core(CORE, candidate)


def test_driver_is_scaled():
    netlist = CORE.replace("xen core_en", "xdn cg core_en_b vss vss sg13_lv_nmos w=2u l=0.13u m=4\n"
                                         "xdp cg core_en_b vdda vdda sg13_lv_pmos w=2u l=0.13u m=12\nxen core_en")
    text = kick.add_to_core(netlist, kick.Driver(0.5))
    assert "sg13_lv_nmos w=2u l=0.13u m=2" in text and "sg13_lv_pmos w=2u l=0.13u m=6" in text
    with pytest.raises(MeasureError):
        kick.add_to_core(CORE, kick.Driver(0.5))


def test_ckick_is_resized_in_place():
    text = kick.add_to_core(CORE, kick.Ckick(22.0, rb_ohms=6e3))
    assert "xckick g1 kick cap_cmim w=3.777u l=3.777u m=1" in text
    assert "xrkick2 kick_mid core_en_b" in text
    assert "xrb vb g1 vss rppd w=0.5u l=11.400u" in text


def test_bank_pull_downs_are_lengthened():
    drivers = ("xpd1 vss sel1_b on1 vss sg13_lv_nmos w=0.5u l=0.13u m=1\n"
               "xpd12 vss sel3 on12 vss sg13_lv_nmos w=0.5u l=0.13u m=1\nxen core_en")
    text = kick.add_to_core(CORE.replace("xen core_en", drivers), kick.BankOff(2.0))
    assert "xpd1 vss sel1_b on1 vss sg13_lv_nmos w=0.5u l=2.0u m=1" in text
    assert "xpd12 vss sel3 on12 vss sg13_lv_nmos w=0.5u l=2.0u m=1" in text
    assert "xckick g1 kick" in text
    with pytest.raises(MeasureError):
        kick.add_to_core(CORE, kick.BankOff(2.0))


@pytest.mark.parametrize("netlist", [CORE.replace("sagpulse_core", "other_core"), CORE.replace("xlna d2 g1", "xlna d2 g9").replace("xcin g1", "xcin g9"),
                                     CORE.replace("cg core_en_b", "kick_fall core_en_b")])
def test_candidate_needs_the_core_and_its_nets(netlist):
    with pytest.raises(MeasureError):
        kick.add_to_core(netlist, kick.Coupled(30.0))


def test_shared_driver_must_exist():
    with pytest.raises(MeasureError):
        kick.add_to_core(CORE, kick.Coupled(30.0, driver="xen_core_en_b"))


def test_two_rb_fail():
    with pytest.raises(MeasureError):
        kick.add_to_core(CORE.replace("xrb vb", "xrb2 vb g1 vss rppd w=0.5u l=1u\nxrb vb"), kick.Rb(6e3))


# TABLE

def figures_file(folder, kind, drop=None):
    columns = kick.WAKE_COLUMNS if kind == "wake" else kick.SMALL_COLUMNS
    cases = kick.WAKE_CASES if kind == "wake" else [(channel, channel, kick.HALF_CYCLE) for channel in kick.CHANNELS]
    figures = {f"netlist_{kick.case_key(channel, previous, lead)}_{key}": 1.0 + channel + previous / 10 + (lead == 0)
               for channel, previous, lead in cases for key, _, _ in columns}
    figures.pop(drop, None)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / kick.FIGURES_FILE).write_text(json.dumps({"corner": "tt", "kind": kind, "figures": figures}))


def test_table_rows(tmp_path):
    figures_file(tmp_path / "tt", "wake")
    lines = kick.table("wake", [tmp_path]).splitlines()
    assert len(lines) == 2 + len(kick.WAKE_CASES)
    assert lines[2].startswith("| netlist | tt | 1 | 2.10 |")
    assert any(line.startswith("| netlist | tt | 3 from 1 | 4.10 |") for line in lines)
    assert any(line.startswith("| netlist | tt | 3 from 1, on the edge | 5.10 |") for line in lines)


def test_table_of_the_other_kind_fails(tmp_path):
    figures_file(tmp_path / "tt", "small")
    with pytest.raises(MeasureError):
        kick.table("wake", [tmp_path])


def test_table_with_a_missing_figure_fails(tmp_path):
    figures_file(tmp_path / "tt", "wake", drop="netlist_ch3_from_ch1_on_edge_wake_ns")
    with pytest.raises(MeasureError):
        kick.table("wake", [tmp_path])


def test_table_of_garbled_figures_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    shutil.copy(CASES / "kick_figures_garbled.json", tmp_path / "tt" / kick.FIGURES_FILE)
    with pytest.raises(MeasureError):
        kick.table("wake", [tmp_path])


def test_table_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        kick.table("wake", [tmp_path])


# SELECT LEAD

def test_lead_as_printed(tmp_path):
    (tmp_path / "evaluated.txt").write_text("@vlead[dc] = 4.0064e-09\n")
    kick.check_lead(tmp_path / "evaluated.txt", kick.HALF_CYCLE)


def test_lead_on_the_edge_fails_where_half_a_cycle_was_asked(tmp_path):
    (tmp_path / "evaluated.txt").write_text("@vlead[dc] = 0.000000e+00\n")
    with pytest.raises(MeasureError):
        kick.check_lead(tmp_path / "evaluated.txt", kick.HALF_CYCLE)


def test_lead_missing_fails(tmp_path):
    (tmp_path / "evaluated.txt").write_text("@vprevious[dc] = 1.000000e+00\n")
    with pytest.raises(MeasureError):
        kick.check_lead(tmp_path / "evaluated.txt", 0.0)


# BANK CANDIDATES

BANK = (".subckt sagpulse_core lna_in sel1 sel3 vdda vss\n"
        "X16 xbank_x12 xbank_gate12 lna_in vss sg13_lv_nmos w=2u l=0.13u m=15\n"
        "X23 lna_in xbank_gate1 xbank_x1 vss sg13_lv_nmos w=2u l=0.13u m=20\n"
        "X47 vss sel1 xen_sel1_b vss sg13_lv_nmos w=0.5u l=0.13u m=1\n"
        "X223 xbank_x12 lna_in vss rppd l=38.5u w=0.5u\nX616 lna_in xbank_x1 vss rppd l=38.5u w=0.5u\n"
        "X393 xbank_gate1 on1 vss rppd l=9.6u w=0.5u\nX628 xbank_gate12 on12 vss rppd l=38.5u w=0.5u\n"
        ".ends sagpulse_core\n")


def test_bank_resistors_take_their_length_from_the_ohms():
    text = kick.BankResistors(across_ohms=5e3).apply(BANK)
    assert "X223 xbank_x12 lna_in vss rppd l=9.615u" in text
    assert "X616 lna_in xbank_x1 vss rppd l=9.615u" in text
    assert "X393 xbank_gate1 on1 vss rppd l=9.6u" in text
    text = kick.BankResistors(gate_ohms=10e3).apply(BANK)
    assert "X628 xbank_gate12 on12 vss rppd l=19.231u" in text
    assert "X223 xbank_x12 lna_in vss rppd l=38.5u" in text


def test_bank_dummies_half_of_each_switch_on_its_open_node():
    text = kick.BankDummies(0.5).apply(BANK)
    body = text[:text.index(".ends")]
    assert "xkbd1 xbank_x1 kick_dummy1 xbank_x1 vss sg13_lv_nmos w=2u l=0.13u m=10" in body
    assert "xkbr1 kick_dummy1 xen_sel1_b vss rppd w=0.5u l=9.6u" in body
    assert "xkbd12 xbank_x12 kick_dummy12 xbank_x12 vss sg13_lv_nmos w=2u l=0.13u m=8" in body
    assert "xkbr12 kick_dummy12 sel3 vss rppd w=0.5u l=38.5u" in body


def test_bank_without_its_switch_fails():
    with pytest.raises(MeasureError):
        kick.BankDummies(0.5).apply(BANK.replace("X23 lna_in xbank_gate1", "X23 lna_in xbank_gate9"))


def test_bank_without_a_resistor_fails():
    with pytest.raises(MeasureError):
        kick.BankResistors(across_ohms=5e3).apply(BANK.replace("X616 lna_in xbank_x1 vss rppd l=38.5u w=0.5u\n", ""))
