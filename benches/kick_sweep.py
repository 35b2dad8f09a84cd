import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bank_sweep import (ROOT, RF_TOP, band_figures, check_evaluated, edge_noise, environment, mim_side, read_printed,
                        write_channel)

from meas.channel import Channel
from meas.ngspice import run_batch
from meas.waveform import MeasureError, boxcar, edge, envelope, environment_number, read_table, window_mean

DECKS = ROOT / "benches" / "kick"
CHANNELS = (1, 2, 3)
# Each channel woken on itself, and the outer channels from each other, so that the whole bank
# switches as in the whole-circuit wake bench at channels 1 and 3. The selects move half a cycle
# before core_en rises, as the sequencer moves them, and in the last two cases together with it.
HALF_CYCLE = 8.0128e-9 / 2
WAKE_CASES = ((1, 1, HALF_CYCLE), (2, 2, HALF_CYCLE), (3, 3, HALF_CYCLE), (1, 3, HALF_CYCLE), (3, 1, HALF_CYCLE),
              (1, 3, 0.0), (3, 1, 0.0))
RUN_MINUTES = 10
SETTLED_DB = 0.5
WAKE_DB = 1.0
SETTLED_WINDOW = 10e-9  # at the end of the run, 70 to 80 ns after core_en
STEP_WINDOW = 40e-9
LATE_READ = 3e-9  # the settled-gain target, after core_en
FIGURES_FILE = "kick_figures.json"

# WIRING ESTIMATES
NODE_FF = 2.0  # a new node inside the enable rows
G1_FF = 3.0  # each new device on g1 or vb, its stub to the g1 bar or the vb track
RPPD_SQUARE = 260.0  # ohm, rppd sheet resistance at tt
RB_UM_PER_OHM = 9.5 / 5e3  # Rb of 5 kohm was 9.5 um of rppd 0.5 um wide


# CANDIDATES

def inverter(name, a, y, n_um=0.5, p_um=1.0):
    return [f"x{name}n {y} {a} vss vss sg13_lv_nmos w={n_um}u l=0.13u ng=1 m=1",
            f"x{name}p {y} {a} vdda vdda sg13_lv_pmos w={p_um}u l=0.13u ng=1 m=1",
            f"c{name}w {y} vss {NODE_FF}f"]


def rppd(name, a, b, ohms):
    return f"x{name} {a} {b} vss rppd w=0.5u l={ohms / RPPD_SQUARE * 0.5:.3f}u m=1 b=0"


def delayed_enable(ohms, cap_um):
    """core_en delayed by an rppd into the gate of a long nMOS, as kick_late (high once the delay has run)."""
    return (inverter("kd1", "core_en", "kick_a")
            + [rppd("kdr", "kick_a", "kick_b", ohms), f"xkdc vss kick_b vss vss sg13_lv_nmos w={cap_um}u l=1u ng=1 m=1"]
            + inverter("kd2", "kick_b", "kick_late"))


@dataclass
class Dummies:
    """nMOS capacitors on g1 and vb, source and drain on the node, gate on the inverse of core_en."""
    g1_um: float
    vb_um: float
    length_um: float = 1.0

    def lines(self):
        lines = inverter("kdi", "core_en", "kick_enable_b", 1.0, 2.0)
        for node, width in (("g1", self.g1_um), ("vb", self.vb_um)):
            lines += [f"xkd{node} {node} kick_enable_b {node} vss sg13_lv_nmos w={width}u l={self.length_um}u ng=1 m=1",
                      f"ckd{node} {node} vss {G1_FF}f"]
        return lines


@dataclass
class Tie:
    """A switch from g1 to vb, closed while the core is off and opened once the delay after core_en has run.

    window: closed only from core_en to the end of the delay, so it bypasses Rb around the wake alone.
    pmos_um adds a pMOS beside the nMOS, a transmission gate.
    """
    switch_um: float
    ohms: float
    cap_um: float
    pmos_um: float = 0.0
    window: bool = False

    def lines(self):
        lines = delayed_enable(self.ohms, self.cap_um)
        if self.window:
            # kick_on = core_en and not kick_late, a NOR of the inverse of core_en and kick_late
            lines += inverter("kwi", "core_en", "kick_enable_b")
            lines += ["xkwn1 kick_on kick_enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
                      "xkwn2 kick_on kick_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
                      "xkwp1 kick_mid kick_enable_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
                      "xkwp2 kick_on kick_late kick_mid vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
                      f"ckw kick_on vss {NODE_FF}f"]
        else:
            lines += inverter("kt", "kick_late", "kick_on")
        lines += [f"xkts g1 kick_on vb vss sg13_lv_nmos w={self.switch_um}u l=0.13u ng=1 m=1", f"ckts g1 vss {G1_FF}f"]
        if self.pmos_um > 0:
            lines += inverter("ktb", "kick_on", "kick_off")
            lines += [f"xktsp g1 kick_off vb vdda sg13_lv_pmos w={self.pmos_um}u l=0.13u ng=1 m=1"]
        return lines


@dataclass
class Rb:
    """Rb of another value, the same rppd shortened or lengthened."""
    ohms: float

    def lines(self):
        return []

    def apply(self, netlist):
        found = re.findall(r"(?mi)^x\S+ (?:vb g1|g1 vb) \S+ rppd .*$", netlist)
        if len(found) != 1:
            raise MeasureError(f"the core netlist has {len(found)} rppd between vb and g1, not one Rb")
        if not re.search(r"\bl=[0-9.]+u", found[0]):
            raise MeasureError(f"Rb has no length in um: {found[0]}")
        return netlist.replace(found[0], re.sub(r"\bl=[0-9.]+u", f"l={self.ohms * RB_UM_PER_OHM:.3f}u", found[0]))


@dataclass
class Coupled:
    """A MIM into g1 through rppd, which isolates it at RF, from a node that falls at the wake.

    driver: core_en_b of the enable block, or a new inverter from core_en. vb_ff adds a MIM straight
    from the driver to vb.
    """
    g1_ff: float
    ohms: float = 20e3
    rb_ohms: float = 5e3
    vb_ff: float = 0.0
    driver: str = "inverter"

    def apply(self, netlist):
        return Rb(self.rb_ohms).apply(netlist)

    def lines(self):
        if self.driver == "inverter":
            node, lines = "kick_fall", inverter("kci", "core_en", "kick_fall", 1.0, 2.0)
        else:
            node, lines = self.driver, []
        side = mim_side(self.g1_ff / 1000)
        lines += [f"xkcg g1 kick_g1 cap_cmim w={side:.3f}u l={side:.3f}u m=1", f"ckcg g1 vss {G1_FF}f",
                  rppd("kcr", "kick_g1", node, self.ohms)]
        if self.vb_ff > 0:
            side = mim_side(self.vb_ff / 1000)
            lines.append(f"xkcv vb {node} cap_cmim w={side:.3f}u l={side:.3f}u m=1")
        return lines


@dataclass
class Driver:
    """The cg driver of the enable block with its width scaled, for a slower or faster cg edge."""
    scale: float

    def lines(self):
        return []

    def apply(self, netlist):
        pattern = re.compile(r"(?mi)^(x\S+ (?:\S+ \S*core_en_b cg|cg \S*core_en_b \S+) \S+ sg13_lv_[np]mos .*\bm=)(\d+)(.*)$")
        found = pattern.findall(netlist)
        if len(found) != 2:
            raise MeasureError(f"the core netlist has {len(found)} devices from core_en_b to cg, not the two of its driver")
        return pattern.sub(lambda match: f"{match[1]}{max(1, round(int(match[2]) * self.scale))}{match[3]}", netlist)


@dataclass
class BankOff:
    """The core as drawn, cure and all, with long pull-downs in the bank gate drivers, so a switch opens slowly."""
    length_um: float
    gates: tuple = ("on1", "on12")
    keep_cure = True

    def lines(self):
        return []

    def apply(self, netlist):
        for gate in self.gates:
            pattern = re.compile(rf"(?mi)^(x\S+ (?:vss \S+ {gate}|{gate} \S+ vss) vss sg13_lv_nmos .*\bl=)\S+?u(.*)$")
            if len(pattern.findall(netlist)) != 1:
                raise MeasureError(f"the core netlist has {len(pattern.findall(netlist))} pull-downs of {gate}, not one")
            netlist = pattern.sub(rf"\g<1>{self.length_um}u\g<2>", netlist)
        return netlist


def bank_rppd(netlist, branch, ends):
    """The one rppd of the bank's branch (1 or 12) whose ends match the two patterns given."""
    found = [line for line in netlist.splitlines()
             if re.match(rf"(?i)^x\S+ (?:{ends[0]} {ends[1]}|{ends[1]} {ends[0]}) \S+ rppd\b", line)]
    if len(found) != 1:
        raise MeasureError(f"the core netlist has {len(found)} rppd of branch {branch} between {' and '.join(ends)}")
    return found[0]


@dataclass
class BankResistors:
    """The core as drawn with the bank's gate resistors or the resistors across its switches changed."""
    gate_ohms: float = 0.0
    across_ohms: float = 0.0
    keep_cure = True

    def lines(self):
        return []

    def apply(self, netlist):
        for branch in ("1", "12"):
            for ohms, ends in ((self.gate_ohms, (rf"\S*gate{branch}", f"on{branch}")),
                               (self.across_ohms, (rf"\S*x{branch}", "lna_in"))):
                if ohms:
                    line = bank_rppd(netlist, branch, ends)
                    netlist = netlist.replace(line, re.sub(r"\bl=[0-9.]+u", f"l={ohms / RPPD_SQUARE * 0.5:.3f}u", line))
        return netlist


@dataclass
class BankDummies:
    """Dummy switches of a fraction of each bank switch on its open node, gated by the inverse select.

    The dummy of the channel 1 switch takes sel1_b of the enable block and that of the channel 1
    and 2 switch takes sel3, each through a gate resistor equal to its switch's.
    """
    fraction: float = 0.5
    keep_cure = True

    def lines(self):
        return []

    def apply(self, netlist):
        lines = []
        for branch, select in (("1", r"\S*sel1_b"), ("12", "sel3")):
            switch = re.findall(rf"(?mi)^x\S+ (?:lna_in (\S*gate{branch}) (\S*x{branch})|(\S*x{branch}) (\S*gate{branch}) lna_in)"
                                rf" \S+ sg13_lv_nmos .*\bm=(\d+).*$", netlist)
            if len(switch) != 1:
                raise MeasureError(f"the core netlist has {len(switch)} switches of branch {branch}, not one")
            gate, node = switch[0][0] or switch[0][3], switch[0][1] or switch[0][2]
            nets = {net for net in re.findall(rf"(?mi)\b({select})\b", netlist)}
            if len(nets) != 1:
                raise MeasureError(f"the core netlist has {len(nets)} nets {select}, not one, to gate the dummy of branch {branch}")
            length = re.search(r"\bl=([0-9.]+)u", bank_rppd(netlist, branch, (gate, f"on{branch}")))[1]
            fingers = max(1, round(int(switch[0][4]) * self.fraction))
            lines += [f"xkbd{branch} {node} kick_dummy{branch} {node} vss sg13_lv_nmos w=2u l=0.13u m={fingers}",
                      f"xkbr{branch} kick_dummy{branch} {nets.pop()} vss rppd w=0.5u l={length}u m=1 b=0",
                      f"ckbd{branch} {node} vss {G1_FF}f", f"ckbg{branch} kick_dummy{branch} vss {NODE_FF}f"]
        return into_core(netlist, lines)



def cure_chain(netlist):
    """The lines of Ckick, the MIM on g1 fed from core_en_b through rppd, and of that rppd, with the nets between."""
    lines = netlist.splitlines()
    resistors = [line for line in lines if re.match(r"(?i)^x\S+ \S+ \S+ \S+ rppd\b", line)]
    for mim in [line for line in lines if re.match(r"(?i)^x\S+ g1 \S+ cap_cmim\b", line)]:
        net, chain, nets = mim.split()[2], [mim], []
        while not net.endswith("core_en_b"):
            nets.append(net)
            hops = [line for line in resistors if net in line.split()[1:3] and line not in chain]
            if len(hops) != 1:
                break
            chain.append(hops[0])
            ends = hops[0].split()[1:3]
            net = ends[1] if ends[0] == net else ends[0]
        else:
            return chain, nets
    raise MeasureError("the core netlist has no MIM on g1 fed from core_en_b through rppd, so there is no cure to take out")


def without_cure(netlist):
    """The core with Ckick and its rppd taken out, and their parasitics with them."""
    chain, nets = cure_chain(netlist)
    kept = [line for line in netlist.splitlines() if line not in chain
            and not (line[:1].upper() == "C" and set(line.split()[1:3]) & set(nets))]
    return "\n".join(kept) + "\n"


@dataclass
class Ckick:
    """The core as drawn with Ckick of another capacitance, and Rb of another value where rb_ohms is given."""
    ff: float
    rb_ohms: float = 0.0
    keep_cure = True

    def lines(self):
        return []

    def apply(self, netlist):
        mim = cure_chain(netlist)[0][0]
        side = mim_side(self.ff / 1000)
        netlist = netlist.replace(mim, re.sub(r"\b([lw])=\S+", rf"\g<1>={side:.3f}u", mim))
        return Rb(self.rb_ohms).apply(netlist) if self.rb_ohms else netlist


def add_to_core(netlist, candidate):
    """The core netlist with the cure taken out, Rb at 5 kohm, and the candidate's devices added to sagpulse_core."""
    if getattr(candidate, "keep_cure", False):
        return candidate.apply(netlist)
    netlist = Rb(5e3).apply(without_cure(netlist))
    if hasattr(candidate, "apply"):
        netlist = candidate.apply(netlist)
    lines = candidate.lines()
    if not lines:
        return netlist
    driver = getattr(candidate, "driver", "inverter")
    return into_core(netlist, lines, ("g1", "vb", "core_en", "vdda", "vss", "core_en" if driver == "inverter" else driver))


def into_core(netlist, lines, nets=("vdda", "vss")):
    """The lines added at the end of sagpulse_core, whose nets must include those named."""
    top = re.search(r"(?mi)^\.subckt sagpulse_core .*$", netlist)
    if not top:
        raise MeasureError("the core netlist has no subcircuit sagpulse_core")
    end = re.compile(r"(?mi)^\.ends\b.*$").search(netlist, top.end())
    if not end:
        raise MeasureError("the subcircuit sagpulse_core has no .ends")
    body = netlist[top.end():end.start()]
    for net in nets:
        if net not in top[0].split() and not re.search(rf"(?mi)^x\S*\s.*\b{net}\b", body):
            raise MeasureError(f"sagpulse_core has no net {net}")
    if re.search(r"(?mi)\bkick_", body):
        raise MeasureError("sagpulse_core already holds nets named kick_, so a candidate would join them")
    return netlist[:end.start()] + "* CANDIDATE\n" + "\n".join(lines) + "\n" + netlist[end.start():]

CANDIDATES = {
    "none": Rb(5e3),
    "dummies": Dummies(8.0, 16.0),
    "tie_gate": Tie(8.0, 20e3, 4.0, pmos_um=8.0),
    "bypass": Tie(8.0, 20e3, 4.0, pmos_um=8.0, window=True),
    "cg_half": Driver(0.5),
    "rb_3k": Rb(3e3),
    "coupled_both": Coupled(30.0, vb_ff=50.0),
    "coupled_10k": Coupled(36.0, rb_ohms=10e3, driver="core_en_b"),
    "ckick_22": Ckick(22.0),
    "bank_off": BankOff(2.0),
    "cure_rb_6k": Ckick(36.0, rb_ohms=6e3),
    "cure_rb_8k": Ckick(36.0, rb_ohms=8e3),
    "bank_gates_260": BankResistors(gate_ohms=260.0),
    "bank_across_5k": BankResistors(across_ohms=5e3),
    "bank_dummies": BankDummies(0.5),
}
NETLIST = "netlist"  # the core as drawn, with its cure


def candidate_folder(root, header, netlist, name):
    folder = root / name
    folder.mkdir(exist_ok=True)
    text = netlist.read_text()
    if name != NETLIST:
        text = add_to_core(text, CANDIDATES[name])
    (folder / "core.spice").write_text(text)
    (folder / "dut.spice").write_text(f".include {header}\n.include core.spice\n.include {RF_TOP}\n")
    return folder


def run_deck(folder, deck, outputs):
    (folder / deck).write_text((DECKS / deck).read_text())
    run_batch(folder, deck, outputs, RUN_MINUTES)


# MEASUREMENTS

def carrier_average(time, value, carrier):
    return boxcar(time, value, 1 / carrier, 1 / carrier / 32)


def wake_figures(time, source, output, enable, g1, vb, carrier):
    """Times from core_en until the output envelope stays within 0.5 dB and 1 dB of its settled value.

    The settled value is the mean envelope over the last 10 ns. g1 and vb steps are the largest
    carrier-averaged excursions in the 40 ns after core_en from their level just before it.
    """
    woken = edge(time, enable, "core_en", rising=True, which=-1)
    centres, amplitude = envelope(time, output, frequency=carrier)
    _, tone = envelope(time, source, frequency=carrier)
    stop = centres[-1]
    start = stop - SETTLED_WINDOW
    if start < woken + 50e-9:
        raise MeasureError(f"the run ends {(stop - woken) * 1e9:.4g} ns after core_en, not at least 60 ns")
    if woken - centres[0] < 10e-9:
        raise MeasureError("core_en rises less than 10 ns into the run")
    if window_mean(centres, tone, woken - 5e-9, woken) < 0.5 * window_mean(centres, tone, start, stop):
        raise MeasureError(f"the tone at {carrier / 1e6:.6g} MHz does not reach the source before core_en")
    settled = window_mean(centres, amplitude, start, stop)
    if settled <= 0:
        raise MeasureError("the output carries no tone")
    if window_mean(centres, amplitude, woken - 5e-9, woken) > 0.1 * settled:
        raise MeasureError("the output carries the tone before core_en, so the core was not off")

    watched = (centres >= woken) & (centres <= stop)
    error_db = 20 * np.log10(np.maximum(amplitude[watched], 1e-30) / settled)
    figures = {}
    for key, limit in (("settled_gain_ns", SETTLED_DB), ("wake_ns", WAKE_DB)):
        outside = np.nonzero(np.abs(error_db) > limit)[0]
        if len(outside) == 0:
            raise MeasureError(f"the output is within {limit} dB at core_en, so the core was not off")
        last = float(centres[watched][outside[-1]])
        if last >= start:
            raise MeasureError(f"the output envelope is still outside {limit} dB at {(last - woken) * 1e9:.4g} ns "
                               "after core_en, in the settled window")
        figures[key] = (last - woken) * 1e9
    late = centres >= woken + LATE_READ
    figures["error_after_3ns_db"] = float(error_db[late[watched]][np.argmax(np.abs(error_db[late[watched]]))])
    figures["gain_db"] = 20 * math.log10(2 * settled / window_mean(centres, tone, start, stop))

    for name, value in (("g1", g1), ("vb", vb)):
        averaged_time, averaged = carrier_average(time, value, carrier)
        before = window_mean(averaged_time, averaged, woken - 10e-9, woken - 1e-9)
        after = (averaged_time >= woken) & (averaged_time <= woken + STEP_WINDOW)
        excursion = averaged[after] - before
        figures[f"{name}_step_mv"] = float(excursion[np.argmax(np.abs(excursion))] * 1e3)
        final = window_mean(averaged_time, averaged, averaged_time[-1] - SETTLED_WINDOW, averaged_time[-1])
        figures[f"{name}_error_3ns_mv"] = (float(np.interp(woken + LATE_READ, averaged_time, averaged)) - final) * 1e3
    return figures


# BENCHES

def case_key(channel, previous, lead=HALF_CYCLE):
    if channel == previous:
        return f"ch{channel}"
    return f"ch{channel}_from_ch{previous}" + ("" if lead else "_on_edge")


def case_label(channel, previous, lead=HALF_CYCLE):
    if channel == previous:
        return str(channel)
    return f"{channel} from {previous}" + ("" if lead else ", on the edge")


def check_lead(path, lead):
    printed = read_printed(path)
    if "@vlead[dc]" not in printed:
        raise MeasureError(f"{path} does not give @vlead[dc]")
    if abs(printed["@vlead[dc]"] - lead) > 1e-15:
        raise MeasureError(f"{path} gives a select lead of {printed['@vlead[dc]']:.4g} s, not {lead:.4g} s")


def wake(folder):
    figures = {}
    for channel, previous, lead in WAKE_CASES:
        write_channel(folder, channel, previous)
        with open(folder / "channel.spice", "a") as handle:
            handle.write(f".param lead={lead:.6g}\n")
        run_deck(folder, "wake.sp", ["wake.txt", "evaluated.txt"])
        check_evaluated(folder / "evaluated.txt", channel, previous)
        check_lead(folder / "evaluated.txt", lead)
        data = read_table(folder / "wake.txt", ["source", "output", "enable", "g1", "vb"])
        result = wake_figures(data["scale"], data["source"], data["output"], data["enable"], data["g1"], data["vb"],
                              Channel(channel).centre)
        figures |= {f"{case_key(channel, previous, lead)}_{key}": value for key, value in result.items()}
    return figures


def small_signal(folder, celsius):
    figures = {}
    for channel in CHANNELS:
        write_channel(folder, channel)
        run_deck(folder, "sparams.sp", ["sparams.txt", "evaluated.txt"])
        check_evaluated(folder / "evaluated.txt", channel)
        data = read_table(folder / "sparams.txt", ["s11", "s21", "s12", "s22"])
        result = band_figures(data["scale"], data["s11"], data["s21"], data["s12"], data["s22"], channel)
        run_deck(folder, "noise.sp", ["noise.txt", "evaluated.txt"])
        check_evaluated(folder / "evaluated.txt", channel)
        noise = read_table(folder / "noise.txt", ["inoise"])
        result |= edge_noise(noise["scale"], np.abs(noise["inoise"]), celsius, channel)
        figures |= {f"ch{channel}_{key}": value for key, value in result.items()}
    return figures


def sweep(kind, names):
    unknown = [name for name in names if name != NETLIST and name not in CANDIDATES]
    if unknown:
        raise MeasureError(f"no candidate {', '.join(unknown)}: the candidates are {', '.join([NETLIST, *CANDIDATES])}")
    root, header, netlist = environment()
    celsius = environment_number("SIGNOFF_TEMP")
    figures = {}
    for name in names:
        folder = candidate_folder(root, header, netlist, name)
        result = wake(folder) if kind == "wake" else small_signal(folder, celsius)
        figures |= {f"{name}_{key}": value for key, value in result.items()}
    for key, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} came out as {value}")
    (root / FIGURES_FILE).write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "kind": kind,
                                                 "figures": figures}, indent=1))
    return figures


# TABLE

WAKE_COLUMNS = (("settled_gain_ns", "Settled gain, 0.5 dB (ns)", "{:.2f}"), ("wake_ns", "Wake, 1 dB (ns)", "{:.2f}"),
                ("error_after_3ns_db", "Worst error after 3 ns (dB)", "{:+.2f}"), ("gain_db", "Gain (dB)", "{:.2f}"),
                ("g1_step_mv", "g1 step (mV)", "{:+.1f}"), ("vb_step_mv", "vb step (mV)", "{:+.1f}"),
                ("g1_error_3ns_mv", "g1 at 3 ns (mV)", "{:+.1f}"))
SMALL_COLUMNS = (("s21_min_db", "S21 least (dB)", "{:.2f}"), ("s11_max_db", "S11 worst (dB)", "{:.2f}"),
                 ("nf_low_db", "NF low edge (dB)", "{:.2f}"), ("nf_high_db", "NF high edge (dB)", "{:.2f}"),
                 ("mu_min", "mu least", "{:.4f}"))


def read_figures(folders, kind):
    records = []
    for folder in folders:
        files = sorted(Path(folder).rglob(FIGURES_FILE))
        if not files:
            raise MeasureError(f"{folder} holds no {FIGURES_FILE}")
        for path in files:
            try:
                record = json.loads(path.read_text())
                corner, found, figures = record["corner"], record["kind"], record["figures"]
            except (ValueError, KeyError, TypeError):
                raise MeasureError(f"{path} is not a figures file of the kick sweep") from None
            if found != kind:
                raise MeasureError(f"{path} holds {found} figures, where {kind} figures were asked for")
            records.append((Path(folder).name, corner, figures))
    return records


def table(kind, folders):
    columns = WAKE_COLUMNS if kind == "wake" else SMALL_COLUMNS
    cases = WAKE_CASES if kind == "wake" else [(channel, channel, HALF_CYCLE) for channel in CHANNELS]
    first = columns[0][0]
    rows = []
    for folder, corner, figures in read_figures(folders, kind):
        names = sorted({key[:-len(f"_ch1_{first}")] for key in figures
                        if key.endswith(f"_ch1_{first}") and not re.search(rf"_ch\d_from_ch1_{first}$", key)})
        if not names:
            raise MeasureError(f"the {kind} figures of {corner} in {folder} name no candidate")
        for name in names:
            for channel, previous, lead in cases:
                prefix = f"{name}_{case_key(channel, previous, lead)}_"
                missing = [key for key, _, _ in columns if prefix + key not in figures]
                if missing:
                    raise MeasureError(f"the {kind} figures of {corner} in {folder} have no {prefix}{missing[0]}")
                cells = [form.format(figures[prefix + key]) for key, _, form in columns]
                label = case_label(channel, previous, lead)
                rows.append((name, corner, label, f"| {name} | {corner} | {label} | " + " | ".join(cells) + " |"))
    rows.sort(key=lambda row: row[:3])
    head = "| Candidate | Corner | Channel | " + " | ".join(title for _, title, _ in columns) + " |"
    return "\n".join([head, "|" + "---|" * (3 + len(columns))] + [row[3] for row in rows])


def main(argv):
    if len(argv) < 2 or argv[1] not in ("small", "wake", "table"):
        raise SystemExit("usage: kick_sweep.py small|wake [CANDIDATE ...] | table small|wake FOLDER ...")
    kind, rest = argv[1], argv[2:]
    try:
        if kind == "table":
            if not rest or rest[0] not in ("small", "wake"):
                raise SystemExit("usage: kick_sweep.py table small|wake FOLDER ...")
            print(table(rest[0], rest[1:]))
        else:
            # KICK_CANDIDATES narrows a run of make kick-sweep to some candidates
            names = rest or os.environ.get("KICK_CANDIDATES", "").split() or [NETLIST, *CANDIDATES]
            for key, value in sweep(kind, names).items():
                print(f"{key} = {value:.6g}")
    except MeasureError as error:
        print(f"error: kick_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
