import importlib.util
import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from meas.waveform import BOLTZMANN, MeasureError

spec = importlib.util.spec_from_file_location("bank_sweep", ROOT / "benches" / "bank_sweep.py")
bank = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank)


def sweep():
    return np.geomspace(0.1e9, 20.5e9, 2000)


def s11_dip(frequency, low_db, high_db, channel):
    """|S11| in dB running linearly from low_db at the low edge to high_db at the high edge of the channel."""
    low, high = bank.band(channel)
    return 10 ** (np.interp(frequency, [low - 1e9, low, high, high + 1e9], [-1.0, low_db, high_db, -1.0]) / 20) + 0j


# S-PARAMETERS

@pytest.mark.parametrize("low_db, high_db", [(-6.0, -14.0), (-14.0, -6.0)])
@pytest.mark.parametrize("channel", [1, 3])
def test_worst_s11_and_least_s21_in_both_orders(low_db, high_db, channel):
    frequency = sweep()
    s11 = s11_dip(frequency, low_db, high_db, channel)
    s21 = 1 / np.abs(s11) + 0j
    figures = bank.band_figures(frequency, s11, s21, 0 * s11, 0.5 + 0 * s11, channel)
    assert figures["s11_max_db"] == pytest.approx(-6, abs=0.05)
    assert figures["s21_min_db"] == pytest.approx(6, abs=0.05)
    # the minimum sits at the better edge, so it moves with the order
    better = bank.band(channel)[0 if low_db < high_db else 1]
    assert figures["s11_min_mhz"] == pytest.approx(better / 1e6, abs=0.01 * better / 1e6)
    # unilateral: mu = 1 / |S22|
    assert figures["mu_min"] == pytest.approx(2, abs=1e-9)


def test_band_follows_the_channel():
    frequency = sweep()
    s11 = s11_dip(frequency, -20.0, -20.0, 3)
    s21 = 0 * s11 + 3
    on_three = bank.band_figures(frequency, s11, s21, 0 * s11, 0 * s11 + 0.5, 3)
    on_one = bank.band_figures(frequency, s11, s21, 0 * s11, 0 * s11 + 0.5, 1)
    assert on_three["s11_max_db"] == pytest.approx(-20, abs=0.1)
    assert on_one["s11_max_db"] == pytest.approx(-1, abs=0.1)


def test_short_sweep_fails():
    frequency = np.geomspace(1e9, 10e9, 100)
    s = 0.5 + 0j * frequency
    with pytest.raises(MeasureError):
        bank.band_figures(frequency, s, s, s, s, 2)


# NOISE

def test_edge_noise_known_answer_and_order():
    frequency = np.linspace(3e9, 5e9, 201)
    celsius = 25.0
    source = 4 * BOLTZMANN * (celsius + 273.15) * 50
    low, high = bank.band(1)
    # F = 2 (3.01 dB) at the low edge and F = 4 (6.02 dB) at the high edge
    factor = np.interp(frequency, [low, high], [2.0, 4.0])
    noise = np.sqrt(source + (factor - 1) * 4 * BOLTZMANN * 290 * 50)
    figures = bank.edge_noise(frequency, noise, celsius, 1)
    assert figures["nf_low_db"] == pytest.approx(10 * math.log10(2), abs=0.05)
    assert figures["nf_high_db"] == pytest.approx(10 * math.log10(4), abs=0.05)


def test_noise_outside_the_channel_fails():
    frequency = np.linspace(3.5e9, 4.5e9, 101)
    with pytest.raises(MeasureError):
        bank.edge_noise(frequency, np.full(101, 1e-9), 25.0, 3)


# GATE

def test_gate_time_constant_known_answer():
    frequency = np.geomspace(50e6, 200e6, 7)
    capacitance, conductance, rb = 1.2e-12, 1 / 4000, 5000.0
    impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
    figures = bank.gate_time_constant(frequency, impedance, rb)
    assert figures["rb_c_ns"] == pytest.approx(6.0, rel=1e-6)
    assert figures["g1_tau_ns"] == pytest.approx(4.8, rel=1e-6)
    assert figures["c_g1_pf"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("rb", [5.0, 5e6])
def test_implausible_rb_fails(rb):
    frequency = np.geomspace(50e6, 200e6, 7)
    with pytest.raises(MeasureError):
        bank.gate_time_constant(frequency, 1 / (1e-4 + 2j * np.pi * frequency * 1e-12), rb)


def test_inductive_gate_fails():
    frequency = np.geomspace(50e6, 200e6, 7)
    with pytest.raises(MeasureError):
        bank.gate_time_constant(frequency, 10 + 2j * np.pi * frequency * 1e-9, 5000.0)


# WAKE

def wake_run(channel, settle_ns, step_mv, amplitude=0.01):
    """A tone at the channel's centre whose output grows from 0.1 to 1 with a time constant, and a g1 step."""
    step = 1 / bank.centre(channel) / 40
    time = np.arange(0, 170e-9, step)
    woken = 20e-9
    enable = np.where(time > woken, 1.2, 0.0)
    source = amplitude * np.cos(2 * np.pi * bank.centre(channel) * time)
    tau = settle_ns * 1e-9 / math.log(0.9 / (1 - 10 ** (-1 / 20)))
    gain = np.where(time > woken, 1 - 0.9 * np.exp(-(time - woken) / tau), 0.1)
    output = 5 * gain * source
    g1 = 0.5 + np.where(time > woken, step_mv * 1e-3 * np.exp(-(time - woken) / 5e-9), 0.0)
    return time, source, output, enable, g1


@pytest.mark.parametrize("channel", [1, 3])
def test_wake_known_answer(channel):
    figures = bank.wake_figures(*wake_run(channel, 12.0, -30.0), channel)
    assert figures["wake_ns"] == pytest.approx(12.0, abs=0.6)
    assert figures["g1_step_mv"] == pytest.approx(-30.0, abs=3.0)


def test_wake_at_another_carrier_fails():
    with pytest.raises(MeasureError):
        bank.wake_figures(*wake_run(3, 12.0, 30.0), 1)


def test_wake_that_never_settles_fails():
    time, source, output, enable, g1 = wake_run(2, 12.0, 10.0)
    output = output * np.where(time > 140e-9, 3.0, 1.0)
    with pytest.raises(MeasureError):
        bank.wake_figures(time, source, output, enable, g1, 2)


# FILES

def test_check_evaluated(tmp_path):
    path = tmp_path / "evaluated.txt"
    resistance = 2 * math.pi * bank.centre(3) * 4.5e-9 / 10
    path.write_text(f"@vchannel[dc] = 3.0\n@vfc[dc] = 4.4928e9\n@r.xdut.xlg.r1[resistance] = {resistance:.10e}\n")
    bank.check_evaluated(path, 3)
    with pytest.raises(MeasureError):
        bank.check_evaluated(path, 1)
    path.write_text(f"@vchannel[dc] = 3.0\n@vfc[dc] = 4.4928e9\n@r.xdut.xlg.r1[resistance] = {resistance * 0.875:.10e}\n")
    with pytest.raises(MeasureError):
        bank.check_evaluated(path, 3)
    with pytest.raises(MeasureError):
        bank.check_evaluated(tmp_path / "missing.txt", 3)


def test_table_of_garbled_figures_fails(tmp_path):
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "bank_figures_garbled.json", tmp_path / "run" / bank.FIGURES_FILE)
    with pytest.raises(MeasureError):
        bank.table([tmp_path])


def test_table_with_a_missing_figure_fails(tmp_path):
    figures = {f"lead_ch{channel}_{key}": 1.0 for channel in bank.CHANNELS for key, _, _ in bank.TABLE_COLUMNS}
    del figures["lead_ch3_nf_high_db"]
    (tmp_path / bank.FIGURES_FILE).write_text(json.dumps({"corner": "tt", "figures": figures}))
    with pytest.raises(MeasureError):
        bank.table([tmp_path])


def test_table_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        bank.table([tmp_path])


def test_substitution_replaces_the_bank_alone():
    netlist = (".subckt cin_bank lna_in on12 on1 vss g1\nxold g1 lna_in cap_cmim w=1u l=1u m=1\n.ends\n"
               ".subckt sagpulse_core lna_in vss\nxbank lna_in on12 on1 vss g1 cin_bank\n.ends\n")
    text = bank.substitute(netlist, bank.CANDIDATES["lead"])
    assert "xold" not in text
    assert ".subckt cin_bank lna_in on12 on1 vss g1" in text
    assert "xbank lna_in on12 on1 vss g1 cin_bank" in text
    assert text.count(".ends") == 2


@pytest.mark.parametrize("netlist", [".subckt sagpulse_core lna_in g1 vss\nxc lna_in g1 cap_cmim w=1u l=1u\n.ends\n",
                                     ".subckt cin_bank lna_in g1 vss\n.ends\n"])
def test_substitution_needs_the_bank_with_its_pins(netlist):
    with pytest.raises(MeasureError):
        bank.substitute(netlist, bank.CANDIDATES["lead"])


def test_mim_side_gives_its_capacitance():
    for picofarads in (0.3, 1.0, 4.0):
        side = bank.mim_side(picofarads)
        assert bank.MIM_AREA * side ** 2 + 4 * bank.MIM_EDGE * side == pytest.approx(picofarads * 1e-12, rel=1e-9)
