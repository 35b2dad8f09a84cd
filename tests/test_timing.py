import math

import numpy as np
import pytest

from conftest import assert_failed, write_table
from meas.waveform import CLOCK_PERIOD

VDD = 1.2


def step(time, when, rising=True):
    """A logic level with a 100 ps edge whose 50% point is at when."""
    level = np.clip((time - when) / 100e-12 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def clock_ripple(time, amplitude):
    return amplitude * np.sin(2 * math.pi * time / CLOCK_PERIOD)


# POWER

def test_power_of_both_supplies(tmp_path, run):
    time = np.arange(2000e-9, 2400e-9, 20e-12)
    idda = -5e-3 + clock_ripple(time, 2e-3)
    iddd = -0.1e-3 + clock_ripple(time, 1e-3)
    write_table(tmp_path / "power.txt", ("time", time), {"vdda": VDD + 0 * time, "idda": idda, "vddd": VDD + 0 * time,
                                                         "iddd": iddd, "en": step(time, 2100e-9), "ready": step(time, 2150e-9)})
    result = run("power")
    assert result.code == 0, result.stderr
    assert result.figures["power_mw"] == pytest.approx(1.2 * 5.1, rel=2e-3)
    assert result.figures["vddd_current_ua"] == pytest.approx(100, rel=2e-3)


def test_power_while_off_fails(tmp_path, run):
    time = np.arange(2000e-9, 2400e-9, 20e-12)
    write_table(tmp_path / "power.txt", ("time", time), {"vdda": VDD + 0 * time, "idda": -5e-3 + 0 * time, "vddd": VDD + 0 * time,
                                                         "iddd": 0 * time, "en": step(time, 2100e-9), "ready": step(time, 2350e-9)})
    assert_failed(run("power"))


def test_power_with_wrong_sign_fails(tmp_path, run):
    time = np.arange(2000e-9, 2400e-9, 20e-12)
    write_table(tmp_path / "power.txt", ("time", time), {"vdda": VDD + 0 * time, "idda": 5e-3 + 0 * time, "vddd": VDD + 0 * time,
                                                         "iddd": 0 * time, "en": step(time, 2100e-9), "ready": step(time, 2150e-9)})
    assert_failed(run("power"))


# STANDBY

def standby_case(folder, stop):
    time = np.arange(400e-9, stop, 20e-12)
    # on at 5 mA until the sleep edge at 500 ns, then 2 + 1 uA under a large clock ripple
    off = time > 510e-9
    idda = np.where(off, -2e-6, -5e-3) + clock_ripple(time, 50e-6)
    iddd = np.where(off, -1e-6, -0.1e-3) + clock_ripple(time, 20e-6)
    write_table(folder / "standby.txt", ("time", time), {"idda": idda, "iddd": iddd, "en": step(time, 500e-9, rising=False),
                                                         "ready": step(time, 500.5e-9, rising=False)})


def test_standby_current(tmp_path, run):
    standby_case(tmp_path, 1510e-9)
    result = run("standby")
    assert result.code == 0, result.stderr
    assert result.figures["pd_current_ua"] == pytest.approx(3.0, abs=0.01)
    assert result.figures["vddd_current_ua"] == pytest.approx(1.0, abs=0.01)


def test_standby_short_run_fails(tmp_path, run):
    standby_case(tmp_path, 1400e-9)
    assert_failed(run("standby"))


# START-UP

def startup_case(folder, vref_of, stop=160e-9):
    time = np.arange(0, stop, 5e-12)
    write_table(folder / "startup.txt", ("time", time), {"ref_en": step(time, 10e-9), "vref": vref_of(np.maximum(time - 10e-9, 0))})


def test_startup_rising(tmp_path, run):
    startup_case(tmp_path, lambda after: 0.7 * (1 - np.exp(-after / 3e-9)))
    result = run("startup")
    assert result.code == 0, result.stderr
    assert result.figures["startup_ns"] == pytest.approx(3 * math.log(100), abs=0.05)


def test_startup_overshoot(tmp_path, run):
    startup_case(tmp_path, lambda after: 0.7 * (1 - np.exp(-after / 2e-9)) + 0.35 * (after / 4e-9) * np.exp(-after / 4e-9))
    after = np.arange(0, 150e-9, 1e-12)
    vref = 0.7 * (1 - np.exp(-after / 2e-9)) + 0.35 * (after / 4e-9) * np.exp(-after / 4e-9)
    expected = after[np.nonzero(np.abs(vref - 0.7) > 0.007)[0][-1]] * 1e9
    result = run("startup")
    assert result.figures["startup_ns"] == pytest.approx(expected, abs=0.05)


def test_startup_still_moving_fails(tmp_path, run):
    startup_case(tmp_path, lambda after: 0.7 * (1 - np.exp(-after / 60e-9)))
    assert_failed(run("startup"))


def test_startup_that_never_starts_fails(tmp_path, run):
    startup_case(tmp_path, lambda after: 0 * after)
    assert_failed(run("startup"))


# OPERATING POINT

def op_case(folder, columns):
    time = np.linspace(0, 300e-9, 4)
    write_table(folder / "op.txt", ("time", time), {name: value + 0 * time for name, value in columns.items()})


OP = {"load_drop": 0.28, "m1_vds": 0.45, "m1_vdss": 0.15, "m1_ids": 5.0e-3, "m2_vds": 0.30, "m2_vdss": 0.18, "m2_ids": 5.0e-3,
      "m3_vds": 0.50, "m3_vdss": 0.12, "m3_ids": 4.8e-3, "m4_vds": 0.55, "m4_vdss": 0.15, "m4_ids": 4.8e-3,
      "mref_vds": 0.62, "mref_vdss": 0.15, "mref_ids": 0.4e-3}


def test_op_headroom_and_mirror(tmp_path, run):
    op_case(tmp_path, OP)
    result = run("op")
    assert result.code == 0, result.stderr
    assert result.figures["m1_headroom_v"] == pytest.approx(0.30)
    assert result.figures["m2_headroom_v"] == pytest.approx(0.12)
    assert result.figures["m3_headroom_v"] == pytest.approx(0.38)
    assert result.figures["m4_headroom_v"] == pytest.approx(0.40)
    assert result.figures["mref_headroom_v"] == pytest.approx(0.47)
    assert result.figures["id1_over_iref"] == pytest.approx(12.5)
    assert result.figures["id4_over_iref"] == pytest.approx(12.0)
    assert result.figures["load_drop_v"] == pytest.approx(0.28)
    assert result.figures["headroom_min_v"] == pytest.approx(0.12)


def test_op_least_headroom_follows_the_device(tmp_path, run):
    op_case(tmp_path, OP | {"mref_vds": 0.20, "m2_vds": 0.40})
    result = run("op")
    assert result.code == 0, result.stderr
    assert result.figures["headroom_min_v"] == pytest.approx(0.05)


def test_op_missing_device_fails(tmp_path, run):
    op_case(tmp_path, {name: value for name, value in OP.items() if not name.startswith("mref")})
    assert_failed(run("op"))
