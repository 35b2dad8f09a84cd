import shutil

import pytest

from conftest import CASES, assert_failed, run_module, write_channel

FILES = {"sparams": "sparams.txt", "noise": "noise.txt", "pulse": "pulse.txt", "p1db": "p1db.txt", "power": "power.txt",
         "standby": "standby.txt", "wake": "wake.txt", "startup": "startup.txt", "burst": "burst.txt",
         "short_bursts": "short_bursts.txt", "op": "op.txt"}


@pytest.mark.parametrize("bench", sorted(FILES))
def test_missing_file_fails(run, bench):
    assert_failed(run(bench))


@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt", "garbled.txt", "short_row.txt", "nan.txt"])
@pytest.mark.parametrize("bench", sorted(FILES))
def test_broken_file_fails(tmp_path, run, bench, case):
    shutil.copy(CASES / case, tmp_path / FILES[bench])
    assert_failed(run(bench))


def test_unknown_bench_fails(tmp_path):
    result = run_module(tmp_path, "nosuchbench")
    assert result.code != 0 and result.figures == {}


def test_module_prints_figures(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "pulse.txt")
    write_channel(tmp_path, 2)
    result = run_module(tmp_path, "pulse")
    assert result.code == 1 and result.stderr.startswith("error: pulse:") and result.stdout == ""
    assert "not numbers" in result.stderr
