import json
import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.flow import BadReport

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def finished_flow(folder, route_drc="route_drc_clean.rpt", klayout="drc_clean.lyrdb"):
    """A work folder laid out as the flow leaves it, from the report excerpts."""
    logs = folder / "logs" / flow.STAGE
    reports = folder / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in flow.METRICS:
        shutil.copy(CASES / name, logs / name)
    shutil.copy(CASES / route_drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / klayout, reports / "6_drc.lyrdb")
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"timing_{corner}.rpt", folder / f"timing_{corner}.rpt")
    return folder


# router DRC
def test_clean_route():
    assert flow.route_drc_count(case("route_drc_clean.rpt")) == 0


def test_route_markers_counted():
    assert flow.route_drc_count(case("route_drc_three.rpt")) == 3


def test_cut_route_report_fails():
    with pytest.raises(BadReport, match="cut short"):
        flow.route_drc_count(case("route_drc_cut.rpt"))


# KLayout DRC
def test_clean_klayout():
    assert flow.klayout_count(case("drc_clean.lyrdb")) == 0


def test_klayout_items_counted():
    assert flow.klayout_count(case("drc_two.lyrdb")) == 2


def test_cut_klayout_report_fails():
    with pytest.raises(BadReport, match="can't be read"):
        flow.klayout_count(case("drc_cut.lyrdb"))


def test_klayout_report_without_items_fails():
    text = case("drc_clean.lyrdb").replace(" <items>\n </items>\n", "")
    with pytest.raises(BadReport, match="no items"):
        flow.klayout_count(text)


# metrics
def test_metric_counts():
    metrics = json.loads(case("6_report.json")) | {"finish__timing__drv__max_slew": 3}
    assert flow.metric_count(metrics, "finish__timing__drv__max_slew") == 3
    assert flow.metric_count(metrics, "finish__timing__drv__max_fanout") == 0


def test_missing_metric_fails():
    with pytest.raises(BadReport, match="missing"):
        flow.metric_count(json.loads(case("5_3_fillcell.json")), "detailedroute__antenna__violating__nets")


@pytest.mark.parametrize("value", [0.5, "0", None, -1, True])
def test_metric_that_is_no_count_fails(value):
    with pytest.raises(BadReport, match="not a count"):
        flow.metric_count({"design__violations": value}, "design__violations")


# corner timing
def test_slow_corner_known_figures():
    setup, hold, electrical = flow.read_corner(case("timing_slow.rpt"), "slow")
    assert (setup, hold, electrical) == (9.1998, 0.3743, 0)


def test_fast_corner_known_figures():
    setup, hold, electrical = flow.read_corner(case("timing_fast.rpt"), "fast")
    assert (setup, hold, electrical) == (9.6391, 0.1290, 0)


def test_electrical_violations_add_up():
    text = case("timing_slow.rpt").replace("max slew violation count 0", "max slew violation count 2")
    text = text.replace("max fanout violation count 0", "max fanout violation count 1")
    assert flow.read_corner(text, "slow")[2] == 3


def test_negative_slack_is_read_with_its_sign():
    text = case("timing_fast.rpt").replace("worst slack min 0.1290", "worst slack min -0.0420")
    assert flow.read_corner(text, "fast")[1] == -0.042


def test_report_of_another_corner_fails():
    with pytest.raises(BadReport, match="is of corner slow"):
        flow.read_corner(case("timing_slow.rpt"), "fast")


@pytest.mark.parametrize("line", ["worst slack min 0.1290", "check_setup clean", "unannotated loaded drivers 0"])
def test_missing_corner_line_fails(line):
    text = case("timing_fast.rpt").replace(line + "\n", "")
    with pytest.raises(BadReport, match="no line for"):
        flow.read_corner(text, "fast")


def test_repeated_corner_line_fails():
    text = case("timing_fast.rpt").replace("worst slack max 9.6391", "worst slack max 9.6391\nworst slack max 9.7000")
    with pytest.raises(BadReport, match="two lines"):
        flow.read_corner(text, "fast")


@pytest.mark.parametrize("value", ["9.6B91", "INF", "nan"])
def test_garbled_slack_fails(value):
    text = case("timing_fast.rpt").replace("worst slack max 9.6391", f"worst slack max {value}")
    with pytest.raises(BadReport):
        flow.read_corner(text, "fast")


def test_unannotated_net_fails():
    text = case("timing_slow.rpt").replace("unannotated loaded drivers 0", "unannotated loaded drivers 4")
    with pytest.raises(BadReport, match="no parasitics"):
        flow.read_corner(text, "slow")


def test_unclean_check_setup_fails():
    text = case("timing_slow.rpt").replace("check_setup clean", "check_setup not clean")
    with pytest.raises(BadReport, match="check_setup"):
        flow.read_corner(text, "slow")


# worst of the corners
@pytest.mark.parametrize("slacks, corner", [({"slow": 0.3743, "fast": 0.1290}, "fast"), ({"slow": 0.1290, "fast": 0.3743}, "slow")])
def test_worst_in_either_order(slacks, corner):
    assert flow.worst(slacks) == (corner, 0.1290)


def test_worst_of_nothing_fails():
    with pytest.raises(BadReport):
        flow.worst({})


# whole run
def test_clean_run_figures(tmp_path):
    values = flow.figures(finished_flow(tmp_path))
    assert values == {"violations": 0, "setup_slack_ns": 9.1998, "hold_slack_ns": 0.1290, "setup_corner": "slow", "hold_corner": "fast"}


def test_violations_of_every_report_add_up(tmp_path):
    work = finished_flow(tmp_path, route_drc="route_drc_three.rpt", klayout="drc_two.lyrdb")
    metrics = work / "logs" / flow.STAGE / "5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__antenna__violating__nets": 0', '"detailedroute__antenna__violating__nets": 4'))
    report = work / "timing_fast.rpt"
    report.write_text(report.read_text().replace("max capacitance violation count 0", "max capacitance violation count 1"))
    assert flow.figures(work)["violations"] == 3 + 2 + 4 + 1


def test_command_prints_three_figures(tmp_path, capsys):
    assert flow.main(["--reports", str(finished_flow(tmp_path))]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["violations = 0", "setup_slack_ns = 9.1998", "hold_slack_ns = 0.1290"]


@pytest.mark.parametrize("missing", ["reports/{stage}/5_route_drc.rpt", "reports/{stage}/6_drc.lyrdb", "logs/{stage}/6_report.json", "timing_slow.rpt"])
def test_command_fails_on_missing_report(tmp_path, missing):
    work = finished_flow(tmp_path)
    (work / missing.format(stage=flow.STAGE)).unlink()
    assert flow.main(["--reports", str(work)]) == 1


def test_command_fails_on_garbled_metrics(tmp_path):
    work = finished_flow(tmp_path)
    (work / "logs" / flow.STAGE / "5_3_fillcell.json").write_text('{"design__violations": 0,')
    assert flow.main(["--reports", str(work)]) == 1


def test_command_fails_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    project = tmp_path / "project"
    (project / "flow").mkdir(parents=True)
    script = project / "flow" / "run.sh"
    script.write_text("#!/usr/bin/env bash\necho 'error: the flow failed'\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", project)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert flow.main([]) == 1
    assert "exited with 3" in capsys.readouterr().err


def test_command_reads_the_run_in_signoff_dir(tmp_path, monkeypatch, capsys):
    project = tmp_path / "project"
    (project / "flow").mkdir(parents=True)
    script = project / "flow" / "run.sh"
    script.write_text("#!/usr/bin/env bash\n[ -d \"$1\" ]\n")
    script.chmod(0o755)
    finished_flow(tmp_path / "bench" / "flow")
    monkeypatch.setattr(flow, "ROOT", project)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert flow.main([]) == 0
    assert "hold_slack_ns = 0.1290" in capsys.readouterr().out


def test_command_fails_without_the_flow_script(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", tmp_path / "project")
    (tmp_path / "project").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert flow.main([]) == 1
