import shutil

import pytest

from meas.ngspice import run_batch
from meas.waveform import MeasureError

# A divider that writes its output node, with a line for the case to change
DECK = """divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
{extra}
.control
op
print v(b) > out.txt
.endc
.end
"""


@pytest.fixture(autouse=True)
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the runner cannot be tested")


def write(folder, extra=""):
    (folder / "run.sp").write_text(DECK.format(extra=extra))


def test_a_good_run_keeps_its_output_and_log(tmp_path):
    write(tmp_path)
    run_batch(tmp_path, "run.sp", ["out.txt"], 1)
    assert "5.000000e-01" in (tmp_path / "out.txt").read_text()
    assert (tmp_path / "run.log").is_file()


def test_an_output_left_from_an_earlier_run_does_not_count(tmp_path):
    write(tmp_path)
    (tmp_path / "stale.txt").write_text("from before\n")
    with pytest.raises(MeasureError, match="wrote no stale.txt"):
        run_batch(tmp_path, "run.sp", ["out.txt", "stale.txt"], 1)


def test_an_error_line_fails_the_run(tmp_path):
    write(tmp_path, "m1 b b 0 0 nosuchmodel w=1u l=1u")
    with pytest.raises(MeasureError, match="failed"):
        run_batch(tmp_path, "run.sp", ["out.txt"], 1)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_batch(tmp_path, "absent.sp", ["out.txt"], 1)


def test_a_run_past_its_time_fails(tmp_path):
    write(tmp_path)
    with pytest.raises(MeasureError, match="ran longer"):
        run_batch(tmp_path, "run.sp", ["out.txt"], 1e-6)
