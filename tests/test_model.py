import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_channel, write_table
from meas import model, model_bench
from meas.channel import Channel
from meas.waveform import MeasureError, read_table

OSDI = ROOT / "build" / "model" / "sagpulse.osdi"


def known_gain():
    return model.Rational(0.0, np.array([-8.8e9 + 31.0e9j, -8.8e9 + 22.6e9j]),
                          np.array([4.0e9 - 9.0e9j, -2.5e9 + 6.0e9j]))


CHANNEL = Channel(2)
CARRIER = CHANNEL.centre


def sweep():
    return np.geomspace(0.1e9, 20.5e9, 463)


# VECTOR FIT

def test_known_rational_is_recovered():
    frequency, known = sweep(), known_gain()
    fitted = model.fit_rational(frequency, known.response(frequency), "S21", CHANNEL)
    assert len(fitted.poles) == 2
    order = np.argsort(fitted.poles.imag)
    assert np.allclose(fitted.poles[order], known.poles[::-1], rtol=1e-4)
    assert np.allclose(fitted.residues[order], known.residues[::-1], rtol=1e-3)
    assert model.in_band_error_db(frequency, known.response(frequency), fitted.response(frequency), CHANNEL) < 1e-3


def test_halved_response_is_not_the_known_one():
    frequency, known = sweep(), known_gain()
    fitted = model.fit_rational(frequency, 0.5 * known.response(frequency), "S21", CHANNEL)
    error = model.in_band_error_db(frequency, known.response(frequency), fitted.response(frequency), CHANNEL)
    assert error == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_response_with_nan_fails():
    frequency, known = sweep(), known_gain()
    response = known.response(frequency)
    response[100] = np.nan
    with pytest.raises(MeasureError):
        model.fit_rational(frequency, response, "S21", CHANNEL)


def test_real_response_fails():
    frequency = sweep()
    with pytest.raises(MeasureError):
        model.fit_rational(frequency, np.abs(known_gain().response(frequency)), "S21", CHANNEL)


def test_sweep_short_of_the_fit_range_fails():
    frequency = np.geomspace(3e9, 5e9, 200)
    with pytest.raises(MeasureError):
        model.fit_rational(frequency, known_gain().response(frequency), "S21", CHANNEL)


def test_noise_that_no_fit_follows_fails():
    frequency = sweep()
    noise = np.random.default_rng(3).normal(size=(2, len(frequency)))
    with pytest.raises(MeasureError):
        model.fit_rational(frequency, noise[0] + 1j * noise[1], "S21", CHANNEL)


# S21 COMPARISON

@pytest.mark.parametrize("low, high", [(0.3, -0.1), (-0.1, 0.3), (0.1, -0.3)])
def test_s21_error_is_the_worst_point_in_either_order(low, high):
    frequency = sweep()
    known = known_gain().response(frequency)
    edges = CHANNEL.band
    tilt = low + (high - low) * (frequency - edges[0]) / (edges[1] - edges[0])
    other = known * 10 ** (tilt / 20)
    assert model_bench.s21_error_db(frequency, known, frequency, other, CHANNEL) == pytest.approx(0.3, abs=1e-6)
    assert model_bench.s21_error_db(frequency, other, frequency, known, CHANNEL) == pytest.approx(0.3, abs=1e-6)


# SETTLING TIME CONSTANTS

def tone_run(rise, fall, delay, woken=20e-9, asleep=180e-9, stop=230e-9, carrier=CARRIER, tail=(0.0, 1e-8), rise_delay=None):
    rise_delay = delay if rise_delay is None else rise_delay
    time = np.arange(0, stop, 2e-12)
    after = np.maximum(time - woken - rise_delay, 0)
    gain = np.where(time < woken + rise_delay, 0.0, (1 - np.exp(-after / rise)) * (1 + tail[0] * np.exp(-after / tail[1])))
    at_sleep = 1 - math.exp(-(asleep - woken - rise_delay) / rise)
    decay = at_sleep * np.exp(-np.maximum(time - asleep - delay, 0) / fall)
    gain = np.where(time < asleep + delay, gain, decay)
    return time, 0.03 * gain * np.cos(2 * math.pi * carrier * time)


def turn_on_of(time, output, carrier=CARRIER, woken=20e-9):
    """The tone's part of a run without a kick, from it and its copy with the tone inverted."""
    source = np.cos(2 * math.pi * carrier * time)
    grid, _, tone = model.split_runs((time, source, output), (time, -source, -output), (woken, woken),
                                     woken - model.TONE_SPAN[0], woken + model.TONE_SPAN[1])
    return grid, tone


@pytest.mark.parametrize("rise, fall", [(0.5e-9, 0.25e-9), (2e-9, 4e-9)])
def test_known_time_constants_are_recovered(rise, fall):
    time, output = tone_run(rise, fall, 0.2e-9)
    delay, wake_tau, sleep_tau, share, tail_tau = model.wake_taus(time, output, 20e-9, 180e-9, 0.2e-9, 120e-9, 170e-9,
                                                                   CARRIER, turn_on_of(time, output))
    # no tail: what the fit finds is below 0.2 % of the gain once the rise is over
    assert abs(share) * math.exp(-max(model.TAIL_START, model.TAIL_START_TAUS * rise) / tail_tau) < 0.002
    assert delay == pytest.approx(0.2e-9, abs=5e-12)
    assert wake_tau == pytest.approx(rise, rel=0.02)
    assert sleep_tau == pytest.approx(fall, rel=0.02)


@pytest.mark.parametrize("share, tau", [(0.12, 20e-9), (-0.08, 8e-9)])
def test_known_slow_tail_is_recovered(share, tau):
    # the tail keeps its sign, and the fast rise under it is found as if it were alone
    time, output = tone_run(0.4e-9, 0.3e-9, 0.2e-9, tail=(share, tau))
    _, wake_tau, _, fitted_share, fitted_tau = model.wake_taus(time, output, 20e-9, 180e-9, 0.2e-9, 120e-9, 170e-9,
                                                               CARRIER, turn_on_of(time, output))
    assert fitted_share == pytest.approx(share, rel=0.05)
    assert fitted_tau == pytest.approx(tau, rel=0.05)
    assert wake_tau == pytest.approx(0.4e-9, rel=0.05)


def test_tail_without_points_before_the_settled_window_fails():
    centres = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        model.wake_tail(centres, np.ones_like(centres), 20e-9, 22e-9)


def test_tail_of_a_garbled_envelope_fails():
    centres = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        model.wake_tail(centres, np.full_like(centres, np.nan), 20e-9, 90e-9)


def test_settling_times_follow_the_limit():
    # a first-order rise settles within 1 dB after tau ln(1 / (1 - 10^(-1/20)))
    time, output = tone_run(1e-9, 1e-9, 0.0)
    centres = time[::8]
    level = 1 - np.exp(-np.maximum(centres - 20e-9, 0) / 1e-9)
    times = model.settling_times(centres, level, 20e-9, [1.0], above=True)
    assert times[0] == pytest.approx(1e-9 * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.01)


def test_envelope_that_never_settles_fails():
    centres = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        model.settling_times(centres, np.full_like(centres, 0.5), 10e-9, [1.0], above=True)


def test_flat_output_fails():
    time = np.arange(0, 230e-9, 2e-12)
    with pytest.raises(MeasureError):
        model.wake_taus(time, 0 * time, 20e-9, 180e-9, 0.0, 120e-9, 170e-9, CARRIER, turn_on_of(time, 0 * time))


# ENABLE KICK

def kick_grid():
    return np.arange(18e-9, 29e-9, 1e-12)


def test_known_kick_is_recovered():
    # a ringing of 4.8 GHz with 0.16 ns on the kick, as the cured core shows at ff_cold
    known = (0.5, 0.04e-9, 0.22e-9, 0.15e-9, -0.28, 0.16e-9, 4.8e9, 0.3)
    kick, residual = model.fit_kick(kick_grid(), model.kick_shape(kick_grid(), 20e-9, *known), 20e-9)
    assert kick[:4] == pytest.approx(known[:4], rel=0.02)
    assert kick[4:7] == pytest.approx(known[4:7], rel=0.02)
    assert math.cos(kick[7] - known[7]) > math.cos(0.02)
    assert residual < 1e-4


def test_negative_kick_without_ringing_keeps_its_sign():
    known = (-0.3, 0.05e-9, 0.4e-9, 0.5e-9)
    kick, _ = model.fit_kick(kick_grid(), model.kick_shape(kick_grid(), 20e-9, *known) + 0.01, 20e-9)
    assert kick[:4] == pytest.approx(known, rel=0.02)
    assert np.max(np.abs(model.kick_shape(kick_grid(), 20e-9, 0, *kick[1:4], *kick[4:]))) < 0.003


def test_run_too_short_for_the_kick_fails():
    grid = np.arange(18e-9, 21e-9, 1e-12)
    with pytest.raises(MeasureError):
        model.fit_kick(grid, model.kick_shape(grid, 20e-9, 0.5, 0.1e-9, 0.2e-9, 0.2e-9), 20e-9)


@pytest.mark.parametrize("kick", ["flat", "nan"])
def test_kick_that_cannot_be_fitted_fails(kick):
    grid = kick_grid()
    values = np.zeros_like(grid) if kick == "flat" else np.where(grid > 21e-9, np.nan, 0.1)
    with pytest.raises(MeasureError):
        model.fit_kick(grid, values, 20e-9)


# PARAMETER CARD

def test_card_round_trip(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(model.model_card("fitted", known_gain(), known_gain(), 0.5e-9, 0.4e-9, (0.5, 1e-10, 2e-10, 2e-10), 0.6, 30e-15))
    values = model.read_card(path)
    assert values["gain_pole_im1"] == pytest.approx(31.0e9)
    assert values["gain_residue_im2"] == pytest.approx(6.0e9)
    assert values["wake_tau"] == pytest.approx(0.5e-9)
    assert values["enable_delay"] == pytest.approx(2e-10)
    assert values["enable_capacitance"] == pytest.approx(30e-15)


def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_card(tmp_path / "card.spice")


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "nan.txt"])
def test_garbled_card_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "card.spice")
    with pytest.raises(MeasureError):
        model.read_card(tmp_path / "card.spice")


# BENCH INPUTS

@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt", "garbled.txt", "short_row.txt", "nan.txt"])
def test_garbled_sparams_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "sparams.txt")
    with pytest.raises(MeasureError):
        model_bench.sparams(tmp_path)


def test_bench_without_its_environment_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "meas.model_bench"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert done.returncode != 0
    assert "error: model:" in done.stderr and done.stdout == ""


# VERILOG-A MODEL IN NGSPICE

def run_model_deck(tmp_path, card, body):
    (tmp_path / "card.spice").write_text(card)
    (tmp_path / "run.sp").write_text("sagpulse_model check\n.include card.spice\n" + body + "\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout


def test_compiled_model_gives_the_fitted_s21_and_s11(tmp_path):
    assert OSDI.is_file(), "build/model/sagpulse.osdi is missing: run make model"
    gain = known_gain()
    match = model.Rational(0.2, np.array([-5e9 + 24e9j]), np.array([-2e9 + 1e9j]))
    card = model.model_card("fitted", gain, match, 1e-9, 1e-9, (0.0, 1e-10, 1e-10, 1e-11), 0.6, 0.0)
    run_model_deck(tmp_path, card, """ven en 0 1.2
v1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
v2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
cmixer rf_out 0 100f
nmodel rf_in rf_out en 0 fitted
.control
sp lin 41 1G 9G
set wr_singlescale
set wr_vecnames
let s11 = s_1_1
let s21 = s_2_1
wrdata sparams.txt s11 s21
.endc""")
    frequency, s11, s21 = model_bench.sparams(tmp_path)
    assert np.allclose(s21, gain.response(frequency), rtol=1e-6, atol=1e-9)
    assert np.allclose(s11, match.response(frequency), rtol=1e-6, atol=1e-9)


def step_output(tmp_path, card, enable, stop, steps=("10p", "20p")):
    """rf_out of the card with 0.1 V on rf_in, 50 ohm on rf_out and en driven by the given source."""
    run_model_deck(tmp_path, card, f"""ven en 0 {enable}
vin rf_in 0 dc 0.1
rload rf_out 0 50
nmodel rf_in rf_out en 0 fitted
.control
tran {steps[0]} {stop} 0 {steps[1]}
set wr_singlescale
set wr_vecnames
let output = v(rf_out)
wrdata step.txt output
.endc""")
    data = read_table(tmp_path / "step.txt", ["output"])
    return data["scale"], data["output"]


def test_compiled_model_settles_with_its_time_constant(tmp_path):
    assert OSDI.is_file(), "build/model/sagpulse.osdi is missing: run make model"
    flat = model.Rational(0.0, np.array([-1e10 + 1e6j]), np.array([0.0 + 0.0j]))
    card = model.model_card("fitted", flat, flat, 2e-9, 1e-9, (0.0, 1e-10, 1e-10, 1e-11), 0.6, 30e-15)
    card = card.replace("gain_direct=0", "gain_direct=1")
    time, output = step_output(tmp_path, card, "pwl(0 0 10n 0 10.01n 1.2 30n 1.2 30.01n 0)", "50n")
    # vin is the whole port voltage and S11 = 0, so a1 = 0.1 V and the settled output is 0.1 V
    assert np.interp(10.005e-9 + 2e-9, time, output) == pytest.approx(0.1 * (1 - math.exp(-1)), rel=0.02)
    assert np.interp(10.005e-9 + 10e-9, time, output) == pytest.approx(0.1, rel=0.01)
    assert np.interp(30.005e-9 + 1e-9, time, output) == pytest.approx(0.1 * math.exp(-1), rel=0.03)


def test_compiled_model_follows_its_slow_tail(tmp_path):
    assert OSDI.is_file(), "build/model/sagpulse.osdi is missing: run make model"
    flat = model.Rational(0.0, np.array([-1e10 + 1e6j]), np.array([0.0 + 0.0j]))
    card = model.model_card("fitted", flat, flat, 0.2e-9, 0.2e-9, (0.0, 1e-10, 1e-10, 1e-11), 0.6, 30e-15,
                            (0.2, 10e-9))
    card = card.replace("gain_direct=0", "gain_direct=1")
    time, output = step_output(tmp_path, card, "pwl(0 0 10n 0 10.01n 1.2)", "60n")
    # 0.1 V settled, 20 % above it as the rise ends, e^-1 of that 10 ns later
    assert np.interp(10.005e-9 + 2e-9, time, output) == pytest.approx(0.1 * (1 + 0.2 * math.exp(-0.2)), rel=0.02)
    assert np.interp(10.005e-9 + 10e-9, time, output) == pytest.approx(0.1 * (1 + 0.2 * math.exp(-1)), rel=0.01)
    assert np.interp(10.005e-9 + 45e-9, time, output) == pytest.approx(0.1, rel=0.01)


# BURST TRAIN

def test_schedule_spans_one_cycle_to_a_microsecond():
    from meas import burst_train
    rises, falls, offs = burst_train.schedule()
    assert len(rises) == burst_train.BURSTS >= 200
    assert math.isnan(offs[0])
    assert np.nanmin(offs) == pytest.approx(8.0128e-9)
    assert np.nanmax(offs) == pytest.approx(1.0016e-6)
    assert np.allclose(rises[1:] - falls[:-1], offs[1:])


@pytest.mark.parametrize("number", [1, 2, 3])
def test_train_measures_every_burst(tmp_path, number):
    from meas import burst_train
    from meas.pulse import reference
    carrier = Channel(number).centre
    rises = np.array([100e-9, 300e-9])
    falls = rises + 104e-9
    time = np.arange(0, 420e-9, 2e-12)
    source = sum(reference(time - rise - burst_train.PULSE_DELAY, carrier) for rise in rises) * 0.01
    # the second burst is amplified half as much, so it must read 6 dB lower
    output = 2.5 * 0.01 * reference(time - rises[0] - burst_train.PULSE_DELAY - 0.3e-9, carrier)
    output += 1.25 * 0.01 * reference(time - rises[1] - burst_train.PULSE_DELAY - 0.3e-9, carrier)
    enable = 1.2 * np.any([(time >= rise + 100e-12) & (time < fall) for rise, fall in zip(rises, falls)], axis=0)
    write_table(tmp_path / "train.txt", ("time", time), {"source": source, "output": output, "enable": enable})
    rows = burst_train.measure(tmp_path, rises, falls, np.array([math.nan, 96e-9]), 1.2, Channel(number))
    assert [row["fidelity"] for row in rows] == pytest.approx([1, 1], abs=1e-3)
    assert rows[0]["gain_db"] == pytest.approx(10 * math.log10(4 * 2.5 ** 2), abs=0.01)
    assert rows[0]["gain_db"] - rows[1]["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    if number != 2:
        with pytest.raises(MeasureError):
            burst_train.measure(tmp_path, rises, falls, np.array([math.nan, 96e-9]), 1.2, Channel(2))


def test_train_with_a_missing_wake_fails(tmp_path):
    from meas import burst_train
    time = np.arange(0, 420e-9, 2e-12)
    enable = 1.2 * ((time >= 100e-9) & (time < 204e-9))
    write_table(tmp_path / "train.txt", ("time", time), {"source": 0 * time, "output": 0 * time, "enable": enable})
    with pytest.raises(MeasureError):
        burst_train.measure(tmp_path, np.array([100e-9, 300e-9]), np.array([204e-9, 404e-9]),
                            np.array([math.nan, 96e-9]), 1.2, CHANNEL)


def test_train_deck_follows_its_channel():
    from meas import burst_train
    rises, falls, _ = burst_train.schedule()
    text = burst_train.deck("header.spice", "card.spice", rises[:2], falls[:2], Channel(3))
    assert ".param channel = 3\n" in text
    assert "print channel fc > channel.txt" in text
    assert "3993.6e6" not in text.replace(".param fc = {3993.6e6 + 499.2e6*(channel - 2)}", "")


def test_train_without_a_finished_bench_fails(tmp_path):
    from meas import burst_train
    with pytest.raises(MeasureError):
        burst_train.main(["run", "--corner", "tt", "--channel", "1", "--bench", str(tmp_path), "--init", str(tmp_path),
                          "--work", str(tmp_path / "work"), "--csv", str(tmp_path / "tt.csv")])


BENCH_LOG = "channel = {channel}\nfc_mhz = 3494.4\nfidelity_error = 0.0001\n"


@pytest.mark.parametrize("printed, header, asked", [(2, "", 1), (1, "", 1), (1, ".param channel=3\n", 1), (3, ".param channel=3\n", 1),
                                                    (2, ".param channel=1\n", 2)])
def test_train_on_a_bench_of_another_channel_fails(tmp_path, printed, header, asked):
    from meas import burst_train
    (tmp_path / "command.log").write_text(BENCH_LOG.format(channel=printed))
    with pytest.raises(MeasureError, match="channel"):
        burst_train.bench_channel(tmp_path, ".param vdd=1.2\n" + header, Channel(asked))


@pytest.mark.parametrize("printed, header, asked", [(1, ".param channel=1\n", 1), (2, "", 2), (3, ".param channel=3\n", 3)])
def test_train_on_a_bench_of_its_channel(tmp_path, printed, header, asked):
    from meas import burst_train
    (tmp_path / "command.log").write_text(BENCH_LOG.format(channel=printed))
    burst_train.bench_channel(tmp_path, ".param vdd=1.2\n" + header, Channel(asked))


def test_summary_of_a_corner_that_did_not_run_fails(tmp_path):
    from meas import burst_train
    (tmp_path / "tt_channel_1.train.log").write_text("error: burst_train: the train run failed\n")
    code = burst_train.main(["summary", "--build", str(tmp_path), "--csv", str(tmp_path / "all.csv"),
                             "--markdown", str(tmp_path / "summary.md"), "--commit", "0000000", "tt"])
    assert code == 1
    summary = (tmp_path / "summary.md").read_text()
    assert summary.count("did not run to its end") == 3
    assert "the train run failed" in summary and "### Channel 3" in summary


# CHANNELS

@pytest.mark.parametrize("number", [1, 3])
def test_check_points_and_fit_window_follow_the_channel(number):
    channel = Channel(number)
    assert model.check_points(channel) == pytest.approx((channel.centre - 250e6, channel.centre, channel.centre + 250e6))
    low, high = model.fit_window(channel)
    assert low == pytest.approx(2e9 + 499.2e6 * (number - 2)) and high == pytest.approx(7e9 + 499.2e6 * (number - 2))


@pytest.mark.parametrize("number", [1, 3])
def test_s21_error_at_the_outer_channels(number):
    # the model is 0.4 dB off at the channel's own outer edge only, where channel 2 never looks
    frequency = sweep()
    known = known_gain().response(frequency)
    edge = Channel(number).band[0 if number == 1 else 1]
    other = known * 10 ** (np.interp(frequency, [edge - 160e6, edge - 150e6, edge + 150e6, edge + 160e6], [0, 0.4, 0.4, 0]) / 20)
    assert model_bench.s21_error_db(frequency, other, frequency, known, Channel(number)) == pytest.approx(0.4, abs=1e-6)
    assert model_bench.s21_error_db(frequency, other, frequency, known, CHANNEL) == pytest.approx(0, abs=1e-6)


def test_fit_error_is_read_in_the_channel():
    # a halved response is 6.02 dB off everywhere, and one halved above 4.3 GHz only in channel 3
    frequency, known = sweep(), known_gain()
    measured = known.response(frequency) * np.where(frequency > 4.3e9, 0.5, 1.0)
    assert model.in_band_error_db(frequency, measured, known.response(frequency), Channel(3)) == pytest.approx(6.0206, abs=1e-3)
    assert model.in_band_error_db(frequency, measured, known.response(frequency), CHANNEL) == pytest.approx(0, abs=1e-9)


def test_fit_on_a_sweep_that_stops_short_of_the_channel_3_window_fails():
    frequency = np.geomspace(0.1e9, 7.2e9, 300)
    known = known_gain()
    model.fit_rational(frequency, known.response(frequency), "S21", CHANNEL)
    with pytest.raises(MeasureError):
        model.fit_rational(frequency, known.response(frequency), "S21", Channel(3))


@pytest.mark.parametrize("number", [1, 3])
def test_taus_on_the_outer_carriers(number):
    carrier = Channel(number).centre
    time, output = tone_run(2e-9, 4e-9, 0.2e-9, carrier=carrier)
    _, wake_tau, sleep_tau, _, _ = model.wake_taus(time, output, 20e-9, 180e-9, 0.2e-9, 120e-9, 170e-9, carrier,
                                                   turn_on_of(time, output, carrier))
    assert wake_tau == pytest.approx(2e-9, rel=0.02) and sleep_tau == pytest.approx(4e-9, rel=0.02)


@pytest.mark.parametrize("number", [1, 2, 3])
def test_model_decks_are_written_for_the_channel(number):
    for deck in sorted(model_bench.DECKS.glob("*.sp")):
        text = model_bench.channel_deck(deck.read_text(), Channel(number), deck.name)
        assert f"\n.param channel = {number}\n" in text, deck.name
        assert ".param channel = 2" not in text or number == 2, deck.name
        assert ".csparam channel = {channel}" in text and ".csparam fc = {fc}" in text, deck.name


@pytest.mark.parametrize("text", ["title\n.param channel=2\n", "title\n", "title\n.param channel = 2\n.param channel = 3\n",
                                  "title\n.param channel = 2\n.PARAM Channel=2\n"])
def test_model_deck_without_its_one_channel_line_fails(text):
    with pytest.raises(MeasureError):
        model_bench.channel_deck(text, Channel(3))


@pytest.mark.parametrize("folder, inductor", [("transistors", True), ("model", False)])
def test_model_runs_on_another_channel_fail(tmp_path, folder, inductor):
    place = tmp_path / folder
    place.mkdir()
    write_channel(place, 2)
    assert model_bench.evaluated(place, Channel(2), inductor=inductor)[0] == Channel(2)
    with pytest.raises(MeasureError):
        model_bench.evaluated(place, Channel(3), inductor=inductor)


@pytest.mark.parametrize("text", ["one", "4", "1.5"])
def test_bench_with_a_garbled_channel_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    done = subprocess.run([sys.executable, "-m", "meas.model_bench"], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                               "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                               "SIGNOFF_CHANNEL": text})
    assert done.returncode != 0
    assert "SIGNOFF_CHANNEL" in done.stderr and done.stdout == ""
    assert not (tmp_path / "transistors").exists()


def test_slow_tail_under_a_slow_rise_is_read_at_the_edge():
    # with a 1 ns rise the tail is fitted from 5 ns on, and its share is still given at the edge
    time, output = tone_run(1e-9, 0.3e-9, 0.2e-9, tail=(0.15, 15e-9))
    _, wake_tau, _, share, tau = model.wake_taus(time, output, 20e-9, 180e-9, 0.2e-9, 120e-9, 170e-9, CARRIER,
                                                 turn_on_of(time, output))
    assert share == pytest.approx(0.15, rel=0.05)
    assert tau == pytest.approx(15e-9, rel=0.05)
    assert wake_tau == pytest.approx(1e-9, rel=0.05)


def test_decks_that_wake_the_core_start_g1_at_vb():
    text = model_bench.held_conditions(0.6123)
    assert ".ic v(xdut.xcore.vb)=0.6123\n" in text
    assert ".nodeset v(xdut.xcore.g1)=0.6123\n" in text


# TURN-ON OF THE GAIN

def opposite_runs(kick, delay, rise, woken=20e-9, carrier=CARRIER, stop=40e-9):
    """Two runs with opposite tones through a gain that rises delay after woken, each with the same kick."""
    time = np.arange(0, stop, 2e-12)
    source = 0.01 * np.cos(2 * math.pi * carrier * time)
    gain = 3 * model.rise_shape(time, woken + delay, rise)
    common = model.kick_shape(time, woken, *kick)
    return (time, source, common + gain * source), (time, -source, common - gain * source)


def test_runs_split_into_the_kick_and_the_tone():
    first, second = opposite_runs((0.4, 0.15e-9, 0.15e-9, 0.45e-9), 0.9e-9, 0.25e-9)
    grid, kick, tone = model.split_runs(first, second, (20e-9, 20e-9), 18e-9, 26e-9)
    expected = 3 * model.rise_shape(grid, 20.9e-9, 0.25e-9) * np.interp(grid, first[0], first[1])
    assert np.max(np.abs(tone - expected)) < 1e-5
    assert np.max(np.abs(kick - model.kick_shape(grid, 20e-9, 0.4, 0.15e-9, 0.15e-9, 0.45e-9))) < 1e-4


def test_late_rise_under_a_kick_is_recovered():
    # the kick rises 0.45 ns after en and the gain 0.9 ns after it, as at ss_rc_bcs_hot on the cured core
    first, second = opposite_runs((0.4, 0.15e-9, 0.15e-9, 0.45e-9), 0.9e-9, 0.25e-9)
    grid, _, tone = model.split_runs(first, second, (20e-9, 20e-9), 18e-9, 26e-9)
    delay, tau = model.fit_rise(grid, tone, 20e-9, 0.03, CARRIER, 0.45e-9)
    assert delay == pytest.approx(0.9e-9, abs=5e-12)
    assert tau == pytest.approx(0.25e-9, rel=0.03)


def test_rise_comes_no_earlier_than_the_kick():
    first, second = opposite_runs((0.0, 0.15e-9, 0.15e-9, 0.45e-9), 0.2e-9, 0.25e-9)
    grid, _, tone = model.split_runs(first, second, (20e-9, 20e-9), 18e-9, 26e-9)
    delay, _ = model.fit_rise(grid, tone, 20e-9, 0.03, CARRIER, 0.45e-9)
    assert delay == pytest.approx(0.45e-9, abs=1e-15)


@pytest.mark.parametrize("fault", ["edge", "same tone", "short"])
def test_tone_runs_out_of_step_fail(fault):
    first, second = opposite_runs((0.4, 0.15e-9, 0.15e-9, 0.45e-9), 0.9e-9, 0.25e-9)
    edges, stop = (20e-9, 20e-9), 26e-9
    if fault == "edge":
        edges = (20e-9, 20.01e-9)
    elif fault == "same tone":
        second = first
    else:
        stop = 45e-9
    with pytest.raises(MeasureError):
        model.split_runs(first, second, edges, 18e-9, stop)


@pytest.mark.parametrize("fault", ["on before the edge", "never on", "nan"])
def test_turn_on_that_cannot_be_fitted_fails(fault):
    grid = np.arange(18e-9, 26e-9, 1e-12)
    carrier_wave = 0.03 * np.cos(2 * math.pi * CARRIER * grid)
    tone = {"on before the edge": carrier_wave, "never on": 0.1 * carrier_wave,
            "nan": np.where(grid > 22e-9, np.nan, carrier_wave)}[fault]
    with pytest.raises(MeasureError):
        model.fit_rise(grid, tone, 20e-9, 0.03, CARRIER, 0.2e-9)


@pytest.mark.parametrize("case", ["missing", "empty.txt", "garbled.txt", "nan.txt"])
def test_garbled_turn_on_run_fails(tmp_path, case):
    first, _ = opposite_runs((0.4, 0.15e-9, 0.15e-9, 0.45e-9), 0.9e-9, 0.25e-9)
    if case != "missing":
        shutil.copy(CASES / case, tmp_path / "turn_on.txt")
    with pytest.raises(MeasureError):
        model_bench.turn_on(tmp_path, first[0], {"source": first[1], "output": first[2]}, 20e-9)


def test_turn_on_run_of_the_bench(tmp_path):
    first, second = opposite_runs((0.4, 0.15e-9, 0.15e-9, 0.45e-9), 0.9e-9, 0.25e-9)
    enable = np.where(second[0] > 20e-9, 1.2, 0.0)
    write_table(tmp_path / "turn_on.txt", ("time", second[0]), {"source": second[1], "output": second[2], "enable": enable})
    grid, kick, tone = model_bench.turn_on(tmp_path, first[0], {"source": first[1], "output": first[2]}, 20e-9)
    assert grid[0] == pytest.approx(20e-9 - model.TONE_SPAN[0]) and grid[-1] == pytest.approx(20e-9 + model.TONE_SPAN[1], abs=2e-12)
    assert np.max(np.abs(tone)) == pytest.approx(0.03, rel=0.01)
    assert np.max(kick) == pytest.approx(np.max(model.kick_shape(grid, 20e-9, 0.4, 0.15e-9, 0.15e-9, 0.45e-9)), rel=1e-4)


def test_compiled_model_rises_late_and_falls_with_the_kick(tmp_path):
    assert OSDI.is_file(), "build/model/sagpulse.osdi is missing: run make model"
    flat = model.Rational(0.0, np.array([-1e10 + 1e6j]), np.array([0.0 + 0.0j]))
    card = model.model_card("fitted", flat, flat, 0.5e-9, 1e-9, (0.0, 1e-10, 1e-10, 0.1e-9), 0.6, 30e-15, rise_delay=1e-9)
    card = card.replace("gain_direct=0", "gain_direct=1")
    time, output = step_output(tmp_path, card, "pwl(0 0 10n 0 10.01n 1.2 30n 1.2 30.01n 0)", "50n")
    # the gain starts 1 ns after en rises and decays from 0.1 ns after en falls
    assert abs(np.interp(10.005e-9 + 0.95e-9, time, output)) < 0.002
    assert np.interp(10.005e-9 + 1e-9 + 0.5e-9, time, output) == pytest.approx(0.1 * (1 - math.exp(-1)), rel=0.02)
    assert np.interp(30.005e-9 + 0.1e-9 + 1e-9, time, output) == pytest.approx(0.1 * math.exp(-1), rel=0.03)


def test_delays_are_cut_by_the_lag_of_the_model_edge():
    assert model.delays_after(0.45e-9, 0.9e-9, 20e-12) == pytest.approx((0.43e-9, 0.88e-9), abs=1e-15)
    assert model.delays_after(0.45e-9, 0.9e-9, -20e-12) == pytest.approx((0.47e-9, 0.92e-9), abs=1e-15)
    with pytest.raises(MeasureError):
        model.delays_after(0.45e-9, 0.9e-9, 0.5e-9)


def test_late_rise_and_early_fall_are_read_apart():
    # the gain rises 0.8 ns after en and falls 0.2 ns after it, with the kick
    time, output = tone_run(0.25e-9, 0.3e-9, 0.2e-9, rise_delay=0.8e-9)
    delay, wake_tau, sleep_tau, _, _ = model.wake_taus(time, output, 20e-9, 180e-9, 0.2e-9, 120e-9, 170e-9, CARRIER,
                                                       turn_on_of(time, output))
    assert delay == pytest.approx(0.8e-9, abs=5e-12)
    assert wake_tau == pytest.approx(0.25e-9, rel=0.02)
    assert sleep_tau == pytest.approx(0.3e-9, rel=0.02)


def test_compiled_model_rings_as_the_fitted_kick(tmp_path):
    assert OSDI.is_file(), "build/model/sagpulse.osdi is missing: run make model"
    flat = model.Rational(0.0, np.array([-1e10 + 1e6j]), np.array([0.0 + 0.0j]))
    kick = (0.5, 0.04e-9, 0.22e-9, 0.15e-9, -0.28, 0.16e-9, 4.8e9, 0.3)
    card = model.model_card("fitted", flat, flat, 0.2e-9, 0.2e-9, kick, 0.6, 0.0)
    time, output = step_output(tmp_path, card, "pwl(0 0 10n 0 10.001n 1.2)", "14n", ("1p", "2p"))
    grid = np.arange(10.2e-9, 13e-9, 5e-12)
    expected = model.kick_shape(grid, 10.0005e-9, *kick)
    assert np.max(np.abs(np.interp(grid, time, output) - expected)) < 0.01 * np.max(np.abs(expected))


@pytest.mark.parametrize("shift", [23e-12, -15e-12])
def test_lag_of_a_ringing_kick_is_found(shift):
    # the ringing repeats every 0.21 ns, so a search from zero alone could stop a period off
    known = (0.5, 0.04e-9, 0.22e-9, 0.15e-9, -0.28, 0.16e-9, 4.8e9, 0.3)
    grid = kick_grid()
    late = model.kick_shape(grid, 20e-9 + shift, *known) + 0.02
    assert model.kick_lag(grid, late, 20e-9, known) == pytest.approx(shift, abs=0.05e-12)


def test_kick_far_off_the_fitted_one_fails():
    known = (0.5, 0.04e-9, 0.22e-9, 0.15e-9, -0.28, 0.16e-9, 4.8e9, 0.3)
    grid = kick_grid()
    with pytest.raises(MeasureError):
        model.kick_lag(grid, model.kick_shape(grid, 20.5e-9, *known), 20e-9, known)


# KICK LAG OF THE BENCH'S TONE RUNS

def lag_runs(folder, shift, run):
    """wake_start.txt or wake.txt and turn_on.txt with opposite tones and the known kick shift late, en at 20 ns."""
    known = (0.5, 0.04e-9, 0.22e-9, 0.15e-9, -0.28, 0.16e-9, 4.8e9, 0.3)
    first, second = opposite_runs(known, 0.9e-9, 0.25e-9, stop=30e-9)
    enable = np.where(first[0] > 20e-9, 1.2, 0.0)
    kick = model.kick_shape(first[0], 20e-9 + shift, *known) - model.kick_shape(first[0], 20e-9, *known)
    for name, (time, source, output) in ((run, first), ("turn_on.txt", second)):
        write_table(folder / name, ("time", time), {"source": source, "output": output + kick, "enable": enable})
    return known


@pytest.mark.parametrize("shift", [31e-12, -12e-12])
@pytest.mark.parametrize("run", ["wake_start.txt", "wake.txt"])
def test_bench_lag_is_read_from_the_named_tone_run(tmp_path, shift, run):
    known = lag_runs(tmp_path, shift, run)
    assert model_bench.kick_lag(tmp_path, 20e-9, known, run) == pytest.approx(shift, abs=0.1e-12)


def test_bench_lag_without_its_tone_run_fails(tmp_path):
    known = lag_runs(tmp_path, 20e-12, "wake.txt")
    with pytest.raises(MeasureError):
        model_bench.kick_lag(tmp_path, 20e-9, known, "wake_start.txt")


def test_start_of_the_wake_is_the_wake_deck_up_to_its_stop():
    decks = {name: (model_bench.DECKS / f"{name}.sp").read_text().splitlines() for name in ("wake", "wake_start", "turn_on")}
    sources = [line for line in decks["wake"] if line.startswith(("v", "x", "b", "r", "c", ".param", ".tran"))]
    start = [line for line in decks["wake_start"] if line.startswith(("v", "x", "b", "r", "c", ".param", ".tran"))]
    differ = [(old, new) for old, new in zip(sources, start) if old != new]
    assert len(sources) == len(start)
    assert differ == [(".param tstop = {tsleep + 10n}", ".param tstop = {twake + 10n}")]
    opposite = [line for line in decks["turn_on"] if line.startswith(("v", "x", "b", "r", "c", ".param", ".tran"))]
    assert [line.replace("-v(amp)", "v(amp)") for line in opposite] == start
