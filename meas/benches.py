import math
from typing import NamedTuple

import numpy as np

from . import pulse, rf
from .channel import PRINT_FILE, Channel, evaluated, read_print
from .waveform import (CLOCK_PERIOD, MeasureError, boxcar, crossings, edge, envelope, environment_number, phasor,
                       last_exit, read_table, run_file, uniform, value_at, window_mean)

PRECHARGE_CYCLES = 256
BURST_PULSE_DELAY = 60e-9
BURST_MIN_GAIN_DB = 10.0
WAKE_TOLERANCE_DB = 1.0
WAKE_SETTLED = 30e-9
CORE_BANDS_DB = {"settled_gain_ns": 0.5, "analog_wake_ns": 1.0}  # from core_en, last exit from the band
STANDBY_AFTER_SLEEP = 1e-6
OP_DEVICES = ("m1", "m2", "m3", "m4", "mref")

# OFF-STATE CHECKS
OFF_WINDOW = 200e-9  # the end of each off time, before the wake edge
ON_WINDOW = 50e-9
OFF_CURRENT_LIMIT = 5e-6  # the specification's power-down current
RAIL_TOLERANCE = 0.1  # of vdd
CONTROL_NETS = ("core_en", "ref_en", "hold", "cg")
SHORT_BURSTS = 20
SHORT_OFF_TIME = 1e-6


class Incomplete(MeasureError):
    """A bench that measured some figures and must still fail."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


class SettledTone(NamedTuple):
    centres: np.ndarray
    amplitude: np.ndarray  # of the output
    settled: float  # mean output envelope over the settled window
    level: float  # mean source envelope over the same window
    start: float
    stop: float


def _table(name, columns):
    data = read_table(run_file(name), columns)
    return data["scale"], data


def _channel(**options):
    """The channel that the deck ran, checked against the one asked for, and its printed figures."""
    return evaluated(run_file(PRINT_FILE).parent, **options)


def _high_throughout(time, value, start, stop, level, name):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside) or np.min(value[inside]) < level or value_at(time, value, start) < level:
        raise MeasureError(f"{name} is not high throughout {start * 1e9:.5g} to {stop * 1e9:.5g} ns")


def _low_throughout(time, value, start, stop, level, name):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside) or np.max(value[inside]) > level or value_at(time, value, start) > level:
        raise MeasureError(f"{name} is not low throughout {start * 1e9:.5g} to {stop * 1e9:.5g} ns")


def _rail_faults(time, data, vdd, start, stop, high, phase, nets=CONTROL_NETS):
    """Control nets of the core that leave their rail anywhere in [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"the run holds no point in the {phase} ({start * 1e9:.5g} to {stop * 1e9:.5g} ns)")
    rail = vdd if high else 0.0
    faults = []
    for name in nets:
        worst = float(np.max(np.abs(data[name][inside] - rail)))
        if worst > RAIL_TOLERANCE * vdd:
            faults.append(f"{name} is {worst * 1e3:.4g} mV away from {'vdd' if high else 'ground'} in the {phase}")
    return faults


def _clock_edge_after(time, clk, when, count, vdd):
    """Rising clock edge number count + 1 after when, on which a precharge of count cycles released at when ends."""
    later = crossings(time, clk, 0.5 * vdd, rising=True)
    later = later[later > when]
    if len(later) <= count:
        raise MeasureError(f"clk rises only {len(later)} times after the reset release, not {count + 1}")
    return float(later[count])


def _off_current(time, idda, woken):
    return -window_mean(time, idda, woken - OFF_WINDOW, woken)


def _judge_off_state(figures, faults, current, judged):
    """Print the off current, and hold back the judged figures unless the core was really off."""
    figures["off_current_ua"] = current * 1e6
    if current > OFF_CURRENT_LIMIT:
        faults.insert(0, f"vdda draws {current * 1e6:.4g} uA in the off time, above {OFF_CURRENT_LIMIT * 1e6:g} uA")
    if faults:
        for name in judged:
            figures.pop(name, None)
        verb = "is" if len(judged) == 1 else "are"
        raise Incomplete("; ".join(faults) + f", so {' and '.join(judged)} {verb} not judged", figures)
    return figures


# SMALL-SIGNAL BENCHES

def sparams():
    channel, figures = _channel()
    frequency, data = _table("sparams.txt", ["s11", "s21", "s12", "s22"])
    for name in ("s11", "s21", "s12", "s22"):
        if not np.iscomplexobj(data[name]):
            raise MeasureError(f"{name} in sparams.txt is not complex")
    net = rf.network(frequency, data["s11"], data["s21"], data["s12"], data["s22"])
    net.write_touchstone(str(run_file("sagpulse_rf")))
    return figures | rf.sparams_figures(net, channel.band)


def noise():
    channel, figures = _channel()
    frequency, data = _table("noise.txt", ["inoise"])
    return figures | rf.noise_figures(frequency, np.abs(data["inoise"]), environment_number("SIGNOFF_TEMP"), channel.band)


# RF TRANSIENTS

def pulse_bench():
    channel, figures = _channel()
    time, data = _table("pulse.txt", ["source", "output"])
    fidelity, gain = pulse.measure(time, data["source"], data["output"], channel.centre)
    return figures | {"fidelity": fidelity, "pulse_gain_db": gain}


def p1db():
    channel, figures = _channel()
    time, data = _table("p1db.txt", ["source", "output"])
    return figures | rf.p1db(time, data["source"], data["output"], channel.centre)


# SUPPLY CURRENT

def power():
    _, figures = _channel()
    time, data = _table("power.txt", ["vdda", "idda", "vddd", "iddd", "en", "ready"])
    vdd = environment_number("SIGNOFF_VDD")
    stop = time[-1]
    start = stop - 12 * CLOCK_PERIOD
    _high_throughout(time, data["en"], start, stop, 0.5 * vdd, "en")
    _high_throughout(time, data["ready"], start, stop, 0.5 * vdd, "ready")
    drawn = -(data["vdda"] * data["idda"] + data["vddd"] * data["iddd"])
    watts = window_mean(time, drawn, start, stop)
    if watts <= 0:
        raise MeasureError(f"the supplies deliver {watts * 1e3:.4g} mW, so their currents are read with the wrong sign")
    sequencer = -window_mean(time, data["iddd"], start, stop)
    return figures | {"power_mw": watts * 1e3, "vddd_current_ua": sequencer * 1e6}


def standby():
    _, figures = _channel()
    time, data = _table("standby.txt", ["idda", "iddd", "en", "ready"])
    vdd = environment_number("SIGNOFF_VDD")
    sleep = edge(time, data["en"], "en", rising=False, which=-1)
    stop = sleep + STANDBY_AFTER_SLEEP
    start = stop - 24 * CLOCK_PERIOD
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run ends {(stop - time[-1]) * 1e9:.4g} ns before 1 us after the sleep edge")
    _low_throughout(time, data["en"], start, stop, 0.5 * vdd, "en")
    _low_throughout(time, data["ready"], start, stop, 0.5 * vdd, "ready")
    return figures | {"pd_current_ua": -window_mean(time, data["idda"] + data["iddd"], start, stop) * 1e6,
                      "vddd_current_ua": -window_mean(time, data["iddd"], start, stop) * 1e6}


# WAKE AND START-UP

def _step(time, value, when, carrier):
    """Signed largest excursion of a carrier-averaged node in the 40 ns after when, from its level just before."""
    centres, averaged = boxcar(time, value, 1 / carrier, 1 / carrier / 32)
    before = window_mean(centres, averaged, when - 10e-9, when - 1e-9)
    after = (centres >= when) & (centres <= when + 40e-9)
    if not np.any(after):
        raise MeasureError("the run ends at the wake edge")
    excursion = averaged[after] - before
    return float(excursion[np.argmax(np.abs(excursion))])


def _settled_tone(time, source, output, woken, carrier, window=WAKE_SETTLED):
    """Output envelope of the tone, its mean over the settled window at the end of the tone, and that window."""
    centres, tone = envelope(time, source, carrier)
    on = centres[tone > 0.5 * np.max(tone)]
    if len(on) == 0 or on[0] > woken or on[-1] < woken + window + 50e-9:
        raise MeasureError(f"the {carrier / 1e6:.6g} MHz tone does not span the en edge and the "
                           f"following {(window + 50e-9) * 1e9:.3g} ns")
    settle_stop = on[-1] - 2e-9
    settle_start = settle_stop - window

    _, amplitude = envelope(time, output, carrier)
    settled = window_mean(centres, amplitude, settle_start, settle_stop)
    if settled <= 0:
        raise MeasureError("the output carries no tone")
    tone_level = window_mean(centres, tone, settle_start, settle_stop)
    return SettledTone(centres, amplitude, settled, tone_level, settle_start, settle_stop)


def _wake_figures(time, source, output, woken, carrier, window=WAKE_SETTLED):
    tone = _settled_tone(time, source, output, woken, carrier, window)
    return _tone_wake_figures(tone, woken), tone.start


def _tone_wake_figures(tone, woken):
    watched = (tone.centres >= woken) & (tone.centres <= tone.stop)
    error_db = 20 * np.log10(np.maximum(tone.amplitude[watched], 1e-30) / tone.settled)
    outside = np.nonzero(np.abs(error_db) > WAKE_TOLERANCE_DB)[0]
    if len(outside) == 0:
        raise MeasureError("the output envelope is within 1 dB already at the en edge, so the amplifier was not off")
    last = float(tone.centres[watched][outside[-1]])
    if last >= tone.start:
        raise MeasureError(f"the output envelope never settles: it is outside 1 dB at {last * 1e9:.5g} ns, "
                           f"within the last 50 ns of the tone")
    return {"wake_ns": (last - woken) * 1e9, "wake_gain_db": 20 * math.log10(2 * tone.settled / tone.level)}


def core_edge(time, core_en, vdd, woken, settle_start):
    """The last rising 50% crossing of core_en after the en edge and before the settled window."""
    rises = crossings(time, core_en, 0.5 * vdd, rising=True)
    rises = rises[(rises > woken) & (rises < settle_start)]
    if len(rises) == 0:
        raise MeasureError(f"core_en has no rising edge between the en edge at {woken * 1e9:.5g} ns and the settled "
                           f"window at {settle_start * 1e9:.5g} ns")
    return float(rises[-1])


def core_settling(tone, core_woken):
    """Time from core_en's rise to the last exit of the output envelope from each band around its settled value.

    Returns the figures of the bands that it leaves for good before the settled window, and a message for each other.
    """
    watched = (tone.centres >= core_woken) & (tone.centres <= tone.stop)
    times = tone.centres[watched]
    error_db = 20 * np.log10(np.maximum(tone.amplitude[watched], 1e-30) / tone.settled)
    figures, problems = {}, []
    for name, band in CORE_BANDS_DB.items():
        last = last_exit(times, error_db, band)
        if last is None:
            problems.append(f"the output envelope is within {band:g} dB already at the core_en edge, so the amplifier "
                            f"was not off and {name} is not judged")
        elif last >= tone.start:
            problems.append(f"the output envelope never settles within {band:g} dB: it comes back at {last * 1e9:.5g} ns, "
                            f"within the last 50 ns of the tone, so {name} is not judged")
        else:
            figures[name] = (last - core_woken) * 1e9
    return figures, problems


def reflection_db(time, source, port, carrier, start, stop):
    """|2 v(port) / v(source) - 1| of a tone through a 50 ohm source, in dB, over whole carrier periods."""
    incident = phasor(time, source, carrier, start, stop)
    _, sampled = uniform(time, source, 1 / carrier / 64, start, stop)
    if abs(incident) < 0.99 * math.sqrt(2 * np.mean(sampled ** 2)):
        raise MeasureError(f"the source in the settled window is not a tone at {carrier / 1e6:.6g} MHz")
    return 20 * math.log10(max(abs(2 * phasor(time, port, carrier, start, stop) / incident - 1), 1e-30))


def code_channel(ch_1, ch_0, vdd, when):
    """The channel that the levels of ch[1:0] select: 01 channel 1, 11 channel 3, 10 and 00 channel 2."""
    bits = []
    for name, level in (("ch_1", ch_1), ("ch_0", ch_0)):
        if RAIL_TOLERANCE * vdd < level < (1 - RAIL_TOLERANCE) * vdd:
            raise MeasureError(f"{name} is at {level * 1e3:.4g} mV at {when * 1e9:.5g} ns, off both rails")
        bits.append(level > 0.5 * vdd)
    return {(False, True): 1, (True, True): 3}.get(tuple(bits), 2)


# At channel 1 or 3 the wake deck precharges and runs its first on phase on the other outer channel, so
# that every switch of the bank moves at the wake edge.
FIRST_CHANNEL = {1: 3, 2: 2, 3: 1}


def _check_codes(time, data, vdd, spans):
    for expected, what, start, stop in spans:
        for when in (start, stop):
            found = code_channel(value_at(time, data["ch_1"], when), value_at(time, data["ch_0"], when), vdd, when)
            if found != expected:
                raise MeasureError(f"ch[1:0] selects channel {found} at {when * 1e9:.5g} ns, in the {what}, "
                                   f"where channel {expected} is wanted")


def wake():
    channel, figures = _channel()
    first = Channel(int(read_print(run_file(PRINT_FILE), ["first_channel"])["first_channel"]))
    if first.number != FIRST_CHANNEL[channel.number]:
        raise MeasureError(f"the deck runs its first on phase at channel {first.number}, where a wake into channel "
                           f"{channel.number} needs channel {FIRST_CHANNEL[channel.number]} before it")
    time, data = _table("wake.txt", ["source", "input", "output", "en", "ch_1", "ch_0", "g1", "vb", "idda", *CONTROL_NETS])
    vdd = environment_number("SIGNOFF_VDD")
    woken = edge(time, data["en"], "en", rising=True, which=-1)
    sleep = edge(time, data["en"], "en", rising=False, which=-1)
    started = edge(time, data["en"], "en", rising=True, which=0)
    if not sleep < woken - SHORT_OFF_TIME:
        raise MeasureError(f"en is low for {(woken - sleep) * 1e9:.5g} ns before the wake, not at least 1 us")
    if sleep - started < 100e-9:
        raise MeasureError("the on phase before sleep is shorter than 100 ns")
    _check_codes(time, data, vdd, [(first.number, "first on phase and off time", started - CLOCK_PERIOD / 2,
                                    woken - CLOCK_PERIOD / 2),
                                   (channel.number, "wake", woken + CLOCK_PERIOD / 2, time[-1])])

    tone = _settled_tone(time, data["source"], data["output"], woken, channel.centre)
    settle_start = tone.start
    figures |= {"first_channel": first.number} | _tone_wake_figures(tone, woken)
    try:
        core_figures, core_faults = core_settling(tone, core_edge(time, data["core_en"], vdd, woken, settle_start))
    except MeasureError as error:
        core_figures, core_faults = {}, [str(error)]
    figures |= core_figures
    figures["wake_match_db"] = reflection_db(time, data["source"], data["input"], channel.centre, settle_start,
                                             settle_start + WAKE_SETTLED)
    figures |= {"g1_step_mv": _step(time, data["g1"], woken, channel.centre) * 1e3,
                "vb_step_mv": _step(time, data["vb"], woken, channel.centre) * 1e3}
    faults = (_rail_faults(time, data, vdd, sleep - ON_WINDOW, sleep, True, "on phase before sleep")
              + _rail_faults(time, data, vdd, woken - OFF_WINDOW, woken, False, "off time")
              + _rail_faults(time, data, vdd, settle_start, settle_start + WAKE_SETTLED, True, "on phase after the wake"))
    _judge_off_state(figures, faults, _off_current(time, data["idda"], woken), ["wake_ns", *CORE_BANDS_DB])
    if core_faults:
        raise Incomplete("; ".join(core_faults), figures)
    return figures


def short_bursts():
    channel, figures = _channel()
    time, data = _table("short_bursts.txt", ["source", "output", "clk", "en", "rst_n", "vb", "idda", *CONTROL_NETS])
    vdd = environment_number("SIGNOFF_VDD")
    released = edge(time, data["rst_n"], "rst_n", rising=True)
    precharged = _clock_edge_after(time, data["clk"], released, PRECHARGE_CYCLES, vdd)
    rises = crossings(time, data["en"], 0.5 * vdd, rising=True)
    falls = crossings(time, data["en"], 0.5 * vdd, rising=False)
    if len(rises) != SHORT_BURSTS + 1 or len(falls) != SHORT_BURSTS:
        raise MeasureError(f"en rises {len(rises)} and falls {len(falls)} times, not {SHORT_BURSTS + 1} and "
                           f"{SHORT_BURSTS}: {SHORT_BURSTS} short bursts and a wake")
    if rises[0] < precharged:
        raise MeasureError("the first short burst starts before the end of the precharge")
    widths = (falls - rises[:-1]) / CLOCK_PERIOD
    cycles = np.round(widths)
    if np.any(np.abs(widths - cycles) > 0.2) or set(cycles) != {1, 2} or np.any(cycles[1:] == cycles[:-1]):
        raise MeasureError(f"en is high for {' '.join(f'{width:.3g}' for width in widths)} cycles in the short bursts, "
                           "not one and two cycles in turn")
    if np.min(rises[1:] - falls) < SHORT_OFF_TIME:
        raise MeasureError(f"an off time lasts only {np.min(rises[1:] - falls) * 1e9:.5g} ns, not at least 1 us")

    woken = float(rises[-1])
    wake_figures, settle_start = _wake_figures(time, data["source"], data["output"], woken, channel.centre)
    figures |= wake_figures
    figures["vb_drift_mv"] = (value_at(time, data["vb"], woken) - value_at(time, data["vb"], rises[0])) * 1e3
    faults = _rail_faults(time, data, vdd, settle_start, settle_start + WAKE_SETTLED, True, "on phase after the last wake")
    for index, rise in enumerate(rises[1:], 1):
        faults += _rail_faults(time, data, vdd, rise - OFF_WINDOW, rise, False, f"off time {index}")
    current = max(_off_current(time, data["idda"], rise) for rise in rises[1:])
    return _judge_off_state(figures, faults, current, ["wake_ns"])


def startup():
    _, figures = _channel()
    time, data = _table("startup.txt", ["ref_en", "vref"])
    started = edge(time, data["ref_en"], "ref_en", rising=True)
    vref = data["vref"]
    tail = time >= time[-1] - 0.1 * (time[-1] - started)
    final = float(np.mean(vref[tail]))
    if final < 0.1:
        raise MeasureError(f"vref ends at {final * 1e3:.4g} mV: the reference did not start")
    if np.ptp(vref[tail]) > 0.002 * final:
        raise MeasureError(f"vref still moves by {np.ptp(vref[tail]) * 1e3:.3g} mV over the last tenth of the run")
    after = time >= started
    outside = np.nonzero(np.abs(vref[after] - final) > 0.01 * final)[0]
    if len(outside) == 0:
        raise MeasureError("vref is within 1% of its final value already at the ref_en edge")
    index = np.nonzero(after)[0][outside[-1]]
    if index + 1 >= len(time):
        raise MeasureError("vref is outside 1% of its final value at the end of the run")
    level = final * (1.01 if vref[index] > final else 0.99)
    crossing = time[index] + (level - vref[index]) / (vref[index + 1] - vref[index]) * (time[index + 1] - time[index])
    return figures | {"startup_ns": (crossing - started) * 1e9}


# WHOLE-CIRCUIT BURST

def burst():
    channel, figures = _channel()
    time, data = _table("burst.txt", ["source", "output", "clk", "en", "rst_n", "idda", "vb", "vref", *CONTROL_NETS])
    vdd = environment_number("SIGNOFF_VDD")
    released = edge(time, data["rst_n"], "rst_n", rising=True)
    precharged = _clock_edge_after(time, data["clk"], released, PRECHARGE_CYCLES, vdd)
    rises = [edge(time, data["en"], "en", rising=True, which=k) for k in (0, -1)]
    fall = edge(time, data["en"], "en", rising=False, which=0)
    if not precharged <= rises[0] < fall < rises[1]:
        raise MeasureError("en must rise after the precharge, fall, and rise again for the burst")
    if fall - rises[0] < 100e-9:
        raise MeasureError("the on phase before sleep is shorter than 100 ns")
    if rises[1] - fall < SHORT_OFF_TIME:
        raise MeasureError(f"en is low for {(rises[1] - fall) * 1e9:.5g} ns before the wake, not at least 1 us")

    vb_end = value_at(time, data["vb"], precharged)
    vb_on = window_mean(time, data["vb"], fall - ON_WINDOW, fall - 1e-9)
    figures |= {"vb_minus_vref_mv": (vb_end - value_at(time, data["vref"], precharged)) * 1e3,
               "vb_precharge_error_mv": (vb_end - vb_on) * 1e3,
               "vb_wake_error_mv": (value_at(time, data["vb"], rises[1]) - vb_on) * 1e3}

    low = []
    for prefix, rise in (("first", rises[0]), ("burst", rises[1])):
        centre = rise + BURST_PULSE_DELAY
        near = (time >= centre - 30e-9) & (time <= centre + 40e-9)
        fidelity, gain = pulse.measure(time[near], data["source"][near], data["output"][near], channel.centre, centre)
        figures[f"{prefix}_gain_db"] = gain
        if gain < BURST_MIN_GAIN_DB:
            low.append(f"the {prefix} pulse gain is {gain:.3g} dB")
        else:
            figures[f"{prefix}_fidelity"] = fidelity

    faults = (_rail_faults(time, data, vdd, fall - ON_WINDOW, fall, True, "on phase before sleep")
              + _rail_faults(time, data, vdd, rises[1] - OFF_WINDOW, rises[1], False, "off time")
              + _rail_faults(time, data, vdd, rises[1] + BURST_PULSE_DELAY - 20e-9, time[-1], True,
                             "on phase after the wake"))
    _judge_off_state(figures, faults, _off_current(time, data["idda"], rises[1]), ["first_fidelity", "burst_fidelity"])
    if low:
        raise Incomplete(f"{' and '.join(low)}, below {BURST_MIN_GAIN_DB:g} dB, so the output is not amplified "
                         "and its fidelity is not judged", figures)
    return figures


# OPERATING POINT

def op():
    _, printed = _channel()
    columns = ["load_drop"] + [f"{device}_{quantity}" for device in OP_DEVICES for quantity in ("vds", "vdss", "ids")]
    _, data = _table("op.txt", columns)
    last = {name: float(data[name][-1]) for name in columns}
    reference = last["mref_ids"]
    if reference <= 0:
        raise MeasureError(f"Mref carries {reference * 1e3:.4g} mA, so the reference is off")
    figures = {f"{device}_headroom_v": last[f"{device}_vds"] - last[f"{device}_vdss"] for device in OP_DEVICES}
    figures["headroom_min_v"] = min(figures.values())
    figures |= {"id1_over_iref": last["m1_ids"] / reference, "id4_over_iref": last["m4_ids"] / reference,
                "load_drop_v": last["load_drop"]}
    return printed | figures


# rates reads the helpers above, so it is imported once they are defined, and its benches are looked up
# when they run, so that importing rates first works too.
from . import rates  # noqa: E402

BENCHES = {"sparams": sparams, "noise": noise, "pulse": pulse_bench, "p1db": p1db, "power": power, "standby": standby,
           "wake": wake, "startup": startup, "burst": burst, "short_bursts": short_bursts, "op": op,
           "long_off": lambda: rates.long_off(),
           "short_wake": lambda: rates.short_wake()}
