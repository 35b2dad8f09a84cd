import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.channel import Channel  # noqa: E402
from meas.ngspice import run_batch  # noqa: E402
from meas.rf import mu_factor, noise_factor  # noqa: E402
from meas.waveform import MeasureError, boxcar, edge, envelope, environment_number, read_table, window_mean  # noqa: E402

DECKS = ROOT / "benches" / "bank"
RF_TOP = ROOT / "spice" / "sagpulse_rf.spice"
CHANNELS = (1, 2, 3)
STABILITY_BAND = (0.1e9, 20e9)
MATCH_SPAN = (2.5e9, 5.5e9)  # where the S11 minimum is looked for
GATE_READ = 100e6  # far below the input resonance and far above the pole that Chold gives vb
RUN_MINUTES = 10
WAKE_TOLERANCE_DB = 1.0
WAKE_SETTLED = 50e-9
FIGURES_FILE = "bank_figures.json"

# MIM AND BANK ESTIMATES
MIM_AREA = 1.5e-15  # F/um2, the kit's cap_carea
MIM_EDGE = 40e-18  # F/um, the kit's CJSW
BOTTOM_PLATE = 15e-15  # F per pF of MIM, Metal5 to substrate, from the first layout's Cin
RPPD_SQUARE = 260.0  # ohm, rppd sheet resistance at tt


def centre(channel):
    return Channel(channel).centre


def band(channel):
    return Channel(channel).band


def mim_side(picofarads):
    """Side in um of a square cap_cmim of the given capacitance."""
    farads = picofarads * 1e-12
    return (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * farads)) / (2 * MIM_AREA)


# CANDIDATES

@dataclass
class Branch:
    picofarads: float
    switch_um: float
    gate: str  # on12 conducts on channels 1 and 2, on1 on channel 1 alone


@dataclass
class Candidate:
    """An input capacitor between lna_in and g1: a fixed MIM and switched MIM branches."""
    fixed_pf: float
    branches: list = field(default_factory=list)
    shunt: bool = False  # branches from g1 to vss instead of from lna_in to g1
    gate_ohms: float = 20e3
    bleed_ohms: float = 20e3
    wire_lna_in_ff: float = 5.0
    wire_g1_ff: float = 5.0

    def subcircuit(self, pins):
        side = mim_side(self.fixed_pf)
        lines = [f".subckt cin_bank {pins}",
                 "* FIXED MIM, BOTTOM PLATE ON LNA_IN",
                 f"xcfix g1 lna_in cap_cmim w={side:.3f}u l={side:.3f}u m=1",
                 f"cbfix lna_in vss {BOTTOM_PLATE * self.fixed_pf * 1e15:.4g}f"]
        for index, branch in enumerate(self.branches, 1):
            side = mim_side(branch.picofarads)
            fingers = max(1, round(branch.switch_um / 2))
            low = "vss" if self.shunt else "lna_in"
            lines += [f"* BRANCH {index}, BOTTOM PLATE ON ITS SWITCH",
                      f"xc{index} g1 x{index} cap_cmim w={side:.3f}u l={side:.3f}u m=1",
                      f"cb{index} x{index} vss {BOTTOM_PLATE * branch.picofarads * 1e15:.4g}f",
                      f"xm{index} {low} gate{index} x{index} vss sg13_lv_nmos w={2 * fingers}u l=0.13u ng={fingers} m=1",
                      f"xrg{index} {branch.gate} gate{index} vss rppd w=0.5u l={self.gate_ohms / RPPD_SQUARE * 0.5:.3f}u m=1 b=0",
                      f"xrp{index} {low} x{index} vss rppd w=0.5u l={self.bleed_ohms / RPPD_SQUARE * 0.5:.3f}u m=1 b=0"]
        lines += ["* ESTIMATED WIRE LOADS", f"cwin lna_in vss {self.wire_lna_in_ff}f", f"cwg1 g1 vss {self.wire_g1_ff}f",
                  ".ends cin_bank"]
        return "\n".join(lines) + "\n"


# Each candidate's MIMs centre channels 3, 2 and 1 on the schematic core, with the estimates above.
CANDIDATES = {
    "lead": Candidate(0.41, [Branch(0.38, 30, "on12"), Branch(3.4, 40, "on1")]),
    "lead_wide": Candidate(0.30, [Branch(0.26, 60, "on12"), Branch(1.21, 120, "on1")]),
    "shunt": Candidate(0.57, [Branch(0.32, 40, "on12"), Branch(0.96, 60, "on1")], shunt=True),
}
NETLIST = "netlist"  # the core as it stands, with no substitution


def substitute(netlist, candidate):
    """The core netlist with the body of cin_bank replaced by the candidate; the enable block drives it."""
    found = list(re.finditer(r"(?mi)^\.subckt cin_bank (.*)$", netlist))
    if len(found) != 1:
        raise MeasureError("the core netlist has no subcircuit cin_bank to replace, so candidates need the schematic")
    pins = found[0][1].split()
    if sorted(pins) != sorted(["lna_in", "g1", "on12", "on1", "vss"]):
        raise MeasureError(f"cin_bank has the pins {' '.join(pins)}, not lna_in g1 on12 on1 vss")
    end = re.compile(r"(?mi)^\.ends\b.*$").search(netlist, found[0].end())
    if not end:
        raise MeasureError("the subcircuit cin_bank has no .ends")
    return netlist[:found[0].start()] + candidate.subcircuit(" ".join(pins)) + netlist[end.end() + 1:]


# NGSPICE RUNS

def run_deck(folder, deck, outputs):
    """Run one deck of benches/bank in folder, and fail on any error or missing output."""
    (folder / deck).write_text((DECKS / deck).read_text())
    run_batch(folder, deck, outputs, RUN_MINUTES)


def read_printed(path):
    text = path.read_text() if path.is_file() else ""
    values = dict(re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", text))
    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None


def check_evaluated(path, channel, previous=None):
    """Fail unless ngspice ran the deck at channel, with f_c and the R of Lg (Q = 10 at f_c) of that channel."""
    values = read_printed(path)
    wanted = {"@vchannel[dc]": channel, "@vfc[dc]": centre(channel),
              "@r.xdut.xlg.r1[resistance]": 2 * math.pi * centre(channel) * 4.5e-9 / 10}
    if previous is not None:
        wanted["@vprevious[dc]"] = previous
    for name, value in wanted.items():
        if name not in values:
            raise MeasureError(f"{path} does not give {name}")
        if not math.isclose(values[name], value, rel_tol=1e-6):
            raise MeasureError(f"{path} gives {name} = {values[name]:.7g}, not {value:.7g} of channel {channel}")


def write_channel(folder, channel, previous=None):
    text = f".param channel={channel}\n"
    if previous is not None:
        text += f".param previous={previous}\n"
    (folder / "channel.spice").write_text(text)


# MEASUREMENTS

def band_figures(frequency, s11, s21, s12, s22, channel):
    low, high = band(channel)
    for limit, what in ((STABILITY_BAND, "the stability band"), ((low, high), f"channel {channel}"),
                        (MATCH_SPAN, "the span of the S11 minimum")):
        if frequency[0] > limit[0] * 1.001 or frequency[-1] < limit[1] * 0.999:
            raise MeasureError(f"the sweep covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
                               f"not {what} ({limit[0] / 1e9:.4g} to {limit[1] / 1e9:.4g} GHz)")
    s11_db = 20 * np.log10(np.abs(s11))
    s21_db = 20 * np.log10(np.abs(s21))
    inside = (frequency > low) & (frequency < high)
    s11_band = np.concatenate((np.interp([low, high], frequency, s11_db), s11_db[inside]))
    s21_band = np.concatenate((np.interp([low, high], frequency, s21_db), s21_db[inside]))
    span = (frequency >= MATCH_SPAN[0]) & (frequency <= MATCH_SPAN[1])
    stable = (frequency >= STABILITY_BAND[0] * 0.999) & (frequency <= STABILITY_BAND[1] * 1.001)
    s = np.stack((np.stack((s11, s12), axis=-1), np.stack((s21, s22), axis=-1)), axis=-2)
    return {"s11_max_db": float(np.max(s11_band)), "s21_min_db": float(np.min(s21_band)),
            "s11_min_mhz": float(frequency[span][np.argmin(s11_db[span])] / 1e6),
            "mu_min": float(np.min(mu_factor(s[stable])))}


def edge_noise(frequency, input_noise, celsius, channel):
    low, high = band(channel)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the noise sweep covers {frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz, "
                           f"not channel {channel} ({low / 1e6:.6g} to {high / 1e6:.6g} MHz)")
    nf_db = 10 * np.log10(noise_factor(input_noise, celsius))
    edges = np.interp([low, high], frequency, nf_db)
    return {"nf_low_db": float(edges[0]), "nf_high_db": float(edges[1])}


def gate_time_constant(frequency, g1, rb):
    """Rb (Cin + Cgs), with the capacitance of g1 from its admittance at 100 MHz (1 A of probe current).

    g1_tau_ns is that capacitance over the conductance of g1, which holds the bleeders of open branches too.
    """
    if not frequency[0] <= GATE_READ <= frequency[-1]:
        raise MeasureError(f"the gate sweep covers {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz, "
                           f"not {GATE_READ / 1e6:g} MHz")
    if not 1e3 <= rb <= 1e5:
        raise MeasureError(f"Rb reads {rb:.4g} ohm, not a few kohm")
    impedance = np.interp(GATE_READ, frequency, g1.real) + 1j * np.interp(GATE_READ, frequency, g1.imag)
    if impedance == 0:
        raise MeasureError("g1 does not answer the probe current")
    admittance = 1 / impedance
    capacitance = admittance.imag / (2 * np.pi * GATE_READ)
    if capacitance <= 0 or admittance.real <= 0:
        raise MeasureError(f"g1 reads {capacitance * 1e12:.4g} pF and {admittance.real * 1e3:.4g} mS, "
                           "not a capacitance with a loss")
    return {"rb_c_ns": float(rb * capacitance * 1e9), "g1_tau_ns": float(capacitance / admittance.real * 1e9),
            "c_g1_pf": float(capacitance * 1e12)}


def wake_figures(time, source, output, enable, g1, channel):
    """Envelope settling within 1 dB after the core_en edge, and the largest carrier-averaged step of g1."""
    carrier = centre(channel)
    woken = edge(time, enable, "core_en", rising=True)
    centres, amplitude = envelope(time, output, frequency=carrier)
    _, tone = envelope(time, source, frequency=carrier)
    stop = centres[-1] - 1e-9
    start = stop - WAKE_SETTLED
    if start < woken + 50e-9:
        raise MeasureError("the run ends less than 100 ns after the core_en edge")
    if window_mean(centres, tone, start, stop) < 0.5 * np.max(np.abs(source)):
        raise MeasureError(f"the source carries no tone at the channel's centre ({carrier / 1e6:.6g} MHz)")
    settled = window_mean(centres, amplitude, start, stop)
    if settled <= 0:
        raise MeasureError("the output carries no tone")
    watched = (centres >= woken) & (centres <= stop)
    error_db = 20 * np.log10(np.maximum(amplitude[watched], 1e-30) / settled)
    outside = np.nonzero(np.abs(error_db) > WAKE_TOLERANCE_DB)[0]
    if len(outside) == 0:
        raise MeasureError("the output is within 1 dB already at the core_en edge, so the core was not off")
    last = float(centres[watched][outside[-1]])
    if last >= start:
        raise MeasureError(f"the output envelope never settles: it is outside 1 dB at {last * 1e9:.5g} ns")

    averaged_time, averaged = boxcar(time, g1, 1 / carrier, 1 / carrier / 32)
    before = window_mean(averaged_time, averaged, woken - 10e-9, woken - 1e-9)
    after = (averaged_time >= woken) & (averaged_time <= woken + 40e-9)
    excursion = averaged[after] - before
    return {"wake_ns": (last - woken) * 1e9, "g1_step_mv": float(excursion[np.argmax(np.abs(excursion))] * 1e3)}


# BENCHES

def environment():
    root = os.environ.get("SIGNOFF_DIR")
    if not root or not Path(root).is_dir():
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = os.environ.get(name)
        if not text or not Path(text).is_file():
            raise MeasureError(f"{name} does not name a file")
        paths[name] = Path(text)
    return Path(root), paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def prepare_core(text):
    """The core with a silent probe current source on g1, and a copy of Rb for its DC resistance."""
    rb = re.findall(r"(?mi)^x\S+ (?:vb g1|g1 vb) \S+ rppd (.*)$", text)
    if len(rb) != 1:
        raise MeasureError(f"the core netlist has {len(rb)} rppd between vb and g1, not one Rb")
    top = re.search(r"(?mi)^\.subckt sagpulse_core .*$", text)
    if not top:
        raise MeasureError("the core netlist has no subcircuit sagpulse_core")
    end = re.compile(r"(?mi)^\.ends\b.*$").search(text, top.end())
    if not end:
        raise MeasureError("the subcircuit sagpulse_core has no .ends")
    core = text[:end.start()] + "ig1probe 0 g1 dc 0 ac 0\n" + text[end.start():]
    copy = f"xrbcopy rb_copy 0 0 rppd {rb[0].strip()}\nirbcopy 0 rb_copy dc 1u\n"
    return core, copy


def candidate_folder(root, header, netlist, name):
    folder = root / name
    folder.mkdir(exist_ok=True)
    text = netlist.read_text()
    if name != NETLIST:
        if name not in CANDIDATES:
            raise MeasureError(f"no candidate {name}: the candidates are {', '.join([NETLIST, *CANDIDATES])}")
        text = substitute(text, CANDIDATES[name])
    core, copy = prepare_core(text)
    (folder / "core.spice").write_text(core)
    (folder / "rb_copy.spice").write_text(copy)
    (folder / "dut.spice").write_text(f".include {header}\n.include core.spice\n.include {RF_TOP}\n")
    return folder


def small_signal(folder, celsius):
    figures = {}
    for channel in CHANNELS:
        write_channel(folder, channel)
        run_deck(folder, "sparams.sp", ["sparams.txt", "gate.txt", "evaluated.txt", "rb.txt"])
        check_evaluated(folder / "evaluated.txt", channel)
        data = read_table(folder / "sparams.txt", ["s11", "s21", "s12", "s22"])
        result = band_figures(data["scale"], data["s11"], data["s21"], data["s12"], data["s22"], channel)
        gate = read_table(folder / "gate.txt", ["g1"])
        if not np.iscomplexobj(gate["g1"]):
            raise MeasureError(f"{folder}/gate.txt holds no complex voltage of g1")
        rb = read_printed(folder / "rb.txt").get("rb")
        if rb is None:
            raise MeasureError(f"{folder}/rb.txt gives no rb")
        result |= gate_time_constant(gate["scale"], gate["g1"], rb)
        run_deck(folder, "noise.sp", ["noise.txt", "evaluated.txt"])
        check_evaluated(folder / "evaluated.txt", channel)
        noise = read_table(folder / "noise.txt", ["inoise"])
        result |= edge_noise(noise["scale"], np.abs(noise["inoise"]), celsius, channel)
        figures |= {f"ch{channel}_{key}": value for key, value in result.items()}
    return figures


# Each outer channel is entered from the other, so the whole bank switches on the wake edge.
WAKE_CASES = ((1, 1), (1, 3), (2, 2), (2, 1), (2, 3), (3, 3), (3, 1))


def wake(folder):
    write_channel(folder, 2)
    run_deck(folder, "held.sp", ["held.txt"])
    held = read_printed(folder / "held.txt").get("held")
    if held is None or not 0.2 <= held <= 1.0:
        raise MeasureError(f"{folder}/held.txt gives no plausible on-state vb ({held})")
    (folder / "held.spice").write_text(f".ic v(xdut.xcore.vb)={held:.10g}\n")
    figures = {}
    for channel, previous in WAKE_CASES:
        write_channel(folder, channel, previous)
        run_deck(folder, "wake.sp", ["wake.txt", "evaluated.txt"])
        check_evaluated(folder / "evaluated.txt", channel, previous)
        data = read_table(folder / "wake.txt", ["source", "output", "enable", "g1"])
        result = wake_figures(data["scale"], data["source"], data["output"], data["enable"], data["g1"], channel)
        figures |= {f"ch{channel}_from_ch{previous}_{key}": value for key, value in result.items()}
    for channel, previous in WAKE_CASES:
        if channel != previous:
            figures[f"ch{channel}_from_ch{previous}_wake_change_ns"] = (figures[f"ch{channel}_from_ch{previous}_wake_ns"]
                                                                        - figures[f"ch{channel}_from_ch{channel}_wake_ns"])
    return figures


def sweep(kind, names):
    root, header, netlist = environment()
    celsius = environment_number("SIGNOFF_TEMP")
    figures = {}
    for name in names:
        folder = candidate_folder(root, header, netlist, name)
        result = small_signal(folder, celsius) if kind == "small" else wake(folder)
        figures |= {f"{name}_{key}": value for key, value in result.items()}
    for key, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} came out as {value}")
    (root / FIGURES_FILE).write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures},
                                                indent=1))
    return figures


# TABLE

TABLE_COLUMNS = (("s11_max_db", "S11 worst (dB)", "{:.2f}"), ("s11_min_mhz", "S11 minimum at (MHz)", "{:.0f}"),
                 ("s21_min_db", "S21 least (dB)", "{:.2f}"), ("nf_low_db", "NF low edge (dB)", "{:.2f}"),
                 ("nf_high_db", "NF high edge (dB)", "{:.2f}"), ("mu_min", "mu least", "{:.4f}"),
                 ("rb_c_ns", "Rb (Cin + Cgs) (ns)", "{:.2f}"), ("g1_tau_ns", "g1 time constant (ns)", "{:.2f}"))


def table(folders):
    """Markdown table of every figures file under the given run folders, a row per candidate, corner and channel."""
    rows = []
    for folder in folders:
        files = sorted(Path(folder).rglob(FIGURES_FILE))
        if not files:
            raise MeasureError(f"{folder} holds no {FIGURES_FILE}")
        for path in files:
            try:
                record = json.loads(path.read_text())
                corner, figures = record["corner"], record["figures"]
            except (ValueError, KeyError, TypeError):
                raise MeasureError(f"{path} is not a figures file of the bank sweep") from None
            names = sorted({key.split("_ch")[0] for key in figures if re.search(r"_ch\d_s11_max_db$", key)})
            for name in names:
                for channel in CHANNELS:
                    prefix = f"{name}_ch{channel}_"
                    missing = [key for key, _, _ in TABLE_COLUMNS if prefix + key not in figures]
                    if missing:
                        raise MeasureError(f"{path} has no {prefix}{missing[0]}")
                    cells = [form.format(figures[prefix + key]) for key, _, form in TABLE_COLUMNS]
                    rows.append(f"| {Path(folder).name} | {name} | {corner} | {channel} | " + " | ".join(cells) + " |")
    head = "| Netlist | Candidate | Corner | Channel | " + " | ".join(title for _, title, _ in TABLE_COLUMNS) + " |"
    return "\n".join([head, "|" + "---|" * (4 + len(TABLE_COLUMNS))] + rows)


def wake_table(folders):
    rows = []
    for folder in folders:
        for path in sorted(Path(folder).rglob(FIGURES_FILE)):
            record = json.loads(path.read_text())
            figures = record["figures"]
            for key in sorted(figures):
                match = re.fullmatch(r"(\w+)_ch(\d)_from_ch(\d)_wake_ns", key)
                if not match:
                    continue
                stem = key[:-len("wake_ns")]
                change = figures.get(stem + "wake_change_ns")
                rows.append(f"| {Path(folder).name} | {match[1]} | {record['corner']} | {match[2]} | {match[3]} | "
                            f"{figures[key]:.2f} | {'' if change is None else f'{change:+.2f}'} | "
                            f"{figures[stem + 'g1_step_mv']:.1f} |")
    if not rows:
        raise MeasureError("no wake figures under " + ", ".join(map(str, folders)))
    head = "| Netlist | Candidate | Corner | Channel | From channel | Wake (ns) | Against no change (ns) | g1 step (mV) |"
    return "\n".join([head, "|---|---|---|---|---|---|---|---|"] + rows)


def main(argv):
    if len(argv) < 2 or argv[1] not in ("small", "wake", "table", "wake-table"):
        raise SystemExit("usage: bank_sweep.py small|wake [CANDIDATE ...] | table|wake-table FOLDER ...")
    kind, rest = argv[1], argv[2:]
    try:
        if kind == "table":
            print(table(rest))
        elif kind == "wake-table":
            print(wake_table(rest))
        else:
            for key, value in sweep(kind, rest or [NETLIST, *CANDIDATES]).items():
                print(f"{key} = {value:.6g}")
    except MeasureError as error:
        print(f"error: bank_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
