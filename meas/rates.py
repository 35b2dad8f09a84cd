import math
from typing import NamedTuple

import numpy as np

from . import pulse
from .benches import (BURST_MIN_GAIN_DB, BURST_PULSE_DELAY, CONTROL_NETS, OFF_CURRENT_LIMIT, OFF_WINDOW, ON_WINDOW,
                      PRECHARGE_CYCLES, SHORT_OFF_TIME, WAKE_SETTLED, WAKE_TOLERANCE_DB, Incomplete, _channel,
                      _clock_edge_after, _judge_off_state, _off_current, _rail_faults, _settled_tone, _table,
                      _tone_wake_figures, core_edge, core_settling)
from .waveform import (CLOCK_PERIOD, MeasureError, crossings, edge, envelope, environment_number, last_exit, value_at,
                       window_mean)

# HOST CONTRACT
HOST_LEAD = 3e-9  # least time from core_en's rise to a window, the settled-gain limit
CHIP = pulse.PULSE_PERIOD
WINDOW = 2 * CHIP  # a 6.81 Mb/s burst, half a clock cycle
OFF_TIMES = (8 * WINDOW, 22 * WINDOW)  # between 6.81 Mb/s windows, h from 7 to 0 and from 0 to 7
SCHEDULE_TOLERANCE = 0.1e-9

# SHORT WAKES
SHORT_WINDOWS = 10  # with a tone, then as many with a pulse
SHORT_CYCLES = 2
ORDINARY_CYCLES = 5  # least on time of an ordinary wake
KEPT_SETTLE = 5e-9  # from core_en's fall to the kept state's checks
KEPT_CURRENT_WINDOW = 10e-9  # before each core_en rise
PULSE_RUN = 4e-9  # a source burst longer than this above half its peak is a tone
FULL_LEVEL = 0.99
TONE_TAIL = 0.5e-9  # the watch ends this far inside the tone's full level
TONE_HELD = 1e-9  # the output must stay within the band over this last stretch of the watch

# LONG OFF TIME
LONG_OFF_TIME = 10e-6
SETTLED_PULSE_DELAY = 360e-9  # after the en edge, once vb has settled on vref
DROOP_AFTER_SLEEP = 100e-9  # past the sleep kick


class SourceBurst(NamedTuple):
    start: float  # where the source envelope first exceeds half its peak
    stop: float
    centre: float  # of the envelope's peak
    tone: bool


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("there is no value to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def source_bursts(time, source, carrier):
    """Tones and pulses in the source, in order, from the runs of its envelope above half the peak."""
    centres, amplitude = envelope(time, source, carrier)
    peak = float(np.max(amplitude))
    if peak <= 0:
        raise MeasureError("the source carries neither tone nor pulse")
    above = amplitude > 0.5 * peak
    if above[0] or above[-1]:
        raise MeasureError("the source is at full level at an end of the run")
    starts = np.flatnonzero(~above[:-1] & above[1:]) + 1
    stops = np.flatnonzero(above[:-1] & ~above[1:])
    bursts = []
    for first, last in zip(starts, stops):
        top = first + int(np.argmax(amplitude[first:last + 1]))
        start, stop = float(centres[first]), float(centres[last])
        bursts.append(SourceBurst(start, stop, float(centres[top]), stop - start > PULSE_RUN))
    return bursts


def amplifier_delay(time, source, output, carrier, centre):
    """Lag of the output envelope's peak behind the source's, for a pulse with no wake near it."""
    near = (time >= centre - 2 * CHIP) & (time <= centre + 2 * CHIP)
    delay = (pulse.pulse_centre(time[near], output[near], carrier)
             - pulse.pulse_centre(time[near], source[near], carrier))
    if not 0 <= delay < CHIP / 2:
        raise MeasureError(f"the output pulse peaks {delay * 1e9:.4g} ns after the source pulse, not within "
                           f"0 to {CHIP / 2 * 1e9:.4g} ns")
    return delay


def window_gain(time, source, output, centre, delay):
    """Pulse gain over a 6.81 Mb/s window whose first chip is centred on the pulse, in dB.

    The output energy into 50 ohm over the window, delayed by the amplifier, over the available energy of the
    source in the window. The wake and sleep kicks of a short wake lie outside it.
    """
    start, stop = centre - CHIP / 2, centre - CHIP / 2 + WINDOW
    if start < time[0] or stop + delay > time[-1]:
        raise MeasureError(f"the run does not hold the window {start * 1e9:.5g} to {stop * 1e9:.5g} ns")
    available = pulse.energy(time, source, start, stop) / (4 * pulse.SOURCE_OHMS)
    inside = (time >= start + delay) & (time <= stop + delay)
    delivered = pulse.energy(time, output - np.mean(output[inside]), start + delay, stop + delay) / pulse.LOAD_OHMS
    if available <= 0 or delivered <= 0:
        raise MeasureError(f"the window at {start * 1e9:.5g} ns carries no pulse")
    return 10 * math.log10(delivered / available)


def check_reference_pulse(time, source, carrier, centre):
    near = np.abs(time - centre) <= (pulse.SPAN + 2) * CHIP
    match = pulse.fidelity(time[near], source[near], carrier)
    if match < 0.999:
        raise MeasureError(f"the source at {centre * 1e9:.5g} ns is not the reference pulse (fidelity {match:.4f})")


def _tone_envelopes(time, source, output, carrier, burst):
    near = (time >= burst.start - 5e-9) & (time <= burst.stop + 5e-9)
    centres, amplitude = envelope(time[near], output[near], carrier)
    _, tone = envelope(time[near], source[near], carrier)
    return centres, amplitude, tone


def tone_window(time, source, output, carrier, burst):
    """Output envelope over a tone burst, the source's full level, and the span where the source is at it."""
    centres, amplitude, tone = _tone_envelopes(time, source, output, carrier, burst)
    full = tone >= FULL_LEVEL * np.max(tone)
    return centres, amplitude, float(np.mean(tone[full])), float(centres[full][0]), float(centres[full][-1])


def settled_tone_gain(time, source, output, carrier, burst):
    """Envelope gain of a settled tone over its last WAKE_SETTLED before its ramp down, as the wake bench reads it."""
    stop = burst.stop - 2e-9
    start = stop - WAKE_SETTLED
    if start < burst.start + 2e-9:
        raise MeasureError(f"the settled tone lasts {(burst.stop - burst.start) * 1e9:.4g} ns, shorter than its "
                           f"{WAKE_SETTLED * 1e9:.3g} ns window")
    centres, amplitude, tone = _tone_envelopes(time, source, output, carrier, burst)
    return window_mean(centres, amplitude, start, stop) / window_mean(centres, tone, start, stop)


def core_wake_in_window(centres, error_db, core_woken, stop, name):
    """core_en's rise to the last time the output envelope is outside the 1 dB band, watched up to stop, in ns."""
    watched = (centres >= core_woken) & (centres <= stop)
    last = last_exit(centres[watched], error_db[watched], WAKE_TOLERANCE_DB)
    if last is None:
        raise MeasureError(f"the output envelope of {name} is within {WAKE_TOLERANCE_DB:g} dB already at the core_en "
                           "edge, so the core was not off")
    if last > stop - TONE_HELD:
        raise MeasureError(f"the output envelope of {name} is outside {WAKE_TOLERANCE_DB:g} dB at {last * 1e9:.5g} ns, "
                           f"within {TONE_HELD * 1e9:g} ns of the end of its tone")
    return (last - core_woken) * 1e9


def window_lead(core_woken, core_slept, centre, name):
    """Time from core_en's rise to the start of the window whose first chip is centred on the pulse, in ns."""
    start = centre - CHIP / 2
    lead = start - core_woken
    if not HOST_LEAD <= lead < HOST_LEAD + WINDOW:
        raise MeasureError(f"core_en rises {lead * 1e9:.4g} ns ahead of {name}, where the host places it "
                           f"{HOST_LEAD * 1e9:g} ns ahead to half a cycle")
    if core_slept is not None and core_slept < start + WINDOW:
        raise MeasureError(f"core_en falls before the end of {name}")
    return lead * 1e9


def _vref_offsets(time, data, when):
    vref = value_at(time, data["vref"], when)
    return (value_at(time, data["vb"], when) - vref) * 1e3, (value_at(time, data["g1"], when) - vref) * 1e3


# SHORT WAKES FROM THE KEPT STATE

def short_wake():
    channel, figures = _channel()
    time, data = _table("short_wake.txt", ["source", "output", "clk", "en", "keep", "rst_n", "idda", "vb", "vref", "g1",
                                           *CONTROL_NETS])
    vdd = environment_number("SIGNOFF_VDD")
    half = 0.5 * vdd
    carrier = channel.centre
    source, output = data["source"], data["output"]

    # SCHEDULE
    released = edge(time, data["rst_n"], "rst_n", rising=True)
    precharged = _clock_edge_after(time, data["clk"], released, PRECHARGE_CYCLES, vdd)
    wakes = 2 * SHORT_WINDOWS
    rises = crossings(time, data["en"], half, rising=True)
    falls = crossings(time, data["en"], half, rising=False)
    if len(rises) != wakes + 2 or len(falls) != wakes + 1:
        raise MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, not {wakes + 2} and {wakes + 1}: a first "
                           f"wake, {wakes} short wakes and an ordinary wake that lasts to the end of the run")
    if rises[0] < precharged:
        raise MeasureError("the first wake starts before the end of the precharge")
    cycles = (falls - rises[:-1]) / CLOCK_PERIOD
    if cycles[0] < ORDINARY_CYCLES - 0.2 or np.any(np.abs(cycles[1:] - SHORT_CYCLES) > 0.2):
        raise MeasureError(f"en is high for {' '.join(f'{width:.3g}' for width in cycles)} cycles, not at least "
                           f"{ORDINARY_CYCLES} and then {SHORT_CYCLES} in every short wake")
    keep_rises = crossings(time, data["keep"], half, rising=True)
    keep_falls = crossings(time, data["keep"], half, rising=False)
    if len(keep_rises) != 1 or len(keep_falls) != 1:
        raise MeasureError(f"keep rises {len(keep_rises)} and falls {len(keep_falls)} times, not once each")
    kept_end = float(keep_falls[0])
    if not (keep_rises[0] < falls[0] and falls[-1] < kept_end < rises[-1]):
        raise MeasureError("keep must be high through the cut of the first wake and fall after the last short wake")
    if rises[-1] - kept_end < SHORT_OFF_TIME:
        raise MeasureError(f"en rises {(rises[-1] - kept_end) * 1e9:.5g} ns after keep falls, not at least 1 us")

    core_rises = crossings(time, data["core_en"], half, rising=True)
    core_falls = crossings(time, data["core_en"], half, rising=False)
    if len(core_rises) != wakes + 2 or len(core_falls) != wakes + 1:
        raise MeasureError(f"core_en rises {len(core_rises)} and falls {len(core_falls)} times, not {wakes + 2} and "
                           f"{wakes + 1}")
    if np.any(core_rises < rises) or np.any(core_rises > rises + 3 * CLOCK_PERIOD) or np.any(core_falls < core_rises[:-1]):
        raise MeasureError("core_en does not rise within three cycles of each en rise")
    tone_rises, pulse_rises = core_rises[1:SHORT_WINDOWS + 1], core_rises[SHORT_WINDOWS + 1:wakes + 1]
    if np.any(np.abs(np.diff(tone_rises) - np.diff(pulse_rises)) > SCHEDULE_TOLERANCE):
        raise MeasureError("the windows with a pulse do not repeat the schedule of the windows with a tone")

    bursts = source_bursts(time, source, carrier)
    tones = [burst for burst in bursts if burst.tone]
    pulses = [burst for burst in bursts if not burst.tone]
    if len(tones) != SHORT_WINDOWS + 1 or len(pulses) != SHORT_WINDOWS + 2:
        raise MeasureError(f"the source holds {len(tones)} tones and {len(pulses)} pulses, not {SHORT_WINDOWS + 1} and "
                           f"{SHORT_WINDOWS + 2}")
    first, settled, settled_tone = pulses[-2], pulses[-1], tones[-1]
    if not core_rises[-1] < first.centre < settled.centre < settled_tone.start:
        raise MeasureError("the last wake must hold the first pulse, then the settled pulse, then the settled tone")

    # SETTLED REFERENCES
    near = (time >= settled.centre - 30e-9) & (time <= settled_tone.start - 2e-9)
    fidelity, gain = pulse.measure(time[near], source[near], output[near], carrier)
    delay = amplifier_delay(time, source, output, carrier, settled.centre)
    reference = window_gain(time, source, output, settled.centre, delay)
    settled_gain = settled_tone_gain(time, source, output, carrier, settled_tone)
    figures |= {"settled_fidelity": fidelity, "settled_gain_db": gain, "settled_window_gain_db": reference,
                "settled_tone_gain_db": 20 * math.log10(2 * settled_gain),
                "settled_vb_minus_vref_mv": _vref_offsets(time, data, settled.centre)[0]}
    low = [] if gain >= BURST_MIN_GAIN_DB else [f"the settled pulse gain is {gain:.3g} dB"]

    # WINDOWS
    clock_rises = crossings(time, data["clk"], half, rising=True)
    offsets = []
    for index in range(1, wakes + 1):
        woken = clock_rises[clock_rises > rises[index]]
        if len(woken) == 0:
            raise MeasureError(f"clk never rises after en at {rises[index] * 1e9:.5g} ns")
        offsets.append(_vref_offsets(time, data, woken[0]))

    wake_times = []
    for number, (burst, core_woken, core_slept) in enumerate(zip(tones, tone_rises, core_falls[1:]), 1):
        if not burst.start < core_woken < burst.stop:
            raise MeasureError(f"window {number} has no tone across its core_en edge")
        centres, amplitude, level, full_start, full_stop = tone_window(time, source, output, carrier, burst)
        stop = full_stop - TONE_TAIL
        if full_start > core_woken or stop < core_woken + HOST_LEAD + WINDOW or stop > core_slept:
            raise MeasureError(f"the tone of window {number} does not cover core_en's rise and the window after it")
        error_db = 20 * np.log10(np.maximum(amplitude, 1e-30) / (settled_gain * level))
        wake_times.append(core_wake_in_window(centres, error_db, core_woken, stop, f"window {number}"))
        vb_offset, g1_offset = offsets[number - 1]
        figures |= {f"tone{number}_wake_ns": wake_times[-1], f"tone{number}_vb_minus_vref_mv": vb_offset,
                    f"tone{number}_g1_minus_vref_mv": g1_offset}

    changes, leads, starts = [], [], []
    for number, (burst, core_woken, core_slept) in enumerate(zip(pulses, pulse_rises, core_falls[SHORT_WINDOWS + 1:]), 1):
        check_reference_pulse(time, source, carrier, burst.centre)
        leads.append(window_lead(core_woken, core_slept, burst.centre, f"pulse window {number}"))
        changes.append(window_gain(time, source, output, burst.centre, delay) - reference)
        starts.append(burst.centre - CHIP / 2)
        vb_offset, g1_offset = offsets[SHORT_WINDOWS + number - 1]
        figures |= {f"pulse{number}_gain_change_db": changes[-1], f"pulse{number}_lead_ns": leads[-1],
                    f"pulse{number}_vb_minus_vref_mv": vb_offset, f"pulse{number}_g1_minus_vref_mv": g1_offset}
    off_times = np.diff(starts) - WINDOW
    low_end, high_end = OFF_TIMES
    if (abs(np.min(off_times) - low_end) > SCHEDULE_TOLERANCE or abs(np.max(off_times) - high_end) > SCHEDULE_TOLERANCE):
        raise MeasureError(f"the off times between windows run from {np.min(off_times) * 1e9:.5g} to "
                           f"{np.max(off_times) * 1e9:.5g} ns, not from {low_end * 1e9:.4g} to {high_end * 1e9:.4g} ns")

    check_reference_pulse(time, source, carrier, first.centre)
    keep_fall_lead = window_lead(core_rises[-1], None, first.centre, "the window after keep falls")
    keep_fall_change = window_gain(time, source, output, first.centre, delay) - reference

    figures |= {"wake_ns": max(wake_times), "gain_error_db": float(np.max(np.abs(changes))),
                "gain_change_db": worst(changes), "lead_ns": min(leads),
                "vb_minus_vref_mv": worst([vb for vb, _ in offsets]), "g1_minus_vref_mv": worst([g1 for _, g1 in offsets]),
                "off_time_min_ns": float(np.min(off_times)) * 1e9, "off_time_max_ns": float(np.max(off_times)) * 1e9,
                "keep_fall_lead_ns": keep_fall_lead, "keep_fall_gain_change_db": keep_fall_change,
                "keep_fall_gain_error_db": abs(keep_fall_change)}

    # KEPT STATE
    # The reference is on, so the supply carries its current alone, as at the end of the precharge. The falling
    # edges of core_en and hold put a dip of about 0.14 V on ref_en for 0.1 ns, so ref_en is held to its rail in
    # the off times and only above half the supply across the windows.
    spanned = (time >= core_falls[0]) & (time <= kept_end)
    faults = []
    if np.min(data["ref_en"][spanned]) < half:
        faults.append("ref_en falls in the kept state")
    reference_current = -window_mean(time, data["idda"], precharged - OFF_WINDOW, precharged)
    excess = []
    for index in range(wakes + 1):
        stop = core_rises[index + 1] if index < wakes else kept_end
        start, phase = core_falls[index] + KEPT_SETTLE, f"kept off time {index + 1}"
        faults += (_rail_faults(time, data, vdd, start, stop - 0.5e-9, False, phase, nets=("core_en", "hold", "cg"))
                   + _rail_faults(time, data, vdd, start, stop - 0.5e-9, True, phase, nets=("ref_en",)))
        if index < wakes:
            kept = -window_mean(time, data["idda"], stop - KEPT_CURRENT_WINDOW, stop - 0.5e-9)
            excess.append(kept - reference_current)
    figures["kept_excess_ua"] = max(excess) * 1e6
    if max(excess) > OFF_CURRENT_LIMIT:
        faults.append(f"vdda draws {max(excess) * 1e6:.4g} uA more in the kept state than the reference alone")

    # FULL SLEEP AND THE LAST WAKE
    faults += (_rail_faults(time, data, vdd, rises[-1] - OFF_WINDOW, rises[-1], False, "off time after keep falls")
               + _rail_faults(time, data, vdd, core_rises[-1] + 3 * CLOCK_PERIOD, time[-1], True, "on phase of the last wake"))
    _judge_off_state(figures, faults, _off_current(time, data["idda"], rises[-1]),
                     ["wake_ns", "gain_error_db", "keep_fall_gain_error_db"])
    if low:
        for name in ("wake_ns", "gain_error_db", "keep_fall_gain_error_db"):
            figures.pop(name, None)
        raise Incomplete(f"{low[0]}, below {BURST_MIN_GAIN_DB:g} dB, so the output is not amplified and no window "
                         "is judged", figures)
    return figures


# WAKE AND FIRST PULSE AFTER A LONG OFF TIME

def long_off():
    channel, figures = _channel()
    time, data = _table("long_off.txt", ["source", "output", "clk", "en", "rst_n", "idda", "vb", "vref", *CONTROL_NETS])
    vdd = environment_number("SIGNOFF_VDD")
    carrier = channel.centre
    source, output = data["source"], data["output"]

    released = edge(time, data["rst_n"], "rst_n", rising=True)
    precharged = _clock_edge_after(time, data["clk"], released, PRECHARGE_CYCLES, vdd)
    rises = crossings(time, data["en"], 0.5 * vdd, rising=True)
    falls = crossings(time, data["en"], 0.5 * vdd, rising=False)
    if len(rises) != 3 or len(falls) != 2:
        raise MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, not 3 and 2: a first burst, a wake and "
                           "a burst that lasts to the end of the run")
    if not precharged <= rises[0] < falls[0] < rises[1] < falls[1] < rises[2]:
        raise MeasureError("en must rise after the precharge and fall twice between its three rises")
    if min(falls - rises[:2]) < 100e-9:
        raise MeasureError("an on phase before a sleep is shorter than 100 ns")
    off_times = rises[1:] - falls
    if min(off_times) < LONG_OFF_TIME:
        raise MeasureError(f"en is low for {min(off_times) * 1e9:.6g} ns before a wake, not at least 10 us")
    woken, burst = float(rises[1]), float(rises[2])

    # WAKE, FROM THE TONE
    near = (time >= falls[0] + OFF_WINDOW) & (time <= falls[1])
    tone = _settled_tone(time[near], source[near], output[near], woken, carrier)
    figures |= _tone_wake_figures(tone, woken)
    core_figures, core_faults = core_settling(tone, core_edge(time, data["core_en"], vdd, woken, tone.start))
    figures |= core_figures

    # FIRST AND SETTLED PULSES
    low = []
    for prefix, delay in (("first", BURST_PULSE_DELAY), ("settled", SETTLED_PULSE_DELAY)):
        centre = burst + delay
        near = (time >= centre - 30e-9) & (time <= centre + 40e-9)
        fidelity, gain = pulse.measure(time[near], source[near], output[near], carrier, centre)
        figures[f"{prefix}_gain_db"] = gain
        if gain < BURST_MIN_GAIN_DB:
            low.append(f"the {prefix} pulse gain is {gain:.3g} dB")
        else:
            figures[f"{prefix}_fidelity"] = fidelity
    figures["first_gain_error_db"] = abs(figures["first_gain_db"] - figures["settled_gain_db"])

    # HELD BIAS
    for number, (slept, wake) in enumerate(zip(falls, rises[1:]), 1):
        held = window_mean(time, data["vb"], slept - ON_WINDOW, slept - 1e-9)
        kicked = value_at(time, data["vb"], slept + DROOP_AFTER_SLEEP)
        figures |= {f"vb_wake_error_mv_{number}": (value_at(time, data["vb"], wake) - held) * 1e3,
                    f"vb_droop_mv_per_us_{number}":
                        (value_at(time, data["vb"], wake) - kicked) * 1e3 / ((wake - slept - DROOP_AFTER_SLEEP) * 1e6)}
    centre = burst + SETTLED_PULSE_DELAY
    figures["settled_vb_minus_vref_mv"] = (value_at(time, data["vb"], centre) - value_at(time, data["vref"], centre)) * 1e3

    faults = []
    for number, (slept, wake) in enumerate(zip(falls, rises[1:]), 1):
        faults += (_rail_faults(time, data, vdd, slept - ON_WINDOW, slept, True, f"on phase before sleep {number}")
                   + _rail_faults(time, data, vdd, wake - OFF_WINDOW, wake, False, f"off time {number}"))
    faults += _rail_faults(time, data, vdd, burst + BURST_PULSE_DELAY - 20e-9, time[-1], True, "on phase of the burst")
    current = max(_off_current(time, data["idda"], wake) for wake in rises[1:])
    _judge_off_state(figures, faults, current, ["wake_ns", *core_figures, "first_fidelity", "first_gain_error_db"])
    if low:
        figures.pop("first_fidelity", None)
        figures.pop("first_gain_error_db", None)
        raise Incomplete(f"{' and '.join(low)}, below {BURST_MIN_GAIN_DB:g} dB, so the output is not amplified "
                         "and the first pulse is not judged", figures)
    if core_faults:
        raise Incomplete("; ".join(core_faults), figures)
    return figures
