import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, pulse
from .benches import _wake_figures
from .waveform import MeasureError, edge, environment_number, read_table

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
RF_TOP = Path(__file__).resolve().parent.parent / "spice" / "sagpulse_rf.spice"
CARD_NAME = "sagpulse_fitted"
CARD_FILE = "sagpulse_model.spice"
RUN_MINUTES = 10
HELD_RANGE = (0.2, 1.0)  # V, a plausible on-state vb
LOAD_RANGE = (1e-15, 1e-12)  # F, a plausible load of core_en


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{name} names {path}, which does not exist")
    return path


# NGSPICE RUNS

def run_deck(folder, deck, outputs):
    """Run one deck of benches/model in folder, and fail on any error or missing output."""
    text = (DECKS / deck).read_text()
    (folder / deck).write_text(text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{folder.name}/{deck} ran longer than {RUN_MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if "error" in line.lower() or "timestep too small" in line.lower() or "singular matrix" in line.lower()]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{folder.name}/{deck} failed (exit {done.returncode}): {' | '.join(errors[:3])}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{folder.name}/{deck} wrote no {name}")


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


def enable_load(folder, vdd):
    """Mean capacitance of core_en with the core off and on."""
    loads = []
    for level in (0.0, vdd):
        (folder / "enable_level.spice").write_text(f".param enable_level={level:.6g}\n")
        run_deck(folder, "enable_load.sp", ["enable_load.txt"])
        loads.append(read_number(folder / "enable_load.txt", "load"))
    if not all(LOAD_RANGE[0] <= load <= LOAD_RANGE[1] for load in loads):
        raise MeasureError(f"core_en loads {loads[0] * 1e15:.4g} fF off and {loads[1] * 1e15:.4g} fF on, outside "
                           f"{LOAD_RANGE[0] * 1e15:g} to {LOAD_RANGE[1] * 1e15:g} fF")
    return float(np.mean(loads))


def transistor_folder(root, header, netlist):
    folder = root / "transistors"
    folder.mkdir(exist_ok=True)
    (folder / "dut.spice").write_text(f".include {header}\n.include {netlist}\n.include {RF_TOP}\n"
                                      "xdut rf_in rf_out core_en ref_en hold sel1 sel3 vdda 0 sagpulse_rf\n")
    (folder / "on.spice").write_text(".nodeset v(xdut.xcore.vref)=0.6 v(xdut.xcore.vb)=0.6\n")
    return folder


def model_folder(root, header, card):
    folder = root / "model"
    folder.mkdir(exist_ok=True)
    (folder / "dut.spice").write_text(f".include {header}\n.include {card}\nnmodel rf_in rf_out core_en 0 {CARD_NAME}\n")
    for name in ("on.spice", "held.spice"):
        (folder / name).write_text("* the model holds no bias\n")
    return folder


# MEASUREMENTS

def sparams(folder):
    data = read_table(folder / "sparams.txt", ["s11", "s21"])
    if not (np.iscomplexobj(data["s11"]) and np.iscomplexobj(data["s21"])):
        raise MeasureError(f"{folder.name}/sparams.txt holds no complex S-parameters")
    return data["scale"], data["s11"], data["s21"]


def s21_at(frequency, s21, points=model.CHECK_POINTS):
    if frequency[0] > min(points) or frequency[-1] < max(points):
        raise MeasureError("the sweep does not hold the channel")
    magnitude = 20 * np.log10(np.abs(s21))
    return np.interp(points, frequency, magnitude)


def s21_error_db(frequency, s21, other_frequency, other_s21):
    """Worst absolute difference in dB at the channel's centre and edges."""
    return float(np.max(np.abs(s21_at(frequency, s21) - s21_at(other_frequency, other_s21))))


def wake_run(folder):
    data = read_table(folder / "wake.txt", ["source", "output", "enable"])
    time = data["scale"]
    woken = edge(time, data["enable"], "enable", rising=True)
    asleep = edge(time, data["enable"], "enable", rising=False)
    if not woken < asleep:
        raise MeasureError(f"{folder.name}/wake.txt: en falls before it rises")
    awake = time < asleep
    figures, settle_start = _wake_figures(time[awake], data["source"][awake], data["output"][awake], woken)
    return time, data, woken, asleep, figures["wake_ns"], settle_start


def pulse_fidelity(folder, name, edge_name=None):
    columns = ["source", "output"] + ([edge_name] if edge_name else [])
    data = read_table(folder / name, columns)
    return pulse.measure(data["scale"], data["source"], data["output"])


# BENCH

def main():
    root = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not root.is_dir():
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = environment_number("SIGNOFF_VDD")
    figures = {}

    # TRANSISTOR RUNS FOR THE FIT
    transistors = transistor_folder(root, header, netlist)
    run_deck(transistors, "held.sp", ["held.txt"])
    held = read_held(transistors / "held.txt")
    (transistors / "held.spice").write_text(f".ic v(xdut.xcore.vb)={held:.10g}\n")
    load = enable_load(transistors, vdd)
    run_deck(transistors, "sparams.sp", ["sparams.txt"])
    run_deck(transistors, "wake.sp", ["wake.txt"])

    # FIT
    frequency, s11, s21 = sparams(transistors)
    gain = model.fit_rational(frequency, s21, "S21")
    match = model.fit_rational(frequency, s11, "S11")
    time, data, woken, asleep, wake_transistors, settle_start = wake_run(transistors)
    kick = model.fit_kick(time, data["output"], woken)
    # The model adds its kick apart from the gain, so the gain is fitted with the kick taken out.
    gain_only = data["output"] - model.kick_shape(time, woken, *kick[:4]) + model.kick_shape(time, asleep, *kick[:4])
    wake_tau, sleep_tau = model.wake_taus(time, gain_only, woken, asleep, kick[3], settle_start, settle_start + 50e-9)
    card = root / CARD_FILE
    card.write_text(model.model_card(CARD_NAME, gain, match, wake_tau, sleep_tau, kick[:4], 0.5 * vdd, load))
    figures |= {"fit_error_db": max(model.in_band_error_db(frequency, s21, gain.response(frequency)),
                                    model.in_band_error_db(frequency, s11, match.response(frequency))),
                "held_v": held, "enable_load_ff": load * 1e15, "gain_pairs": len(gain.poles), "match_pairs": len(match.poles),
                "wake_tau_ns": wake_tau * 1e9, "sleep_tau_ns": sleep_tau * 1e9, "kick_mv": kick[0] * 1e3,
                "kick_rise_ns": kick[1] * 1e9, "kick_decay_ns": kick[2] * 1e9, "enable_delay_ns": kick[3] * 1e9,
                "kick_residual": kick[4]}

    # MODEL RUNS
    behavioural = model_folder(root, header, card)
    run_deck(behavioural, "sparams.sp", ["sparams.txt"])
    run_deck(behavioural, "wake.sp", ["wake.txt"])
    model_frequency, _, model_s21 = sparams(behavioural)
    wake_model = wake_run(behavioural)[4]
    figures |= {"s21_centre_db_transistors": s21_at(frequency, s21)[1],
                "s21_centre_db_model": s21_at(model_frequency, model_s21)[1],
                "s21_min_db_model": float(np.min(s21_at(model_frequency, model_s21))),
                "s21_error_db": s21_error_db(model_frequency, model_s21, frequency, s21),
                "wake_ns_transistors": wake_transistors, "wake_ns_model": wake_model,
                "wake_error_ns": abs(wake_model - wake_transistors)}

    # PULSES ON BOTH
    for folder in (transistors, behavioural):
        run_deck(folder, "pulse.sp", ["pulse.txt"])
        run_deck(folder, "wake_pulse.sp", ["wake_pulse.txt"])
    fidelity_transistors, gain_transistors = pulse_fidelity(transistors, "pulse.txt")
    fidelity_model, gain_model = pulse_fidelity(behavioural, "pulse.txt")
    wake_fidelity_transistors, _ = pulse_fidelity(transistors, "wake_pulse.txt")
    wake_fidelity_model, _ = pulse_fidelity(behavioural, "wake_pulse.txt")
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
