import math
import shutil

import pytest

from conftest import CASES, assert_failed, run_meas, write_channel
from meas import channel
from meas.channel import Channel
from meas.waveform import MeasureError
from test_inputs import FILES

BENCHES = sorted(FILES)


# CHANNEL PLAN

def test_centres_and_edges():
    assert [Channel(number).centre for number in (1, 2, 3)] == pytest.approx([3494.4e6, 3993.6e6, 4492.8e6])
    assert Channel(2).band == pytest.approx((3743.6e6, 4243.6e6))
    assert Channel(1).band == pytest.approx((3244.4e6, 3744.4e6))
    assert Channel(3).band == pytest.approx((4242.8e6, 4742.8e6))


@pytest.mark.parametrize("number", [0, 4, -1])
def test_no_such_channel(number):
    with pytest.raises(MeasureError):
        Channel(number)


def test_channel_2_without_signoff_channel(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
    assert channel.requested() == Channel(2)


@pytest.mark.parametrize("text, number", [("1", 1), ("3", 3), ("3.0", 3)])
def test_signoff_channel_is_read(monkeypatch, text, number):
    monkeypatch.setenv("SIGNOFF_CHANNEL", text)
    assert channel.requested() == Channel(number)


@pytest.mark.parametrize("text", ["", "one", "1.5", "4", "nan"])
def test_garbled_signoff_channel_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CHANNEL", text)
    with pytest.raises(MeasureError):
        channel.requested()


# PRINTED CHANNEL, FC AND LG

@pytest.mark.parametrize("number", [1, 2, 3])
def test_printed_values_come_back(tmp_path, number):
    write_channel(tmp_path, number)
    found, figures = channel.evaluated(tmp_path, Channel(number))
    assert found == Channel(number)
    assert figures["channel"] == number
    assert figures["fc_mhz"] == pytest.approx(Channel(number).centre / 1e6, rel=1e-9)
    assert figures["lg_ohms"] == pytest.approx(2 * math.pi * Channel(number).centre * 4.5e-9 / 10, rel=1e-6)


@pytest.mark.parametrize("number, quality", [(1, 8.75), (3, 11.25)])
def test_lg_of_channel_2_fails_at_the_outer_channels(tmp_path, number, quality):
    resistance = 2 * math.pi * Channel(2).centre * 4.5e-9 / 10
    assert 2 * math.pi * Channel(number).centre * 4.5e-9 / resistance == pytest.approx(quality, rel=1e-3)
    write_channel(tmp_path, number, lines=f"channel = {number}\nfc = {Channel(number).centre:.6e}\n"
                                          f"lg_ohms = {resistance:.6e}\nlg_henry = 4.5e-09\n")
    with pytest.raises(MeasureError, match="Q = "):
        channel.evaluated(tmp_path, Channel(number))


@pytest.mark.parametrize("printed, asked", [(2, 1), (2, 3), (1, 3), (3, 1), (1, 2)])
def test_printed_channel_other_than_asked_fails(tmp_path, printed, asked):
    write_channel(tmp_path, printed)
    with pytest.raises(MeasureError, match="channel"):
        channel.evaluated(tmp_path, Channel(asked))


def test_fc_of_another_channel_fails(tmp_path):
    write_channel(tmp_path, 3, fc=Channel(2).centre)
    with pytest.raises(MeasureError, match="fc"):
        channel.evaluated(tmp_path, Channel(3))


@pytest.mark.parametrize("lines", ["", "channel = 1\nfc = 3.4944e9\n", "channel = 1\nfc = 3.4944e9\nlg_ohms = #@!\nlg_henry = 4.5e-9\n",
                                   "channel 1\n", "channel = nan\nfc = 3.4944e9\nlg_ohms = 9.88\nlg_henry = 4.5e-9\n"])
def test_garbled_print_fails(tmp_path, lines):
    write_channel(tmp_path, 1, lines=lines)
    with pytest.raises(MeasureError):
        channel.evaluated(tmp_path, Channel(1))


@pytest.mark.parametrize("case", ["channel_short.txt", "channel_garbled.txt", "empty.txt", "garbled.txt"])
def test_broken_print_cases_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "channel.txt")
    with pytest.raises(MeasureError):
        channel.evaluated(tmp_path, Channel(1))


def test_missing_print_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        channel.evaluated(tmp_path, Channel(2))


# EVERY POST STEP

@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("printed, asked", [(2, 3), (3, None), (3, 1), (1, None), (2, 1)])
def test_every_bench_fails_on_a_channel_mismatch(tmp_path, run, bench, printed, asked):
    write_channel(tmp_path, printed)
    result = run(bench, channel=asked)
    assert_failed(result)
    assert "channel" in result.stderr


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_fails_without_its_print(tmp_path, bench):
    result = run_meas(bench, tmp_path)
    assert_failed(result)
    assert "channel.txt" in result.stderr


@pytest.mark.parametrize("case", ["channel_short.txt", "channel_garbled.txt"])
@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_fails_on_a_broken_print(tmp_path, bench, case):
    shutil.copy(CASES / case, tmp_path / "channel.txt")
    assert_failed(run_meas(bench, tmp_path, channel=1))


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_fails_on_a_wrong_inductor(tmp_path, run, bench):
    write_channel(tmp_path, 3, quality=11.25)
    result = run(bench, channel=3)
    assert_failed(result)
    assert "Q = " in result.stderr
