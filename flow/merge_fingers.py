"""Merge the equal parallel fingers of each MOS in an extracted netlist into one instance with m."""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^(\w+)=(\S+)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the size {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def metres(value):
    return f"{value * 1e6:.6g}u"


def square_metres(value):
    return f"{value * 1e12:.6g}p"


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    sizes = {}
    for word in words[6:]:
        match = SIZE.match(word)
        if not match:
            raise NetlistError(f"cannot read {word!r} in: {line}")
        sizes[match[1]] = match[2]
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in sizes:
            raise NetlistError(f"no {key} in: {line}")
    if sizes.get("ng", "1") != "1" or "m" in sizes:
        raise NetlistError(f"a finger must have ng=1 and no m: {line}")
    name, drain, gate, source, body, model = words[:6]
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body, "model": model, "sizes": sizes}


def merge(lines):
    """Return the netlist with each group of equal parallel fingers as one instance, the groups and the fingers.

    The group keeps one finger's width with m set to the count, since the kit's MOS model scales a
    multi-finger instance (ng) differently from fingers in parallel. Its junctions are the mean
    of its fingers', so the sums are kept.
    """
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        sizes = device["sizes"]
        key = (device["model"], device["gate"], device["body"], frozenset((device["drain"], device["source"])),
               sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)

    fingers = 0
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        devices = groups[item]
        fingers += len(devices)
        first = devices[0]
        drain, source = first["drain"], first["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for device in devices:
            for terminal, area_key, perimeter_key in (("drain", "ad", "pd"), ("source", "as", "ps")):
                net = device[terminal]
                area[net] += number(device["sizes"][area_key])
                perimeter[net] += number(device["sizes"][perimeter_key])
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        count = len(devices)
        extra = [f"{key}={value}" for key, value in first["sizes"].items() if key not in ("w", "l", "ad", "as", "pd", "ps")]
        text.append(" ".join([first["name"], drain, first["gate"], source, first["body"], first["model"],
                              f"ad={square_metres(area[drain] / count)}", f"pd={metres(perimeter[drain] / count)}",
                              f"as={square_metres(area[source] / count)}", f"ps={metres(perimeter[source] / count)}",
                              f"w={first['sizes']['w']}", f"l={first['sizes']['l']}", f"m={count}", *extra]))
    return text, len(groups), fingers


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = argv[1], argv[2]
    lines = open(source).read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: no subcircuit in {source}")
    try:
        text, groups, fingers = merge(lines)
    except NetlistError as error:
        raise SystemExit(f"merge_fingers: {error}")
    if groups == 0:
        raise SystemExit(f"merge_fingers: no MOS finger in {source}")
    text.insert(1, "* equal parallel fingers merged into one instance each (m) by flow/merge_fingers.py")
    open(target, "w").write("\n".join(text) + "\n")
    print(f"merge_fingers: {fingers} fingers in {groups} instances, wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
