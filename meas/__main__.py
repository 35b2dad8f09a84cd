import argparse
import math
import sys

from .benches import BENCHES, Incomplete
from .waveform import MeasureError


def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meas", description="Read a bench's wrdata files in $SIGNOFF_DIR and print its figures.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench
    try:
        show(BENCHES[bench]())
    except Incomplete as error:
        show(error.figures)
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
