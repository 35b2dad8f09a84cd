import numpy as np

from .waveform import BOLTZMANN, MeasureError, envelope

SOURCE_OHMS = 50.0
REFERENCE_KELVIN = 290.0


def _in_band(frequency, values, what, band):
    """Values at the band's two edges (interpolated) and at every point between them."""
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"{what} covers {frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz, "
                           f"not the band {low / 1e6:.6g} to {high / 1e6:.6g} MHz")
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, values)
    return edges, np.concatenate((edges, values[inside]))


# S-PARAMETERS

def network(frequency, s11, s21, s12, s22):
    import skrf  # slow to import, and only this bench needs it

    s = np.stack((np.stack((s11, s12), axis=-1), np.stack((s21, s22), axis=-1)), axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name="sagpulse_rf")


def mu_factor(s):
    """Edwards-Sinsky mu (input side) of an array of 2 by 2 S-matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def sparams_figures(net, band, low=0.1e9, high=20e9):
    frequency = net.f
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the sweep covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
                           f"not {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    s21_db = 20 * np.log10(np.abs(net.s[:, 1, 0]))
    s11_db = 20 * np.log10(np.abs(net.s[:, 0, 0]))
    _, s21_band = _in_band(frequency, s21_db, "S21", band)
    _, s11_band = _in_band(frequency, s11_db, "S11", band)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return {"s21_min_db": float(np.min(s21_band)), "s11_max_db": float(np.max(s11_band)),
            "mu_min": float(np.min(mu_factor(net.s[inside])))}


# NOISE

def noise_factor(input_noise, celsius):
    """F from the input-referred noise density (V/rtHz) of a 50 ohm source at the circuit temperature."""
    kelvin = celsius + 273.15
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    if np.any(input_noise ** 2 < 0.999 * source):
        raise MeasureError("the input noise is below the 50 ohm source's own noise: the source is not 50 ohm "
                           "at the circuit temperature, or the noise is not referred to it")
    return 1 + (input_noise ** 2 - source) / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS)


def noise_figures(frequency, input_noise, celsius, band):
    nf_db = 10 * np.log10(noise_factor(input_noise, celsius))
    edges, inside = _in_band(frequency, nf_db, "the noise sweep", band)
    return {"nf_edge_db": float(np.max(edges)), "nf_band_db": float(np.max(inside))}


# COMPRESSION

P1DB_START = 5e-9
P1DB_STEP = 5e-9
P1DB_LEVELS_DBM = np.concatenate(([-40.0], np.arange(-28.0, -12.5, 1.0)))  # small-signal step, then the staircase
P1DB_PERIODS = 10  # the last whole carrier periods of each step


def available_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def delivered_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def step_amplitudes(time, value, carrier):
    """Carrier amplitude over the last whole periods of every step."""
    span = P1DB_PERIODS / carrier
    stop = P1DB_START + P1DB_STEP * len(P1DB_LEVELS_DBM)
    if time[0] > P1DB_START - span or time[-1] < stop:
        raise MeasureError(f"the run ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns) does not hold the steps "
                           f"{P1DB_START * 1e9:.4g} to {stop * 1e9:.4g} ns")
    centres, amplitude = envelope(time, value, carrier, periods=P1DB_PERIODS)
    ends = P1DB_START + P1DB_STEP * np.arange(1, len(P1DB_LEVELS_DBM) + 1)
    return np.interp(ends - span / 2, centres, amplitude)


def p1db(time, source, output, carrier):
    available = available_dbm(step_amplitudes(time, source, carrier))
    wrong = np.abs(available - P1DB_LEVELS_DBM) > 0.1
    if np.any(wrong):
        first = int(np.argmax(wrong))
        raise MeasureError(f"the source gives {available[first]:.3g} dBm in step {first}, where {P1DB_LEVELS_DBM[first]:.3g} dBm "
                           "is expected: the deck's steps do not match the measurement's")
    gain = delivered_dbm(step_amplitudes(time, output, carrier)) - available
    compressed = np.nonzero(gain <= gain[0] - 1)[0]
    if len(compressed) == 0:
        raise MeasureError(f"the gain never falls 1 dB below its small-signal {gain[0]:.3g} dB up to "
                           f"{available[-1]:.3g} dBm (least {np.min(gain):.3g} dB)")
    k = int(compressed[0])
    if k == 0:
        raise MeasureError("the first step is already compressed")
    share = (gain[k - 1] - (gain[0] - 1)) / (gain[k - 1] - gain[k])
    return {"p1db_in_dbm": float(available[k - 1] + share * (available[k] - available[k - 1])),
            "p1db_gain_db": float(gain[0])}

