import math

import numpy as np
import pytest

from conftest import assert_failed, write_channel, write_table
from meas import pulse
from meas.channel import Channel
from meas.pulse import PULSE_PERIOD, SPAN

STEP = 1e-12
CARRIER = Channel(2).centre


def reference(time, carrier=CARRIER):
    return pulse.reference(time, carrier)


def grid(start, stop):
    return np.arange(start, stop, STEP)


# FIDELITY

def test_identical_pulse_gives_one():
    time = grid(-20e-9, 40e-9)
    assert pulse.fidelity(time, reference(time), CARRIER) == pytest.approx(1, abs=1e-4)


def test_delayed_inverted_scaled_pulse_gives_one():
    time = grid(-20e-9, 40e-9)
    assert pulse.fidelity(time, -3 * reference(time - 0.37e-9), CARRIER) == pytest.approx(1, abs=1e-3)


def test_equal_echo_gives_one_over_root_two():
    # y = r(t) + r(t - 30 ns): the two copies do not overlap, so the peak is 1 / sqrt(2)
    time = grid(-20e-9, 60e-9)
    assert pulse.fidelity(time, reference(time) + reference(time - 30e-9), CARRIER) == pytest.approx(1 / math.sqrt(2), abs=2e-3)


def test_stretched_pulse_gives_its_correlation():
    stretch = 1.02
    fine = np.arange(-3 * SPAN * PULSE_PERIOD, 3 * SPAN * PULSE_PERIOD, 0.1e-12)
    stretched = reference(fine / stretch)
    # direct integrals over a few lags near zero, where the peak lies for two pulses centred alike
    lags = np.arange(-60e-12, 61e-12, 2e-12)
    norm = math.sqrt(np.trapezoid(reference(fine) ** 2, fine) * np.trapezoid(stretched ** 2, fine))
    expected = max(abs(np.trapezoid(stretched * reference(fine - lag), fine)) for lag in lags) / norm
    assert 0.5 < expected < 0.98
    time = grid(-30e-9, 30e-9)
    assert pulse.fidelity(time, reference(time / stretch), CARRIER) == pytest.approx(expected, abs=3e-3)


def test_flat_output_fails():
    time = grid(0, 20e-9)
    with pytest.raises(pulse.MeasureError):
        pulse.fidelity(time, np.full_like(time, 0.3), CARRIER)


# PULSE BENCH

def pulse_case(folder, output_of, centre=320e-9, source_of=None, carrier=CARRIER):
    time = np.concatenate((np.arange(290e-9, 300e-9, 50e-12), np.arange(300e-9, 360e-9, 2e-12)))
    source = (source_of or (lambda t: 0.01 * reference(t - centre, carrier)))(time)
    write_table(folder / "pulse.txt", ("time", time), {"source": source, "output": output_of(time, source)})


def test_pulse_bench_gain_and_fidelity(tmp_path, run):
    # output = 2 vs: 12.04 dB of the available power into 50 ohm
    pulse_case(tmp_path, lambda t, s: 2 * np.interp(t - 0.5e-9, t, s))
    result = run("pulse")
    assert result.code == 0, result.stderr
    assert result.figures["fidelity"] == pytest.approx(1, abs=1e-3)
    assert result.figures["pulse_gain_db"] == pytest.approx(20 * math.log10(4), abs=0.05)


def test_pulse_bench_half_gain(tmp_path, run):
    pulse_case(tmp_path, lambda t, s: -0.5 * s)
    result = run("pulse")
    assert result.figures["pulse_gain_db"] == pytest.approx(0, abs=0.05)


def test_pulse_bench_wrong_source_fails(tmp_path, run):
    # the deck's carrier at 3.5 GHz is not the reference pulse
    pulse_case(tmp_path, lambda t, s: s,
               source_of=lambda t: 0.01 * pulse.rrc(t - 320e-9) * np.cos(2 * math.pi * 3.5e9 * (t - 320e-9)))
    assert_failed(run("pulse"))


def test_pulse_bench_short_run_fails(tmp_path, run):
    time = np.arange(300e-9, 325e-9, 2e-12)
    source = 0.01 * reference(time - 320e-9)
    write_table(tmp_path / "pulse.txt", ("time", time), {"source": source, "output": source})
    assert_failed(run("pulse"))


# CHANNELS

@pytest.mark.parametrize("number", [1, 3])
def test_pulse_bench_on_the_channel_asked_for(tmp_path, run, number):
    pulse_case(tmp_path, lambda t, s: 2 * np.interp(t - 0.5e-9, t, s), carrier=Channel(number).centre)
    write_channel(tmp_path, number)
    result = run("pulse", channel=number)
    assert result.code == 0, result.stderr
    assert result.figures["fidelity"] == pytest.approx(1, abs=1e-3)
    assert result.figures["channel"] == number
    assert result.figures["fc_mhz"] == pytest.approx(Channel(number).centre / 1e6)


@pytest.mark.parametrize("number", [1, 3])
def test_pulse_on_channel_2_fails_where_the_channel_is_asked_for(tmp_path, run, number):
    # the deck printed the channel asked for, but its source stayed on the channel 2 carrier
    pulse_case(tmp_path, lambda t, s: 2 * s)
    write_channel(tmp_path, number)
    assert_failed(run("pulse", channel=number))


def test_fidelity_against_the_wrong_channel_is_low():
    time = grid(-20e-9, 40e-9)
    outer = reference(time, Channel(3).centre)
    assert pulse.fidelity(time, outer, Channel(3).centre) == pytest.approx(1, abs=1e-4)
    assert pulse.fidelity(time, outer, Channel(2).centre) < 0.5
