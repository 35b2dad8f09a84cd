import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.__main__ import main
from meas.channel import Channel

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, scale, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, data = ["time" if scale is None else scale[0]], [np.asarray(scale[1])]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    text = " " + " ".join(f"{name:<17}" for name in names) + "\n"
    text += "\n".join(" " + " ".join(f"{value: .10e}" for value in row) for row in rows) + "\n"
    Path(path).write_text(text)


def write_channel(folder, channel=2, fc=None, lg_henry=4.5e-9, quality=10.0, first_channel=None, lines=None):
    """Write channel.txt as a deck's 'print channel fc lg_ohms lg_henry first_channel > channel.txt' does."""
    fc = Channel(channel).centre if fc is None else fc
    first_channel = {1: 3, 2: 2, 3: 1}[channel] if first_channel is None else first_channel
    values = {"channel": channel, "fc": fc, "lg_ohms": 2 * math.pi * fc * lg_henry / quality, "lg_henry": lg_henry,
              "first_channel": first_channel}
    text = "".join(f"{name} = {value:.6e}\n" for name, value in values.items()) if lines is None else lines
    (Path(folder) / "channel.txt").write_text(text)


class Result:
    def __init__(self, code, stdout, stderr):
        self.code = code
        self.stdout = stdout
        self.stderr = stderr
        self.figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", stdout)}


def run_meas(bench, folder, temp=25, vdd=1.2, channel=None):
    """Run python -m meas BENCH in this process, with the environment that signoff gives a post step.

    channel sets SIGNOFF_CHANNEL, as a row with at = {channel = [...]} does, and None leaves it out.
    """
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_CHANNEL": None if channel is None else str(channel)}
    saved = {name: os.environ.get(name) for name in environment}
    stdout, stderr = io.StringIO(), io.StringIO()
    for name, value in environment.items():
        if value is None:
            os.environ.pop(name, None)
        else:
            os.environ[name] = value
    try:
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                code = main([bench])
            except SystemExit as stop:
                code = stop.code
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    return Result(code, stdout.getvalue(), stderr.getvalue())


def run_module(folder, *arguments, environment=None):
    """Run python -m meas as signoff does, in a process of its own."""
    done = subprocess.run([sys.executable, "-m", "meas", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin", **(environment or {"SIGNOFF_DIR": str(folder)})})
    return Result(done.returncode, done.stdout, done.stderr)


def assert_failed(result):
    assert result.code != 0
    assert "error:" in result.stderr
    assert result.figures == {}


@pytest.fixture
def run(tmp_path):
    """Run a post step in tmp_path. Where no channel.txt is there, one is written for the channel asked for."""
    def runner(bench, **kwargs):
        if not (tmp_path / "channel.txt").exists():
            write_channel(tmp_path, kwargs.get("channel") or 2)
        return run_meas(bench, tmp_path, **kwargs)
    return runner


# LOGIC LEVELS OF A BENCH
LOGIC_VDD = 1.2


def step(time, when, rising=True):
    """A logic level with a 100 ps edge whose 50% point is at when."""
    level = np.clip((time - when) / 100e-12 + 0.5, 0, 1)
    return LOGIC_VDD * (level if rising else 1 - level)


def pulse_train(time, edges):
    """High between each pair of (rise, fall) times, with 100 ps edges; a fall of None stays high."""
    level = 0 * time
    for rise, fall in edges:
        level = level + step(time, rise) - (0 if fall is None else step(time, fall))
    return level


def drop_column(source, target, name):
    """Copy a wrdata table without one of its columns."""
    text = Path(source).read_text().splitlines()
    column = text[0].split().index(name)
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in text]
    Path(target).write_text("\n".join(rows) + "\n")
