import argparse
import hashlib
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import CONTROL_NETS, OFF_CURRENT_LIMIT, RAIL_TOLERANCE, Incomplete
from .channel import PRINT_FILE, evaluated, read_print
from .waveform import CLOCK_PERIOD, MeasureError, crossings, environment_number, read_table, run_file, window_mean

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "sequencer_current.toml"
RECORDED_SOURCES = ("rtl/sagpulse_seq.sv", "benches/power.sp", "benches/standby.sp", "benches/sequencer_windows.sp")
RECORDED = {  # record key: the bench that prints it and its figure there
    "power_vddd_ua": ("power", "vddd_current_ua"),
    "standby_vddd_ua": ("standby", "vddd_current_ua"),
    "ordinary_window_fc": ("windows", "ordinary_window_fc"),
    "short_wake_fc": ("windows", "short_wake_fc"),
}

SETTLE_AHEAD = 3e-9  # host contract: core_en rises this long before the window
SHORTEST_OFF_BURSTS = 8
LONGEST_OFF_BURSTS = 22
SYMBOLS = 2
WINDOWS = 2 * SYMBOLS
EDGE_TOLERANCE = 0.1e-9  # ngspice can step across a 30 ps clock edge, which then reads up to 50 ps late
OFF_WINDOW = 200e-9  # the end of each off time, before the wake edge
KEPT_OFF_WINDOW = 5e-9  # the kept state's off times are 11.5 ns at the shortest
KEPT_CURRENT_SHARE = 0.25  # of the mean vdda current while core_en is high
WAVEFORM_FILE = "average_power.txt"
WINDOWS_FILE = "windows.txt"
COLUMNS = ["clk", "en", "idda", "iddd", *CONTROL_NETS]

SEQUENCER_NOTE = ("The vddd current of the sequencer cannot be measured on the co-simulated circuit (Icarus draws "
                  "none), so it is taken from the transistor power bench (vddd on) and the standby bench (vddd off), "
                  "weighted by the sequencer's on and off time in the mode. Both benches hold the clock gate shut, so "
                  "the charge that the transistor sequencer draws from vddd in each wake, with its gate open, is "
                  "added from the sequencer_windows bench, once for each window.")


@dataclass(frozen=True)
class Mode:
    rate: str
    symbol: float
    window: float
    burst: float
    on_cycles: int  # core_en's least on time for a window at any phase
    kept: bool  # the reference stays on between windows
    budget_mw: float


T = CLOCK_PERIOD
MODES = {
    "011": Mode("0.11 Mb/s", 1024 * T, 32 * T, 32 * T, 33, False, 1.0),
    "085": Mode("0.85 Mb/s", 128 * T, 4 * T, 4 * T, 5, False, 1.1),
    "681": Mode("6.81 Mb/s", 16 * T, T / 2, T / 2, 2, True, 4.0),
}


# RECORDED SEQUENCER CURRENT

def sources_digest(root=ROOT):
    digest = hashlib.sha256()
    for name in RECORDED_SOURCES:
        path = Path(root) / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing, so the recorded sequencer current cannot be matched to it")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


@dataclass(frozen=True)
class Sequencer:
    on: float  # vddd current in the on state, clock gate shut
    off: float  # and in power-down
    ordinary_charge: float  # vddd charge of an ordinary wake and its sleep, above power-down
    short_charge: float  # and of a short wake from the kept state, above the kept state
    record: dict


def read_record(corner, path=None, root=ROOT):
    """The transistor sequencer's vddd figures at corner, from the recorded runs of its three benches."""
    path = Path(path or RECORD)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: record the sequencer's vddd current with make sequencer-current")
    try:
        record = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} is not TOML: {error}") from None
    for key in ("commit", "sources"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise MeasureError(f"{path} gives no {key}")
    commands = record.get("commands")
    if not isinstance(commands, list) or not commands or not all(isinstance(item, str) and item for item in commands):
        raise MeasureError(f"{path} gives no commands")
    if record["sources"] != sources_digest(root):
        raise MeasureError(f"{path} was measured on another sequencer or other sequencer decks "
                           f"({', '.join(RECORDED_SOURCES)} have changed since): run make sequencer-current again")
    figures = record.get(corner)
    if not isinstance(figures, dict):
        raise MeasureError(f"{path} holds no run at {corner}")
    values = {}
    for key in RECORDED:
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path} gives no valid {key} at {corner}")
        values[key] = value
    return Sequencer(values["power_vddd_ua"] * 1e-6, values["standby_vddd_ua"] * 1e-6,
                     values["ordinary_window_fc"] * 1e-15, values["short_wake_fc"] * 1e-15, record)


def logged_figures(log):
    """Figures that a post step printed as 'name = number' in a run log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}: {match[1]} is {match[2]!r}, not a number") from None
    return figures


def write_record(logs, corner, commands, commit, out):
    """Take the sequencer's figures from the post logs of its benches (by name) and write the record."""
    lines = ["# vddd of the transistor sequencer, read by the average power benches",
             "commands = [" + ", ".join('"' + command.replace('"', "'") + '"' for command in commands) + "]",
             f'commit = "{commit}"', f'sources = "{sources_digest()}"', "", f"[{corner}]"]
    for key, (bench, name) in RECORDED.items():
        figures = logged_figures(logs[bench])
        if name not in figures:
            raise MeasureError(f"{logs[bench]} gives no {name}")
        value = figures[name]
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{logs[bench]} gives {name} = {value}")
        lines.append(f"{key} = {value:.6g}")
    Path(out).write_text("\n".join(lines) + "\n")


# CHARGE OF THE SEQUENCER'S WAKES

SPANS_FILE = "spans.txt"
SPANS = ("sleep_from", "sleep_to", "ordinary_from", "ordinary_to", "short_1_from", "short_2_from", "short_3_from",
         "short_to", "kept_from", "kept_to")
ORDINARY_CYCLES = 5
SHORT_CYCLES = 2


def sequencer_windows():
    """vddd charge of the transistor sequencer in an ordinary window and in short wakes, above its gated current."""
    _, figures = evaluated(run_file(PRINT_FILE).parent)
    if not run_file(SPANS_FILE).is_file():
        raise MeasureError(f"{run_file(SPANS_FILE)} is missing: the deck printed no spans")
    spans = {name: value * CLOCK_PERIOD for name, value in read_print(run_file(SPANS_FILE), SPANS).items()}
    data = read_table(run_file("sequencer_windows.txt"), ["en", "iddd", "core_en", "ref_en"])
    time = data["scale"]
    vdd = environment_number("SIGNOFF_VDD")
    core_rises, core_falls = _rising(time, data["core_en"], vdd), _falling(time, data["core_en"], vdd)

    def inside(start, stop):
        return (time >= start) & (time <= stop)

    def one_pulse(start, stop, cycles, what):
        up = core_rises[(core_rises > start) & (core_rises < stop)]
        down = core_falls[(core_falls > start) & (core_falls < stop)]
        if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
            raise MeasureError(f"core_en rises {len(up)} and falls {len(down)} times in the {what}, not once each")
        if abs((down[0] - up[0]) / CLOCK_PERIOD - cycles) > 0.05:
            raise MeasureError(f"core_en is high for {(down[0] - up[0]) / CLOCK_PERIOD:.3g} cycles in the {what}, "
                               f"not {cycles}")

    def reference(start, stop, high, what):
        level = data["ref_en"][inside(start, stop)]
        if not len(level) or (np.min(level) < 0.5 * vdd if high else np.max(level) > 0.5 * vdd):
            raise MeasureError(f"ref_en is not {'high' if high else 'low'} throughout the {what}")

    for name, high in (("sleep", False), ("kept", True)):
        start, stop = spans[f"{name}_from"], spans[f"{name}_to"]
        level = data["core_en"][inside(start, stop)]
        if not len(level) or np.max(level) > 0.5 * vdd:
            raise MeasureError(f"core_en is not low throughout the {name} baseline")
        reference(start, stop, high, f"{name} baseline")
    one_pulse(spans["ordinary_from"], spans["ordinary_to"], ORDINARY_CYCLES, "ordinary window")
    reference(spans["ordinary_to"] - CLOCK_PERIOD, spans["ordinary_to"], False, "end of the ordinary window")
    shorts = [(spans["short_1_from"], spans["short_2_from"]), (spans["short_2_from"], spans["short_3_from"]),
              (spans["short_3_from"], spans["short_to"])]
    for index, (start, stop) in enumerate(shorts, 1):
        one_pulse(start, stop, SHORT_CYCLES, f"short wake {index}")
        reference(start, stop, True, f"short wake {index}")

    current = -data["iddd"]
    sleep = window_mean(time, current, spans["sleep_from"], spans["sleep_to"])
    kept = window_mean(time, current, spans["kept_from"], spans["kept_to"])

    def charge(start, stop, baseline):
        return (window_mean(time, current, start, stop) - baseline) * (stop - start)

    ordinary = charge(spans["ordinary_from"], spans["ordinary_to"], sleep)
    short = max(charge(start, stop, kept) for start, stop in shorts)
    if ordinary <= 0 or short <= 0:
        raise MeasureError("a wake draws less vddd charge than the gated sequencer, so the currents are read with "
                           "the wrong sign or the baselines are misplaced")
    return figures | {"sleep_current_ua": sleep * 1e6, "kept_current_ua": kept * 1e6,
                      "ordinary_window_fc": ordinary * 1e15, "short_wake_fc": short * 1e15}


# WAVEFORM CHECKS

def _rising(time, value, vdd):
    return crossings(time, value, 0.5 * vdd, rising=True)


def _falling(time, value, vdd):
    return crossings(time, value, 0.5 * vdd, rising=False)


def _window_starts(mode, printed):
    for name, wanted in (("symbol", mode.symbol), ("window", mode.window)):
        if not math.isclose(printed[name], wanted, rel_tol=1e-6):
            raise MeasureError(f"the deck's {name} is {printed[name] * 1e9:.6g} ns, not the {mode.rate} "
                               f"{name} of {wanted * 1e9:.6g} ns")
    starts = np.array([printed[f"start_{index}"] for index in range(1, WINDOWS + 2)])
    if abs(starts[-1] - starts[0] - SYMBOLS * mode.symbol) > 1e-12:
        raise MeasureError(f"window {WINDOWS + 1} starts {(starts[-1] - starts[0]) * 1e9:.6g} ns after window 1, "
                           f"not two symbols ({SYMBOLS * mode.symbol * 1e9:.6g} ns)")
    off = np.diff(starts) - mode.window
    bursts = off / mode.burst
    if np.any(np.abs(bursts - np.round(bursts)) > 1e-3) or np.any(bursts < 1):
        raise MeasureError("the windows do not sit on the burst positions of the mode")
    if round(bursts.min()) != SHORTEST_OFF_BURSTS or round(bursts.max()) != LONGEST_OFF_BURSTS:
        raise MeasureError(f"the off times are {' '.join(f'{value:.0f}' for value in bursts)} bursts, which do not hold "
                           f"both the shortest ({SHORTEST_OFF_BURSTS}) and the longest ({LONGEST_OFF_BURSTS})")
    return starts, off


def _wake_edges(time, data, starts, vdd):
    """The rising clk edge that samples en high for each window: the first after the last en rise before it."""
    en_rises = _rising(time, data["en"], vdd)
    clock = _rising(time, data["clk"], vdd)
    edges, previous = [], time[0]
    for index, start in enumerate(starts, 1):
        launched = en_rises[(en_rises > previous) & (en_rises < start)]
        if len(launched) != 1:
            raise MeasureError(f"en rises {len(launched)} times ahead of window {index}, not once")
        later = clock[clock > launched[0]]
        if len(later) == 0 or later[0] > start:
            raise MeasureError(f"no rising clk edge samples en between its rise and window {index}")
        edges.append(float(later[0]))
        previous = start
    return np.array(edges)


def _on_spans(time, core_en, vdd, wakes, starts, mode):
    """core_en's rise and fall for each measured window, checked against the host contract and the least on time."""
    rises, falls = _rising(time, core_en, vdd), _falling(time, core_en, vdd)
    spans, problems = [], []
    for index in range(WINDOWS):
        start, stop = wakes[index], wakes[index + 1]
        up = rises[(rises > start) & (rises < stop)]
        down = falls[(falls > start) & (falls < stop)]
        if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
            raise MeasureError(f"core_en rises {len(up)} and falls {len(down)} times between the wake edges of windows "
                               f"{index + 1} and {index + 2}, not once each")
        rise, fall = float(up[0]), float(down[0])
        window_start, window_stop = starts[index], starts[index] + mode.window
        if rise > window_start - SETTLE_AHEAD:
            problems.append(f"core_en rises {(window_start - rise) * 1e9:.4g} ns ahead of window {index + 1}, "
                            f"not at least {SETTLE_AHEAD * 1e9:g} ns")
        if fall < window_stop:
            problems.append(f"core_en falls {(window_stop - fall) * 1e9:.4g} ns before window {index + 1} ends")
        cycles = (fall - rise) / CLOCK_PERIOD
        if abs(cycles - mode.on_cycles) > 0.05:
            problems.append(f"core_en is high for {cycles:.3g} cycles in window {index + 1}, not the least on time "
                            f"of {mode.on_cycles} cycles")
        spans.append((rise, fall))
    return spans, problems


def _reference_spans(time, ref_en, vdd, wakes, mode):
    """ref_en's on time in each window, or a check that the kept state leaves it high throughout."""
    if mode.kept:
        # core_en's fall couples a dip of about a tenth of vdd and 0.1 ns onto ref_en, so the kept
        # reference is judged by the half-supply level here and by the rail before each wake.
        inside = (time >= wakes[0]) & (time <= wakes[-1])
        if np.min(ref_en[inside]) < 0.5 * vdd:
            raise MeasureError("ref_en falls between the windows, so the reference is not kept on")
        return []
    rises, falls = _rising(time, ref_en, vdd), _falling(time, ref_en, vdd)
    spans = []
    for index in range(WINDOWS):
        up = rises[(rises > wakes[index]) & (rises < wakes[index + 1])]
        down = falls[(falls > wakes[index]) & (falls < wakes[index + 1])]
        if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
            raise MeasureError(f"ref_en rises {len(up)} and falls {len(down)} times between the wake edges of windows "
                               f"{index + 1} and {index + 2}, not once each")
        spans.append(float(down[0] - up[0]))
    return spans


def _off_faults(time, data, vdd, wakes, mode):
    """Control nets off their rail at the end of each off time, and the mean vdda current there."""
    span = KEPT_OFF_WINDOW if mode.kept else OFF_WINDOW
    faults, currents = [], []
    for index, wake in enumerate(wakes, 1):
        start = wake - span
        inside = (time >= start) & (time <= wake)
        if not np.any(inside) or start < time[0]:
            raise MeasureError(f"the run holds no off time before window {index}")
        for name in CONTROL_NETS:
            rail = vdd if (mode.kept and name == "ref_en") else 0.0
            worst = float(np.max(np.abs(data[name][inside] - rail)))
            if worst > RAIL_TOLERANCE * vdd:
                faults.append(f"{name} is {worst * 1e3:.4g} mV away from {'vdd' if rail else 'ground'} "
                              f"before window {index}")
        currents.append(-window_mean(time, data["idda"], start, wake))
    return faults, max(currents)


# MEASUREMENT

def measure(mode_key):
    mode = MODES[mode_key]
    _, figures = evaluated(run_file(PRINT_FILE).parent)
    if not run_file(WINDOWS_FILE).is_file():
        raise MeasureError(f"{run_file(WINDOWS_FILE)} is missing: the deck printed no window starts")
    printed = read_print(run_file(WINDOWS_FILE), ["symbol", "window"] + [f"start_{index}" for index in range(1, WINDOWS + 2)])
    starts, off = _window_starts(mode, printed)
    time, data = _load(run_file(WAVEFORM_FILE))
    vdd = environment_number("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")

    wakes = _wake_edges(time, data, starts, vdd)
    begin, end = float(wakes[0]), float(wakes[0] + SYMBOLS * mode.symbol)
    if abs(wakes[-1] - end) > EDGE_TOLERANCE:
        raise MeasureError(f"two symbols after the wake edge of window 1 ({end * 1e9:.6g} ns) is not the wake edge of "
                           f"window {WINDOWS + 1} ({wakes[-1] * 1e9:.6g} ns)")
    if end > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.6g} ns, before the two symbols do")

    spans, problems = _on_spans(time, data["core_en"], vdd, wakes, starts, mode)
    references = _reference_spans(time, data["ref_en"], vdd, wakes, mode)
    on_time = sum(fall - rise for rise, fall in spans)
    on_current = float(np.mean([-window_mean(time, data["idda"], rise, fall) for rise, fall in spans]))

    vdda = vdd * -window_mean(time, data["idda"], begin, end)
    buffers = vdd * -window_mean(time, data["iddd"], begin, end)
    figures |= {"vdda_mw": vdda * 1e3, "buffers_mw": buffers * 1e3,
               "on_time_ns": max(fall - rise for rise, fall in spans) * 1e9,
               "on_share": on_time / (end - begin),
               "off_time_min_ns": float(off.min()) * 1e9, "off_time_max_ns": float(off.max()) * 1e9}
    if references:
        figures["ref_on_time_ns"] = max(references) * 1e9

    faults, off_current = _off_faults(time, data, vdd, wakes, mode)
    if mode.kept:
        figures["kept_current_ua"] = off_current * 1e6
        if off_current > KEPT_CURRENT_SHARE * on_current:
            faults.insert(0, f"vdda draws {off_current * 1e6:.4g} uA in the kept state, above {KEPT_CURRENT_SHARE:g} "
                             f"of its {on_current * 1e3:.4g} mA with core_en high")
    else:
        figures["off_current_ua"] = off_current * 1e6
        if off_current > OFF_CURRENT_LIMIT:
            faults.insert(0, f"vdda draws {off_current * 1e6:.4g} uA at the end of an off time, "
                             f"above {OFF_CURRENT_LIMIT * 1e6:g} uA")

    try:
        recorded = read_record(corner)
    except MeasureError as error:
        problems.append(str(error))
    else:
        static = vdd * (recorded.on * on_time + recorded.off * (end - begin - on_time)) / (end - begin)
        wakes = vdd * WINDOWS * (recorded.short_charge if mode.kept else recorded.ordinary_charge) / (end - begin)
        figures |= {"sequencer_static_mw": static * 1e3, "sequencer_wakes_mw": wakes * 1e3,
                    "sequencer_mw": (static + wakes) * 1e3, "average_power_mw": (vdda + buffers + static + wakes) * 1e3}

    faults += problems
    if faults:
        figures.pop("average_power_mw", None)
        raise Incomplete("; ".join(faults) + ", so average_power_mw is not judged", figures)
    return figures


def _load(path):
    data = read_table(path, COLUMNS)
    return data["scale"], data


# REFRESH OF CHOLD

def refresh(path, vdd):
    """vb and g1 against the settled vref around each closure of hold, from a run that saved vb, vref and g1.

    The reference is off in sleep, so both are read against vref just before hold opens again.
    """
    data = read_table(path, ["clk", "en", "hold", "vb", "vref", "g1"])
    time = data["scale"]
    clock = _rising(time, data["clk"], vdd)
    closes, opens = _rising(time, data["hold"], vdd), _falling(time, data["hold"], vdd)
    rows = []
    falls = _falling(time, data["en"], vdd)
    for launched in _rising(time, data["en"], vdd):
        wake = clock[clock > launched]
        if len(wake) == 0:
            continue
        close = closes[closes > wake[0]]
        if len(close) == 0:
            continue
        release = opens[opens > close[0]]
        if len(release) == 0:
            continue
        close, release = float(close[0]), float(release[0])
        settled = float(np.interp(release - 0.2e-9, time, data["vref"]))
        points = {"wake edge": float(wake[0]), "hold closes": close}
        points |= {f"hold closed {index} cycles": float(edge)
                   for index, edge in enumerate(clock[(clock > close) & (clock < release - 0.2e-9)], 1)}
        points["hold opens"] = release - 0.2e-9
        if release + CLOCK_PERIOD <= time[-1]:
            points["a cycle after"] = release + CLOCK_PERIOD
        readings = {name: (when, 1e3 * (float(np.interp(when, time, data["vb"])) - settled),
                           1e3 * (float(np.interp(when, time, data["g1"])) - settled)) for name, when in points.items()}
        first = float(np.interp(close + CLOCK_PERIOD / 2, time, data["vb"])) - settled
        last = readings["hold opens"][1] * 1e-3
        tau = ((release - 0.2e-9 - close - CLOCK_PERIOD / 2) / math.log(first / last)
               if first * last > 0 and abs(last) < abs(first) else math.nan)
        before = falls[falls < launched]
        rows.append({"wake": float(wake[0]), "vref": settled, "readings": readings, "tau": tau,
                     "en_low": float(launched - before[-1]) if len(before) else math.nan})
    if not rows:
        raise MeasureError(f"{path} holds no closure of hold after a wake")
    return rows


def print_refresh(rows):
    for row in rows:
        tau = (f"{row['tau'] * 1e9:.3g} ns" if math.isfinite(row["tau"])
               else "not fitted, since vb - vref does not shrink towards zero")
        print(f"wake edge at {row['wake'] * 1e9:.3f} ns after en low for {row['en_low'] * 1e9:.4g} ns, settled vref "
              f"{row['vref'] * 1e3:.2f} mV, apparent time constant of vb - vref with hold closed {tau}")
        for name, (when, vb, g1) in row["readings"].items():
            print(f"  {name:<22} {(when - row['wake']) * 1e9:7.2f} ns  vb - vref {vb:8.3f} mV  g1 - vref {g1:8.3f} mV")


# SUMMARY OF make average-power

def _simulation_log(path):
    """The command, exit status and run time that the make target wrote around one signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    command = lines[0][2:] if lines and lines[0].startswith("$ ") else None
    status = re.fullmatch(r"exit status (\d+) after (\d+) s", lines[-1].strip()) if lines else None
    if command is None or status is None:
        raise MeasureError(f"{path} does not begin with its command and end with its exit status and run time")
    return command, int(status[1]), int(status[2])


def summary(runs, command, commit, out):
    rows, commands, failures = [], [], []
    for key, post, simulation in runs:
        mode = MODES[key]
        try:
            run_command, status, seconds = _simulation_log(simulation)
            commands.append(f"- {mode.rate}: `{run_command}`, exit status {status}, {seconds} s")
            if status:
                failures.append(f"{mode.rate}: signoff sim exited with {status} (see {simulation})")
        except MeasureError as error:
            seconds = None
            failures.append(f"{mode.rate}: {error}")
        try:
            figures = logged_figures(post)
            errors = [line.strip() for line in Path(post).read_text(errors="replace").splitlines()
                      if line.startswith("error:")]
        except MeasureError as error:
            figures, errors = {}, []
            failures.append(f"{mode.rate}: {error}")
        failures += [f"{mode.rate}: {line}" for line in errors]

        def shown(name, unit, digits=4):
            return f"{figures[name]:.{digits}g} {unit}" if name in figures else "not measured"

        power = figures.get("average_power_mw")
        if power is None or errors:
            verdict = "not judged"
            if power is None:
                failures.append(f"{mode.rate}: no average power")
        elif power <= mode.budget_mw:
            verdict = "met"
        else:
            verdict = "missed"
            failures.append(f"{mode.rate}: {power:.4g} mW, above the budget of {mode.budget_mw:g} mW")
        reference = "kept on" if mode.kept else shown("ref_on_time_ns", "ns")
        off = (f"{figures['off_time_min_ns']:.4g} to {figures['off_time_max_ns']:.4g} ns"
               if "off_time_min_ns" in figures and "off_time_max_ns" in figures else "not measured")
        current = shown("kept_current_ua" if mode.kept else "off_current_ua", "uA")
        rows.append(f"| {mode.rate} | {shown('average_power_mw', 'mW')} | {mode.budget_mw:g} mW | {verdict} "
                    f"| {shown('vdda_mw', 'mW')} | {shown('buffers_mw', 'mW', 3)} | {shown('sequencer_mw', 'mW', 3)} "
                    f"| {shown('on_time_ns', 'ns')} | {reference} | {off} | {current} "
                    f"| {'not run' if seconds is None else f'{seconds} s'} |")

    lines = ["# Average power of each data rate", "",
             f"`{command}` on commit {commit}: the whole circuit at tt, channel 2, with the sequencer co-simulated "
             "and the extracted core, over two symbols of windows at the worst phase. "
             "The off current is read at the end of each off time, and in the kept state (6.81 Mb/s) it is the "
             "reference's own. " + SEQUENCER_NOTE + " The output buffers' part is the kit buffers of the "
             "co-simulated circuit, whose switching the sequencer's wake charge holds too, so it is counted twice, "
             "on the safe side.", "",
             "| Data rate | Average power | Budget | Verdict | vdda | Output buffers (vddd) | Sequencer (vddd) "
             "| core_en a window | ref_en a window | Off times | Off current | Run time |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|", *rows, "", "## Runs", "", *commands,
             "", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    Path(out).write_text("\n".join(lines) + "\n")
    return failures


# COMMAND LINE

def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meas.average_power")
    commands = parser.add_subparsers(dest="action", required=True)
    bench = commands.add_parser("bench", help="post step of an average power deck, in $SIGNOFF_DIR")
    bench.add_argument("mode", choices=sorted(MODES))
    commands.add_parser("windows", help="post step of the sequencer_windows deck, in $SIGNOFF_DIR")
    record = commands.add_parser("record", help="record the sequencer's vddd figures from the post logs of its benches")
    for bench in sorted({bench for bench, _ in RECORDED.values()}):
        record.add_argument(f"--{bench}", required=True, metavar="POST_LOG")
    record.add_argument("--corner", default="tt")
    record.add_argument("--command", action="append", required=True)
    record.add_argument("--commit", required=True)
    record.add_argument("--out", default=str(RECORD))
    chold = commands.add_parser("refresh", help="vb and g1 less vref around each refresh of Chold in a 0.85 Mb/s run folder")
    chold.add_argument("folder")
    chold.add_argument("--vdd", type=float, required=True)
    report = commands.add_parser("summary", help="runs/average_power.md from the three runs")
    report.add_argument("--run", nargs=3, action="append", metavar=("MODE", "POST_LOG", "SIM_LOG"), required=True)
    report.add_argument("--command", required=True)
    report.add_argument("--commit", required=True)
    report.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.action == "bench":
            print(SEQUENCER_NOTE)
            show(measure(args.mode))
        elif args.action == "windows":
            show(sequencer_windows())
        elif args.action == "record":
            logs = {bench: getattr(args, bench) for bench, _ in RECORDED.values()}
            write_record(logs, args.corner, args.command, args.commit, args.out)
        elif args.action == "refresh":
            print_refresh(refresh(Path(args.folder) / WAVEFORM_FILE, args.vdd))
        else:
            for key, _, _ in args.run:
                if key not in MODES:
                    raise MeasureError(f"{key} is not a mode ({', '.join(sorted(MODES))})")
            failures = summary(args.run, args.command, args.commit, args.out)
            return 1 if failures else 0
    except Incomplete as error:
        show(error.figures)
        print(f"error: average_power: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: average_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
