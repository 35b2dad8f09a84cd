import math
import os
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasureError

CENTRE_OF_CHANNEL_2 = 3993.6e6
SPACING = 499.2e6
# The rows of channel 2 span 3743.6 to 4243.6 MHz, 250 MHz either side of the centre and a little
# wider than half of the 499.2 MHz channel; every channel keeps that span.
HALF_WIDTH = 250e6
CHANNELS = (1, 2, 3)
PLAIN_CHANNEL = 2  # what every deck sets itself, and so a row without at runs
INDUCTOR_Q = 10
PRINT_FILE = "channel.txt"
PRINTED = ("channel", "fc", "lg_ohms", "lg_henry")


@dataclass(frozen=True)
class Channel:
    number: int

    def __post_init__(self):
        if self.number not in CHANNELS:
            raise MeasureError(f"channel {self.number} is not one of {', '.join(map(str, CHANNELS))}")

    @property
    def centre(self):
        return CENTRE_OF_CHANNEL_2 + SPACING * (self.number - 2)

    @property
    def low(self):
        return self.centre - HALF_WIDTH

    @property
    def high(self):
        return self.centre + HALF_WIDTH

    @property
    def band(self):
        return self.low, self.high


def requested():
    """The channel that signoff asks for, or the decks' own where SIGNOFF_CHANNEL is absent."""
    text = os.environ.get("SIGNOFF_CHANNEL")
    if text is None:
        return Channel(PLAIN_CHANNEL)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CHANNEL is {text!r}, not a channel number") from None
    if not value.is_integer() or int(value) not in CHANNELS:
        raise MeasureError(f"SIGNOFF_CHANNEL is {text!r}, not one of {', '.join(map(str, CHANNELS))}")
    return Channel(int(value))


def read_print(path, wanted=PRINTED):
    """The values that a deck printed with 'print ... > channel.txt', by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck did not print its channel, fc and Lg")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip().split(".")[-1].lower()
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not equals or not name or not math.isfinite(number):
            raise MeasureError(f"{path} has a line that is not 'name = number': {line.strip()!r}")
        values[name] = number
    absent = [name for name in wanted if name not in values]
    if absent:
        raise MeasureError(f"{path} gives no {', '.join(absent)}")
    return values


def evaluated(folder, expected=None, inductor=True):
    """Check the channel, fc and Lg that ngspice evaluated against the channel asked for, and return both.

    Lg must have Q = 10 at the centre of that channel.
    """
    expected = expected or requested()
    values = read_print(Path(folder) / PRINT_FILE, PRINTED if inductor else PRINTED[:2])
    if values["channel"] != expected.number:
        raise MeasureError(f"the deck ran channel {values['channel']:g}, where channel {expected.number} was asked for")
    if not math.isclose(values["fc"], expected.centre, rel_tol=1e-6):
        raise MeasureError(f"the deck's fc is {values['fc'] / 1e6:.6g} MHz, not the centre of channel {expected.number} "
                           f"({expected.centre / 1e6:.6g} MHz)")
    figures = {"channel": expected.number, "fc_mhz": values["fc"] / 1e6}
    if inductor:
        if not values["lg_henry"] > 0 or not values["lg_ohms"] > 0:
            raise MeasureError(f"Lg reads {values['lg_henry']:.4g} H and {values['lg_ohms']:.4g} ohm")
        quality = 2 * math.pi * expected.centre * values["lg_henry"] / values["lg_ohms"]
        if not math.isclose(quality, INDUCTOR_Q, rel_tol=1e-4):
            raise MeasureError(f"Lg has {values['lg_ohms']:.5g} ohm, so Q = {quality:.4g} at the centre of channel "
                               f"{expected.number}, not {INDUCTOR_Q}")
        figures["lg_ohms"] = values["lg_ohms"]
    return expected, figures
