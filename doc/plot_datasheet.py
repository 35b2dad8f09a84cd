import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas import pulse, rf
from meas.benches import WAKE_SETTLED, _wake_figures
from meas.waveform import MeasureError, edge, envelope, read_table, window_mean

BAND_MHZ = (rf.BAND_LOW / 1e6, rf.BAND_HIGH / 1e6)
SIZE = (5.2, 3.2)
DPI = 110
USAGE = "usage: doc/plot_datasheet.py RUN_FOLDER BURST_CSV OUT_FOLDER"


def corner_runs(run_folder, bench):
    """Run folders of a bench, one for each corner, without the mismatch samples."""
    folder = Path(run_folder) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir() and "_sample_" not in path.name)
    if not runs:
        raise MeasureError(f"{folder} holds no corner runs")
    return runs


def temperature(run):
    found = re.search(r"^\.temp\s+(\S+)", (run / "run.sp").read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{run / 'run.sp'} sets no temperature")
    return float(found.group(1))


def finish(figure, axes, path):
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def shade_band(axes):
    axes.axvspan(*BAND_MHZ, color="0.9", zorder=0)


# S-PARAMETERS

def plot_sparams(run_folder, out):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for run in corner_runs(run_folder, "sparams"):
        data = read_table(run / "sparams.txt", ["s11", "s21"])
        frequency = data["scale"]
        chosen = (frequency > 3.2e9) & (frequency < 4.8e9)
        megahertz = frequency[chosen] / 1e6
        gain.plot(megahertz, 20 * np.log10(np.abs(data["s21"][chosen])), label=run.name)
        match.plot(megahertz, 20 * np.log10(np.abs(data["s11"][chosen])), label=run.name)
    for axes, title, limit in ((gain, "S21 (dB)", 10), (match, "S11 (dB)", -6)):
        shade_band(axes)
        axes.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel(title)
    gain.legend(fontsize=7)
    finish(figure, match, out / "datasheet_sparams.png")


# NOISE

def plot_noise(run_folder, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in corner_runs(run_folder, "noise"):
        data = read_table(run / "noise.txt", ["inoise"])
        frequency = data["scale"]
        chosen = (frequency > 3.2e9) & (frequency < 4.8e9)
        factor = rf.noise_factor(np.abs(data["inoise"][chosen]), temperature(run))
        axes.plot(frequency[chosen] / 1e6, 10 * np.log10(factor), label=run.name)
    shade_band(axes)
    axes.axhline(4.5, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "datasheet_noise.png")


# REFERENCE PULSE

def plot_pulse(run_folder, out, corner="tt"):
    run = Path(run_folder) / "spec" / "pulse" / corner
    data = read_table(run / "pulse.txt", ["source", "output"])
    time = data["scale"]
    centre = pulse.pulse_centre(time, data["source"])
    shown = np.abs(time - centre) < 8e-9
    output_centre = centre + delay(time, data["source"], data["output"])
    fidelity, _ = pulse.measure(time, data["source"], data["output"])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[shown] - centre) * 1e9, data["source"][shown] / np.max(np.abs(data["source"])),
              label="source (normalised)", linewidth=0.8)
    output_shown = np.abs(time - output_centre) < 8e-9
    axes.plot((time[output_shown] - output_centre) * 1e9,
              data["output"][output_shown] / np.max(np.abs(data["output"][output_shown])),
              label=f"output, shifted by its delay (fidelity {fidelity:.4f})", linewidth=0.8)
    axes.set_xlabel("time from the pulse centre (ns)")
    axes.set_ylabel("normalised amplitude")
    axes.set_title(f"reference pulse at {corner}", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    finish(figure, axes, out / "datasheet_pulse.png")


def delay(time, source, output):
    """Delay of the output's envelope peak after the source's."""
    source_centres, source_envelope = envelope(time, source)
    output_centres, output_envelope = envelope(time, output)
    return float(output_centres[np.argmax(output_envelope)] - source_centres[np.argmax(source_envelope)])


# WAKE

def plot_wake(run_folder, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in corner_runs(run_folder, "wake"):
        data = read_table(run / "wake.txt", ["source", "output", "en"])
        time = data["scale"]
        woken = edge(time, data["en"], "en", rising=True, which=-1)
        figures, settle_start = _wake_figures(time, data["source"], data["output"], woken)
        centres, amplitude = envelope(time, data["output"])
        settled = window_mean(centres, amplitude, settle_start, settle_start + WAKE_SETTLED)
        shown = (centres > woken - 2e-9) & (centres < woken + 30e-9)
        axes.plot((centres[shown] - woken) * 1e9, 20 * np.log10(np.maximum(amplitude[shown], 1e-9) / settled),
                  label=f"{run.name}, {figures['wake_ns']:.2f} ns", linewidth=0.8)
    for level in (-1, 1):
        axes.axhline(level, color="k", linestyle="--", linewidth=0.8)
    axes.set_ylim(-30, 10)
    axes.set_xlabel("time from the en edge (ns)")
    axes.set_ylabel("output envelope to settled (dB)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "datasheet_wake.png")


# BURST TRAIN

def plot_burst_train(path, out):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} holds no bursts")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in sorted({row["corner"] for row in rows}):
        chosen = [row for row in rows if row["corner"] == corner]
        first = [row for row in chosen if not row["off_ns"]]
        later = [row for row in chosen if row["off_ns"]]
        if len(first) != 1 or not later:
            raise MeasureError(f"{path} holds no first burst and later bursts at {corner}")
        points = axes.semilogx([float(row["off_ns"]) for row in later], [float(row["fidelity"]) for row in later],
                               ".", markersize=4, label=f"{corner}, {len(later)} bursts after an off time")
        axes.axhline(float(first[0]["fidelity"]), color=points[0].get_color(), linestyle=":", linewidth=0.8,
                     label=f"{corner}, first burst after power-up")
    axes.set_xlabel("off time before the burst (ns)")
    axes.set_ylabel("pulse fidelity, model")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "datasheet_burst_train.png")


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    run_folder, burst_csv, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    try:
        plot_sparams(run_folder, out)
        plot_noise(run_folder, out)
        plot_pulse(run_folder, out)
        plot_wake(run_folder, out)
        plot_burst_train(burst_csv, out)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
