# ----------------------------------------------------------------------------
# test_handover.py    measurements of the run across the hand-over
# ----------------------------------------------------------------------------

import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gumlock.bench import common, handover

CASES = Path(__file__).parent / "cases" / "handover"
T_REF = 1.6e-9
VDD = 0.7
START = 20e-9
NULL = 0.46


def phases(name):
    with open(CASES / name) as handle:
        rows = list(csv.DictReader(handle))
    return (np.array([float(row["instant_s"]) for row in rows]), np.array([float(row["phase"]) for row in rows]),
            [row["side"] for row in rows])


def decision_wave():
    with open(CASES / "decisions.csv") as handle:
        rows = list(csv.DictReader(handle))
    return [np.array([float(row[name]) for row in rows]) for name in ("time_s", "early_a", "early_b")]


RISES = 1e-9 + 2 * T_REF * np.arange(12)


# ----------------------------------------------------------------------------
# Phase rate
# ----------------------------------------------------------------------------

def test_phase_rate_known_answer():
    instants, arrival, sides = phases("phases.csv")
    theta = handover.wrapped(arrival, NULL)
    # 0.02 cycles a us, the sides 0.004 cycles apart
    rate = handover.phase_rate(instants, theta, sides, START, START + 100e-9)
    assert rate == pytest.approx(0.02e6, rel=1e-6)
    # the pulses before the window, 0.05 cycles off their line, are left out
    shifted = theta.copy()
    shifted[instants < START] += 0.05
    assert handover.phase_rate(instants, shifted, sides, START, START + 100e-9) == pytest.approx(0.02e6, rel=1e-6)


def test_phase_rate_both_orders_and_signs():
    instants, arrival, sides = phases("phases.csv")
    theta = handover.wrapped(arrival, NULL)
    order = np.arange(instants.size)[::-1]
    reversed_rate = handover.phase_rate(instants[order], theta[order], [sides[i] for i in order], START,
                                        START + 100e-9)
    assert reversed_rate == pytest.approx(0.02e6, rel=1e-6)
    falling = 2 * theta[0] - theta
    assert handover.phase_rate(instants, falling, sides, START, START + 100e-9) == pytest.approx(-0.02e6, rel=1e-6)


def test_wrapped_takes_the_phase_across_the_period():
    assert handover.wrapped([0.95, 0.05, 0.5], 0.0) == pytest.approx([-0.05, 0.05, -0.5])
    assert handover.wrapped([0.40], 0.46) == pytest.approx([-0.06])


@pytest.mark.parametrize("name", ["phases_bad_side.csv", "phases_nan.csv"])
def test_phase_rate_garbled_file_fails(name):
    instants, arrival, sides = phases(name)
    with pytest.raises(common.BenchError):
        handover.phase_rate(instants, handover.wrapped(arrival, NULL) if "nan" not in name else arrival, sides,
                            START, START + 100e-9)


def test_phase_rate_refuses_short_or_mismatched_input():
    instants, arrival, sides = phases("phases.csv")
    theta = handover.wrapped(arrival, NULL)
    with pytest.raises(common.BenchError):
        handover.phase_rate(instants, theta[:-1], sides, START, START + 100e-9)
    with pytest.raises(common.BenchError):
        handover.phase_rate(instants, theta, sides, START, START + 5e-9)
    with pytest.raises(common.BenchError):
        handover.phase_rate(instants, theta, sides, START + 100e-9, START)
    with pytest.raises(common.BenchError):
        handover.wrapped(["a", 0.1], NULL)


# ----------------------------------------------------------------------------
# Slew
# ----------------------------------------------------------------------------

def test_slew_known_answer_both_orders():
    time = np.linspace(0, 200e-9, 401)
    value = 0.35 + 4.2e3 * time + 1e-4 * np.sin(2 * np.pi * time / 3.2e-9)
    assert handover.slew(time, value, 50e-9, 150e-9) == pytest.approx(4.2e3, rel=0.01)
    assert handover.slew(time[::-1], value[::-1], 50e-9, 150e-9) == pytest.approx(4.2e3, rel=0.01)
    assert handover.slew(time, 0.7 - value, 50e-9, 150e-9) == pytest.approx(-4.2e3, rel=0.01)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1e-9, 2e-9], [0.3, math.nan, 0.3]),
    ([0.0, 1e-9, 2e-9], [0.3, 0.3]),
    ([0.0, 1e-9], [0.3, 0.31]),
    ([1e-9, 1e-9, 1e-9], [0.3, 0.31, 0.32]),
    (["x", 1e-9, 2e-9], [0.3, 0.31, 0.32]),
])
def test_slew_garbled_fails(time, value):
    with pytest.raises(common.BenchError):
        handover.slew(time, value, 0.0, 2e-9)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_decisions_known_answer():
    time, early_a, early_b = decision_wave()
    ticks, side_a, side_b = handover.decisions(time, early_a, early_b, RISES, 0.0, 1.0, VDD)
    assert ticks == pytest.approx(RISES + 0.5 * T_REF)
    assert side_a.tolist() == [bool(level) for level in [1, 1, 1, 1, 0, 1, 0, 0, 1, 0, 0, 0]]
    assert side_b.tolist() == [bool(level) for level in [1, 1, 1, 1, 1, 0, 1, 0, 0, 1, 0, 0]]
    assert handover.first_change(ticks, side_a) == pytest.approx(RISES[4] + 0.5 * T_REF)
    assert handover.first_change(ticks, side_b) == pytest.approx(RISES[5] + 0.5 * T_REF)
    assert handover.first_change(ticks[:3], side_a[:3]) is None


def test_decisions_both_orders():
    time, early_a, early_b = decision_wave()
    forward = handover.decisions(time, early_a, early_b, RISES, 10e-9, 30e-9, VDD)
    backward = handover.decisions(time[::-1], early_a[::-1], early_b[::-1], RISES[::-1], 10e-9, 30e-9, VDD)
    for first, second in zip(forward, backward):
        assert np.array_equal(first, second)


def test_decisions_garbled_fail():
    time, early_a, early_b = decision_wave()
    halfway = early_a.copy()
    halfway[(time > RISES[3]) & (time < RISES[3] + T_REF)] = 0.5 * VDD
    with pytest.raises(common.BenchError):
        handover.decisions(time, halfway, early_b, RISES, 0.0, 1.0, VDD)
    with pytest.raises(common.BenchError):
        handover.decisions(time, early_a[:-1], early_b, RISES, 0.0, 1.0, VDD)
    with pytest.raises(common.BenchError):
        handover.decisions(time, early_a, early_b, RISES, 0.0, 2e-9, VDD)
    with pytest.raises(common.BenchError):
        handover.decisions(time, early_a, early_b, np.append(RISES, 1e-6), 0.0, 1.0, VDD)
    with pytest.raises(common.BenchError):
        handover.first_change([1.0, 2.0], [True])


def test_rate_error():
    assert handover.rate_error(-20.0, -25.0) == pytest.approx(0.2)
    assert handover.rate_error(30.0, 25.0) == pytest.approx(0.2)
    for measured, modelled in ((1.0, 0.0), (math.nan, 1.0), ("1", 1.0), (True, 1.0)):
        with pytest.raises(common.BenchError):
            handover.rate_error(measured, modelled)


# ----------------------------------------------------------------------------
# Hand-over time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side, pulses", [("a", 8), ("b", 9)])
def test_handover_comes_before_a_side_a_pulse(side, pulses):
    first = 5e-9
    time = handover.handover_time(first, side, first + T_REF)
    assert time == pytest.approx(first + (pulses - 0.5) * T_REF)


def test_handover_waits_for_the_pump():
    first = 5e-9
    time = handover.handover_time(first, "a", first + 14 * T_REF)
    assert time > first + 15 * T_REF


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_records_a_run_and_a_failure(tmp_path):
    for corner, name in (("tt", "result_tt.json"), ("ss", "result_failed.json")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / handover.RESULT).write_text((CASES / name).read_text())
    path = tmp_path / "handover.csv"
    handover.write_table(path, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by gumlock/bench/handover.py")
    assert "4009721 with uncommitted changes" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert [row["corner"] for row in rows] == ["tt", "ss", "ff"]
    assert rows[0]["verdict"] == "rate within 20 %"
    assert float(rows[0]["phase_rate_ps_per_us"]) == pytest.approx(-20.5)
    assert "no decision crossed" in rows[0]["reason"]
    assert rows[1]["verdict"] == "failed" and "stopped at 40.120 ns" in rows[1]["reason"]
    assert rows[2]["verdict"] == "failed" and rows[2]["reason"] == "the run left no result"
    assert str(tmp_path) not in path.read_text()


@pytest.mark.parametrize("name", ["result_failed_silent.json", "result_missing_figure.json",
                                  "result_text_figure.json", "result_machine_path.json", "result_not_json.json",
                                  "no_such_result.json"])
def test_garbled_result_fails(name):
    with pytest.raises(common.BenchError):
        handover.read_result(CASES / name)


def test_table_takes_the_project_folder_off_a_reason(tmp_path):
    from gumlock import spice
    (tmp_path / "ff").mkdir()
    failed = json.loads((CASES / "result_failed.json").read_text())
    failed |= {"corner": "ff", "reason": f"bbpump: exit code 1 (log {spice.ROOT}/runs/handover/ff/bbpump/bbpump.log)"}
    (tmp_path / "ff" / handover.RESULT).write_text(json.dumps(failed))
    path = tmp_path / "handover.csv"
    handover.write_table(path, tmp_path, corners=("ff",))
    text = path.read_text()
    assert str(spice.ROOT) not in text
    assert "log runs/handover/ff/bbpump/bbpump.log" in text


# ----------------------------------------------------------------------------
# Deck levels
# ----------------------------------------------------------------------------

def test_deck_levels_known_answer():
    found = handover.deck_levels((CASES / "deck_levels.sp").read_text(), ("b3", "b2", "b1", "b0", "pw2", "pw1", "pw0"))
    assert found == {"b3": 0, "b2": 1, "b1": 0, "b0": 1, "pw2": 1, "pw1": 1, "pw0": 0}
    # the order asked for does not matter
    assert handover.deck_levels((CASES / "deck_levels.sp").read_text(), ("pw0", "b3")) == {"pw0": 0, "b3": 0}


@pytest.mark.parametrize("name", ["deck_levels_half.sp", "deck_levels_missing.sp", "deck_levels_twice.sp"])
def test_deck_levels_garbled_fail(name):
    with pytest.raises(common.BenchError):
        handover.deck_levels((CASES / name).read_text(), ("b3", "b2", "b1", "b0", "pw2", "pw1", "pw0"))
    with pytest.raises(common.BenchError):
        handover.deck_levels((CASES / "deck_levels.sp").read_text(), ("cp_en",))


# ----------------------------------------------------------------------------
# CPU a simulated ns
# ----------------------------------------------------------------------------

def test_free_cpu_reads_the_first_free_run():
    # 39.56 s over the free run's 9.2 ns at tt, 11.2 ns at ss
    assert handover.free_cpu(CASES / "free_runs", "tt") == pytest.approx(39.56 / 9.2)
    assert handover.free_cpu(CASES / "free_runs", "ss") == pytest.approx(39.56 / 11.2)


@pytest.mark.parametrize("folder", ["free_runs_failed", "no_such_folder"])
def test_free_cpu_without_a_completed_run_fails(folder):
    with pytest.raises(common.BenchError):
        handover.free_cpu(CASES / folder, "tt")


def test_table_marks_a_crossing_too_late_for_the_lock_figures(tmp_path):
    late = json.loads((CASES / "result_tt.json").read_text())
    late["figures"] |= {"run_ns": 493.6, "crossing_ns": 484.9}
    (tmp_path / "ff").mkdir()
    (tmp_path / "ff" / handover.RESULT).write_text(json.dumps(late))
    path = tmp_path / "handover.csv"
    handover.write_table(path, tmp_path, corners=("ff",))
    row, = csv.DictReader(path.read_text().splitlines()[1:])
    assert "crossed the threshold 9 ns before the run's end" in row["reason"]
