# flow report parsing

from pathlib import Path

import pytest

from golref import flow

CASES = Path(__file__).parent / "cases"


def test_drc_report_counted():
    print("two violations in a DRC report")
    assert flow.drc_violations(CASES / "flow_drc.rpt") == 2


def test_empty_drc_report_is_clean(tmp_path):
    print("an empty DRC report is a clean route")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.drc_violations(report) == 0


def test_missing_drc_report_fails(tmp_path):
    print("a missing DRC report must fail")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report_fails(tmp_path):
    print("a garbled DRC report must fail")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((CASES / "flow_drc.rpt").read_text() + "violations: 7\n")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report)


def test_antenna_nets_counted():
    print("one net with two pins in an antenna report")
    assert flow.antenna_violations(CASES / "flow_antenna.rpt") == 1


def test_garbled_antenna_report_fails(tmp_path):
    print("a garbled antenna report must fail")
    report = tmp_path / "drt_antennas.log"
    report.write_text("Antenna violations: 3\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(report)


def test_missing_antenna_report_fails(tmp_path):
    print("a missing antenna report must fail")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(tmp_path / "drt_antennas.log")


def test_route_log_final_counts():
    print("the last DRC and antenna counts of a route log")
    assert flow.route_log_counts(CASES / "flow_route.log") == (2, 1)


def test_route_log_without_counts_fails(tmp_path):
    print("a route log without counts must fail")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_log_counts(log)


def test_die_size_in_microns():
    print("a 290.06 um by 200 um die at 2000 units per micron")
    assert flow.die_size_um(CASES / "flow_die.def") == pytest.approx((290.06, 200.0))


def test_def_without_die_fails(tmp_path):
    print("a DEF without DIEAREA must fail")
    header = tmp_path / "6_final.def"
    header.write_text("UNITS DISTANCE MICRONS 1000 ;\n")
    with pytest.raises(flow.FlowError):
        flow.die_size_um(header)


def test_timing_figures_read():
    print("slacks and cells from an OpenSTA log")
    figures = flow.timing_figures((CASES / "flow_sta.log").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(76.8366)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0282)
    assert figures["cells"] == 2766


def test_missing_hold_slack_fails():
    print("a log without hold slack must fail")
    text = (CASES / "flow_sta.log").read_text().replace("hold_slack_ns", "hold")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


def test_garbled_slack_fails():
    print("an unreadable slack must fail")
    text = (CASES / "flow_sta.log").read_text().replace("= 76.8366", "= 76.8x")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


def test_untimed_design_fails():
    print("an infinite slack means nothing was timed")
    text = (CASES / "flow_sta.log").read_text().replace("= 76.8366", "= 1.0e+30")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(text)


def test_worst_slack_in_both_orders():
    print("worst slacks over corners in either order")
    slow = {"setup_slack_ns": 70.0, "hold_slack_ns": 0.3}
    fast = {"setup_slack_ns": 78.0, "hold_slack_ns": -0.1}
    expected = {"setup_slack_ns": 70.0, "hold_slack_ns": -0.1}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == expected


def test_liberty_nearest_corner(tmp_path):
    print("Liberty nearest each corner's supply and temperature")
    for name in ("slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_40C", "fast_1p32V_m40C",
                 "fast_1p65V_m40C", "typ_1p20V_25C"):
        (tmp_path / f"sg13g2_stdcell_{name}.lib").write_text("")
    picked = flow.corner_liberty(tmp_path)
    assert picked["slow"].name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert picked["fast"].name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def test_missing_liberty_fails(tmp_path):
    print("a folder without fast Liberty must fail")
    (tmp_path / "sg13g2_stdcell_slow_1p08V_125C.lib").write_text("")
    with pytest.raises(flow.FlowError):
        flow.corner_liberty(tmp_path)
