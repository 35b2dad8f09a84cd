import math

import numpy as np
import pytest

from conftest import LOGIC_VDD, assert_failed, drop_column, pulse_train, step, write_channel, write_table
from meas import benches, pulse
from meas.channel import Channel
from meas.waveform import CLOCK_PERIOD, MeasureError, last_exit

VDD = LOGIC_VDD
LAUNCH = 1e-9
CLOCK_DELAY = 0.2e-9
RELEASE = 2 * CLOCK_PERIOD + LAUNCH
NETS = ("core_en", "ref_en", "hold", "cg")
ON_AMPS = -5e-3
CARRIER = Channel(2).centre


def reference(time):
    return pulse.reference(time, CARRIER)


def clock(time):
    """The bench clock after its inverters: rising edges at k tclk + CLOCK_DELAY, 100 ps edges."""
    shifted = np.mod(time - CLOCK_DELAY + CLOCK_PERIOD / 4, CLOCK_PERIOD) - CLOCK_PERIOD / 4
    distance = np.minimum(shifted, CLOCK_PERIOD / 2 - shifted)
    return VDD * np.clip(0.5 + distance / 100e-12, 0, 1)


def control_nets(time, on_edges, stuck=None):
    """core_en, ref_en, hold and cg high 10 ns after each en rise until 10 ns after the core's sleep edge.

    stuck = (name, level, start, stop) holds one net at a level over a span.
    """
    nets = {name: pulse_train(time, [(rise + 10e-9, None if fall is None else fall + 10e-9) for rise, fall in on_edges])
            for name in NETS}
    if stuck:
        name, level, start, stop = stuck
        nets[name] = np.where((time >= start) & (time <= stop), level, nets[name])
    return nets


def supply(time, nets, off_amps):
    """vdda current: ON_AMPS while core_en is high, off_amps (a number or an array) otherwise."""
    return np.where(nets["core_en"] > 0.5 * VDD, ON_AMPS, -np.asarray(off_amps) + 0 * time)


def tone_window(time, woken, carrier=CARRIER, phase=0.0, lead=50e-9):
    """The decks' 10 mV tone from lead before the en edge to 250 ns after it, with 2 ns ramps."""
    amplitude = np.interp(time, [woken - lead - 2e-9, woken - lead, woken + 248e-9, woken + 250e-9], [0, 0.01, 0.01, 0])
    return amplitude * np.cos(2 * math.pi * carrier * time + phase)


def code_levels(time, changes):
    """ch_1 and ch_0 for a list of (time, channel) from which each code holds, with 100 ps edges."""
    bits = {1: (0, 1), 2: (1, 0), 3: (1, 1)}
    levels = []
    for index in range(2):
        level = 0 * time + VDD * bits[changes[0][1]][index]
        for (_, before), (when, after) in zip(changes[:-1], changes[1:]):
            level = level + (bits[after][index] - bits[before][index]) * step(time, when)
        levels.append(level)
    return {"ch_1": levels[0], "ch_0": levels[1]}


def first_order(tau):
    return lambda after: 5 * (1 - np.exp(-after / tau))


def wake_ns_of_first_order(tau):
    # 1 - exp(-t / tau) reaches 1 dB below 1 at tau ln(1 / (1 - 10^(-1/20)))
    return tau * math.log(1 / (1 - 10 ** (-1 / 20))) * 1e9


# WAKE

WAKE_ON, WAKE_SLEEP, WAKE = 100e-9, 250e-9, 1300e-9


def wake_case(folder, gain_of, g1_kick=8e-3, vb_kick=-3e-3, off_amps=1e-6, stuck=None, sleep=WAKE_SLEEP, amplifies_off=False,
              channel=2, first_channel=None, codes=None, reflection=0.2j, carrier=None, lag=0.0):
    """A wake into channel from first_channel (the deck's choice where None), with the code change at the wake.

    The gain starts lag after the en edge.
    """
    first_channel = {1: 3, 2: 2, 3: 1}[channel] if first_channel is None else first_channel
    carrier = Channel(channel).centre if carrier is None else carrier
    time = np.concatenate((np.arange(0, WAKE - 60e-9, 0.5e-9), np.arange(WAKE - 60e-9, WAKE + 251e-9, 4e-12)))
    source = tone_window(time, WAKE, carrier, lead=10e-9)
    reflected = abs(reflection) * tone_window(time, WAKE, carrier, np.angle(reflection), lead=10e-9)
    after = np.maximum(time - WAKE - lag, 0)
    output = gain_of(after) * source * ((time > WAKE + lag) | amplifies_off)
    kicked = time > WAKE + 5e-9
    decay = np.exp(-np.maximum(time - WAKE - 5e-9, 0) / 12e-9)
    edges = [(WAKE_ON, sleep), (WAKE, None)]
    nets = control_nets(time, edges, stuck)
    codes = code_levels(time, codes or [(0, first_channel), (WAKE, channel)])
    write_table(folder / "wake.txt", ("time", time),
                {"source": source, "input": 0.5 * (source + reflected), "output": output, "en": pulse_train(time, edges),
                 **codes, "idda": supply(time, nets, off_amps), "g1": 0.6 + g1_kick * decay * kicked + 2e-3 * source,
                 "vb": 0.61 + vb_kick * decay * kicked, **nets})
    write_channel(folder, channel, first_channel=first_channel)


def test_wake_rising_envelope(tmp_path, run):
    wake_case(tmp_path, first_order(10e-9))
    result = run("wake")
    assert result.code == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(wake_ns_of_first_order(10e-9), abs=0.4)
    assert result.figures["wake_gain_db"] == pytest.approx(20 * math.log10(10), abs=0.05)
    assert result.figures["g1_step_mv"] == pytest.approx(8, abs=0.4)
    assert result.figures["vb_step_mv"] == pytest.approx(-3, abs=0.2)
    assert result.figures["off_current_ua"] == pytest.approx(1, abs=1e-3)


def test_wake_overshooting_envelope(tmp_path, run):
    # 1 + 0.5 exp(-t / tau) falls to 1 dB above 1 at tau ln(0.5 / (10^(1/20) - 1))
    tau = 10e-9
    wake_case(tmp_path, lambda after: 5 * (1 + 0.5 * np.exp(-after / tau)), g1_kick=-8e-3, vb_kick=3e-3, off_amps=4e-6)
    result = run("wake")
    assert result.code == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(tau * math.log(0.5 / (10 ** (1 / 20) - 1)) * 1e9, abs=0.4)
    assert result.figures["g1_step_mv"] == pytest.approx(-8, abs=0.4)
    assert result.figures["vb_step_mv"] == pytest.approx(3, abs=0.2)
    assert result.figures["off_current_ua"] == pytest.approx(4, abs=1e-3)


def test_wake_that_never_settles_fails(tmp_path, run):
    # a growing cubic is still 1 dB below its mean at the start of the settled window
    wake_case(tmp_path, lambda after: 5 * (after / 100e-9) ** 3)
    assert_failed(run("wake"))


def test_wake_of_an_amplifier_that_never_switched_off_fails(tmp_path, run):
    wake_case(tmp_path, lambda after: 5 + 0 * after, amplifies_off=True)
    assert_failed(run("wake"))


def test_wake_after_a_short_off_time_fails(tmp_path, run):
    wake_case(tmp_path, first_order(10e-9), sleep=400e-9)
    assert_failed(run("wake"))


def test_wake_with_off_current_above_the_limit_prints_no_wake(tmp_path, run):
    wake_case(tmp_path, first_order(10e-9), off_amps=6e-6)
    result = run("wake")
    assert result.code != 0
    assert "wake_ns" not in result.figures
    assert result.figures["off_current_ua"] == pytest.approx(6, abs=1e-3)
    assert "6 uA" in result.stderr


@pytest.mark.parametrize("stuck", [("core_en", 0.55, 0, 2e-6), ("cg", 0.15, WAKE - 100e-9, WAKE - 99e-9),
                                   ("hold", 1.0, 0, WAKE_SLEEP), ("ref_en", 1.2, WAKE - 150e-9, WAKE - 120e-9)])
def test_wake_with_a_control_net_off_its_rail_prints_no_wake(tmp_path, run, stuck):
    wake_case(tmp_path, first_order(10e-9), stuck=stuck)
    result = run("wake")
    assert result.code != 0
    assert "wake_ns" not in result.figures
    assert stuck[0] in result.stderr


def test_wake_with_control_nets_near_their_rails(tmp_path, run):
    # 0.1 V is within 10% of vdd from ground
    wake_case(tmp_path, first_order(10e-9), stuck=("cg", 0.1, WAKE - 200e-9, WAKE - 10e-9))
    result = run("wake")
    assert result.code == 0, result.stderr


def test_wake_reflection_and_channel_prints(tmp_path, run):
    wake_case(tmp_path, first_order(10e-9), reflection=-0.3 + 0.4j)
    result = run("wake")
    assert result.code == 0, result.stderr
    assert result.figures["wake_match_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result.figures["channel"] == 2 and result.figures["first_channel"] == 2
    assert result.figures["fc_mhz"] == pytest.approx(3993.6)


@pytest.mark.parametrize("number", [1, 3])
def test_wake_into_an_outer_channel(tmp_path, run, number):
    # the tone at the channel's centre, which a channel 2 envelope would not follow
    wake_case(tmp_path, first_order(6e-9), channel=number, reflection=0.1)
    result = run("wake", channel=number)
    assert result.code == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(wake_ns_of_first_order(6e-9), abs=0.4)
    assert result.figures["wake_gain_db"] == pytest.approx(20 * math.log10(10), abs=0.05)
    assert result.figures["wake_match_db"] == pytest.approx(-20, abs=0.01)
    assert result.figures["first_channel"] == {1: 3, 3: 1}[number]
    assert result.figures["g1_step_mv"] == pytest.approx(8, abs=0.4)


@pytest.mark.parametrize("number", [1, 3])
def test_wake_with_a_channel_2_tone_fails_at_an_outer_channel(tmp_path, run, number):
    wake_case(tmp_path, first_order(6e-9), channel=number, carrier=Channel(2).centre)
    assert_failed(run("wake", channel=number))


@pytest.mark.parametrize("number, first", [(1, 2), (1, 1), (3, 3), (2, 1)])
def test_wake_from_the_wrong_first_channel_fails(tmp_path, run, number, first):
    wake_case(tmp_path, first_order(6e-9), channel=number, first_channel=first)
    result = run("wake", channel=number)
    assert_failed(result)
    assert "first on phase" in result.stderr


@pytest.mark.parametrize("codes", [[(0, 3), (WAKE, 3)], [(0, 1), (WAKE, 1)], [(0, 3), (WAKE + 20e-9, 1)],
                                   [(0, 3), (WAKE_SLEEP + 50e-9, 1), (WAKE, 1), (WAKE + 100e-9, 3)]])
def test_wake_with_codes_other_than_printed_fails(tmp_path, run, codes):
    # a wake into channel 1 from channel 3, whose ch[1:0] does not follow that
    wake_case(tmp_path, first_order(6e-9), channel=1, codes=codes)
    result = run("wake", channel=1)
    assert_failed(result)
    assert "ch[1:0]" in result.stderr


def test_wake_with_a_code_off_its_rails_fails(tmp_path, run):
    wake_case(tmp_path, first_order(6e-9), channel=3)
    text = (tmp_path / "wake.txt").read_text().splitlines()
    names = text[0].split()
    column = names.index("ch_1")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) > WAKE + 100e-9:
            row[column] = "6.0e-01"
    (tmp_path / "wake.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    result = run("wake", channel=3)
    assert_failed(result)
    assert "off both rails" in result.stderr


# WAKE FROM CORE_EN

CORE_LAG = 10e-9  # core_en follows en in control_nets
# The envelope, a boxcar over one carrier period, ripples at twice the carrier where the amplitude
# moves, which shifts a band exit on these slopes by up to 0.04 ns.
EXIT_TOLERANCE = 0.05


def band_exit(band_db, tau, rising):
    """When a first-order rise, or an overshoot of half the level, comes back within band_db for good."""
    if rising:
        return tau * math.log(1 / (1 - 10 ** (-band_db / 20))) * 1e9
    return tau * math.log(0.5 / (10 ** (band_db / 20) - 1)) * 1e9


@pytest.mark.parametrize("rising, tau", [(True, 6e-9), (False, 10e-9)])
def test_core_wake_of_a_known_settling(tmp_path, run, rising, tau):
    gain = first_order(tau) if rising else (lambda after: 5 * (1 + 0.5 * np.exp(-after / tau)))
    wake_case(tmp_path, gain, lag=CORE_LAG)
    result = run("wake")
    assert result.code == 0, result.stderr
    assert result.figures["settled_gain_ns"] == pytest.approx(band_exit(0.5, tau, rising), abs=EXIT_TOLERANCE)
    assert result.figures["analog_wake_ns"] == pytest.approx(band_exit(1.0, tau, rising), abs=EXIT_TOLERANCE)
    assert result.figures["wake_ns"] == pytest.approx(band_exit(1.0, tau, rising) + CORE_LAG * 1e9, abs=EXIT_TOLERANCE)


def test_core_wake_takes_the_last_exit_of_a_tail(tmp_path, run):
    # A bump of 10% (0.83 dB) from 60 ns, falling to nothing at 80 ns, leaves the 0.5 dB band and not
    # the 1 dB one. It is back within 0.5 dB (5.93%) at 80 - 20 x 0.593 ns.
    def gain(after):
        bump = 0.1 * np.clip((80e-9 - after) / 20e-9, 0, 1) * (after > 60e-9)
        return first_order(2e-9)(after) * (1 + bump)

    wake_case(tmp_path, gain, lag=CORE_LAG)
    result = run("wake")
    assert result.code == 0, result.stderr
    assert result.figures["settled_gain_ns"] == pytest.approx(80 - 20 * (10 ** (0.5 / 20) - 1) / 0.1, abs=EXIT_TOLERANCE)
    assert result.figures["analog_wake_ns"] == pytest.approx(band_exit(1.0, 2e-9, True), abs=EXIT_TOLERANCE)


def test_core_wake_outside_half_a_db_in_the_settled_window_prints_no_settled_gain(tmp_path, run):
    # a ripple of 7% (0.6 dB) that lasts, inside 1 dB
    wake_case(tmp_path, lambda after: first_order(2e-9)(after) * (1 + 0.07 * np.sin(2 * math.pi * after / 40e-9)), lag=CORE_LAG)
    result = run("wake")
    assert result.code != 0
    assert "settled_gain_ns" not in result.figures
    assert "analog_wake_ns" in result.figures and "wake_ns" in result.figures
    assert "0.5 dB" in result.stderr


def test_core_wake_without_a_core_en_edge_fails(tmp_path, run):
    wake_case(tmp_path, first_order(6e-9), lag=CORE_LAG, stuck=("core_en", 0.0, WAKE, WAKE + 251e-9))
    result = run("wake")
    assert result.code != 0
    assert "settled_gain_ns" not in result.figures and "analog_wake_ns" not in result.figures
    assert "core_en" in result.stderr


def test_core_edge_is_the_rise_after_a_fall():
    time = np.arange(0, 300e-9, 10e-12)
    core_en = step(time, 50e-9) - step(time, 120e-9) + step(time, 150e-9)
    assert benches.core_edge(time, core_en, VDD, 100e-9, 200e-9) == pytest.approx(150e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        benches.core_edge(time, core_en, VDD, 100e-9, 140e-9)


def test_last_exit_interpolates_to_the_band_edge():
    time = np.linspace(0, 10, 11)
    assert last_exit(time, 2.0 - 0.2 * time, 1.0) == pytest.approx(5.0)
    assert last_exit(time, 0.2 * time - 2.0, 0.5) == pytest.approx(7.5)
    assert last_exit(time, 0 * time, 0.5) is None
    assert last_exit(time, 0.1 * time, 0.5) == 10


def test_core_wake_without_a_core_en_column_fails(tmp_path, run):
    wake_case(tmp_path, first_order(6e-9), lag=CORE_LAG)
    drop_column(tmp_path / "wake.txt", tmp_path / "wake.txt", "core_en")
    result = run("wake")
    assert_failed(result)
    assert "core_en" in result.stderr


@pytest.mark.parametrize("word", ["1.2#@!0e+00", "nan"])
def test_core_wake_with_a_garbled_core_en_fails(tmp_path, run, word):
    wake_case(tmp_path, first_order(6e-9), lag=CORE_LAG)
    text = (tmp_path / "wake.txt").read_text().splitlines()
    column = text[0].split().index("core_en")
    row = text[len(text) // 2].split()
    row[column] = word
    text[len(text) // 2] = " ".join(row)
    (tmp_path / "wake.txt").write_text("\n".join(text) + "\n")
    assert_failed(run("wake"))


# BURST

BURST_ON, BURST_SLEEP, BURST_WAKE = 260 * CLOCK_PERIOD + LAUNCH, 285 * CLOCK_PERIOD + LAUNCH, 410 * CLOCK_PERIOD + LAUNCH
PRECHARGED = 259 * CLOCK_PERIOD + CLOCK_DELAY
SLEEP_KICK = -15e-3
DROOP = -2e-3 / 1e-6


def burst_case(folder, gain, delay=0.4e-9, pulse_delay=60e-9, first_gain=None, off_amps=1e-6, stuck=None):
    first, centre = BURST_ON + 60e-9, BURST_WAKE + pulse_delay
    pieces = [np.arange(0, first - 30e-9, 50e-12), np.arange(first - 30e-9, first + 40e-9, 2e-12),
              np.arange(first + 40e-9, centre - 30e-9, 50e-12), np.arange(centre - 30e-9, centre + 40e-9, 2e-12)]
    time = np.concatenate(pieces)
    first_source = 0.01 * reference(time - first)
    source = first_source + 0.01 * reference(time - centre)
    output = gain * np.interp(time - delay, time, source)
    if first_gain is not None:
        output += (first_gain - gain) * np.interp(time - delay, time, first_source)

    # vb ramps in precharge, settles at 0.62 V while on, takes the sleep kick and droops while off
    edges = [(BURST_ON, BURST_SLEEP), (BURST_WAKE, None)]
    off = time - BURST_SLEEP - 10e-9
    vb = np.where(time < BURST_ON, 0.6 * np.maximum(time - RELEASE, 0) / (257 * CLOCK_PERIOD), 0.62)
    vb = np.where((off > 0) & (time < BURST_WAKE + 10e-9), 0.62 + SLEEP_KICK + DROOP * off, vb)
    nets = control_nets(time, edges, stuck)
    write_table(folder / "burst.txt", ("time", time),
                {"source": source, "output": output, "clk": clock(time), "en": pulse_train(time, edges),
                 "rst_n": step(time, RELEASE), "idda": supply(time, nets, off_amps), "vb": vb,
                 "vref": np.where(time > RELEASE, 0.625, 0.0), **nets})


def test_burst_figures(tmp_path, run):
    burst_case(tmp_path, gain=-4.0, first_gain=6.0)
    result = run("burst")
    assert result.code == 0, result.stderr
    assert result.figures["burst_fidelity"] == pytest.approx(1, abs=1e-3)
    assert result.figures["burst_gain_db"] == pytest.approx(20 * math.log10(8), abs=0.05)
    assert result.figures["first_fidelity"] == pytest.approx(1, abs=1e-3)
    assert result.figures["first_gain_db"] == pytest.approx(20 * math.log10(12), abs=0.05)
    # the precharge ends on the 257th rising clock edge after the release, not half a cycle off
    vb_end = 0.6 * (PRECHARGED - RELEASE) / (257 * CLOCK_PERIOD)
    assert result.figures["vb_minus_vref_mv"] == pytest.approx((vb_end - 0.625) * 1e3, abs=0.01)
    assert result.figures["vb_precharge_error_mv"] == pytest.approx((vb_end - 0.62) * 1e3, abs=0.01)
    wake_error = SLEEP_KICK + DROOP * (BURST_WAKE - BURST_SLEEP - 10e-9)
    assert wake_error < -16e-3
    assert result.figures["vb_wake_error_mv"] == pytest.approx(wake_error * 1e3, abs=0.01)
    assert result.figures["off_current_ua"] == pytest.approx(1, abs=1e-3)


def test_burst_without_gain_prints_no_fidelity(tmp_path, run):
    burst_case(tmp_path, gain=1.0)
    result = run("burst")
    assert result.code != 0
    assert "burst_fidelity" not in result.figures
    assert "first_fidelity" not in result.figures
    assert result.figures["burst_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert "not amplified" in result.stderr


def test_first_pulse_without_gain_prints_no_first_fidelity(tmp_path, run):
    burst_case(tmp_path, gain=-4.0, first_gain=1.0)
    result = run("burst")
    assert result.code != 0
    assert "first_fidelity" not in result.figures
    assert result.figures["burst_fidelity"] == pytest.approx(1, abs=1e-3)
    assert result.figures["first_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert "first pulse" in result.stderr


def test_burst_pulse_in_the_wrong_place_fails(tmp_path, run):
    burst_case(tmp_path, gain=-4.0, pulse_delay=80e-9)
    assert_failed(run("burst"))


def test_burst_with_off_current_above_the_limit_prints_no_fidelity(tmp_path, run):
    burst_case(tmp_path, gain=-4.0, off_amps=5.5e-6)
    result = run("burst")
    assert result.code != 0
    assert "burst_fidelity" not in result.figures and "first_fidelity" not in result.figures
    assert result.figures["off_current_ua"] == pytest.approx(5.5, abs=1e-3)
    assert result.figures["burst_gain_db"] == pytest.approx(20 * math.log10(8), abs=0.05)


def test_burst_with_the_core_left_half_on_prints_no_fidelity(tmp_path, run):
    # control nets floating at their operating point keep the core half on through the off time
    burst_case(tmp_path, gain=-4.0, stuck=("core_en", 0.55, BURST_SLEEP + 20e-9, BURST_WAKE))
    result = run("burst")
    assert result.code != 0
    assert "burst_fidelity" not in result.figures and "first_fidelity" not in result.figures
    assert "core_en" in result.stderr


# SHORT BURSTS

SHORT_FIRST = 262 * CLOCK_PERIOD + LAUNCH
SHORT_PERIOD = 133 * CLOCK_PERIOD
SHORT_WAKE = SHORT_FIRST + 20 * SHORT_PERIOD


def short_bursts_case(folder, tau=10e-9, off_amps=None, widths=None, count=20, stuck=None, drift=-0.4e-3 / 1e-6):
    widths = widths or [1 + k % 2 for k in range(count)]
    rises = [SHORT_FIRST + k * SHORT_PERIOD for k in range(count)]
    en_edges = [(rise, rise + width * CLOCK_PERIOD) for rise, width in zip(rises, widths)] + [(SHORT_WAKE, None)]
    time = np.concatenate((np.arange(0, SHORT_WAKE - 60e-9, 0.5e-9), np.arange(SHORT_WAKE - 60e-9, SHORT_WAKE + 251e-9, 4e-12)))

    # the core stays on for six cycles after each short en pulse
    nets = control_nets(time, [(rise, rise + 6 * CLOCK_PERIOD) for rise in rises] + [(SHORT_WAKE, None)], stuck)
    levels = 1e-6 * np.ones(count) if off_amps is None else np.asarray(off_amps)
    off = np.full_like(time, levels[0])
    for rise, level in zip(rises, levels):
        off = np.where(time > rise + 100e-9, level, off)
    source = tone_window(time, SHORT_WAKE)
    output = first_order(tau)(np.maximum(time - SHORT_WAKE, 0)) * source * (time > SHORT_WAKE)
    write_table(folder / "short_bursts.txt", ("time", time),
                {"source": source, "output": output, "clk": clock(time), "en": pulse_train(time, en_edges),
                 "rst_n": step(time, RELEASE), "idda": supply(time, nets, off),
                 "vb": 0.62 + drift * np.maximum(time - SHORT_FIRST, 0), **nets})


def test_short_bursts_figures(tmp_path, run):
    short_bursts_case(tmp_path, tau=8e-9)
    result = run("short_bursts")
    assert result.code == 0, result.stderr
    assert result.figures["wake_ns"] == pytest.approx(wake_ns_of_first_order(8e-9), abs=0.4)
    # 0.4 mV/us over 20 periods of 133 cycles (21.3 us)
    assert result.figures["vb_drift_mv"] == pytest.approx(-0.4 * 20 * SHORT_PERIOD / 1e-6, abs=1e-3)
    assert result.figures["off_current_ua"] == pytest.approx(1, abs=1e-3)


def test_short_bursts_rising_vb(tmp_path, run):
    short_bursts_case(tmp_path, drift=0.1e-3 / 1e-6)
    result = run("short_bursts")
    assert result.figures["vb_drift_mv"] == pytest.approx(0.1 * 20 * SHORT_PERIOD / 1e-6, abs=1e-3)


@pytest.mark.parametrize("ascending", [True, False])
def test_short_bursts_worst_off_current_in_both_orders(tmp_path, run, ascending):
    # the current set at each rise holds through the off time that follows it
    levels = np.linspace(1e-6, 3e-6, 20)
    short_bursts_case(tmp_path, off_amps=levels if ascending else levels[::-1])
    result = run("short_bursts")
    assert result.code == 0, result.stderr
    assert result.figures["off_current_ua"] == pytest.approx(3, abs=1e-3)


def test_short_bursts_with_one_off_time_above_the_limit_prints_no_wake(tmp_path, run):
    levels = np.full(20, 1e-6)
    levels[7] = 5.2e-6
    short_bursts_case(tmp_path, off_amps=levels)
    result = run("short_bursts")
    assert result.code != 0
    assert "wake_ns" not in result.figures
    assert result.figures["off_current_ua"] == pytest.approx(5.2, abs=1e-3)


def test_short_bursts_with_hold_left_closed_prints_no_wake(tmp_path, run):
    middle = SHORT_FIRST + 12 * SHORT_PERIOD
    short_bursts_case(tmp_path, stuck=("hold", VDD, middle - 300e-9, middle))
    result = run("short_bursts")
    assert result.code != 0
    assert "wake_ns" not in result.figures
    assert "hold" in result.stderr and "off time 12" in result.stderr


@pytest.mark.parametrize("widths", [[1] * 20, [1, 1] + [2, 1] * 9, [1, 2] * 9 + [3, 2]])
def test_short_bursts_of_the_wrong_widths_fail(tmp_path, run, widths):
    short_bursts_case(tmp_path, widths=widths)
    assert_failed(run("short_bursts"))


def test_nineteen_short_bursts_fail(tmp_path, run):
    short_bursts_case(tmp_path, count=19)
    assert_failed(run("short_bursts"))


# SETTLED WINDOW

def falling_tone(window_end):
    """A tone from 5 ns before a wake at 20 ns to window_end after it, its gain falling by 1 dB every 50 ns."""
    time = np.arange(0, 20e-9 + window_end + 5e-9, 1 / CARRIER / 40)
    source = np.interp(time, [13e-9, 15e-9, 20e-9 + window_end - 2e-9, 20e-9 + window_end], [0, 0.01, 0.01, 0])
    source = source * np.cos(2 * math.pi * CARRIER * time)
    gain = np.where(time > 20e-9, 10 ** (-(time - 20e-9) / 50e-9 / 20), 0.0)
    return time, source, 5 * gain * source


@pytest.mark.parametrize("window", [30e-9, 50e-9])
def test_settled_level_is_the_mean_over_the_window_asked_for(window):
    time, source, output = falling_tone(110e-9)
    tone = benches._settled_tone(time, source, output, 20e-9, CARRIER, window)
    assert tone.stop - tone.start == pytest.approx(window, rel=1e-6)
    middle = tone.stop - 20e-9 - window / 2
    assert 20 * math.log10(tone.settled / (0.05 * 10 ** (-middle / 50e-9 / 20))) == pytest.approx(0, abs=0.05)


def test_tone_too_short_for_the_model_window_fails():
    time, source, output = falling_tone(90e-9)
    benches._settled_tone(time, source, output, 20e-9, CARRIER, 30e-9)
    with pytest.raises(MeasureError):
        benches._settled_tone(time, source, output, 20e-9, CARRIER, 50e-9)
