import math

import numpy as np
import pytest
import skrf

from conftest import assert_failed, run_module, write_channel, write_table
from meas import rf
from meas.channel import Channel
from meas.waveform import BOLTZMANN

LOW, HIGH = Channel(2).band
CARRIER = Channel(2).centre


def sweep():
    return np.geomspace(0.1e9, 20.5e9, 400)


def db_line(frequency, at_low, at_high, band=(LOW, HIGH)):
    """A value in dB that runs linearly in frequency through at_low at the low edge and at_high at the high edge.

    It is flat beyond 200 MHz outside the band, so that S11 stays below 0 dB.
    """
    low, high = band
    slope = (at_high - at_low) / (high - low)
    return np.interp(frequency, [low - 200e6, high + 200e6], [at_low - slope * 200e6, at_high + slope * 200e6])


def write_sparams(folder, s11, s21, s12, s22):
    write_table(folder / "sparams.txt", ("frequency", sweep()), {"s11": s11, "s21": s21, "s12": s12, "s22": s22})


# S-PARAMETERS

@pytest.mark.parametrize("low, high", [(-5.0, -15.0), (-15.0, -5.0)])
def test_worst_edges_in_both_orders(tmp_path, run, low, high):
    frequency = sweep()
    s11 = 10 ** (db_line(frequency, low, high) / 20) * np.exp(0.3j)
    s21 = 10 ** (db_line(frequency, -high, -low) / 20) * np.exp(-1j)
    write_sparams(tmp_path, s11, s21, 0 * s11, 0.5 + 0 * s11)
    result = run("sparams")
    assert result.code == 0, result.stderr
    assert result.figures["s11_max_db"] == pytest.approx(-5, abs=1e-6)
    assert result.figures["s21_min_db"] == pytest.approx(5, abs=1e-6)
    # unilateral: mu = 1 / |S22|
    assert result.figures["mu_min"] == pytest.approx(2, abs=1e-9)


def test_mu_of_matched_attenuator(tmp_path, run):
    # S11 = S22 = 0 and S21 = S12 = a give mu = 1 / a^2; a dips to 0.8 at one frequency
    frequency = sweep()
    a = np.where(np.arange(len(frequency)) == 350, 0.8, 0.5)
    write_sparams(tmp_path, 1e-6 + 0 * a + 0j, a + 0j, a + 0j, 1e-6 + 0 * a + 0j)
    result = run("sparams")
    assert result.figures["mu_min"] == pytest.approx(1 / 0.64, rel=1e-5)
    written = skrf.Network(str(tmp_path / "sagpulse_rf.s2p"))
    assert np.allclose(written.s[:, 1, 0], a)
    assert np.allclose(written.f, frequency)


def test_mu_below_one_for_a_potentially_unstable_two_port():
    s = np.array([[[0.9, 0.2], [3.0, 0.9]]], dtype=complex)
    delta = 0.81 - 0.6
    expected = (1 - 0.81) / (abs(0.9 - delta * 0.9) + 0.6)
    assert rf.mu_factor(s)[0] == pytest.approx(expected)
    assert rf.mu_factor(s)[0] < 1


def test_short_sweep_fails(tmp_path, run):
    frequency = np.geomspace(1e9, 10e9, 50)
    write_table(tmp_path / "sparams.txt", ("frequency", frequency),
                {name: 0.5 + 0j * frequency for name in ("s11", "s21", "s12", "s22")})
    assert_failed(run("sparams"))


def test_real_columns_fail(tmp_path, run):
    frequency = sweep()
    write_table(tmp_path / "sparams.txt", ("frequency", frequency),
                {name: 0.5 + 0 * frequency for name in ("s11", "s21", "s12", "s22")})
    assert_failed(run("sparams"))


def outer_edge_bump(frequency, number, at_edge, elsewhere, width=100e6):
    """at_edge within width of the outer edge of channel 1 or 3, which lies 500 MHz from the band of channel 2."""
    edge = Channel(number).band[0 if number == 1 else 1]
    return np.interp(frequency, [edge - width - 1e6, edge - width, edge + width, edge + width + 1e6],
                     [elsewhere, at_edge, at_edge, elsewhere])


@pytest.mark.parametrize("number", [1, 3])
def test_sparams_edges_of_the_outer_channels(tmp_path, run, number):
    frequency = sweep()
    s11_db = outer_edge_bump(frequency, number, -5.0, -20.0)
    s21_db = outer_edge_bump(frequency, number, 8.0, 20.0)
    write_sparams(tmp_path, 10 ** (s11_db / 20) + 0j, 10 ** (s21_db / 20) + 0j, 0j * frequency, 0.5 + 0j * frequency)
    write_channel(tmp_path, number)
    result = run("sparams", channel=number)
    assert result.code == 0, result.stderr
    assert result.figures["s11_max_db"] == pytest.approx(-5, abs=1e-6)
    assert result.figures["s21_min_db"] == pytest.approx(8, abs=1e-6)
    write_channel(tmp_path, 2)
    result = run("sparams")
    assert result.figures["s11_max_db"] == pytest.approx(-20, abs=1e-6)
    assert result.figures["s21_min_db"] == pytest.approx(20, abs=1e-6)


# NOISE

def noise_density(nf_db, celsius):
    kelvin = celsius + 273.15
    return np.sqrt(4 * BOLTZMANN * kelvin * 50 + (10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)


@pytest.mark.parametrize("low, high", [(4.2, 2.0), (2.0, 4.2)])
@pytest.mark.parametrize("celsius", [-20, 85])
def test_noise_edges_in_both_orders(tmp_path, run, low, high, celsius):
    frequency = np.linspace(3.5e9, 4.5e9, 101)
    nf_db = np.interp(frequency, [3.5e9, LOW + 20e6, 3.9e9, HIGH - 20e6, 4.5e9], [low, low, 1.0, high, high])
    write_table(tmp_path / "noise.txt", ("frequency", frequency), {"inoise": noise_density(nf_db, celsius)})
    result = run("noise", temp=celsius)
    assert result.code == 0, result.stderr
    assert result.figures["nf_edge_db"] == pytest.approx(4.2, abs=1e-3)
    assert result.figures["nf_band_db"] == pytest.approx(4.2, abs=1e-3)


@pytest.mark.parametrize("number", [1, 3])
def test_noise_edges_of_the_outer_channels(tmp_path, run, number):
    # 4 dB near the channel's outer edge and 1 dB elsewhere
    centre = Channel(number).centre
    frequency = np.linspace(centre - 500e6, centre + 500e6, 101)
    nf_db = outer_edge_bump(frequency, number, 4.0, 1.0, width=20e6)
    write_table(tmp_path / "noise.txt", ("frequency", frequency), {"inoise": noise_density(nf_db, 25)})
    write_channel(tmp_path, number)
    result = run("noise", channel=number)
    assert result.code == 0, result.stderr
    assert result.figures["nf_edge_db"] == pytest.approx(4.0, abs=1e-3)
    assert result.figures["nf_band_db"] == pytest.approx(4.0, abs=1e-3)


def test_noise_sweep_of_channel_2_fails_at_channel_1(tmp_path, run):
    frequency = np.linspace(3.5e9, 4.5e9, 101)
    write_table(tmp_path / "noise.txt", ("frequency", frequency), {"inoise": noise_density(2 + 0 * frequency, 25)})
    write_channel(tmp_path, 1)
    assert_failed(run("noise", channel=1))


def test_noise_band_worst_inside(tmp_path, run):
    frequency = np.linspace(3.5e9, 4.5e9, 101)
    nf_db = np.interp(frequency, [3.5e9, LOW + 20e6, 4.0e9, HIGH - 20e6, 4.5e9], [3.0, 3.0, 3.6, 2.5, 2.5])
    write_table(tmp_path / "noise.txt", ("frequency", frequency), {"inoise": noise_density(nf_db, 25)})
    result = run("noise")
    assert result.figures["nf_edge_db"] == pytest.approx(3.0, abs=1e-3)
    assert result.figures["nf_band_db"] == pytest.approx(3.6, abs=1e-3)


def test_noise_below_the_source_fails(tmp_path, run):
    frequency = np.linspace(3.5e9, 4.5e9, 11)
    write_table(tmp_path / "noise.txt", ("frequency", frequency), {"inoise": 0.5 * noise_density(0 * frequency, 25)})
    assert_failed(run("noise"))


def test_noise_without_temperature_fails(tmp_path):
    frequency = np.linspace(3.5e9, 4.5e9, 11)
    write_table(tmp_path / "noise.txt", ("frequency", frequency), {"inoise": noise_density(2 + 0 * frequency, 25)})
    assert_failed(run_module(tmp_path, "noise"))


# COMPRESSION

def compressed(a1, a3):
    """A matched cubic stage: output a1 v - a3 v^3 of the port voltage v = vs / 2, and its exact P1dB."""
    port = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * a3 / a1))
    return (lambda vs: a1 * (vs / 2) - a3 * (vs / 2) ** 3), rf.available_dbm(2 * port)


def p1db_case(folder, stage, levels=rf.P1DB_LEVELS_DBM, carrier=CARRIER):
    time = np.arange(rf.P1DB_START - 10e-9, rf.P1DB_START + rf.P1DB_STEP * len(levels) + 1e-9, 2e-12)
    index = np.clip(np.floor((time - rf.P1DB_START) / rf.P1DB_STEP).astype(int), 0, len(levels) - 1)
    amplitude = np.sqrt(8 * 50 * 10 ** (np.asarray(levels)[index] / 10) * 1e-3)
    source = amplitude * np.cos(2 * math.pi * carrier * time)
    write_table(folder / "p1db.txt", ("time", time), {"source": source, "output": stage(source)})


@pytest.mark.parametrize("a3", [150.0, 400.0])
def test_p1db_of_a_cubic_stage(tmp_path, run, a3):
    stage, expected = compressed(4.0, a3)
    p1db_case(tmp_path, stage)
    result = run("p1db")
    assert result.code == 0, result.stderr
    assert result.figures["p1db_in_dbm"] == pytest.approx(expected, abs=0.15)
    assert result.figures["p1db_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.05)


def test_p1db_without_compression_fails(tmp_path, run):
    p1db_case(tmp_path, lambda vs: 3 * vs)
    assert_failed(run("p1db"))


def test_p1db_with_other_steps_fails(tmp_path, run):
    p1db_case(tmp_path, compressed(4.0, 150.0)[0], levels=rf.P1DB_LEVELS_DBM - 2)
    assert_failed(run("p1db"))


@pytest.mark.parametrize("number", [1, 3])
def test_p1db_on_the_outer_channels(tmp_path, run, number):
    stage, expected = compressed(4.0, 150.0)
    p1db_case(tmp_path, stage, carrier=Channel(number).centre)
    write_channel(tmp_path, number)
    result = run("p1db", channel=number)
    assert result.code == 0, result.stderr
    assert result.figures["p1db_in_dbm"] == pytest.approx(expected, abs=0.15)
    assert result.figures["p1db_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.05)


def test_p1db_read_on_the_channel_2_carrier_fails(tmp_path, run):
    # a channel 3 tone read at 3993.6 MHz beats over each step, so the steps are not found
    p1db_case(tmp_path, compressed(4.0, 150.0)[0], carrier=Channel(3).centre)
    assert_failed(run("p1db"))
