import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from meas.channel import Channel

MODEL = ROOT / "spice" / "inductor_q10.spice"

# The channel is set as signoff sets it for a row at a channel: before and after the deck's own line.
DECK = """inductor_q10 at the centre of the channel
.param channel={channel}
.include {model}
.param channel = 2
.param fc = {{3993.6e6 + 499.2e6*(channel - 2)}}
xl a 0 inductor_q10 l=4.5n
iin 0 a dc 0 ac 1
.ac lin 1 {frequency} {frequency}
.control
run
let quality = real(imag(v(a)) / real(v(a)))
let henry = real(imag(v(a)) / (2*pi*frequency))
print quality henry
.endc
.param channel={channel}
.end
"""


def quality_at(folder, channel, frequency):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the inductor check cannot run")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "inductor.sp").write_text(DECK.format(channel=channel, model=MODEL, frequency=frequency))
    done = subprocess.run(["ngspice", "-b", "inductor.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(folder)})
    figures = dict(re.findall(r"(?m)^(quality|henry) = (\S+)", done.stdout))
    assert done.returncode == 0 and len(figures) == 2, done.stdout + done.stderr
    assert float(figures["henry"]) == pytest.approx(4.5e-9, rel=1e-6)
    return float(figures["quality"])


@pytest.mark.parametrize("number", [1, 2, 3])
def test_q_is_ten_at_the_centre_of_the_channel(tmp_path, number):
    assert quality_at(tmp_path, number, Channel(number).centre) == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("number, quality", [(1, 8.75), (3, 11.25)])
def test_channel_2_resistor_would_be_caught(tmp_path, number, quality):
    # the deck left at channel 2, read at the outer centre: what a resistor fixed at 3993.6 MHz gives
    assert quality_at(tmp_path, 2, Channel(number).centre) == pytest.approx(quality, abs=0.01)
