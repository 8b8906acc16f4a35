import json
from pathlib import Path

import pytest

from measure import flow_figures
from measure.figures import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def metrics(tmp_path, **values):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(values))
    return path


def timing_case(tmp_path, change):
    report = tmp_path / "timing_slow.rpt"
    report.write_text(change((CASES / "timing_slow.rpt").read_text()))
    return report


# TIMING

def test_slow_corner_report_is_read():
    timing = flow_figures.parse_timing(CASES / "timing_slow.rpt")
    assert timing["setup"] == pytest.approx(1950.334590808974, rel=1e-9)
    assert timing["hold"] == pytest.approx(0.5825313729606729, rel=1e-9)
    assert timing["electrical"] == 0


def test_negative_slack_keeps_its_sign(tmp_path):
    report = timing_case(tmp_path, lambda text: text.replace("hold_slack_ns 0.5825313729606729", "hold_slack_ns -0.031"))
    assert flow_figures.parse_timing(report)["hold"] == pytest.approx(-0.031)


@pytest.mark.parametrize("slow, fast", [((1950.3, 0.58), (1952.2, 0.12)), ((1952.2, 0.12), (1950.3, 0.58)),
                                        ((1950.3, 0.12), (1952.2, 0.58)), ((1952.2, 0.58), (1950.3, 0.12))])
def test_worst_slack_of_either_corner(slow, fast):
    per_corner = {"slow": {"setup": slow[0], "hold": slow[1], "electrical": 1},
                  "fast": {"setup": fast[0], "hold": fast[1], "electrical": 2}}
    worst = flow_figures.worst_timing(per_corner)
    assert worst["setup"] == 1950.3
    assert worst["hold"] == 0.12
    assert worst["electrical"] == 3


def test_one_corner_alone_fails():
    with pytest.raises(MeasureError):
        flow_figures.worst_timing({"slow": {"setup": 1.0, "hold": 1.0, "electrical": 0}})


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow_figures.parse_timing(tmp_path / "timing_fast.rpt")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("setup_slack_ns 1950.334590808974\n", ""),
    lambda text: text.replace("hold_slack_ns 0.5825313729606729", "hold_slack_ns INF"),
    lambda text: text.replace("hold_slack_ns 0.5825313729606729", "hold_slack_ns 1e+30"),
    lambda text: text + "setup_slack_ns 12.0\n",
    lambda text: text.replace("loaded_unannotated_drivers 0", "loaded_unannotated_drivers 204"),
    lambda text: text.replace("check_setup_warnings 0", "check_setup_warnings 2"),
    lambda text: text.replace("electrical_violations 0\n", ""),
    lambda text: "Error: cannot read file 6_final.spef.\n" + text,
    lambda text: "",
])
def test_garbled_timing_report_fails(tmp_path, change):
    with pytest.raises(MeasureError):
        flow_figures.parse_timing(timing_case(tmp_path, change))


def test_electrical_violations_are_counted(tmp_path):
    report = timing_case(tmp_path, lambda text: text.replace("electrical_violations 0", "electrical_violations 7"))
    assert flow_figures.parse_timing(report)["electrical"] == 7


# VIOLATIONS

def test_route_markers_are_counted(tmp_path):
    route = metrics(tmp_path, detailedroute__route__drc_errors=2)
    assert flow_figures.route_violations(CASES / "route_drc.rpt", route) == 2


def test_clean_route_has_an_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_figures.route_violations(report, metrics(tmp_path, detailedroute__route__drc_errors=0)) == 0


@pytest.mark.parametrize("values", [{"detailedroute__route__drc_errors": 3}, {}, {"detailedroute__route__drc_errors": "2"}])
def test_route_count_disagreeing_or_absent_fails(tmp_path, values):
    with pytest.raises(MeasureError):
        flow_figures.route_violations(CASES / "route_drc.rpt", metrics(tmp_path, **values))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow_figures.route_violations(tmp_path / "5_route_drc.rpt", metrics(tmp_path, detailedroute__route__drc_errors=0))


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__antenna__violating__nets": ')
    with pytest.raises(MeasureError):
        flow_figures.antenna_violations(path)


def test_antenna_nets_are_read(tmp_path):
    assert flow_figures.antenna_violations(metrics(tmp_path, detailedroute__antenna__violating__nets=4)) == 4


def test_klayout_items_are_counted():
    assert flow_figures.klayout_violations(CASES / "klayout_drc.lyrdb") == 3


@pytest.mark.parametrize("change", [lambda text: text[: len(text) // 2],
                                    lambda text: text.replace("<items>", "").replace("</items>", "")])
def test_garbled_klayout_report_fails(tmp_path, change):
    lyrdb = tmp_path / "6_drc.lyrdb"
    lyrdb.write_text(change((CASES / "klayout_drc.lyrdb").read_text()))
    with pytest.raises(MeasureError):
        flow_figures.klayout_violations(lyrdb)


def test_missing_klayout_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow_figures.klayout_violations(tmp_path / "6_drc.lyrdb")


# CONFIGURATION

def test_corner_libraries_of_the_flow():
    libraries = flow_figures.corner_libraries(ROOT / flow_figures.CONFIG)
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_config_without_fast_corner_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("\n".join(line for line in (ROOT / flow_figures.CONFIG).read_text().splitlines()
                                if "FAST_LIB_FILES" not in line))
    with pytest.raises(MeasureError):
        flow_figures.corner_libraries(config)


@pytest.mark.parametrize("missing", ["6_final.v", "6_final.spef"])
def test_missing_routed_design_fails(tmp_path, missing):
    for name in ("slow.lib", "6_final.v", "6_final.spef"):
        if name != missing:
            (tmp_path / name).write_text("\n")
    with pytest.raises(MeasureError, match=missing):
        flow_figures.run_timing(tmp_path, "slow", tmp_path / "slow.lib", tmp_path / "6_final.v",
                                tmp_path / "6_final.spef", ROOT / flow_figures.SDC)
