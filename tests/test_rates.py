import math

import numpy as np
import pytest

from conftest import LOGIC_VDD, assert_failed, drop_column, pulse_train, run_meas, step, write_channel, write_table
from meas import pulse, rates
from meas.channel import Channel
from meas.waveform import CLOCK_PERIOD, MeasureError

VDD = LOGIC_VDD
T = CLOCK_PERIOD
LAUNCH = 1e-9
CARRIER = Channel(2).centre
CHIP = pulse.PULSE_PERIOD
GAIN = 2.5  # output over source voltage, 20 log10(5) dB of power gain from a matched source
DELAY = 0.2e-9
CORE_DELAY = 0.57e-9  # core_en after its clock edge
KICK = 50e-3
VREF = 0.62
ON_AMPS, REFERENCE_AMPS, OFF_AMPS = 10e-3, 600e-6, 0.02e-6
FINE, EDGE_STEP = 8e-12, 10e-12


def db(ratio):
    return 20 * math.log10(ratio)


def clock(time):
    """Rising edges at every whole cycle, 100 ps edges."""
    shifted = np.mod(time + T / 4, T) - T / 4
    distance = np.minimum(shifted, T / 2 - shifted)
    return VDD * np.clip(0.5 + distance / 100e-12, 0, 1)


def time_grid(stop, coarse, fine_spans, edges):
    pieces = [np.arange(0, stop, coarse)]
    pieces += [np.arange(start, end, FINE) for start, end in fine_spans]
    pieces += [np.arange(when - 0.4e-9, when + 0.4e-9, EDGE_STEP) for when in edges]
    time = np.unique(np.concatenate(pieces))
    return time[(time >= 0) & (time <= stop)]


def tone_level(time, spans):
    """10 mV between each (start, stop) at full level, with 2 ns ramps outside them."""
    level = 0 * time
    for start, stop in spans:
        level = level + np.interp(time, [start - 2e-9, start, stop, stop + 2e-9], [0, 0.01, 0.01, 0])
    return level


def amplifier(time, source, on_spans):
    """Output of an amplifier whose gain rises as 1 - exp(-t / tau) after each core_en rise, with kicks at its edges.

    on_spans holds (rise, fall, factor, tau), with factor a function of time and fall None for the last.
    """
    delayed = np.interp(time - DELAY, time, source)
    gain = 0 * time
    kicks = 0 * time
    for rise, fall, factor, tau in on_spans:
        on = (time >= rise) & ((time < fall) if fall is not None else True)
        after = np.maximum(time - rise, 0)
        gain = np.where(on, GAIN * factor(time) * (1 - np.exp(-after / tau)), gain)
        for when in (rise, fall):
            if when is not None:
                since = time - when
                kicks += np.where(since > 0, KICK * np.exp(-np.maximum(since, 0) / 0.15e-9)
                                  * np.sin(2 * math.pi * 4.7e9 * since), 0)
    return gain * delayed + kicks


def constant(value):
    return lambda time: value + 0 * time


# SHORT WAKES

START = 272 * T
FIRST_WAKE = 260 * T + LAUNCH
SLOTS = [(1, 1), (9, 1), (19, 1), (27, 1), (32, 0), (40, 0), (51, 1), (59, 1), (65, 0), (73, 0)]
SLOTS = SLOTS + [(cycle + 80, lag) for cycle, lag in SLOTS]
KEEP_FALL = START + 156 * T + LAUNCH
LAST_WAKE = START + 281 * T + LAUNCH
FIRST_PULSE = START + 283 * T + CHIP / 2
SETTLED_PULSE = FIRST_PULSE + 38 * T
SETTLED_TONE = (SETTLED_PULSE + 44e-9, SETTLED_PULSE + 84e-9)
SHORT_END = SETTLED_PULSE + 90e-9
LEAD = T / 2 - CORE_DELAY


def first_order_wake_ns(tau, band=1.0):
    # 1 - exp(-t / tau) reaches band dB below 1 at tau ln(1 / (1 - 10^(-band/20)))
    return tau * math.log(1 / (1 - 10 ** (-band / 20))) * 1e9


def short_wake_case(folder, tau=0.5e-9, taus=None, tone_changes=None, changes=None, first_change=0.0, vb_offsets=None,
                    slots=SLOTS, pulse_shift=0.0, kept_amps=None, stuck=None, off_amps=OFF_AMPS, drop_tone=None,
                    keep_fall=KEEP_FALL, gain=GAIN, amplifies_off=False):
    """A short_wake run: a first wake, ten tone windows, ten pulse windows, keep falling and an ordinary wake.

    taus and tone_changes (dB) set each tone window's rise and level, changes (dB) each pulse window's level,
    first_change the first pulse after keep falls, and vb_offsets vb less vref ahead of each short wake.
    """
    taus = taus or [tau] * 10
    tone_changes = tone_changes or [0.0] * 10
    changes = changes or [0.0] * 10
    vb_offsets = vb_offsets or [-10e-3 - 0.1e-3 * index for index in range(20)]
    en_edges = [(FIRST_WAKE, 268 * T + LAUNCH)]
    en_edges += [(START + (cycle - 2) * T + LAUNCH, START + cycle * T + LAUNCH) for cycle, _ in slots]
    en_edges += [(LAST_WAKE, None)]
    core_edges = [(261.5 * T + CORE_DELAY, 269.5 * T + CORE_DELAY)]
    core_edges += [(START + (cycle - 0.5 + lag / 2) * T + CORE_DELAY, START + (cycle + 1.5 + lag / 2) * T + CORE_DELAY)
                   for cycle, lag in slots]
    core_edges += [(START + 282.5 * T + CORE_DELAY, None)]
    starts = [START + (cycle + lag / 2) * T for cycle, lag in slots]
    tone_spans = [(rise - CORE_DELAY - 1e-9, start + rates.WINDOW + 1e-9)
                  for index, ((rise, _), start) in enumerate(zip(core_edges[1:11], starts[:10])) if index != drop_tone]
    tone_spans.append(SETTLED_TONE)
    centres = [start + CHIP / 2 + pulse_shift for start in starts[10:]] + [FIRST_PULSE, SETTLED_PULSE]

    fine = [(start - 4e-9, stop + 4e-9) for start, stop in tone_spans] + [(centre - 15e-9, centre + 15e-9) for centre in centres]
    fine.append((SETTLED_PULSE - 32e-9, SETTLED_PULSE + 42e-9))
    edges = [when for pair in en_edges + core_edges for when in pair if when is not None] + [keep_fall]
    time = time_grid(SHORT_END, 0.5e-9, fine, edges)

    source = tone_level(time, tone_spans) * np.cos(2 * math.pi * CARRIER * time)
    for centre in centres:
        source = source + 0.01 * pulse.reference(time - centre, CARRIER)
    factors = [10 ** (change / 20) for change in [0.0] + tone_changes + changes]
    first_factor = 10 ** (first_change / 20)
    spans = [(rise, fall, constant(factor), tau_of) for (rise, fall), factor, tau_of
             in zip(core_edges[:-1], factors, [tau] + taus + [tau] * 10)]
    spans.append((core_edges[-1][0], None, lambda time: np.where(time < FIRST_PULSE + 15e-9, first_factor, 1.0), tau))
    output = amplifier(time, source, spans) * gain / GAIN
    if amplifies_off:
        output = gain * np.interp(time - DELAY, time, source)

    core_en = pulse_train(time, core_edges)
    released = 2 * T + LAUNCH
    precharged = 259 * T
    reference_on = pulse_train(time, [(released, precharged + T / 2), (core_edges[0][0], keep_fall + 1.5 * T),
                                      (core_edges[-1][0], None)])
    nets = {"core_en": core_en, "hold": core_en, "cg": core_en, "ref_en": reference_on}
    if stuck:
        name, level, start, stop = stuck
        nets[name] = np.where((time >= start) & (time <= stop), level, nets[name])
    idda = np.where(nets["core_en"] > 0.5 * VDD, -ON_AMPS, np.where(nets["ref_en"] > 0.5 * VDD, -REFERENCE_AMPS, -off_amps))
    if kept_amps:
        index, amps = kept_amps
        idda = np.where((time > core_edges[index][1] + 1e-9) & (time < core_edges[index + 1][0]), idda - amps, idda)

    vb = 0 * time + VREF
    for index, offset in enumerate(vb_offsets[:len(slots)]):
        vb = np.where((time >= core_edges[index][1]) & (time < core_edges[index + 1][1]), VREF + offset, vb)
    write_table(folder / "short_wake.txt", ("time", time),
                {"source": source, "output": output, "clk": clock(time), "en": pulse_train(time, en_edges),
                 "keep": pulse_train(time, [(FIRST_WAKE, keep_fall)]), "rst_n": step(time, released), "idda": idda,
                 "vb": vb, "vref": 0 * time + VREF, "g1": vb + 1e-3, **nets})
    write_channel(folder, 2)


@pytest.fixture(scope="module")
def short_wake_default(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short_wake")
    short_wake_case(folder, changes=[0, 0.1, 0, 0, -0.6, 0, 0.2, 0, 0, 0], first_change=-0.3)
    return folder


def test_short_wake_figures(short_wake_default):
    result = run_meas("short_wake", short_wake_default)
    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["wake_ns"] == pytest.approx(first_order_wake_ns(0.5e-9), abs=0.05)
    assert figures["tone4_wake_ns"] == pytest.approx(first_order_wake_ns(0.5e-9), abs=0.05)
    assert figures["settled_window_gain_db"] == pytest.approx(db(2 * GAIN), abs=0.05)
    assert figures["settled_gain_db"] == pytest.approx(db(2 * GAIN), abs=0.05)
    assert figures["settled_tone_gain_db"] == pytest.approx(db(2 * GAIN), abs=0.05)
    assert figures["settled_fidelity"] == pytest.approx(1, abs=1e-3)
    assert figures["pulse5_gain_change_db"] == pytest.approx(-0.6, abs=0.02)
    assert figures["pulse7_gain_change_db"] == pytest.approx(0.2, abs=0.02)
    assert figures["pulse1_gain_change_db"] == pytest.approx(0, abs=0.02)
    assert figures["gain_error_db"] == pytest.approx(0.6, abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(-0.6, abs=0.02)
    assert figures["keep_fall_gain_change_db"] == pytest.approx(-0.3, abs=0.02)
    assert figures["keep_fall_gain_error_db"] == pytest.approx(0.3, abs=0.02)
    assert figures["lead_ns"] == pytest.approx(LEAD * 1e9, abs=0.02)
    assert figures["keep_fall_lead_ns"] == pytest.approx(LEAD * 1e9, abs=0.02)
    assert figures["off_time_min_ns"] == pytest.approx(8 * T / 2 * 1e9, abs=0.02)
    assert figures["off_time_max_ns"] == pytest.approx(22 * T / 2 * 1e9, abs=0.02)
    # vb offsets fall by 0.1 mV a window from -10 mV, g1 sits 1 mV above vb
    assert figures["tone1_vb_minus_vref_mv"] == pytest.approx(-10, abs=1e-3)
    assert figures["pulse10_vb_minus_vref_mv"] == pytest.approx(-11.9, abs=1e-3)
    assert figures["vb_minus_vref_mv"] == pytest.approx(-11.9, abs=1e-3)
    assert figures["g1_minus_vref_mv"] == pytest.approx(-10.9, abs=1e-3)
    assert figures["kept_excess_ua"] == pytest.approx(0, abs=1e-3)
    assert figures["off_current_ua"] == pytest.approx(OFF_AMPS * 1e6, abs=1e-4)


@pytest.mark.parametrize("slow", [1, 8])
def test_short_wake_worst_wake_in_either_place(tmp_path, run, slow):
    taus = [0.5e-9] * 10
    taus[slow] = 0.8e-9
    short_wake_case(tmp_path, taus=taus)
    result = run("short_wake")
    assert result.code == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(first_order_wake_ns(0.8e-9), abs=0.05)
    assert result.figures[f"tone{slow + 1}_wake_ns"] == pytest.approx(first_order_wake_ns(0.8e-9), abs=0.05)


@pytest.mark.parametrize("changes", [[0.4, -0.7], [-0.7, 0.4]])
def test_short_wake_worst_gain_in_both_orders(tmp_path, run, changes):
    short_wake_case(tmp_path, changes=[0.0] * 3 + changes + [0.0] * 5)
    result = run("short_wake")
    assert result.code == 0, result.stderr
    assert result.figures["gain_error_db"] == pytest.approx(0.7, abs=0.02)
    assert result.figures["gain_change_db"] == pytest.approx(-0.7, abs=0.02)


def test_short_wake_rising_first_pulse(tmp_path, run):
    short_wake_case(tmp_path, first_change=0.5)
    result = run("short_wake")
    assert result.code == 0, result.stderr
    assert result.figures["keep_fall_gain_change_db"] == pytest.approx(0.5, abs=0.02)
    assert result.figures["keep_fall_gain_error_db"] == pytest.approx(0.5, abs=0.02)


def test_short_wake_tone_window_that_never_settles_fails(tmp_path, run):
    # 1.5 dB low from its rise to its end
    short_wake_case(tmp_path, tone_changes=[0.0] * 6 + [-1.5] + [0.0] * 3)
    result = run("short_wake")
    assert_failed(result)
    assert "window 7" in result.stderr


def test_short_wake_of_a_core_that_never_switched_off_fails(tmp_path, run):
    short_wake_case(tmp_path, amplifies_off=True)
    assert_failed(run("short_wake"))


@pytest.mark.parametrize("shift", [-0.6e-9, 4.2e-9])
def test_short_wake_pulse_outside_the_host_contract_fails(tmp_path, run, shift):
    # core_en ahead of the window by less than 3 ns, or by more than half a cycle beyond that
    short_wake_case(tmp_path, pulse_shift=shift)
    result = run("short_wake")
    assert_failed(result)
    assert "ahead of pulse window 1" in result.stderr


def test_short_wake_without_both_ends_of_the_off_times_fails(tmp_path, run):
    # hopping positions 3, 7, 0, 6, 2: the off time from h = 7 to 0 stays, the one from 0 to 6 is 84.1 ns
    slots = [(1, 1), (9, 1), (19, 1), (27, 1), (32, 0), (40, 0), (51, 0), (59, 0), (65, 0), (73, 0)]
    short_wake_case(tmp_path, slots=slots + [(cycle + 80, lag) for cycle, lag in slots])
    result = run("short_wake")
    assert_failed(result)
    assert "off times" in result.stderr


def test_short_wake_without_one_tone_fails(tmp_path, run):
    short_wake_case(tmp_path, drop_tone=4)
    assert_failed(run("short_wake"))


def test_short_wake_with_nineteen_short_wakes_fails(tmp_path, run):
    short_wake_case(tmp_path, slots=SLOTS[:19])
    assert_failed(run("short_wake"))


def test_short_wake_with_keep_falling_too_late_fails(tmp_path, run):
    short_wake_case(tmp_path, keep_fall=LAST_WAKE - 0.5e-6)
    result = run("short_wake")
    assert_failed(result)
    assert "1 us" in result.stderr


def test_short_wake_core_half_on_in_the_kept_state_prints_no_judged_figure(tmp_path, run):
    short_wake_case(tmp_path, kept_amps=(12, 40e-6))
    result = run("short_wake")
    assert result.code != 0
    assert result.figures["kept_excess_ua"] == pytest.approx(40, abs=0.1)
    for name in ("wake_ns", "gain_error_db", "keep_fall_gain_error_db"):
        assert name not in result.figures
    assert "kept state" in result.stderr


@pytest.mark.parametrize("stuck, phrase", [(("ref_en", 0.0, START + 100 * T, START + 100.5 * T), "kept state"),
                                           (("cg", 0.3, START + 45 * T, START + 46 * T), "kept off time 7"),
                                           (("hold", VDD, LAST_WAKE - 100e-9, LAST_WAKE - 90e-9), "off time after keep")])
def test_short_wake_with_a_control_net_off_its_rail_prints_no_judged_figure(tmp_path, run, stuck, phrase):
    short_wake_case(tmp_path, stuck=stuck)
    result = run("short_wake")
    assert result.code != 0
    assert "wake_ns" not in result.figures and "gain_error_db" not in result.figures
    assert stuck[0] in result.stderr and phrase in result.stderr


def test_short_wake_ref_en_glitch_at_a_core_en_edge_is_no_fault(tmp_path, run):
    # the extracted core couples about 0.14 V onto ref_en at the edges of core_en and hold
    fall = START + (9 + 1.5 + 0.5) * T + CORE_DELAY
    short_wake_case(tmp_path, stuck=("ref_en", VDD - 0.15, fall, fall + 0.1e-9))
    result = run("short_wake")
    assert result.code == 0, result.stderr


def test_short_wake_ref_en_off_its_rail_in_a_kept_off_time_prints_no_judged_figure(tmp_path, run):
    short_wake_case(tmp_path, stuck=("ref_en", VDD - 0.2, START + 14 * T, START + 15 * T))
    result = run("short_wake")
    assert result.code != 0
    assert "wake_ns" not in result.figures
    assert "ref_en" in result.stderr and "kept off time 3" in result.stderr


def test_short_wake_off_current_above_the_limit_prints_no_judged_figure(tmp_path, run):
    short_wake_case(tmp_path, off_amps=6e-6)
    result = run("short_wake")
    assert result.code != 0
    assert result.figures["off_current_ua"] == pytest.approx(6, abs=1e-3)
    assert "keep_fall_gain_error_db" not in result.figures


def test_short_wake_without_gain_prints_no_judged_figure(tmp_path, run):
    short_wake_case(tmp_path, gain=0.5)
    result = run("short_wake")
    assert result.code != 0
    assert "gain_error_db" not in result.figures
    assert "not amplified" in result.stderr


def test_short_wake_without_a_keep_column_fails(tmp_path, run, short_wake_default):
    drop_column(short_wake_default / "short_wake.txt", tmp_path / "short_wake.txt", "keep")
    result = run("short_wake")
    assert_failed(result)
    assert "keep" in result.stderr


@pytest.mark.parametrize("word", ["6.2#@!0e-01", "nan"])
def test_short_wake_with_a_garbled_vb_fails(tmp_path, run, short_wake_default, word):
    text = (short_wake_default / "short_wake.txt").read_text().splitlines()
    column = text[0].split().index("vb")
    row = text[len(text) // 3].split()
    row[column] = word
    text[len(text) // 3] = " ".join(row)
    (tmp_path / "short_wake.txt").write_text("\n".join(text) + "\n")
    assert_failed(run("short_wake"))


def test_short_wake_without_its_table_fails(tmp_path, run):
    result = run("short_wake")
    assert_failed(result)
    assert "short_wake.txt" in result.stderr


# LONG OFF TIME

LONG_WAKE = 1535 * T + LAUNCH
LONG_BURST = 2810 * T + LAUNCH
CORE_LAG = 10.5e-9  # core_en after en in these cases
LONG_END = LONG_BURST + 400e-9
SLEEP_KICK = -12e-3
DROOP = -0.27e-3 / 1e-6


def long_off_case(folder, tau=3e-9, first_change=0.0, off_cycles=1250, off_amps=OFF_AMPS, stuck=None):
    """Precharge, a first burst, 10 us off, a wake with a tone, 10 us off and a burst with a first and a settled pulse."""
    wake = 285 * T + LAUNCH + off_cycles * T
    burst = wake + 25 * T + off_cycles * T
    en_edges = [(260 * T + LAUNCH, 285 * T + LAUNCH), (wake, wake + 25 * T), (burst, None)]
    core_edges = [(rise + CORE_LAG, None if fall is None else fall + CORE_LAG) for rise, fall in en_edges]
    first, settled = burst + 60e-9, burst + 360e-9
    end = burst + 400e-9
    tone = (wake - 2e-9, wake + 88e-9)
    fine = [(tone[0] - 5e-9, tone[1] + 5e-9), (first - 32e-9, first + 42e-9), (settled - 32e-9, settled + 42e-9)]
    edges = [when for pair in en_edges + core_edges for when in pair if when is not None]
    time = time_grid(end, 2e-9, fine, edges)

    source = tone_level(time, [tone]) * np.cos(2 * math.pi * CARRIER * time)
    source = source + 0.01 * (pulse.reference(time - first, CARRIER) + pulse.reference(time - settled, CARRIER))
    first_factor = 10 ** (first_change / 20)
    spans = [(rise, fall, constant(1.0), tau) for rise, fall in core_edges[:-1]]
    spans.append((core_edges[-1][0], None, lambda time: np.where(time < first + 30e-9, first_factor, 1.0), tau))
    output = amplifier(time, source, spans)

    # vb holds vref while on, takes the sleep kick and droops while off
    vb = 0 * time + VREF
    for (_, slept), (woken, _) in zip(core_edges[:-1], core_edges[1:]):
        off = (time >= slept) & (time < woken)
        vb = np.where(off, VREF + SLEEP_KICK + DROOP * (time - slept), vb)
    core_en = pulse_train(time, core_edges)
    nets = {"core_en": core_en, "hold": core_en, "cg": core_en, "ref_en": core_en}
    if stuck:
        name, level, start, stop = stuck
        nets[name] = np.where((time >= start) & (time <= stop), level, nets[name])
    idda = np.where(nets["core_en"] > 0.5 * VDD, -ON_AMPS, -off_amps)
    write_table(folder / "long_off.txt", ("time", time),
                {"source": source, "output": output, "clk": clock(time), "en": pulse_train(time, en_edges),
                 "rst_n": step(time, 2 * T + LAUNCH), "idda": idda, "vb": vb, "vref": 0 * time + VREF, **nets})
    write_channel(folder, 2)
    return wake, burst


def test_long_off_figures(tmp_path, run):
    wake, _ = long_off_case(tmp_path, first_change=-0.5)
    result = run("long_off")
    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["wake_ns"] == pytest.approx(CORE_LAG * 1e9 + first_order_wake_ns(3e-9), abs=0.1)
    assert figures["analog_wake_ns"] == pytest.approx(first_order_wake_ns(3e-9), abs=0.1)
    assert figures["settled_gain_ns"] == pytest.approx(first_order_wake_ns(3e-9, 0.5), abs=0.1)
    assert figures["wake_gain_db"] == pytest.approx(db(2 * GAIN), abs=0.05)
    assert figures["settled_gain_db"] == pytest.approx(db(2 * GAIN), abs=0.05)
    assert figures["first_gain_db"] == pytest.approx(db(2 * GAIN) - 0.5, abs=0.05)
    assert figures["first_gain_error_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["first_fidelity"] == pytest.approx(1, abs=1e-3)
    # the off time from core_en's fall to the next en edge, less the 100 ns after the sleep
    assert figures["vb_droop_mv_per_us_1"] == pytest.approx(DROOP * 1e-3, abs=1e-3)
    assert figures["vb_wake_error_mv_2"] == pytest.approx((SLEEP_KICK + DROOP * (1250 * T - CORE_LAG)) * 1e3, abs=0.01)
    assert figures["off_current_ua"] == pytest.approx(OFF_AMPS * 1e6, abs=1e-4)


def test_long_off_first_pulse_above_the_settled_one(tmp_path, run):
    long_off_case(tmp_path, first_change=0.7)
    result = run("long_off")
    assert result.code == 0, result.stderr
    assert result.figures["first_gain_error_db"] == pytest.approx(0.7, abs=0.02)


def test_long_off_slow_wake(tmp_path, run):
    long_off_case(tmp_path, tau=6e-9)
    result = run("long_off")
    assert result.code == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(CORE_LAG * 1e9 + first_order_wake_ns(6e-9), abs=0.1)


def test_long_off_after_a_shorter_off_time_fails(tmp_path, run):
    long_off_case(tmp_path, off_cycles=1200)
    result = run("long_off")
    assert_failed(result)
    assert "10 us" in result.stderr


def test_long_off_with_off_current_above_the_limit_prints_no_judged_figure(tmp_path, run):
    long_off_case(tmp_path, off_amps=5.5e-6)
    result = run("long_off")
    assert result.code != 0
    assert result.figures["off_current_ua"] == pytest.approx(5.5, abs=1e-3)
    for name in ("wake_ns", "first_fidelity", "first_gain_error_db"):
        assert name not in result.figures


def test_long_off_with_the_core_left_half_on_prints_no_judged_figure(tmp_path, run):
    long_off_case(tmp_path, stuck=("core_en", 0.55, LONG_WAKE + 25 * T + 20e-9, LONG_BURST))
    result = run("long_off")
    assert result.code != 0
    assert "wake_ns" not in result.figures and "first_fidelity" not in result.figures
    assert "core_en" in result.stderr


def test_long_off_without_a_vref_column_fails(tmp_path, run):
    long_off_case(tmp_path)
    drop_column(tmp_path / "long_off.txt", tmp_path / "long_off.txt", "vref")
    result = run("long_off")
    assert_failed(result)
    assert "vref" in result.stderr


# HELPERS

@pytest.mark.parametrize("values, expected", [([0.2, -0.5, 0.4], -0.5), ([-0.5, 0.2, 0.4][::-1], -0.5),
                                              ([0.6, -0.5], 0.6), ([-0.5, 0.6], 0.6)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert rates.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        rates.worst([])


@pytest.mark.parametrize("scale", [1.0, 2.0, 0.5])
def test_window_gain_of_a_scaled_pulse(scale):
    time = np.arange(-20e-9, 40e-9, 2e-12)
    source = 0.01 * pulse.reference(time, CARRIER)
    output = scale * np.interp(time - DELAY, time, source)
    # a matched source delivers a quarter of its available power, so twice the voltage is unity gain
    assert rates.window_gain(time, source, output, 0.0, DELAY) == pytest.approx(db(2 * scale), abs=0.01)


def test_window_gain_ignores_a_kick_ahead_of_the_window():
    time = np.arange(-20e-9, 40e-9, 2e-12)
    source = 0.01 * pulse.reference(time, CARRIER)
    kick = np.where(time > -4.5e-9, 0.1 * np.exp(-np.maximum(time + 4.5e-9, 0) / 0.15e-9), 0)
    output = np.interp(time - DELAY, time, source) + kick
    assert rates.window_gain(time, source, output, 0.0, DELAY) == pytest.approx(db(2), abs=0.01)


def test_window_gain_outside_the_run_fails():
    time = np.arange(0, 3e-9, 2e-12)
    with pytest.raises(MeasureError):
        rates.window_gain(time, 0 * time, 0 * time, 1e-9, DELAY)


def test_source_bursts_tells_tones_from_pulses():
    time = np.arange(0, 120e-9, 8e-12)
    source = tone_level(time, [(10e-9, 30e-9)]) * np.cos(2 * math.pi * CARRIER * time)
    source = source + 0.01 * (pulse.reference(time - 60e-9, CARRIER) + pulse.reference(time - 95e-9, CARRIER))
    bursts = rates.source_bursts(time, source, CARRIER)
    assert [burst.tone for burst in bursts] == [True, False, False]
    assert bursts[0].start == pytest.approx(9e-9, abs=0.2e-9) and bursts[0].stop == pytest.approx(31e-9, abs=0.2e-9)
    assert [burst.centre for burst in bursts[1:]] == pytest.approx([60e-9, 95e-9], abs=0.02e-9)


def test_source_bursts_at_the_end_of_the_run_fails():
    time = np.arange(0, 40e-9, 8e-12)
    source = 0.01 * np.cos(2 * math.pi * CARRIER * time) * (time > 20e-9)
    with pytest.raises(MeasureError):
        rates.source_bursts(time, source, CARRIER)


@pytest.mark.parametrize("lag", [0.2e-9, -0.2e-9, 1.5e-9])
def test_amplifier_delay(lag):
    time = np.arange(-20e-9, 20e-9, 2e-12)
    source = 0.01 * pulse.reference(time, CARRIER)
    output = 3 * np.interp(time - lag, time, source)
    if 0 <= lag < CHIP / 2:
        assert rates.amplifier_delay(time, source, output, CARRIER, 0.0) == pytest.approx(lag, abs=0.02e-9)
    else:
        with pytest.raises(MeasureError):
            rates.amplifier_delay(time, source, output, CARRIER, 0.0)


def test_rates_imports_before_the_other_benches():
    import subprocess
    import sys
    from conftest import ROOT
    done = subprocess.run([sys.executable, "-c", "import meas.rates; from meas.benches import BENCHES; BENCHES['short_wake']"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
