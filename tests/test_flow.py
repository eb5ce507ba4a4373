import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

RULE = "-" * 46


def corner_report(slacks):
    """A corner report as the flow's hook writes it, from {(corner, delay): {group: slack}}."""
    lines = []
    for (corner, delay), groups in slacks.items():
        lines += [f"corner {corner} {delay}", "Group                                    Slack", RULE]
        lines += [f"{group:<30}{slack:>16.4f}" for group, slack in groups.items()]
        lines.append("")
    return "\n".join(lines) + "\n"


SLACKS = {
    ("slow", "max"): {"asynchronous": 98.12, "clk": 2.1595},
    ("slow", "min"): {"asynchronous": 98.6315, "clk": 1.4123},
    ("fast", "max"): {"asynchronous": 99.6836, "clk": 4.5431},
    ("fast", "min"): {"asynchronous": 99.877, "clk": 0.2849},
}

DRC_RECORD = """violation type: Metal Spacing
\tsrcs: net:row[2] net:VSS
\tbbox = (97.1400, 46.4050) - (97.1600, 46.4300) on Layer met3
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found {first} antenna violations.
[INFO ANT-0002] Found {first} net violations.
[INFO ANT-0001] Found {first} pin violations.
[INFO ANT-0002] Found {last} net violations.
[INFO ANT-0001] Found {last} pin violations.
Design area 4905 um^2 50% utilization.
"""


def make_run(work, slacks=SLACKS, setup_ws=2.1595, hold_ws=0.2849, drc=0, routed=None,
             antennas=(0, 0)):
    reports = work / "reports/sky130hd/sequencer/base"
    logs = work / "logs/sky130hd/sequencer/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corner_report(slacks))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup_ws,
                                                    "finish__timing__hold__ws": hold_ws}))
    (reports / "5_route_drc.rpt").write_text(DRC_RECORD * drc)
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": drc if routed is None else routed}))
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(first=antennas[0], last=antennas[1]))
    return reports, logs


def test_known_answer(tmp_path):
    make_run(tmp_path)
    assert flow.figures(tmp_path) == {
        "setup_slack_slow_ns": pytest.approx(2.1595, abs=1e-6),
        "hold_slack_slow_ns": pytest.approx(1.4123, abs=1e-6),
        "setup_slack_fast_ns": pytest.approx(4.5431, abs=1e-6),
        "hold_slack_fast_ns": pytest.approx(0.2849, abs=1e-6),
        "route_violations": 0,
        "antenna_violations": 0,
    }


def test_factor_and_sign_told_apart(tmp_path):
    slacks = dict(SLACKS)
    slacks["fast", "min"] = {"asynchronous": 99.877, "clk": -0.2849}
    make_run(tmp_path, slacks, hold_ws=-0.2849)
    hold = flow.figures(tmp_path)["hold_slack_fast_ns"]
    assert hold == pytest.approx(-0.2849, abs=1e-6)
    assert hold != pytest.approx(0.2849, abs=1e-3)
    assert hold != pytest.approx(-0.5698, abs=1e-3)
    assert hold != pytest.approx(-0.14245, abs=1e-3)


def test_counts_as_written(tmp_path):
    make_run(tmp_path, drc=2, antennas=(3, 1))
    values = flow.figures(tmp_path)
    assert values["route_violations"] == 2
    assert values["antenna_violations"] == 1


@pytest.mark.parametrize("order", [("asynchronous", "clk"), ("clk", "asynchronous")])
def test_worse_group_in_either_order(order):
    values = {"asynchronous": 0.75, "clk": 1.5}
    report = corner_report({key: {group: values[group] for group in order}
                            for key in SLACKS})
    assert set(flow.corner_slacks(report).values()) == {0.75}


@pytest.mark.parametrize("slow, fast", [(0.4, 0.9), (0.9, 0.4)])
def test_flow_worst_matches_the_worse_corner(tmp_path, slow, fast):
    slacks = dict(SLACKS)
    slacks["slow", "max"] = {"clk": slow}
    slacks["fast", "max"] = {"clk": fast}
    make_run(tmp_path, slacks, setup_ws=0.4)
    values = flow.figures(tmp_path)
    assert (values["setup_slack_slow_ns"], values["setup_slack_fast_ns"]) == (slow, fast)


def test_corner_report_against_the_flow_fails(tmp_path):
    make_run(tmp_path, setup_ws=1.0795)
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_route_drc.rpt", "drt_antennas.log"])
def test_missing_report_fails(tmp_path, name):
    reports, _ = make_run(tmp_path)
    (reports / name).unlink()
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "5_2_route.log"])
def test_missing_log_fails(tmp_path, name):
    _, logs = make_run(tmp_path)
    (logs / name).unlink()
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(tmp_path)


def test_missing_corner_fails():
    report = corner_report({key: groups for key, groups in SLACKS.items() if key[0] != "fast"})
    with pytest.raises(flow.FlowError, match="no slack for fast max"):
        flow.corner_slacks(report)


@pytest.mark.parametrize("garbled", ["clk                     INF", "clk", "clk  2.1595 ns"])
def test_garbled_slack_fails(garbled):
    report = corner_report(SLACKS).replace("clk                                     2.1595", garbled)
    with pytest.raises(flow.FlowError, match="not a group's slack"):
        flow.corner_slacks(report)


def test_empty_corner_fails():
    report = "corner slow max\nGroup   Slack\n" + RULE + "\n" + corner_report(
        {key: groups for key, groups in SLACKS.items() if key != ("slow", "max")})
    with pytest.raises(flow.FlowError, match="no slack for slow max"):
        flow.corner_slacks(report)


def test_route_reports_that_disagree_fail(tmp_path):
    make_run(tmp_path, drc=0, routed=3)
    with pytest.raises(flow.FlowError, match="DRC report lists 0"):
        flow.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    _, logs = make_run(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": "-nan"')
    with pytest.raises(flow.FlowError, match="6_report.json"):
        flow.figures(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": "fast", "finish__timing__hold__ws": 0.2849}')
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(tmp_path)


def test_route_log_without_antenna_check_fails(tmp_path):
    _, logs = make_run(tmp_path)
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError, match="antenna check"):
        flow.figures(tmp_path)


def fake_flow(folder, recipe):
    folder.mkdir()
    (folder / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return folder


def test_failed_flow_exits_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path / "orfs", "exit 2")))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "make exited with 2" in error


def test_flow_without_reports_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path / "orfs", "true")))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no report 6_corners.rpt" in captured.err


def test_unset_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.971776e-05 4.798140e-07 8.689897e-10 3.019844e-05  59.4%
Combinational        8.585803e-07 1.205260e-06 1.215322e-09 2.065056e-06   4.1%
------------------------------------------------------------------------
Total                3.924992e-05 1.161209e-05 2.172627e-09 5.086418e-05 100.0%
                            77.2%        22.8%         0.0%
"""


def test_leakage_known_answer():
    assert flow.leakage_w(POWER) == pytest.approx(2.172627e-09)


def test_leakage_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError, match="0 total rows"):
        flow.leakage_w(POWER.replace("Total ", "Sum "))
    with pytest.raises(flow.FlowError, match="0 total rows"):
        flow.leakage_w(POWER.replace("2.172627e-09", "n/a"))
