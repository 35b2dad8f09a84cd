import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from .waveform import MeasureError, envelope

FIT_BELOW = 1993.6e6  # the fit runs from 2 to 7 GHz at channel 2, and moves with the channel's centre
FIT_ABOVE = 3006.4e6
MAX_PAIRS = 3
FIT_FAIL_DB = 3.0  # a fit further off than this in the channel follows nothing, and the bench stops
OMEGA_SCALE = 2.5e10

# The kick on g1 leaves a slow tail after the fast rise (1.1 dB high, falling over tens of ns, at
# ff_cold on channel 2 before Ckick). The rise and the tail are fitted in turn, each with the other taken out.
TAIL_START = 3e-9  # least time after the delayed edge where the tail is fitted
TAIL_START_TAUS = 5  # and at least this many wake_tau, so that the fast rise is over
TAIL_ROUNDS = 4  # the rise and the tail are fitted in turn, each with the other taken out
TAIL_SPAN = 30e-9  # the tail is fitted up to this long after the edge, where the 1 dB crossing falls
TAIL_TAU_BOUNDS = (1e-9, 200e-9)
RISE_SPAN = (1e-9, 4e-9)  # before and after the en edge, where the turn-on is fitted
TONE_SPAN = (2e-9, 9e-9)  # before and after the en edge, the kick and the tone's part taken from the two runs
RISE_DELAY_MAX = 3e-9
RISE_TAU_BOUNDS = (10e-12, 3e-9)
TURN_ON_STEP = 1e-12
TONE_MISMATCH = 0.05  # of the tone's peak, between a run's source and the opposite of the other's
EDGE_MISMATCH = 5e-12  # between the en edges of the two runs, whose time steps differ
SLEEP_DEPTHS_DB = np.linspace(10.0, 30.0, 9)
KICK_RING_STARTS = (2e9, 3e9, 4e9, 5e9, 6e9, 7e9)  # Hz, first guesses of the ringing's frequency
KICK_RING_BOUNDS = ([-10.0, 0.01, 1.0, -2 * math.pi], [10.0, 2.0, 10.0, 2 * math.pi])  # V, ns, GHz, rad
NO_RING = (0.0, 1e-10, 1e9, 0.0)
KICK_LAG_MAX = 200e-12


@dataclass
class Rational:
    """direct + sum over pairs of r / (s - p) + conj(r) / (s - conj(p)), with every p in the upper half plane."""

    direct: float
    poles: np.ndarray
    residues: np.ndarray

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)[:, None]
        terms = self.residues / (s - self.poles) + np.conj(self.residues) / (s - np.conj(self.poles))
        return self.direct + np.sum(terms, axis=1)


def check_points(channel):
    """Where S21 of the model and the transistors are compared: the channel's edges and centre."""
    return channel.low, channel.centre, channel.high


def fit_window(channel):
    return channel.centre - FIT_BELOW, channel.centre + FIT_ABOVE


def in_band_error_db(frequency, measured, fitted, channel):
    band = (frequency >= channel.low) & (frequency <= channel.high)
    if not np.any(band):
        raise MeasureError("the sweep holds no point in the channel")
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted[band]) / np.abs(measured[band])))))


# VECTOR FITTING

def _vector_fit(frequency, response, pairs, direct):
    import skrf
    from skrf.vectorFitting import VectorFitting

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=response.reshape(-1, 1, 1), z0=50)
    fitting = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitting.vector_fit(n_poles_real=0, n_poles_cmplx=pairs, fit_constant=direct, enforce_dc=False)
    poles, residues = np.asarray(fitting.poles), np.asarray(fitting.residues)[0]
    # Pole relocation can turn a pair into two real poles, which the model has no state for.
    if np.any(np.abs(poles.imag) <= 1e-6 * np.abs(poles)) or np.any(poles.real >= 0):
        return None
    return Rational(float(np.real(fitting.constant_coeff[0])), poles, residues)


def fit_rational(frequency, response, what, channel):
    """Best vector fit of at most MAX_PAIRS complex pole pairs over the channel's fit window."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or response.shape != frequency.shape or not np.iscomplexobj(response):
        raise MeasureError(f"{what} must be one complex value at every frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError(f"{what} holds nan or inf")
    low, high = fit_window(channel)
    if frequency[0] > low or frequency[-1] < high or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what} must rise through {low / 1e9:.5g} to {high / 1e9:.5g} GHz")
    kept = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(kept) < 8 * MAX_PAIRS:
        raise MeasureError(f"{what} has only {np.count_nonzero(kept)} points in the fit range")

    best = None
    for pairs in range(1, MAX_PAIRS + 1):
        for direct in (False, True):
            fitted = _vector_fit(frequency[kept], response[kept], pairs, direct)
            if fitted is None:
                continue
            error = in_band_error_db(frequency, response, fitted.response(frequency), channel)
            if best is None or error < best[0] - 1e-4:
                best = (error, fitted)
    if best is None:
        raise MeasureError(f"no vector fit of {what} with complex pole pairs alone")
    if best[0] > FIT_FAIL_DB:
        raise MeasureError(f"the best fit of {what} is {best[0]:.3g} dB off in the channel, more than {FIT_FAIL_DB:g} dB")
    return best[1]


# SETTLING TIME CONSTANTS

def settling_times(centres, level, start, limits_db, above):
    """For each limit, the time from start to the last point where 20 log10(level) is outside it.

    With above set the level must settle within +-limit of 0 dB, and otherwise fall below -limit.
    """
    after = centres >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("the envelope has no points after the edge")
    times, decibels = centres[after], 20 * np.log10(np.maximum(level[after], 1e-30))
    found = []
    for limit in limits_db:
        outside = np.abs(decibels) > limit if above else decibels > -limit
        if not np.any(outside):
            raise MeasureError(f"the envelope is already within {limit:.3g} dB at the edge")
        last = int(np.nonzero(outside)[0][-1])
        if last == len(times) - 1:
            raise MeasureError(f"the envelope is still outside {limit:.3g} dB at the end of the run")
        found.append(times[last] - start)
    return np.array(found)


def fit_tau(times, factors):
    """Least-squares time constant of times = tau * factors."""
    if np.any(times <= 0):
        raise MeasureError("a settling time is not positive, so the envelope moved before the edge")
    fitted, _ = optimize.curve_fit(lambda factor, tau: tau * factor, factors, times, p0=[float(np.mean(times / factors))])
    tau = float(fitted[0])
    if not tau > 0:
        raise MeasureError(f"the fitted time constant is {tau:.3g} s")
    return tau


def fall_factors(depths_db):
    """A first-order decay exp(-t / tau) falls below -depth dB after tau times these."""
    return np.asarray(depths_db) / (20 * math.log10(math.e))


def wake_tail(centres, ratio, start, stop, skip=TAIL_START):
    """Share and time constant of the slow tail, ratio - 1 = share exp(-(t - start) / tau).

    ratio is the envelope over its settled level; the fit runs from skip after start to stop.
    """
    chosen = (centres >= start + skip) & (centres <= stop)
    if np.count_nonzero(chosen) < 8:
        raise MeasureError("the envelope has too few points between the fast rise and the settled window")
    times, excess = centres[chosen] - start, ratio[chosen] - 1
    if not np.all(np.isfinite(excess)):
        raise MeasureError("the envelope is not finite after the edge")

    def tail(t, share, tau):
        return share * np.exp(-t / (tau * 1e-9))

    first = float(excess[0])
    guess = (first, 20.0)
    bounds = ((-1.0, TAIL_TAU_BOUNDS[0] * 1e9), (1.0, TAIL_TAU_BOUNDS[1] * 1e9))
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            fitted, _ = optimize.curve_fit(tail, times, excess, p0=guess, bounds=bounds)
    except (RuntimeError, ValueError):
        raise MeasureError("the fit of the slow tail does not converge") from None
    return float(fitted[0]), float(fitted[1]) * 1e-9


def split_runs(first, second, edges, start, stop):
    """Half the sum and half the difference of two runs whose tones are opposite, on a 1 ps grid from start to stop.

    first and second are each (time, source, output). The sum holds the enable kick and the rest of
    the bias transient alone, and the difference the tone's passage through the gain alone.
    """
    if abs(edges[0] - edges[1]) > EDGE_MISMATCH:
        raise MeasureError(f"the en edges of the two tone runs are {abs(edges[0] - edges[1]) * 1e12:.3g} ps apart")
    if max(first[0][0], second[0][0]) > start or min(first[0][-1], second[0][-1]) < stop:
        raise MeasureError(f"the two tone runs do not both hold {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    grid = np.arange(start, stop, TURN_ON_STEP)
    sources = [np.interp(grid, run[0], run[1]) for run in (first, second)]
    peak = float(np.max(np.abs(sources[0])))
    if not peak > 0 or np.max(np.abs(sources[0] + sources[1])) > TONE_MISMATCH * peak:
        raise MeasureError("the tones of the two runs are not opposite")
    outputs = [np.interp(grid, run[0], run[2]) for run in (first, second)]
    return grid, (outputs[0] + outputs[1]) / 2, (outputs[0] - outputs[1]) / 2


def rise_shape(grid, start, tau, tail=(0.0, TAIL_TAU_BOUNDS[1])):
    """The model's gain after its delayed edge at start: a first-order rise with the slow tail on it."""
    after = np.maximum(np.asarray(grid, dtype=float) - start, 0)
    return (1 - np.exp(-after / tau)) * (1 + tail[0] * np.exp(-after / tail[1]))


def fit_rise(grid, tone, woken, settled, carrier, least_delay, tail=(0.0, TAIL_TAU_BOUNDS[1])):
    """Delay after the en edge and time constant of the gain's rise, fitted to the envelope of the tone's part.

    The fitted rise is put on a tone of the same grid and its envelope taken alike, so both carry the
    same smear of one carrier period.
    """
    if not np.all(np.isfinite(tone)):
        raise MeasureError("the tone's part of the wake is not finite")
    centres, amplitude = envelope(grid, tone, carrier)
    chosen = (centres >= woken - RISE_SPAN[0]) & (centres <= woken + RISE_SPAN[1])
    if not (centres[0] <= woken - RISE_SPAN[0] and centres[-1] >= woken + RISE_SPAN[1]):
        raise MeasureError(f"the tone runs do not hold {RISE_SPAN[0] * 1e9:g} ns before to {RISE_SPAN[1] * 1e9:g} ns "
                           "after the en edge")
    ratio = amplitude[chosen] / settled
    times = centres[chosen] - woken
    if np.max(ratio[times < 0]) > 0.1:
        raise MeasureError("the tone passes before the en edge, so the core was not off")
    risen = np.nonzero((times > 0) & (ratio > 0.5))[0]
    if len(risen) == 0:
        raise MeasureError(f"the tone does not rise to half its settled level within {RISE_SPAN[1] * 1e9:g} ns of the en edge")
    carrier_wave = np.cos(2 * math.pi * carrier * grid)

    # The times are fitted in ns, so that both parameters are of order one.
    def residual(values):
        shape = rise_shape(grid, woken + values[0] * 1e-9, values[1] * 1e-9, tail)
        return envelope(grid, shape * carrier_wave, carrier)[1][chosen] - ratio

    low = [least_delay * 1e9, RISE_TAU_BOUNDS[0] * 1e9]
    high = [RISE_DELAY_MAX * 1e9, RISE_TAU_BOUNDS[1] * 1e9]
    guess = [min(max(times[risen[0]] * 1e9 - 0.2, low[0]), high[0]), 0.2]
    fitted = optimize.least_squares(residual, guess, bounds=(low, high))
    if not fitted.success:
        raise MeasureError("the fit of the gain's rise does not converge")
    return float(fitted.x[0]) * 1e-9, float(fitted.x[1]) * 1e-9


def wake_taus(time, output, woken, asleep, delay, settle_start, settle_stop, carrier, turn_on):
    """Delay and time constant of the gain's rise, its fall time constant delay after the en edge, and the
    share and time constant of the slow tail that follows the rise.

    The fall and the tail are read from a tone's output envelope, the rise from turn_on, the tone's
    part of the output around the en edge as a grid and its values. The rise comes no earlier than delay.
    """
    centres, amplitude = envelope(time, output, carrier)
    inside = (centres >= settle_start) & (centres <= settle_stop)
    if not np.any(inside):
        raise MeasureError("the settling window holds no envelope point")
    settled = float(np.mean(amplitude[inside]))
    if settled <= 0:
        raise MeasureError("the output carries no tone")
    ratio = amplitude / settled

    share, tail_tau = 0.0, TAIL_TAU_BOUNDS[1]
    for _ in range(TAIL_ROUNDS):
        rise_delay, wake_tau = fit_rise(*turn_on, woken, settled, carrier, delay, (share, tail_tau))
        start = woken + rise_delay
        slow = ratio / np.maximum(1 - np.exp(-np.maximum(centres - start, 0) / wake_tau), 1e-12)
        share, tail_tau = wake_tail(centres, slow, start, min(settle_start, start + TAIL_SPAN),
                                    max(TAIL_START, TAIL_START_TAUS * wake_tau))
    rise_delay, wake_tau = fit_rise(*turn_on, woken, settled, carrier, delay, (share, tail_tau))
    fall = settling_times(centres, ratio, asleep + delay, SLEEP_DEPTHS_DB, above=False)
    return rise_delay, wake_tau, fit_tau(fall, fall_factors(SLEEP_DEPTHS_DB)), share, tail_tau


# ENABLE KICK

def kick_shape(grid, edge, volts, rise, decay, delay, ring_volts=0.0, ring_tau=1e-10, ring_frequency=1e9, ring_phase=0.0):
    """The model's kick for an en step at edge: a rise of rise after delay, high-passed by decay, and
    the ringing that the rise starts in a pole pair of ring_tau and ring_frequency."""
    elapsed = np.maximum(np.asarray(grid, dtype=float) - edge - delay, 0.0)
    if abs(decay - rise) < 1e-6 * decay:
        smooth = volts * elapsed / rise * np.exp(-elapsed / rise)
    else:
        smooth = volts * decay / (decay - rise) * (np.exp(-elapsed / decay) - np.exp(-elapsed / rise))
    pole = -1 / ring_tau + 2j * math.pi * ring_frequency
    state = (np.exp(pole * elapsed) - np.exp(-elapsed / rise)) / (1 + pole * rise)
    return smooth + ring_volts * np.real(np.exp(1j * ring_phase) * state)


def fit_kick(grid, kick, woken):
    """The kick's volts, rise, decay and delay, then its ringing's volts, time constant, frequency and
    phase, fitted to the kick alone around the en edge, with the residual as a share of its energy."""
    if not np.all(np.isfinite(kick)):
        raise MeasureError("the kick is not finite")
    before = grid < woken - 0.2e-9
    if not np.any(before) or grid[-1] < woken + 2e-9:
        raise MeasureError("the kick span does not hold the en edge and 2 ns after it")
    measured = kick - np.mean(kick[before])
    peak = int(np.argmax(np.abs(measured)))
    if abs(measured[peak]) <= 0:
        raise MeasureError("the output shows no enable kick")
    onset = grid[np.nonzero(np.abs(measured) > 0.1 * abs(measured[peak]))[0][0]] - woken
    rising = max(grid[peak] - woken - onset, 1e-11)
    energy = float(np.sum(measured ** 2))

    # The times are fitted in ns and the frequency in GHz, so that every parameter is of order one.
    def shape(values):
        smooth = [values[0], values[1] * 1e-9, values[2] * 1e-9, values[3] * 1e-9]
        ring = [values[4], values[5] * 1e-9, values[6] * 1e9, values[7]] if len(values) > 4 else []
        return kick_shape(grid, woken, *smooth, *ring)

    def best_of(guesses, bounds):
        best = None
        for guess in guesses:
            fitted = optimize.least_squares(lambda values: shape(values) - measured, guess, bounds=bounds)
            if fitted.success and (best is None or fitted.cost < best.cost):
                best = fitted
        if best is None:
            raise MeasureError("the kick fit does not converge")
        return best

    bounds = ([-10.0, 1e-3, 1e-3, 0.0], [10.0, 5.0, 5.0, 2.0])
    smooth = best_of([[2 * float(measured[peak]), rising * 1e9, 2 * rising * 1e9,
                       min(max(onset - share * rising, 0.0), 1.9e-9) * 1e9] for share in (0.2, 0.5, 0.8)], bounds)
    ringing = best_of([[*smooth.x, 0.1 * float(measured[peak]), 0.2, frequency / 1e9, phase]
                       for frequency in KICK_RING_STARTS for phase in (0.0, math.pi / 2)],
                      (bounds[0] + KICK_RING_BOUNDS[0], bounds[1] + KICK_RING_BOUNDS[1]))
    values = ringing.x
    kick = (values[0], values[1] * 1e-9, values[2] * 1e-9, values[3] * 1e-9,
            values[4], values[5] * 1e-9, values[6] * 1e9, values[7])
    return tuple(float(value) for value in kick), 2 * float(ringing.cost) / energy


def kick_lag(grid, kick, woken, fitted):
    """The shift that brings the kick of the fitted parameters, at en edge woken, onto a kick on grid."""
    if not np.all(np.isfinite(kick)):
        raise MeasureError("the model's kick is not finite")
    before = grid < woken - 0.2e-9
    if not np.any(before):
        raise MeasureError("the model's kick span holds no point before the en edge")
    measured = kick - np.mean(kick[before])

    def misfit(shift):
        return float(np.sum((measured - kick_shape(grid, woken + shift * 1e-12, *fitted)) ** 2))

    # The ringing leaves a minimum every carrier period or so, so the shift is scanned before it is refined.
    scanned = np.arange(-KICK_LAG_MAX * 1e12, KICK_LAG_MAX * 1e12 + 1, 2.0)
    nearest = float(scanned[np.argmin([misfit(shift) for shift in scanned])])
    if abs(nearest) >= KICK_LAG_MAX * 1e12:
        raise MeasureError(f"the model's kick is {KICK_LAG_MAX * 1e12:g} ps or more off the fitted one")
    found = optimize.minimize_scalar(misfit, bounds=(nearest - 2, nearest + 2), method="bounded", options={"xatol": 0.01})
    return float(found.x) * 1e-12


# PARAMETER CARD

def delays_after(kick_delay, gain_delay, lag):
    """The kick's and the gain's delays after the model's own en crossing, which comes lag after the core's."""
    if not lag < kick_delay:
        raise MeasureError(f"the model's en edge comes {lag * 1e12:.4g} ps after the core's, no less than the kick's delay "
                           f"of {kick_delay * 1e12:.4g} ps")
    return kick_delay - lag, gain_delay - lag


def model_card(name, gain, match, wake_tau, sleep_tau, kick, threshold, enable_load, tail=(0.0, 1e-8), rise_delay=None):
    """An ngspice .model card of sagpulse_model, with kick as volts, rise, decay and delay and then
    optionally its ringing as volts, time constant, frequency and phase, tail as the share and time
    constant of the slow tail after the rise, and the gain rising rise_delay after en (by default with
    the kick)."""
    ring = kick[4:] if len(kick) > 4 else NO_RING
    values = {"omega_scale": OMEGA_SCALE}
    for prefix, rational in (("gain", gain), ("match", match)):
        if len(rational.poles) > MAX_PAIRS:
            raise MeasureError(f"the {prefix} fit has {len(rational.poles)} pole pairs, more than {MAX_PAIRS}")
        values[f"{prefix}_direct"] = rational.direct
        for index, (pole, residue) in enumerate(zip(rational.poles, rational.residues), 1):
            values |= {f"{prefix}_pole_re{index}": pole.real, f"{prefix}_pole_im{index}": abs(pole.imag),
                       f"{prefix}_residue_re{index}": residue.real,
                       f"{prefix}_residue_im{index}": residue.imag if pole.imag > 0 else -residue.imag}
    values |= {"wake_tau": wake_tau, "sleep_tau": sleep_tau, "kick_volts": kick[0], "kick_rise": kick[1],
               "kick_decay": kick[2], "enable_delay": kick[3], "enable_threshold": threshold,
               "enable_capacitance": enable_load, "tail_share": tail[0], "tail_tau": tail[1],
               "gain_delay": kick[3] if rise_delay is None else rise_delay, "ring_volts": ring[0], "ring_tau": ring[1],
               "ring_frequency": ring[2], "ring_phase": ring[3]}
    lines = [f".model {name} sagpulse_model"] + [f"+ {key}={value:.10g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def read_card(path):
    """Parameters of a .model card written by model_card."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) < 3 or words[0] != ".model" or words[2] != "sagpulse_model":
        raise MeasureError(f"{path} is not a .model card of sagpulse_model")
    values = {}
    for word in words[3:]:
        if word == "+":
            continue
        key, _, text = word.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            raise MeasureError(f"{path} has an unreadable parameter {word!r}") from None
    for key in ("wake_tau", "sleep_tau", "gain_pole_re1", "gain_residue_re1"):
        if key not in values:
            raise MeasureError(f"{path} sets no {key}")
    return values
