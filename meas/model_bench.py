import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, pulse
from .benches import _wake_figures
from .channel import PRINT_FILE, evaluated, requested
from .ngspice import run_batch
from .waveform import MeasureError, edge, environment_number, read_table

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
RF_TOP = Path(__file__).resolve().parent.parent / "spice" / "sagpulse_rf.spice"
CARD_NAME = "sagpulse_fitted"
CARD_FILE = "sagpulse_model.spice"
TRANSISTORS = "transistors"  # the folder of the transistor runs, the only ones with an Lg
RUN_MINUTES = 10
SETTLED_WINDOW = 50e-9  # the model's wake fit reads the gain's slow fall over the last 50 ns before sleep
HELD_RANGE = (0.2, 1.0)  # V, a plausible on-state vb
LOAD_RANGE = (1e-15, 1e-12)  # F, a plausible load of core_en
CHANNEL_LINE = re.compile(r"(?m)^\.param channel = 2$")

# Each deck prints the channel and fc that ngspice evaluated, and the transistor decks the R of Lg too.
PROBE = """
.control
{lg}print channel fc{lg_names} > channel.txt
.endc
"""
PROBE_LG = "let lg_ohms = @r.xdut.xlg.r1[resistance]\nlet lg_henry = @l.xdut.xlg.l1[inductance]\n"


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{name} names {path}, which does not exist")
    return path


# NGSPICE RUNS

def channel_deck(text, channel, deck="the deck"):
    """A deck of benches/model set to the channel in use.

    signoff's header comes first in dut.spice, and a later .param wins, so the deck's own line is
    rewritten and never left at its default.
    """
    if len(CHANNEL_LINE.findall(text)) != 1 or len(re.findall(r"(?im)^\.param\s+channel\b", text)) != 1:
        raise MeasureError(f"{deck} must set the channel exactly once, with the line '.param channel = 2'")
    return CHANNEL_LINE.sub(f".param channel = {channel.number}", text)


def run_deck(folder, deck, outputs, channel):
    """Run one deck of benches/model in folder on the channel, and fail on any error, missing output or other channel."""
    text = channel_deck((DECKS / deck).read_text(), channel, deck)
    (folder / deck).write_text(text)
    run_batch(folder, deck, outputs, RUN_MINUTES, stale=[PRINT_FILE])
    try:
        return evaluated(folder, channel, inductor=folder.name == TRANSISTORS)[1]
    except MeasureError as error:
        raise MeasureError(f"{folder.name}/{deck}: {error}") from None


def read_number(path, name):
    words = path.read_text().split() if path.is_file() else []
    try:
        return float(words[words.index(name) + 2])
    except (ValueError, IndexError):
        raise MeasureError(f"{path} gives no {name}") from None


def read_held(path):
    held = read_number(path, "held")
    if not HELD_RANGE[0] <= held <= HELD_RANGE[1]:
        raise MeasureError(f"the on-state vb is {held:.4g} V, outside {HELD_RANGE[0]} to {HELD_RANGE[1]} V")
    return held


def enable_load(folder, vdd, channel):
    """Mean capacitance of core_en with the core off and on."""
    loads = []
    for level in (0.0, vdd):
        (folder / "enable_level.spice").write_text(f".param enable_level={level:.6g}\n")
        run_deck(folder, "enable_load.sp", ["enable_load.txt"], channel)
        loads.append(read_number(folder / "enable_load.txt", "load"))
    if not all(LOAD_RANGE[0] <= load <= LOAD_RANGE[1] for load in loads):
        raise MeasureError(f"core_en loads {loads[0] * 1e15:.4g} fF off and {loads[1] * 1e15:.4g} fF on, outside "
                           f"{LOAD_RANGE[0] * 1e15:g} to {LOAD_RANGE[1] * 1e15:g} fF")
    return float(np.mean(loads))


def transistor_folder(root, header, netlist):
    folder = root / TRANSISTORS
    folder.mkdir(exist_ok=True)
    (folder / "dut.spice").write_text(f".include {header}\n.include {netlist}\n.include {RF_TOP}\n"
                                      "xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf\n"
                                      + PROBE.format(lg=PROBE_LG, lg_names=" lg_ohms lg_henry"))
    (folder / "on.spice").write_text(".nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6\n")
    return folder


def held_conditions(held):
    """Start of the decks that wake the core: vb at its on-state value, and g1 beside it.

    With the core off the operating point diverged at ff_hot (g1 at 1e14 V) and was singular at
    tt on channel 1, so g1 is given a nodeset at vb, where Rb holds it at DC.
    """
    return f".ic v(xdut.xcore.vb)={held:.10g}\n.nodeset v(xdut.xcore.g1)={held:.10g}\n"


def model_folder(root, header, card):
    folder = root / "model"
    folder.mkdir(exist_ok=True)
    (folder / "dut.spice").write_text(f".include {header}\n.include {card}\nnmodel rf_in rf_out core_en 0 {CARD_NAME}\n"
                                      + PROBE.format(lg="", lg_names=""))
    for name in ("on.spice", "held.spice"):
        (folder / name).write_text("* the model holds no bias\n")
    return folder


# MEASUREMENTS

def sparams(folder):
    data = read_table(folder / "sparams.txt", ["s11", "s21"])
    if not (np.iscomplexobj(data["s11"]) and np.iscomplexobj(data["s21"])):
        raise MeasureError(f"{folder.name}/sparams.txt holds no complex S-parameters")
    return data["scale"], data["s11"], data["s21"]


def s21_at(frequency, s21, points):
    if frequency[0] > min(points) or frequency[-1] < max(points):
        raise MeasureError("the sweep does not hold the channel")
    magnitude = 20 * np.log10(np.abs(s21))
    return np.interp(points, frequency, magnitude)


def s21_error_db(frequency, s21, other_frequency, other_s21, channel):
    """Worst absolute difference in dB at the channel's centre and edges."""
    points = model.check_points(channel)
    return float(np.max(np.abs(s21_at(frequency, s21, points) - s21_at(other_frequency, other_s21, points))))


def wake_run(folder, carrier):
    data = read_table(folder / "wake.txt", ["source", "output", "enable"])
    time = data["scale"]
    woken = edge(time, data["enable"], "enable", rising=True)
    asleep = edge(time, data["enable"], "enable", rising=False)
    if not woken < asleep:
        raise MeasureError(f"{folder.name}/wake.txt: en falls before it rises")
    awake = time < asleep
    figures, settle_start = _wake_figures(time[awake], data["source"][awake], data["output"][awake], woken, carrier,
                                          SETTLED_WINDOW)
    return time, data, woken, asleep, figures["wake_ns"], settle_start


def kick_lag(folder, woken, kick, run="wake.txt"):
    """How much later the model's kick comes than the fitted kick, from the model's tone run and turn_on.txt in folder."""
    data = read_table(folder / run, ["source", "output", "enable"])
    model_woken = edge(data["scale"], data["enable"], "enable", rising=True)
    grid, common, _ = turn_on(folder, data["scale"], data, model_woken)
    return model.kick_lag(grid, common, woken, kick)


def turn_on(folder, time, data, woken):
    """The kick and the tone's part of the wake run around the en edge, from it and turn_on.txt, whose tone is inverted."""
    other = read_table(folder / "turn_on.txt", ["source", "output", "enable"])
    other_woken = edge(other["scale"], other["enable"], "enable", rising=True)
    return model.split_runs((time, data["source"], data["output"]), (other["scale"], other["source"], other["output"]),
                            (woken, other_woken), woken - model.TONE_SPAN[0], woken + model.TONE_SPAN[1])


def pulse_fidelity(folder, name, carrier):
    data = read_table(folder / name, ["source", "output"])
    return pulse.measure(data["scale"], data["source"], data["output"], carrier)


# BENCH

def main():
    root = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not root.is_dir():
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = environment_number("SIGNOFF_VDD")
    channel = requested()
    carrier, points = channel.centre, model.check_points(channel)

    # TRANSISTOR RUNS FOR THE FIT
    transistors = transistor_folder(root, header, netlist)
    figures = run_deck(transistors, "held.sp", ["held.txt"], channel)
    held = read_held(transistors / "held.txt")
    (transistors / "held.spice").write_text(held_conditions(held))
    load = enable_load(transistors, vdd, channel)
    run_deck(transistors, "sparams.sp", ["sparams.txt"], channel)
    run_deck(transistors, "wake.sp", ["wake.txt"], channel)
    run_deck(transistors, "turn_on.sp", ["turn_on.txt"], channel)

    # FIT
    frequency, s11, s21 = sparams(transistors)
    gain = model.fit_rational(frequency, s21, "S21", channel)
    match = model.fit_rational(frequency, s11, "S11", channel)
    time, data, woken, asleep, wake_transistors, settle_start = wake_run(transistors, carrier)
    grid, common, tone = turn_on(transistors, time, data, woken)
    kick, kick_residual = model.fit_kick(grid, common, woken)
    # The model adds its kick apart from the gain, so the gain is fitted with the kick taken out.
    gain_only = data["output"] - model.kick_shape(time, woken, *kick) + model.kick_shape(time, asleep, *kick)
    rise_delay, wake_tau, sleep_tau, tail_share, tail_tau = model.wake_taus(
        time, gain_only, woken, asleep, kick[3], settle_start, settle_start + 50e-9, carrier, (grid, tone))
    card = root / CARD_FILE

    def write_card(lag):
        kick_delay, gain_delay = model.delays_after(kick[3], rise_delay, lag)
        card.write_text(model.model_card(CARD_NAME, gain, match, wake_tau, sleep_tau, (*kick[:3], kick_delay, *kick[4:]),
                                         0.5 * vdd, load, (tail_share, tail_tau), gain_delay))

    # The model's kick comes 20 to 40 ps late against the core's, because the kit buffer's edge into
    # the model's constant load is slower and the enable low-pass delays a ramp more than a step. That
    # turns the kick by tens of degrees of the carrier against a pulse, so both delays are cut by the
    # lag of a first pair of runs, and the lag left is printed from a second pair. The first pair
    # needs only the 10 ns after the wake, so its tone run is wake_start.sp, the start of wake.sp.
    write_card(0.0)
    behavioural = model_folder(root, header, card)
    for name in ("wake_start", "turn_on"):
        run_deck(behavioural, f"{name}.sp", [f"{name}.txt"], channel)
    lag = kick_lag(behavioural, woken, kick, "wake_start.txt")
    write_card(lag)
    for name in ("wake", "turn_on"):
        run_deck(behavioural, f"{name}.sp", [f"{name}.txt"], channel)
    lag_left = kick_lag(behavioural, woken, kick)
    figures |= {"fit_error_db": max(model.in_band_error_db(frequency, s21, gain.response(frequency), channel),
                                    model.in_band_error_db(frequency, s11, match.response(frequency), channel)),
                "held_v": held, "enable_load_ff": load * 1e15, "gain_pairs": len(gain.poles), "match_pairs": len(match.poles),
                "gain_delay_ns": rise_delay * 1e9, "wake_tau_ns": wake_tau * 1e9, "sleep_tau_ns": sleep_tau * 1e9,
                "tail_share": tail_share, "tail_tau_ns": tail_tau * 1e9, "kick_mv": kick[0] * 1e3,
                "kick_rise_ns": kick[1] * 1e9, "kick_decay_ns": kick[2] * 1e9, "enable_delay_ns": kick[3] * 1e9,
                "ring_mv": kick[4] * 1e3, "ring_tau_ns": kick[5] * 1e9, "ring_ghz": kick[6] / 1e9,
                "kick_residual": kick_residual, "kick_lag_ps": lag * 1e12,
                "kick_lag_left_ps": lag_left * 1e12}

    # MODEL RUNS
    run_deck(behavioural, "sparams.sp", ["sparams.txt"], channel)
    model_frequency, _, model_s21 = sparams(behavioural)
    wake_model = wake_run(behavioural, carrier)[4]
    figures |= {"s21_centre_db_transistors": s21_at(frequency, s21, points)[1],
                "s21_centre_db_model": s21_at(model_frequency, model_s21, points)[1],
                "s21_min_db_model": float(np.min(s21_at(model_frequency, model_s21, points))),
                "s21_error_db": s21_error_db(model_frequency, model_s21, frequency, s21, channel),
                "wake_ns_transistors": wake_transistors, "wake_ns_model": wake_model,
                "wake_error_ns": abs(wake_model - wake_transistors)}

    # PULSES ON BOTH
    for folder in (transistors, behavioural):
        run_deck(folder, "pulse.sp", ["pulse.txt"], channel)
        run_deck(folder, "wake_pulse.sp", ["wake_pulse.txt"], channel)
    fidelity_transistors, gain_transistors = pulse_fidelity(transistors, "pulse.txt", carrier)
    fidelity_model, gain_model = pulse_fidelity(behavioural, "pulse.txt", carrier)
    wake_fidelity_transistors, _ = pulse_fidelity(transistors, "wake_pulse.txt", carrier)
    wake_fidelity_model, _ = pulse_fidelity(behavioural, "wake_pulse.txt", carrier)
    figures |= {"fidelity_transistors": fidelity_transistors, "fidelity_model": fidelity_model,
                "fidelity_error": abs(fidelity_model - fidelity_transistors),
                "pulse_gain_db_transistors": gain_transistors, "pulse_gain_db_model": gain_model,
                "wake_fidelity_transistors": wake_fidelity_transistors, "wake_fidelity_model": wake_fidelity_model,
                "wake_fidelity_error": abs(wake_fidelity_model - wake_fidelity_transistors)}
    return figures


if __name__ == "__main__":
    try:
        results = main()
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in results.items():
        if not math.isfinite(value):
            print(f"error: model: {key} came out as {value}", file=sys.stderr)
            sys.exit(1)
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
