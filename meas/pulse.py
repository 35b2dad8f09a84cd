import math

import numpy as np
from scipy import signal

from .waveform import MeasureError, envelope, uniform

PULSE_PERIOD = 1 / 499.2e6  # Tp of channels 1 to 3
ROLL_OFF = 0.6
SPAN = 6  # the pulse is cut at +-SPAN Tp, as in the decks
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
STEP = 2e-12


def rrc(time):
    """The 802.15.4a root-raised-cosine pulse, peak 1 at time 0, zero beyond SPAN pulse periods."""
    x = np.asarray(time, dtype=float) / PULSE_PERIOD
    beta = ROLL_OFF
    peak = 1 + (1 - beta) * math.pi / (4 * beta)
    shape = np.empty_like(x)

    def formula(z):
        return (np.cos((1 + beta) * math.pi * z) + np.sin((1 - beta) * math.pi * z) / (4 * beta * z)) / (1 - (4 * beta * z) ** 2)

    # Both singular points are removable: take the centre's limit exactly, the other by symmetric neighbours.
    centre = np.abs(x) < 1e-9
    corner = np.abs(np.abs(4 * beta * x) - 1) < 1e-7
    plain = ~centre & ~corner
    shape = np.empty_like(x)
    shape[plain] = formula(x[plain])
    shape[centre] = peak
    shape[corner] = 0.5 * (formula(x[corner] + 1e-5) + formula(x[corner] - 1e-5))
    return np.where(np.abs(x) <= SPAN, shape / peak, 0.0)


def reference(time, carrier):
    """The RF reference pulse centred at time 0, on a cosine carrier in phase at its centre."""
    return rrc(time) * np.cos(2 * math.pi * carrier * np.asarray(time, dtype=float))


def fidelity(time, value, carrier):
    """Peak over lag of |normalised cross-correlation| of a waveform with the reference pulse on carrier."""
    grid, sampled = uniform(time, value, STEP)
    sampled = sampled - np.mean(sampled)
    energy = float(np.dot(sampled, sampled))
    if energy <= 0:
        raise MeasureError("the output is flat, so it has no fidelity")
    pulse = reference(np.arange(-SPAN * PULSE_PERIOD, SPAN * PULSE_PERIOD + STEP / 2, STEP), carrier)
    correlation = signal.correlate(sampled, pulse, mode="full", method="fft")
    peak = int(np.argmax(np.abs(correlation)))
    best = abs(correlation[peak])
    if 0 < peak < len(correlation) - 1:
        # the grid is 2 ps on a 250 ps carrier, so a parabola through the peak recovers the lag between samples
        before, here, after = correlation[peak - 1: peak + 2] * np.sign(correlation[peak])
        curvature = before - 2 * here + after
        if curvature < 0:
            best = here - (after - before) ** 2 / (8 * curvature)
    return float(best / math.sqrt(energy * float(np.dot(pulse, pulse))))


def pulse_centre(time, source, carrier):
    """Centre of the pulse in a source waveform, from the peak of its envelope."""
    centres, amplitude = envelope(time, source, carrier)
    if np.max(amplitude) <= 0:
        raise MeasureError("the source carries no pulse")
    return float(centres[np.argmax(amplitude)])


def energy(time, value, start, stop):
    grid, sampled = uniform(time, value, STEP, start, stop)
    return float(np.trapezoid(sampled ** 2, grid))


def measure(time, source, output, carrier, expected_centre=None):
    """Fidelity and pulse gain (output energy into 50 ohm over the available energy of the source).

    source is the open-circuit voltage of the 50 ohm source, which must be the reference pulse on carrier itself.
    """
    centre = pulse_centre(time, source, carrier)
    if expected_centre is not None and abs(centre - expected_centre) > 1e-9:
        raise MeasureError(f"the source pulse is centred at {centre * 1e9:.4g} ns, not at {expected_centre * 1e9:.4g} ns")
    start, stop = centre - (SPAN + 2) * PULSE_PERIOD, centre + (SPAN + 2) * PULSE_PERIOD + 20e-9
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the run ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns) does not hold the window "
                           f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns around the pulse")

    inside = (time >= start) & (time <= stop)
    match = fidelity(time[inside], source[inside], carrier)
    if match < 0.999:
        raise MeasureError(f"the source is not the reference pulse (fidelity {match:.4f} against it)")

    available = energy(time, source, start, stop) / (4 * SOURCE_OHMS)
    delivered = energy(time, output - np.mean(output[inside]), start, stop) / LOAD_OHMS
    if delivered <= 0:
        raise MeasureError("the output carries no energy")
    return fidelity(time[inside], output[inside], carrier), 10 * math.log10(delivered / available)
