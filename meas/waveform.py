import math
import os
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 8.0128e-9
BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


# READING NGSPICE WRDATA

def read_table(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name in lower case.

    A name that heads two neighbouring columns is a complex vector (real, then imaginary part).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no data")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0].lower().split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: the rows do not match the {len(names)} columns of its header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds nan or inf")

    columns, index = {"scale": rows[:, 0]}, 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1

    absent = [name for name in wanted if name.lower() not in columns]
    if absent:
        raise MeasureError(f"{path} has no column {', '.join(absent)} (it has {', '.join(names[1:])})")
    step = np.diff(columns["scale"])
    if np.any(step < 0):
        raise MeasureError(f"{path}: its scale ({names[0]}) falls")
    # ngspice can print two points at one time at a breakpoint: keep the later one
    kept = np.append(step > 0, True)
    return {name: values[kept] for name, values in columns.items() if name == "scale" or name in map(str.lower, wanted)}


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is {text!r}, not a number") from None


# TIME-DOMAIN HELPERS

def crossings(time, value, level, rising=True):
    """Times where value crosses level, by linear interpolation."""
    above = value > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def half_level(value, name):
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.1:
        raise MeasureError(f"{name} never switches (it stays within {low:.3g} to {high:.3g} V)")
    return 0.5 * (low + high)


def edge(time, value, name, rising=True, which=0):
    found = crossings(time, value, half_level(value, name), rising)
    if len(found) == 0:
        raise MeasureError(f"{name} has no {'rising' if rising else 'falling'} edge")
    try:
        return float(found[which])
    except IndexError:
        raise MeasureError(f"{name} has only {len(found)} {'rising' if rising else 'falling'} edges") from None


def last_exit(time, error, band):
    """Where |error| comes back inside band for the last time, interpolated to the band's edge.

    None where error never leaves the band, and the last time where it is still outside at the end.
    """
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return None
    index = int(outside[-1])
    if index + 1 == len(time):
        return float(time[index])
    level = math.copysign(band, error[index])
    fraction = (level - error[index]) / (error[index + 1] - error[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.4g} ns lies outside the run ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    return float(np.interp(when, time, value))


def window_mean(time, value, start, stop):
    """Time average over [start, stop] of a waveform on a non-uniform grid."""
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the run "
                           f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [min(stop, time[-1])]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (grid[-1] - grid[0]))


def uniform(time, value, step, start=None, stop=None):
    start = time[0] if start is None else max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    grid = np.arange(start, stop, step)
    if len(grid) < 8:
        raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is too short")
    return grid, np.interp(grid, time, value)


def envelope(time, value, frequency, periods=1, step=None):
    """Amplitude of the tone at frequency, by IQ demodulation and a boxcar over whole carrier periods."""
    period = 1 / frequency
    step = step or period / 64
    grid, sampled = uniform(time, value, step)
    width = int(round(periods * period / step))
    phase = 2 * math.pi * frequency * grid
    kernel = np.ones(width) / width
    inphase = np.convolve(sampled * np.cos(phase), kernel, mode="valid")
    quadrature = np.convolve(sampled * np.sin(phase), kernel, mode="valid")
    centre = grid[:len(inphase)] + (width - 1) * step / 2
    return centre, 2 * np.hypot(inphase, quadrature)


def boxcar(time, value, width, step):
    grid, sampled = uniform(time, value, step)
    count = max(1, int(round(width / step)))
    averaged = np.convolve(sampled, np.ones(count) / count, mode="valid")
    return grid[:len(averaged)] + (count - 1) * step / 2, averaged


def phasor(time, value, frequency, start, stop):
    """Complex amplitude of the tone at frequency, over the whole carrier periods from start that fit before stop."""
    period = 1 / frequency
    count = int(math.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds no whole carrier period")
    if not time[0] <= start or start + count * period > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the run "
                           f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    grid = start + np.arange(count * 64) * period / 64
    sampled = np.interp(grid, time, value)
    return complex(2 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid)))
