import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import average_power  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = ("power,tt,12,mW,extracted\n"
        "pd_current,tt,1,uA,extracted\n"
        "wake,tt,8,ns,extracted\n"
        "wake_channels,tt channel=1,9,ns,extracted\n"
        "wake_channels,tt channel=3,30,ns,extracted\n")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_short_wake_takes_the_least_hold():
    # 1 + 8 + 32 ns ends before edge 6, so core_en falls at edge 7: six cycles on
    assert average_power.on_time(8e-9) == pytest.approx(6 * 8.0128e-9)


def test_long_wake_holds_past_the_least():
    # 1 + 30 + 32 = 63 ns lies between edges 7 (56.1 ns) and 8 (64.1 ns)
    assert average_power.on_time(30e-9) == pytest.approx(7 * 8.0128e-9)


def test_known_average():
    # two windows of 7 cycles (six on and the reference's edge) at 12 mW, 1.2 uW between them
    mean, awake = average_power.average_power(12e-3, 1.2e-6, 8e-9)
    assert awake == pytest.approx(2 * 7 * 8.0128e-9)
    expected = (12e-3 * awake + 1.2e-6 * (1025.64e-9 - awake)) / 1025.64e-9
    assert mean == pytest.approx(expected)
    assert 1.2e-3 < mean < 1.4e-3


def test_main_prints_each_channel(tmp_path, capsys):
    assert average_power.main([str(write(tmp_path, HEADER + ROWS))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("channel 2: wake 8 ns, on 112.2 ns")
    assert "on 128.2 ns" in lines[3]


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", HEADER + ROWS.replace("12,mW", "twelve,mW"),
                                  HEADER + ROWS.replace("12,mW", "12,W"), HEADER + ROWS.replace("wake,tt,8", "wake,ff_hot,8")])
def test_bad_input_fails(tmp_path, text):
    assert average_power.main([str(write(tmp_path, text))]) == 1


def test_missing_file_fails(tmp_path):
    assert average_power.main([str(tmp_path / "none.csv")]) == 1
