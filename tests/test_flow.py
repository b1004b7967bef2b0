# ----------------------------------------------------------------------------
# test_flow.py    report parsers and worst corner of the flow bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gumlock import flow

CASES = Path(__file__).parent / "cases" / "flow"
CLOSE = 1e-9


def case(name):
    return (CASES / name).read_text()


def corner(name, file):
    return flow.read_corner(name, case(file))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_slow_corner_in_ns():
    slow = corner("slow", "sta_slow.log")

    assert slow.period_ns == pytest.approx(3.2, abs=CLOSE)
    assert slow.setup_ns == pytest.approx(0.6054122, abs=CLOSE)
    assert slow.hold_ns == pytest.approx(0.0508617, abs=CLOSE)
    assert slow.cells == 2065


def test_report_in_ns_reads_the_same():
    slow = corner("slow", "sta_slow_ns.log")

    assert slow.period_ns == pytest.approx(3.2, abs=CLOSE)
    assert slow.setup_ns == pytest.approx(0.6054, abs=CLOSE)
    assert slow.hold_ns == pytest.approx(0.0509, abs=CLOSE)


def test_negative_hold_keeps_its_sign():
    fast = corner("fast", "sta_fast_hold_negative.log")
    assert fast.hold_ns == pytest.approx(-0.0123456, abs=CLOSE)


def test_total_power_in_watts():
    assert flow.total_power(case("power_typical.log")) == pytest.approx(2.0131e-4, rel=1e-9)


def test_clean_route():
    assert flow.route_violations(case("route_clean.json"), case("drc_clean.rpt")) == 0


def test_violations_left_by_the_router():
    assert flow.route_violations(case("route_dirty.json"), case("drc_dirty.rpt")) == 20


def test_flow_times_and_libraries():
    times = flow.flow_times(case("run_times.txt"))
    libraries = flow.library_sets(case("libraries.txt"))

    assert times == {"flow_wall_s": 408.887, "flow_user_s": 386.055, "flow_system_s": 23.793}
    assert [Path(name).name for name in libraries["typical"]][0] == "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"
    assert all("_SS_" in name for name in libraries["slow"])
    assert all("_FF_" in name for name in libraries["fast"])


# ----------------------------------------------------------------------------
# Worst of the corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_and_hold_in_either_order(order):
    files = {"slow": "sta_slow.log", "fast": "sta_fast.log"}
    figures = flow.worst([corner(name, files[name]) for name in order])

    assert figures["setup_slack_ns"] == pytest.approx(0.6054122, abs=CLOSE)
    assert figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == pytest.approx(0.0221873, abs=CLOSE)
    assert figures["hold_corner"] == "fast"
    assert figures["period_ns"] == pytest.approx(3.2, abs=CLOSE)
    assert figures["cell_count"] == 2065


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_hold_wins_in_either_order(order):
    files = {"slow": "sta_slow.log", "fast": "sta_fast_hold_negative.log"}
    figures = flow.worst([corner(name, files[name]) for name in order])

    assert figures["hold_slack_ns"] == pytest.approx(-0.0123456, abs=CLOSE)
    assert figures["hold_corner"] == "fast"


def test_corners_with_different_periods_fail():
    corners = [corner("slow", "sta_slow.log"), corner("fast", "sta_fast_other_period.log")]
    with pytest.raises(flow.FlowError, match="different ref2 periods"):
        flow.worst(corners)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst([])


# ----------------------------------------------------------------------------
# Inputs that must stop the bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("file, message", [
    ("sta_slack_garbled.log", "'605.41.22' is not a number"),
    ("sta_slack_inf.log", "INF, not a finite number"),
    ("sta_hold_missing.log", "no line 'worst slack min"),
    ("sta_setup_twice.log", "2 lines 'worst slack max"),
    ("sta_unit_garbled.log", "time unit '1 psec'"),
    ("sta_cells_garbled.log", "cell count '2o65'"),
    ("sta_loaded_net.log", "loaded nets without parasitics: 1, first _3118_/CON"),
    ("sta_driver_unlisted.log", "3 unannotated drivers reported, 2 listed"),
    ("sta_partial.log", "partially unannotated drivers: 1"),
    ("sta_check_setup.log", "missing set_input_delay"),
    ("sta_no_check_setup.log", "no single check_setup section"),
    ("power_typical.log", "no single check_setup section"),
])
def test_garbled_timing_report_fails(file, message):
    with pytest.raises(flow.FlowError, match=message):
        corner("slow", file)


@pytest.mark.parametrize("file, message", [
    ("power_row_short.log", "is not read"),
    ("power_zero.log", "not above zero"),
    ("power_nan.log", "nan, not a finite number"),
    ("power_no_table.log", "no report_power table"),
])
def test_garbled_power_report_fails(file, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.total_power(case(file))


@pytest.mark.parametrize("metrics, report, message", [
    ("route_garbled.json", "drc_clean.rpt", "do not parse"),
    ("route_no_metric.json", "drc_clean.rpt", "hold no detailedroute__route__drc_errors"),
    ("route_text_count.json", "drc_dirty.rpt", "'20', not a count"),
    ("route_clean.json", "drc_dirty.rpt", "counts 0 violations, its DRC report lists 20"),
])
def test_garbled_route_report_fails(metrics, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(case(metrics), case(report))


def test_garbled_flow_times_and_libraries_fail():
    with pytest.raises(flow.FlowError, match="'386,055' is not a number"):
        flow.flow_times(case("run_times_garbled.txt"))
    with pytest.raises(flow.FlowError, match="typical Liberty files"):
        flow.library_sets(case("libraries_no_typical.txt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="the router's metrics .* is missing"):
        flow.routed(tmp_path)


def test_bench_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2
    assert "give --out FOLDER" in capsys.readouterr().err


def test_bench_without_the_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--out", str(tmp_path)]) == 1
    said = capsys.readouterr()
    assert "FLOW_HOME is not set" in said.err
    assert " = " not in said.out
