import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import pulse
from .channel import CHANNELS, PRINT_FILE, Channel, evaluated
from .model import read_card
from .model_bench import CARD_FILE, CARD_NAME
from .ngspice import run_batch
from .waveform import CLOCK_PERIOD, MeasureError, crossings, read_table

BURSTS = 204
OFF_CYCLES = (1, 2, 3, 5, 8, 13, 21, 34, 55, 89, 125, 125)  # 125 cycles is 1.0016 us
ON_CYCLES = 13
PULSE_DELAY = 60e-9  # from the en edge to the pulse centre, as in the burst bench
FIRST_WAKE = 100e-9
PULSE_SPAN = 6 * pulse.PULSE_PERIOD
FIDELITY_LIMIT = 0.9
RUN_MINUTES = 20
COLUMNS = ["corner", "channel", "burst", "off_ns", "wake_ns", "fidelity", "gain_db"]


def schedule():
    """Rising and falling en edges and the off time ahead of each burst; the first wake follows power-up."""
    rises, falls, offs = [], [], []
    when = FIRST_WAKE
    for index in range(BURSTS):
        if index:
            off = OFF_CYCLES[(index - 1) % len(OFF_CYCLES)] * CLOCK_PERIOD
            when = falls[-1] + off
            offs.append(off)
        else:
            offs.append(math.nan)
        rises.append(when)
        falls.append(when + ON_CYCLES * CLOCK_PERIOD)
    return np.array(rises), np.array(falls), np.array(offs)


def deck(header, card, rises, falls, channel):
    centres = rises + PULSE_DELAY
    enable = ["0 0"] + [f"{rise:.12e} 0 {rise + 100e-12:.12e} {{vdd}} {fall:.12e} {{vdd}} {fall + 100e-12:.12e} 0"
                        for rise, fall in zip(rises, falls)]
    # The centre of the coming pulse steps 13 ns ahead of it, which also puts a breakpoint there, so the time
    # step that has grown over the off time cannot jump the pulse.
    centre = [f"0 {centres[0]:.12e}"] + [f"{next_centre - PULSE_SPAN - 1e-9:.12e} {previous:.12e} "
                                         f"{next_centre - PULSE_SPAN - 1e-9 + 1e-12:.12e} {next_centre:.12e}"
                                         for previous, next_centre in zip(centres[:-1], centres[1:])]
    stop = falls[-1] + 10e-9
    lines = [
        "sagpulse model on a duty-cycled burst train",
        f".include {header}",
        f".include {card}",
        ".param tp = {1/499.2e6}",
        f".param channel = {channel.number}",
        ".param fc = {3993.6e6 + 499.2e6*(channel - 2)}",
        ".csparam channel = {channel}",
        ".csparam fc = {fc}",
        ".param apulse = 10m",
        "vbench vbench 0 {vdd}",
        "ven en_src 0 pwl(" + "\n+ ".join(enable) + ")",
        "xen en en_src vbench 0 sg13g2_buf_1",
        "vcentre centre 0 pwl(" + "\n+ ".join(centre) + ")",
        "bx x 0 v = '(time - v(centre))/tp + 1e-7'",
        "bsrc src 0 v = 'apulse * (abs(v(x)) < 6 ? (cos(1.6*pi*v(x)) + sin(0.4*pi*v(x))/(2.4*v(x))) / (1 - 5.76*v(x)*v(x))"
        " / (1 + pi/6) : 0) * cos(2*pi*fc*(time - v(centre)))'",
        "rsrc src rf_in 50",
        "rload rf_out 0 50",
        "cmixer rf_out 0 100f",
        f"nmodel rf_in rf_out en 0 {CARD_NAME}",
        f".tran 10p {stop:.6e} 0 20n",
        ".control",
        f"print channel fc > {PRINT_FILE}",
        "save src rf_out en",
        "run",
        "let source = v(src)",
        "let output = v(rf_out)",
        "let enable = v(en)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata train.txt source output enable",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text, init):
    if not (init / ".spiceinit").is_file():
        raise MeasureError(f"{init} holds no .spiceinit, so ngspice would load neither the kit's models nor this one")
    (folder / "train.sp").write_text(text)
    run_batch(folder, "train.sp", ["train.txt"], RUN_MINUTES, stale=[PRINT_FILE],
              env={**os.environ, "SPICE_USERINIT_DIR": str(init.resolve())})


def measure(folder, rises, falls, offs, vdd, channel):
    data = read_table(folder / "train.txt", ["source", "output", "enable"])
    time = data["scale"]
    seen_rises = crossings(time, data["enable"], 0.5 * vdd, rising=True)
    if len(seen_rises) != len(rises) or np.max(np.abs(seen_rises - rises - 100e-12)) > 1e-9:
        raise MeasureError(f"en rises {len(seen_rises)} times in the run, where {len(rises)} wakes were set")
    rows = []
    for index, (rise, off) in enumerate(zip(seen_rises, offs)):
        centre = rises[index] + PULSE_DELAY
        # The time step grows over the quiet stretches, so take one point more on either side.
        first = max(int(np.searchsorted(time, centre - 30e-9)) - 1, 0)
        last = int(np.searchsorted(time, centre + 40e-9)) + 1
        near = slice(first, last)
        fidelity, gain = pulse.measure(time[near], data["source"][near], data["output"][near], channel.centre, centre)
        rows.append({"burst": index + 1, "off_ns": off * 1e9, "wake_ns": rise * 1e9, "fidelity": fidelity,
                     "gain_db": gain})
    return rows


def bench_channel(bench, header_text, channel):
    """Fail unless the model bench in this folder fitted and compared at the channel."""
    log = bench / "command.log"
    text = log.read_text() if log.is_file() else ""
    if not re.search(r"(?m)^fidelity_error = ", text):
        raise MeasureError(f"{log} holds no fidelity_error, so the model bench did not finish")
    printed = re.findall(r"(?m)^channel = (\S+)$", text)
    if [float(number) for number in printed] != [channel.number]:
        raise MeasureError(f"{log} prints channel {', '.join(printed) or 'nowhere'}, not {channel.number}")
    asked = re.findall(r"(?m)^\.param channel=(\S+)$", header_text)
    if [float(number) for number in asked] not in ([], [channel.number]) or not asked and channel.number != 2:
        raise MeasureError(f"the header of {bench} sets channel {', '.join(asked) or 'nowhere'}, not {channel.number}")


def run_corner(arguments):
    bench, channel = arguments.bench, Channel(arguments.channel)
    header = bench / "header.spice"
    header_text = header.read_text() if header.is_file() else ""
    match = re.search(r"(?m)^\.param vdd=(\S+)", header_text)
    if not match:
        raise MeasureError(f"{header} sets no vdd")
    vdd = float(match[1])
    bench_channel(bench, header_text, channel)
    card = bench / CARD_FILE
    read_card(card)
    case = f"{arguments.corner} channel {channel.number}"

    arguments.work.mkdir(parents=True, exist_ok=True)
    rises, falls, offs = schedule()
    run(arguments.work, deck(header.resolve(), card.resolve(), rises, falls, channel), arguments.init)
    evaluated(arguments.work, channel, inductor=False)
    rows = measure(arguments.work, rises, falls, offs, vdd, channel)

    arguments.csv.parent.mkdir(parents=True, exist_ok=True)
    with arguments.csv.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"corner": arguments.corner, "channel": channel.number, "burst": row["burst"],
                             "off_ns": "" if math.isnan(row["off_ns"]) else f"{row['off_ns']:.4f}",
                             "wake_ns": f"{row['wake_ns']:.4f}", "fidelity": f"{row['fidelity']:.6f}",
                             "gain_db": f"{row['gain_db']:.4f}"})
    for row in rows:
        print(f"{case} burst {row['burst']:3d} off {row['off_ns']:8.2f} ns fidelity {row['fidelity']:.6f} "
              f"gain {row['gain_db']:.4f} dB")
    worst = min(rows, key=lambda row: row["fidelity"])
    print(f"{case}: {len(rows)} bursts, least fidelity {worst['fidelity']:.6f} (burst {worst['burst']})")
    return 0 if all(row["fidelity"] >= FIDELITY_LIMIT for row in rows) else 1


# SUMMARY

def read_rows(path):
    if not path.is_file():
        return []
    with path.open() as handle:
        return list(csv.DictReader(handle))


def case_name(corner, number):
    return f"{corner}_channel_{number}"


def summarise(arguments):
    lines = ["# Burst train on the fitted model", "",
             "Written by `make burst-train` (meas/burst_train.py). Do not edit by hand.", "",
             f"Sources of commit {arguments.commit}. At each corner and channel the model bench fits the model to the "
             "extracted core, and the fitted model then runs the train on that channel's reference pulse. The model "
             "holds no bias node, so the droop of the held bias over an off time is not in these runs. The transistor "
             "burst benches carry it.", ""]
    every, failed = [], False
    for corner in arguments.corners:
        bench_log = arguments.build / f"{corner}.bench.log"
        lines += [f"## {corner}", ""]
        bench_rows = [line for line in bench_log.read_text().splitlines() if line.startswith("row ")] \
            if bench_log.is_file() else []
        if bench_rows:
            lines += ["The model bench at this corner, whose fits the trains use, gave:", ""]
            lines += [f"- {line[4:]}" for line in bench_rows] + [""]
        for number in CHANNELS:
            rows = read_rows(arguments.build / f"{case_name(corner, number)}.csv")
            train_log = arguments.build / f"{case_name(corner, number)}.train.log"
            lines += [f"### Channel {number}", ""]
            if not rows:
                failed = True
                text = train_log.read_text().strip() if train_log.is_file() else ""
                reason = text.splitlines()[-1] if text else "no log"
                lines += [f"The train did not run to its end: {reason}", ""]
                continue
            every += rows
            fidelity = np.array([float(row["fidelity"]) for row in rows])
            gain = np.array([float(row["gain_db"]) for row in rows])
            low = [row for row in rows if float(row["fidelity"]) < FIDELITY_LIMIT]
            failed |= bool(low)
            first = rows[0]
            lines += [f"{len(rows)} bursts ran. The first, after power-up, has fidelity {float(first['fidelity']):.6f} and "
                      f"gain {float(first['gain_db']):.4f} dB. The least fidelity is {fidelity.min():.6f} and the gain "
                      f"runs from {gain.min():.4f} to {gain.max():.4f} dB. "
                      + (f"{len(low)} bursts are below {FIDELITY_LIMIT}." if low else
                         f"No burst is below {FIDELITY_LIMIT}."), "",
                      "| Off time before the burst (ns) | Bursts | Least fidelity | Least gain (dB) | Most gain (dB) |",
                      "|---|---|---|---|---|"]
            groups = {}
            for row in rows:
                groups.setdefault(row["off_ns"] or "power-up", []).append(row)
            for off, members in sorted(groups.items(), key=lambda item: -1 if item[0] == "power-up" else float(item[0])):
                values = [float(row["fidelity"]) for row in members]
                gains = [float(row["gain_db"]) for row in members]
                lines.append(f"| {off if off == 'power-up' else f'{float(off):.2f}'} | {len(members)} | "
                             f"{min(values):.6f} | {min(gains):.4f} | {max(gains):.4f} |")
            lines.append("")
            for row in low:
                lines.append(f"- burst {row['burst']} after {row['off_ns']} ns off: fidelity {row['fidelity']}")
            if low:
                lines.append("")
    arguments.markdown.write_text("\n".join(lines))
    with arguments.csv.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(every)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meas.burst_train",
                                     description="Run the fitted model on a burst train, or summarise the runs.")
    steps = parser.add_subparsers(dest="step", required=True)
    one = steps.add_parser("run")
    one.add_argument("--corner", required=True)
    one.add_argument("--channel", required=True, type=int, choices=CHANNELS)
    one.add_argument("--bench", required=True, type=Path, help="the model bench's run folder at this corner and channel")
    one.add_argument("--init", required=True, type=Path, help="the folder of that run's .spiceinit")
    one.add_argument("--work", required=True, type=Path)
    one.add_argument("--csv", required=True, type=Path)
    summary = steps.add_parser("summary")
    summary.add_argument("--build", required=True, type=Path)
    summary.add_argument("--csv", required=True, type=Path)
    summary.add_argument("--markdown", required=True, type=Path)
    summary.add_argument("--commit", required=True, help="the commit of the sources that ran")
    summary.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    return run_corner(arguments) if arguments.step == "run" else summarise(arguments)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: burst_train: {error}", file=sys.stderr)
        sys.exit(1)
