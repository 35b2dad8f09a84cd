import argparse
import csv
import math
import sys
from pathlib import Path

CLOCK_PERIOD = 8.0128e-9
SYMBOL = 1025.64e-9  # 0.85 Mb/s mode
WINDOW = 32e-9
WINDOWS = 2  # burst windows in a symbol, each opened by a wake
LAUNCH = 1e-9  # the host launches en this long after a rising clk edge
LEAST_EDGES = 6  # core_en stays high for at least six edges after the wake edge
REFERENCE_EDGES = 1  # ref_en falls one edge after core_en
CHANNELS = (1, 2, 3)


class FigureError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise FigureError(f"{path} is not a values.csv of signoff (row, where, value, unit)")
    values = {}
    for row in rows:
        try:
            values[(row["row"], row["where"])] = (float(row["value"]), row["unit"])
        except ValueError:
            raise FigureError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}, not a number") from None
    return values


def figure(values, row, where, unit):
    if (row, where) not in values:
        raise FigureError(f"no {row} at {where} in the run")
    value, found = values[(row, where)]
    if found != unit:
        raise FigureError(f"{row} at {where} is in {found!r}, not {unit!r}")
    if not math.isfinite(value) or value < 0:
        raise FigureError(f"{row} at {where} is {value}")
    return value


def on_time(wake):
    """Time that core_en is high for one window opened by a wake of the given length."""
    # en is launched after edge 0 and sampled at edge 1. core_en falls at the first edge that
    # samples en low after the window, and never before edge 1 + LEAST_EDGES.
    edges = max(1 + LEAST_EDGES, math.ceil((LAUNCH + wake + WINDOW) / CLOCK_PERIOD))
    return (edges - 1) * CLOCK_PERIOD


def average_power(active, standby, wake):
    """Mean power over a symbol, counting the reference's extra edge at full active power."""
    awake = WINDOWS * (on_time(wake) + REFERENCE_EDGES * CLOCK_PERIOD)
    if awake >= SYMBOL:
        raise FigureError(f"the windows keep the amplifier on for {awake * 1e9:.4g} ns of a {SYMBOL * 1e9:.6g} ns symbol")
    return (active * awake + standby * (SYMBOL - awake)) / SYMBOL, awake


def wake_where(corner, channel):
    return corner if channel == 2 else f"{corner} channel={channel}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Average power of the 0.85 Mb/s mode from a signoff run's values.csv")
    parser.add_argument("values", nargs="+", help="values.csv of the runs that hold power, pd_current and wake")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--standby-corner", default=None, help="corner of the pd_current figure (default: --corner)")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        values = {}
        for path in args.values:
            values |= read_values(path)
        active = figure(values, "power", args.corner, "mW") * 1e-3
        standby = figure(values, "pd_current", args.standby_corner or args.corner, "uA") * 1e-6 * args.vdd
        print(f"active power {active * 1e3:.4g} mW at {args.corner}, power-down "
              f"{standby * 1e6:.4g} uW at {args.standby_corner or args.corner}")
        for channel in CHANNELS:
            wake = figure(values, "wake" if channel == 2 else "wake_channels", wake_where(args.corner, channel), "ns") * 1e-9
            mean, awake = average_power(active, standby, wake)
            print(f"channel {channel}: wake {wake * 1e9:.4g} ns, on {awake * 1e9:.4g} ns a symbol, "
                  f"average power {mean * 1e3:.4g} mW")
    except FigureError as error:
        print(f"average_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
