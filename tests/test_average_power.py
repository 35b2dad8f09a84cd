import contextlib
import io
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, Result, write_channel, write_table
from meas import average_power
from meas.waveform import CLOCK_PERIOD as T

VDD = 1.2
PHASE = 6e-9
DELAY = 0.55e-9  # clock edge to core_en
STEP = 50e-12
ON_CURRENT = 10e-3
OFF_CURRENT = 1e-6
BUFFER_CURRENT = 1e-6
SEQUENCER_ON = 2e-6
SEQUENCER_OFF = 1e-6
ORDINARY_CHARGE = 8e-12
SHORT_CHARGE = 4e-12


def level(time, rises, falls):
    """A logic level with 100 ps edges whose 50% points are at rises and falls."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / 100e-12 + 0.5, 0, 1) - np.clip((time - fall) / 100e-12 + 0.5, 0, 1)
    return VDD * value


def windows_085(first=40, hops=(0, 16, 39, 55, 64)):
    """Core_en edges of 0.85 Mb/s windows at the given burst positions, each a whole cycle after its wake edge."""
    return [(first + 4 * position, True) for position in hops]


def windows_681(first=40, hops=(0, 16, 39, 55, 64)):
    """Core_en edges of 6.81 Mb/s windows: half-cycle positions, lag low at odd ones."""
    return [(first + position / 2, position % 2 == 0) for position in hops]


def write_run(folder, mode_key, windows, on_cycles, gap_currents=None, en_shift=None, starts=None, reference=None):
    """A run of an average power deck: core_en edge c of each window (in cycles), lag, and the deck's prints.

    The host launches en one cycle ahead of the wake edge c - 1 (lag high) or c - 1/2 (lag low). vdda draws
    ON_CURRENT while core_en is high and gap_currents[k] in the off time before window k.
    """
    mode = average_power.MODES[mode_key]
    edges = np.array([edge for edge, _ in windows])
    wakes = [edge - (1 if lag else 0.5) for edge, lag in windows]
    launches = [wake - 1 for wake in wakes]
    if en_shift:
        launches[en_shift[0]] += en_shift[1]
    held = 2 if mode.kept else on_cycles
    time = np.arange((edges[0] - 30) * T, (edges[-1] + 0.5) * T, STEP)

    rises = edges * T + DELAY
    falls = rises + on_cycles * T
    core_en = level(time, rises[:-1], falls[:-1]) + level(time, rises[-1:], [time[-1] + 1e-9])
    if reference is None:
        reference = "kept" if mode.kept else "window"
    if reference == "kept":
        ref_en = VDD + 0 * time
    else:
        ref_en = level(time, rises[:-1], falls[:-1] + T) + level(time, rises[-1:], [time[-1] + 1e-9])
    hold = level(time, rises[:-1] + 2 * T, falls[:-1])

    gaps = gap_currents or [OFF_CURRENT] * len(windows)
    idda = -ON_CURRENT * core_en / VDD
    for index, current in enumerate(gaps):
        gap_start = time[0] if index == 0 else falls[index - 1]
        inside = (time > gap_start) & (time < rises[index])
        idda[inside] = -current

    cycle = np.mod(time + T / 4, T) - T / 4
    columns = {"clk": level(cycle, [0.0], [T / 2]),
               "en": level(time, np.array(launches) * T + 1e-9, (np.array(launches) + held) * T + 1e-9),
               "idda": idda, "iddd": -BUFFER_CURRENT + 0 * time, "core_en": core_en, "ref_en": ref_en, "hold": hold,
               "cg": np.roll(core_en, 2)}
    write_table(folder / "average_power.txt", ("time", time), columns)
    write_channel(folder, 2)
    starts = edges * T + PHASE if starts is None else starts
    printed = {"symbol": mode.symbol, "window": mode.window} | {f"start_{k}": start for k, start in enumerate(starts, 1)}
    (folder / "windows.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in printed.items()))
    return rises, falls


def write_record(path, on=SEQUENCER_ON, off=SEQUENCER_OFF, ordinary=ORDINARY_CHARGE, short=SHORT_CHARGE, sources=None,
                 corner="tt"):
    path.write_text('commands = ["signoff sim signoff/sagpulse.toml power standby --corner tt"]\ncommit = "abc1234"\n'
                    f'sources = "{sources or average_power.sources_digest()}"\n\n[{corner}]\n'
                    f"power_vddd_ua = {on * 1e6}\nstandby_vddd_ua = {off * 1e6}\n"
                    f"ordinary_window_fc = {ordinary * 1e15}\nshort_wake_fc = {short * 1e15}\n")


@pytest.fixture
def measure(tmp_path, monkeypatch):
    """Run the post step of a mode in tmp_path with a recorded sequencer current of its own."""
    record = tmp_path / "sequencer_current.toml"
    write_record(record)
    monkeypatch.setattr(average_power, "RECORD", record)

    def runner(*arguments):
        stdout, stderr = io.StringIO(), io.StringIO()
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        monkeypatch.setenv("SIGNOFF_CORNER", "tt")
        monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = average_power.main(list(arguments))
        return Result(code, stdout.getvalue(), stderr.getvalue())
    return runner


def assert_not_judged(result):
    assert result.code != 0
    assert "error:" in result.stderr
    assert "average_power_mw" not in result.figures


# KNOWN ANSWERS

def test_square_current_of_known_duty(tmp_path, measure):
    write_run(tmp_path, "085", windows_085(), 5)
    result = measure("bench", "085")
    assert result.code == 0, result.stderr
    # four windows of 5 cycles in two symbols of 128 cycles
    duty = 4 * 5 / 256
    vdda = VDD * (ON_CURRENT * duty + OFF_CURRENT * (1 - duty))
    static = VDD * (SEQUENCER_ON * duty + SEQUENCER_OFF * (1 - duty))
    wakes = VDD * 4 * ORDINARY_CHARGE / (256 * T)
    sequencer = static + wakes
    assert result.figures["vdda_mw"] == pytest.approx(vdda * 1e3, rel=2e-3)
    assert result.figures["buffers_mw"] == pytest.approx(VDD * BUFFER_CURRENT * 1e3, rel=1e-3)
    assert result.figures["sequencer_static_mw"] == pytest.approx(static * 1e3, rel=2e-3)
    assert result.figures["sequencer_wakes_mw"] == pytest.approx(wakes * 1e3, rel=1e-5)
    assert result.figures["sequencer_mw"] == pytest.approx(sequencer * 1e3, rel=2e-3)
    assert result.figures["average_power_mw"] == pytest.approx((vdda + VDD * BUFFER_CURRENT + sequencer) * 1e3, rel=2e-3)
    assert result.figures["on_time_ns"] == pytest.approx(5 * T * 1e9, abs=0.01)
    assert result.figures["ref_on_time_ns"] == pytest.approx(6 * T * 1e9, abs=0.01)
    assert result.figures["off_time_min_ns"] == pytest.approx(8 * 4 * T * 1e9, abs=1e-3)
    assert result.figures["off_time_max_ns"] == pytest.approx(22 * 4 * T * 1e9, abs=1e-3)
    assert "cannot be measured on the co-simulated circuit (Icarus draws none)" in result.stdout


def test_kept_reference_known_duty(tmp_path, measure):
    kept = 0.5e-3
    write_run(tmp_path, "681", windows_681(), 2, gap_currents=[kept] * 5)
    result = measure("bench", "681")
    assert result.code == 0, result.stderr
    duty = 4 * 2 / 32
    assert result.figures["vdda_mw"] == pytest.approx(VDD * (ON_CURRENT * duty + kept * (1 - duty)) * 1e3, rel=2e-3)
    assert result.figures["kept_current_ua"] == pytest.approx(kept * 1e6, rel=1e-3)
    assert result.figures["on_share"] == pytest.approx(0.25, rel=1e-3)
    # the kept state's short wakes take the short charge
    assert result.figures["sequencer_wakes_mw"] == pytest.approx(VDD * 4 * SHORT_CHARGE / (32 * T) * 1e3, rel=1e-5)


@pytest.mark.parametrize("high", [0, 3])
def test_off_current_takes_the_worst_gap(tmp_path, measure, high):
    gaps = [OFF_CURRENT] * 5
    gaps[high] = 3e-6
    write_run(tmp_path, "085", windows_085(), 5, gap_currents=gaps)
    result = measure("bench", "085")
    assert result.code == 0, result.stderr
    assert result.figures["off_current_ua"] == pytest.approx(3.0, rel=1e-3)


# THE CORE OFF BETWEEN WINDOWS

def test_core_left_on_between_windows_fails(tmp_path, measure):
    gaps = [OFF_CURRENT] * 5
    gaps[2] = 8e-3
    write_run(tmp_path, "085", windows_085(), 5, gap_currents=gaps)
    result = measure("bench", "085")
    assert_not_judged(result)
    assert "off time" in result.stderr


def test_kept_state_with_the_core_on_fails(tmp_path, measure):
    write_run(tmp_path, "681", windows_681(), 2, gap_currents=[0.5e-3, 0.5e-3, 6e-3, 0.5e-3, 0.5e-3])
    assert_not_judged(measure("bench", "681"))


def test_reference_dropped_in_kept_mode_fails(tmp_path, measure):
    write_run(tmp_path, "681", windows_681(), 2, gap_currents=[0.5e-3] * 5, reference="window")
    assert measure("bench", "681").code != 0


# PLACEMENT OF THE TWO SYMBOLS

def test_one_symbol_fails(tmp_path, measure):
    starts = np.array([edge for edge, _ in windows_085()]) * T + PHASE
    starts[-1] -= 128 * T
    write_run(tmp_path, "085", windows_085(), 5, starts=starts)
    assert_not_judged(measure("bench", "085"))


def test_interval_that_misses_the_last_wake_edge_fails(tmp_path, measure):
    # window 5 launched a cycle early, so two symbols after the first wake edge is no wake edge
    write_run(tmp_path, "085", windows_085(), 5, en_shift=(4, -1))
    result = measure("bench", "085")
    assert_not_judged(result)


def test_hops_without_the_longest_off_time_fail(tmp_path, measure):
    write_run(tmp_path, "085", windows_085(hops=(0, 16, 35, 51, 64)), 5)
    result = measure("bench", "085")
    assert_not_judged(result)
    assert "longest" in result.stderr


def test_window_outside_core_en_fails(tmp_path, measure):
    starts = np.array([edge for edge, _ in windows_085()]) * T + PHASE + 3e-9
    write_run(tmp_path, "085", windows_085(), 5, starts=starts)
    result = measure("bench", "085")
    assert_not_judged(result)
    assert "before window 1 ends" in result.stderr


def test_on_time_longer_than_the_least_fails(tmp_path, measure):
    write_run(tmp_path, "085", windows_085(), 6)
    assert_not_judged(measure("bench", "085"))


def test_deck_of_another_mode_fails(tmp_path, measure):
    write_run(tmp_path, "085", windows_085(), 5)
    assert_not_judged(measure("bench", "681"))


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("name", ["average_power.txt", "windows.txt", "channel.txt"])
def test_missing_file_fails(tmp_path, measure, name):
    write_run(tmp_path, "085", windows_085(), 5)
    (tmp_path / name).unlink()
    assert_not_judged(measure("bench", "085"))


@pytest.mark.parametrize("name, case", [("average_power.txt", "garbled.txt"), ("average_power.txt", "short_row.txt"),
                                        ("windows.txt", "windows_garbled.txt")])
def test_garbled_file_fails(tmp_path, measure, name, case):
    write_run(tmp_path, "085", windows_085(), 5)
    shutil.copy(CASES / case, tmp_path / name)
    assert_not_judged(measure("bench", "085"))


# RECORDED SEQUENCER CURRENT

def test_missing_record_fails(tmp_path, measure, monkeypatch):
    write_run(tmp_path, "085", windows_085(), 5)
    monkeypatch.setattr(average_power, "RECORD", tmp_path / "none.toml")
    result = measure("bench", "085")
    assert_not_judged(result)
    assert "vdda_mw" in result.figures


@pytest.mark.parametrize("case", ["garbled", "other_sources", "other_corner", "negative", "no_wake_charge"])
def test_bad_record_fails(tmp_path, measure, case):
    write_run(tmp_path, "085", windows_085(), 5)
    record = average_power.RECORD
    if case == "garbled":
        shutil.copy(CASES / "sequencer_current_garbled.toml", record)
    elif case == "other_sources":
        write_record(record, sources="0" * 64)
    elif case == "other_corner":
        write_record(record, corner="ff_hot")
    elif case == "negative":
        write_record(record, on=-1e-6)
    else:
        record.write_text(record.read_text().replace("short_wake_fc", "short_wake"))
    assert_not_judged(measure("bench", "085"))


def test_committed_record_stands():
    recorded = average_power.read_record("tt")
    assert 0 < recorded.off <= recorded.on < 1e-3
    assert 0 < recorded.short_charge < recorded.ordinary_charge < 1e-9
    assert recorded.record["commands"][0].startswith("signoff sim signoff/sagpulse.toml power standby --corner tt")
    assert recorded.record["commands"][1].startswith("signoff sim benches/average_power.toml sequencer_windows --corner tt")
    assert len(recorded.record["commit"]) >= 7


def record_logs(tmp_path, windows="ordinary_window_fc = 7800\nshort_wake_fc = 4300\n"):
    logs = {"power": "channel = 2\nvddd_current_ua = 1.5\n", "standby": "channel = 2\nvddd_current_ua = 0.25\n",
            "windows": windows}
    arguments = []
    for bench, text in logs.items():
        (tmp_path / f"{bench}.log").write_text(text)
        arguments += [f"--{bench}", str(tmp_path / f"{bench}.log")]
    return arguments + ["--command", "signoff sim a", "--command", "signoff sim b", "--commit", "abc1234",
                        "--out", str(tmp_path / "record.toml")]


def test_record_from_post_logs(tmp_path):
    assert average_power.main(["record", *record_logs(tmp_path)]) == 0
    recorded = average_power.read_record("tt", tmp_path / "record.toml")
    assert (recorded.on, recorded.off) == (pytest.approx(1.5e-6), pytest.approx(0.25e-6))
    assert (recorded.ordinary_charge, recorded.short_charge) == (pytest.approx(7.8e-12), pytest.approx(4.3e-12))
    assert recorded.record["commands"] == ["signoff sim a", "signoff sim b"]


@pytest.mark.parametrize("windows", ["ordinary_window_fc = 7800\n", "ordinary_window_fc = 7800\nshort_wake_fc = 4#00\n"])
def test_record_from_a_bad_post_log_fails(tmp_path, windows):
    assert average_power.main(["record", *record_logs(tmp_path, windows)]) == 1
    assert not (tmp_path / "record.toml").exists()


# CHARGE OF THE SEQUENCER'S WAKES

SPANS = {"sleep_from": 26, "sleep_to": 32, "ordinary_from": 14, "ordinary_to": 26, "short_1_from": 44,
         "short_2_from": 50, "short_3_from": 58, "short_to": 66, "kept_from": 66, "kept_to": 72}


def write_windows_run(folder, charges=(6e-12, 3e-12, 3.5e-12, 3.2e-12), spans=SPANS, ordinary_cycles=5):
    """The sequencer on 1.5 uA (2 uA kept) with a square pulse of known charge in each wake, from its wake edge."""
    time = np.arange(0, 72 * T + 2 * STEP, STEP)
    wakes = [(15, ordinary_cycles), (35, 5), (45, 2), (53, 2), (61, 2)]
    rises = np.array([edge + 0.5 for edge, _ in wakes]) * T
    falls = rises + np.array([cycles for _, cycles in wakes]) * T
    kept = time > 40.5 * T
    current = np.where(kept, 2e-6, 1.5e-6)
    for (edge, _), charge in zip([wakes[0], *wakes[2:]], charges):
        pulse = (time >= edge * T) & (time < (edge + 4) * T)
        current[pulse] += charge / (4 * T)
    ref_en = level(time, [rises[0], rises[1]], [falls[0] + T, time[-1] + 1e-9])
    write_table(folder / "sequencer_windows.txt", ("time", time),
                {"en": level(time, rises - 1.5 * T, falls - 1.5 * T), "iddd": -current,
                 "core_en": level(time, rises, falls), "ref_en": ref_en})
    write_channel(folder, 2)
    (folder / "spans.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in spans.items()))


def windows_post(folder, monkeypatch):
    stdout, stderr = io.StringIO(), io.StringIO()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_CHANNEL", raising=False)
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = average_power.main(["windows"])
    return Result(code, stdout.getvalue(), stderr.getvalue())


@pytest.mark.parametrize("charges", [(6e-12, 3e-12, 3.5e-12, 3.2e-12), (6e-12, 3.5e-12, 3e-12, 3.2e-12)])
def test_wake_charges_above_the_gated_current(tmp_path, monkeypatch, charges):
    write_windows_run(tmp_path, charges)
    result = windows_post(tmp_path, monkeypatch)
    assert result.code == 0, result.stderr
    assert result.figures["sleep_current_ua"] == pytest.approx(1.5, rel=1e-3)
    assert result.figures["kept_current_ua"] == pytest.approx(2.0, rel=1e-3)
    assert result.figures["ordinary_window_fc"] == pytest.approx(6000, rel=5e-3)
    assert result.figures["short_wake_fc"] == pytest.approx(3500, rel=5e-3)


def test_baseline_over_a_wake_fails(tmp_path, monkeypatch):
    write_windows_run(tmp_path, spans=SPANS | {"kept_from": 60, "kept_to": 66})
    assert windows_post(tmp_path, monkeypatch).code == 1


def test_ordinary_window_longer_than_the_least_fails(tmp_path, monkeypatch):
    write_windows_run(tmp_path, ordinary_cycles=6)
    result = windows_post(tmp_path, monkeypatch)
    assert result.code == 1
    assert "not 5" in result.stderr


@pytest.mark.parametrize("name", ["sequencer_windows.txt", "spans.txt"])
def test_windows_missing_file_fails(tmp_path, monkeypatch, name):
    write_windows_run(tmp_path)
    (tmp_path / name).unlink()
    assert windows_post(tmp_path, monkeypatch).code == 1


def test_windows_garbled_file_fails(tmp_path, monkeypatch):
    write_windows_run(tmp_path)
    shutil.copy(CASES / "garbled.txt", tmp_path / "sequencer_windows.txt")
    assert windows_post(tmp_path, monkeypatch).code == 1


# SUMMARY

def test_summary_lists_budgets_and_failures(tmp_path):
    (tmp_path / "085.post").write_text("vdda_mw = 1.0\nbuffers_mw = 0.001\nsequencer_mw = 0.002\naverage_power_mw = 1.003\n"
                                       "on_time_ns = 40.06\nref_on_time_ns = 48.08\noff_time_min_ns = 256.4\n"
                                       "off_time_max_ns = 705.1\noff_current_ua = 0.03\n")
    (tmp_path / "085.log").write_text("$ signoff sim signoff/sagpulse.toml average_power_085\nexit status 0 after 31 s\n")
    (tmp_path / "681.post").write_text("vdda_mw = 4.2\naverage_power_mw = 4.21\n")
    (tmp_path / "681.log").write_text("$ signoff sim benches/average_power.toml average_power_681\nexit status 1 after 22 s\n")
    (tmp_path / "011.log").write_text("$ signoff sim benches/average_power.toml average_power_011\nexit status 1 after 3 s\n")
    out = tmp_path / "summary.md"
    code = average_power.main(["summary", "--command", "make average-power", "--commit", "abc1234", "--out", str(out)]
                              + [word for mode in ("011", "085", "681")
                                 for word in ("--run", mode, str(tmp_path / f"{mode}.post"), str(tmp_path / f"{mode}.log"))])
    text = out.read_text()
    assert code == 1
    assert "| 0.85 Mb/s | 1.003 mW | 1.1 mW | met |" in text
    assert "| 6.81 Mb/s | 4.21 mW | 4 mW | missed |" in text
    assert "| 0.11 Mb/s | not measured | 1 mW | not judged |" in text
    assert "011.post is missing" in text and "0.11 Mb/s: signoff sim exited with 1" in text
    assert "`make average-power` on commit abc1234" in text and "31 s |" in text


def test_summary_without_a_run_time_fails(tmp_path):
    (tmp_path / "085.post").write_text("average_power_mw = 1.003\n")
    (tmp_path / "085.log").write_text("$ signoff sim signoff/sagpulse.toml average_power_085\n")
    out = tmp_path / "summary.md"
    assert average_power.main(["summary", "--command", "make average-power", "--commit", "abc1234", "--out", str(out),
                               "--run", "085", str(tmp_path / "085.post"), str(tmp_path / "085.log")]) == 1
    assert "does not begin with its command and end with its exit status" in out.read_text()


# REFRESH OF CHOLD

def test_refresh_reads_the_decay_against_settled_vref(tmp_path):
    time = np.arange(0, 80 * T, STEP)
    cycle = np.mod(time + T / 4, T) - T / 4
    close, release = 23 * T + DELAY, 26 * T + DELAY
    vref = np.where(time > 21 * T, 0.6, 0.0)
    vb = 0.59 + 0 * time
    closed = (time >= close) & (time <= release)
    vb[time > 21 * T] = 0.61
    vb[closed] = 0.6 + 10e-3 * np.exp(-(time[closed] - close) / 30e-9)
    vb[time > release] = vb[closed][-1] - 12e-3
    write_table(tmp_path / "average_power.txt", ("time", time),
                {"clk": level(cycle, [0.0], [T / 2]), "en": level(time, [19 * T + 1e-9], [24 * T + 1e-9]),
                 "hold": level(time, [close], [release]), "vb": vb, "vref": vref, "g1": vb - 2e-3})
    (row,) = average_power.refresh(tmp_path / "average_power.txt", VDD)
    assert row["wake"] == pytest.approx(20 * T, abs=0.1e-9)
    assert row["readings"]["wake edge"][1] == pytest.approx(-10, abs=0.05)
    assert row["readings"]["hold closes"][1] == pytest.approx(10, abs=0.2)
    assert row["readings"]["hold closes"][2] == pytest.approx(8, abs=0.2)
    assert row["tau"] == pytest.approx(30e-9, rel=0.02)


def test_refresh_of_a_garbled_run_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "average_power.txt")
    assert average_power.main(["refresh", str(tmp_path), "--vdd", "1.2"]) == 1
