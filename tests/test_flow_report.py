import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_report  # noqa: E402

CORNERS = """slow setup 4.7014 count[8]$_DFFE_PN0P_/D
slow hold 0.1084 count[7]$_DFFE_PN0P_/RESET_B
fast setup 5.7336 count[8]$_DFFE_PN0P_/D
fast hold 0.0853 count[7]$_DFFE_PN0P_/RESET_B
antenna_nets 2
"""

FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 1

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 3
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 51.
[INFO DRT-0199]   Number of violations = 4.
"""

DRC = "".join(f"violation type: Short\n\tsrcs: net{i} net{i + 1}\n\tbbox = ( 0, 0 ) - ( 1, 1 ) on Layer Metal2\n"
              for i in range(4))


def write_run(folder, corners=CORNERS, finish=FINISH, route_log=ROUTE_LOG, drc=DRC):
    reports = folder / "reports" / flow_report.STAGE
    logs = folder / "logs" / flow_report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for path, text in ((reports / "6_corners.rpt", corners), (reports / "6_finish.rpt", finish),
                       (logs / "5_2_route.log", route_log), (reports / "5_route_drc.rpt", drc)):
        if text is not None:
            path.write_text(text)


def figures(capsys, folder):
    code = flow_report.main([str(folder)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def test_known_run(tmp_path, capsys):
    write_run(tmp_path)
    code, got = figures(capsys, tmp_path)
    assert code == 0
    assert got == {"setup_slack_ns": 4.7014, "hold_slack_ns": 0.0853, "violations": 4 + 2 + 1 + 0 + 3}


def test_worst_corner_in_both_orders(tmp_path):
    swapped = CORNERS.replace("slow setup 4.7014", "slow setup 5.7336", 1).replace("fast setup 5.7336", "fast setup 4.7014")
    swapped = swapped.replace("slow hold 0.1084", "slow hold 0.0853").replace("fast hold 0.0853", "fast hold 0.1084")
    assert flow_report.corner_slacks(swapped)[:2] == (4.7014, 0.0853)
    assert flow_report.corner_slacks(CORNERS)[:2] == (4.7014, 0.0853)


def test_negative_slack_is_kept(tmp_path):
    assert flow_report.corner_slacks(CORNERS.replace("fast hold 0.0853", "fast hold -0.2100"))[1] == -0.21


@pytest.mark.parametrize("missing", ["corners", "finish", "route_log", "drc"])
def test_missing_report_fails(tmp_path, capsys, missing):
    write_run(tmp_path, **{missing: None})
    code, got = figures(capsys, tmp_path)
    assert code != 0 and got == {}


@pytest.mark.parametrize("corners", [
    CORNERS.replace("fast hold 0.0853 count[7]$_DFFE_PN0P_/RESET_B\n", ""),
    CORNERS.replace("antenna_nets 2\n", ""),
    CORNERS.replace("4.7014", "4.7#14"),
    CORNERS + "slow setup\n",
    "",
])
def test_broken_corner_report_fails(tmp_path, capsys, corners):
    write_run(tmp_path, corners=corners)
    code, got = figures(capsys, tmp_path)
    assert code != 0 and got == {}


@pytest.mark.parametrize("finish", [FINISH.replace("max cap violation count 3\n", ""),
                                    FINISH + "max slew violation count 0\n", ""])
def test_broken_final_report_fails(tmp_path, capsys, finish):
    write_run(tmp_path, finish=finish)
    code, got = figures(capsys, tmp_path)
    assert code != 0 and got == {}


def test_router_log_without_count_fails(tmp_path, capsys):
    write_run(tmp_path, route_log="[INFO DRT-0198] Complete detail routing.\n")
    code, got = figures(capsys, tmp_path)
    assert code != 0 and got == {}


def test_router_log_and_drc_report_must_agree(tmp_path, capsys):
    write_run(tmp_path, drc="")
    code, got = figures(capsys, tmp_path)
    assert code != 0 and got == {}
