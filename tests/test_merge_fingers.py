import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "merge_fingers.py"

NETLIST = """* cell extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X3 d s g vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X5 d g vss rppd l=4u w=1u
C0 d g 1e-15
.ends cell
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X")}


def size(words, key):
    return merge_fingers.number(next(word.split("=")[1] for word in words if word.startswith(key + "=")))


def test_parallel_fingers_become_one_instance_with_m():
    text, groups, fingers = merge_fingers.merge(NETLIST.splitlines())
    merged = instances(text)
    assert (groups, fingers) == (3, 5)
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]
    assert "m=3" in merged["X0"] and "w=2u" in merged["X0"]
    # drain d carries 0.4 + 0.4 + 0.4 pF of area over three fingers, whatever the orientation
    assert size(merged["X0"], "ad") == pytest.approx(0.4e-12)
    assert size(merged["X0"], "as") == pytest.approx(0.2e-12)
    assert size(merged["X0"], "pd") == pytest.approx(2.4e-6)
    assert size(merged["X0"], "ps") == pytest.approx(1.2e-6)


def test_other_lines_are_kept_in_order():
    text, _, _ = merge_fingers.merge(NETLIST.splitlines())
    assert text[0] == "* cell extracted by Magic"
    assert "C0 d g 1e-15" in text and "X5 d g vss rppd l=4u w=1u" in text
    assert text[-1] == ".ends cell"


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 d g s vss sg13_lv_nmos ad=0.4q pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u"])


def test_missing_junction_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 d g s vss sg13_lv_nmos pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u"])


def test_multi_finger_input_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=4u l=0.13u ng=2"])


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt cell a b\nR1 a b 1k\n.ends cell\n"])
def test_netlist_without_fingers_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
