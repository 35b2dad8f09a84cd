import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23

# A 40 um bank switch, fully on with its gate at 1.2 V and no bias across it
DECK = """sg13_lv_nmos switch thermal noise against its on resistance
.lib cornerMOSlv.lib mos_tt
.temp 25
.option sparse
vgate gate 0 1.2
xm1 a gate 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 m=1
isrc 0 a dc 1u ac 1
.control
op
let resistance = v(a) / 1u
print resistance
noise v(a) isrc dec 5 1Meg 100Meg
setplot noise1
let density = mean(onoise_spectrum)
print density
.endc
.end
"""


def test_switch_noise_is_four_k_t_over_ron(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the switch noise check cannot run")
    start = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not start.is_file():
        pytest.fail(f"{start} is missing, so the kit's models cannot be loaded")
    (tmp_path / ".spiceinit").write_text(start.read_text() + "\nset num_threads=1\n")
    (tmp_path / "switch.sp").write_text(DECK)
    environment = os.environ | {"PDK_ROOT": str(start.parents[3]), "PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(resistance|density) = (\S+)", done.stdout))
    assert done.returncode == 0 and len(figures) == 2, done.stdout + done.stderr

    resistance = float(figures["resistance"])
    assert 8 < resistance < 40
    thermal = math.sqrt(4 * BOLTZMANN * 298.15 * resistance)
    assert float(figures["density"]) == pytest.approx(thermal, rel=0.1)
