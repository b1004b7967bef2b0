# ----------------------------------------------------------------------------
# test_logic_bench.py    measurements and inputs of the logic bench
# ----------------------------------------------------------------------------

import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from gumlock import logic_bench as bench
from gumlock.logic_bench import LogicBenchError
from gumlock.model import Fit, Loop, ModelError, Tuning

CASES = Path(__file__).parent / "cases"

# step starts in ps: each step lasts its budget plus 1000 ps times its index
BUDGET_PS = [cycles * 3200 for _, cycles in bench.COLD_START_BUDGET]

# The RTL's bias step outlasts its budget, so that the tail bias filter
# charges through its bypass.
RTL_CYCLES = dict(bench.COLD_START_BUDGET, bias=480)


def marks_from(lengths, start=50_000):
    names = [name for name, _ in bench.COLD_START_BUDGET] + ["lock"]
    times, time = [], start
    for length in lengths:
        times.append(time)
        time += length
    times.append(time)
    return dict(zip(names, times))


def sequence(release):
    """Transitions of a cold start whose steps begin 1 us apart from the release."""
    rows = [(0, "state", 0), (0, "lock", 0), (0, "search_step", 0)]
    rows += [(release + 1_000_000, "state", 1), (release + 1_500_000, "search_step", 1),
             (release + 2_000_000, "search_step", 4), (release + 3_000_000, "state", 3),
             (release + 4_000_000, "state", 4), (release + 5_000_000, "state", 5),
             (release + 6_000_000, "state", 6), (release + 7_000_000, "state", 7),
             (release + 7_000_000, "lock", 1)]
    return rows


# ----------------------------------------------------------------------------
# Cold-start steps
# ----------------------------------------------------------------------------

def test_steps_on_budget_read_the_budget():
    result = bench.cold_start_steps(marks_from(BUDGET_PS))
    assert [name for name, _, _ in result.steps] == [name for name, _ in bench.COLD_START_BUDGET]
    for _, time, budget in result.steps:
        assert time == pytest.approx(budget)
    assert result.total_us == pytest.approx(4.8128)
    assert bench.cold_start_budget_us() == pytest.approx(4.8128)


def test_steps_follow_their_own_marks():
    lengths = [length + 1000 * index for index, length in enumerate(BUDGET_PS)]
    result = bench.cold_start_steps(marks_from(lengths))
    for index, (_, time, budget) in enumerate(result.steps):
        assert time == pytest.approx(budget + 1e-3 * index)
    assert result.total_us == pytest.approx(4.8128 + 0.021)


def test_kept_band_reads_a_band_and_refuses_the_rest():
    assert bench.kept_band(5) == 5
    assert bench.kept_band(0) == 0 and bench.kept_band(15) == 15
    for garbled in (None, 16, -1, 5.0, "5", True):
        with pytest.raises(bench.LogicBenchError):
            bench.kept_band(garbled)


def test_steps_reject_missing_and_disordered_marks():
    marks = marks_from(BUDGET_PS)
    del marks["recount"]
    with pytest.raises(LogicBenchError, match="recount"):
        bench.cold_start_steps(marks)
    marks = marks_from(BUDGET_PS)
    marks["injection settling"], marks["windows before injection"] = \
        marks["windows before injection"], marks["injection settling"]
    with pytest.raises(LogicBenchError, match="does not follow"):
        bench.cold_start_steps(marks)
    marks = marks_from(BUDGET_PS)
    marks["lock"] = float("nan")
    with pytest.raises(LogicBenchError, match="lock"):
        bench.cold_start_steps(marks)
    with pytest.raises(LogicBenchError):
        bench.cold_start_steps([1, 2, 3])


def test_marks_take_the_first_entry_after_the_release():
    release = 25_000
    marks = bench.cold_start_marks(sequence(release), release)
    assert marks["bias"] == release
    assert marks["search trials"] == release + 1_000_000
    assert marks["recount"] == release + 2_000_000
    assert marks["closure and pull-in"] == release + 3_000_000
    assert marks["injection settling"] == release + 5_000_000
    assert marks["windows before lock"] == release + 6_000_000
    assert marks["lock"] == release + 7_000_000
    result = bench.cold_start_steps(marks)
    assert result.total_us == pytest.approx(7.0)
    assert [time for _, time, _ in result.steps] == pytest.approx([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])


def test_marks_need_every_step():
    rows = [row for row in sequence(0) if row[1] != "search_step"]
    with pytest.raises(LogicBenchError, match="recount"):
        bench.cold_start_marks(rows, 0)
    rows = sequence(0)
    rows.insert(3, (5, "state"))
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.cold_start_marks(rows, 0)
    rows = sequence(0)
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(LogicBenchError, match="time order"):
        bench.cold_start_marks(rows, 0)


# ----------------------------------------------------------------------------
# Tail bypass
# ----------------------------------------------------------------------------

def start_up(rise=13_000, fall=1_238_000):
    """Samples of a start whose ref2 domain leaves reset at 13 000 ps and
    whose search begins at 1 238 000 ps, with lock at 5 us."""
    rows = [(0, "bias_en", 0), (0, "state", 0), (0, "tail_bypass", 0),
            (13_000, "bias_en", 1), (rise, "tail_bypass", 1),
            (1_238_000, "state", 1), (fall, "tail_bypass", 0), (5_000_000, "state", 7)]
    return sorted(rows, key=lambda row: row[0])


def test_bypass_on_its_rule():
    result = bench.bypass_check(start_up())
    assert result.faults == []
    assert result.high_us == pytest.approx(1.225)


@pytest.mark.parametrize("rise, fall, faults", [
    (16_200, 1_238_000, [13_000]),              # rises a cycle late
    (13_000, 1_241_200, [1_238_000]),           # falls a cycle late
    (13_000, 1_234_800, [1_234_800]),           # falls a cycle early
])
def test_bypass_off_by_a_cycle(rise, fall, faults):
    result = bench.bypass_check(start_up(rise, fall))
    assert result.faults == faults
    assert result.high_us == pytest.approx((fall - rise) / 1e6)


def test_bypass_high_in_reset_or_in_lock():
    rows = sorted(start_up() + [(5_000, "tail_bypass", 1)], key=lambda row: row[0])
    assert bench.bypass_check(rows).faults == [5_000]
    rows = start_up() + [(6_000_000, "tail_bypass", 1)]
    result = bench.bypass_check(rows)
    assert result.faults == [6_000_000]
    assert result.high_us == pytest.approx(1.225)


def test_bypass_inverted():
    rows = [(time, name, 1 - value if name == "tail_bypass" else value) for time, name, value in start_up()]
    result = bench.bypass_check(rows)
    assert result.faults == [0, 13_000, 1_238_000, 5_000_000]
    assert result.high_us == pytest.approx(0.013)


def test_bypass_stuck_low():
    rows = [row for row in start_up() if row[1] != "tail_bypass" or row[0] == 0]
    result = bench.bypass_check(rows)
    assert result.faults == [13_000]
    assert result.high_us is None


def test_bypass_needs_its_samples():
    with pytest.raises(LogicBenchError, match="tail_bypass"):
        bench.bypass_check([row for row in start_up() if row[1] != "tail_bypass"])
    with pytest.raises(LogicBenchError, match="state"):
        bench.bypass_check([row for row in start_up() if row[1] != "state"])
    with pytest.raises(LogicBenchError, match="bias step"):
        bench.bypass_check([row for row in start_up() if row[0] < 1_000_000])
    rows = start_up()
    rows[4] = (13_000, "tail_bypass", float("nan"))
    with pytest.raises(LogicBenchError, match="tail_bypass value"):
        bench.bypass_check(rows)
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.bypass_check(start_up() + [(6_000_000, "tail_bypass")])


# ----------------------------------------------------------------------------
# Flags and delays
# ----------------------------------------------------------------------------

def test_flag_delay_takes_the_first_rise_after_the_start():
    assert bench.flag_delay_us(2_000_000, [1_000_000, 14_500_000, 20_000_000]) == pytest.approx(12.5)
    assert bench.flag_delay_us(2_000_000, [2_000_000]) == 0.0
    with pytest.raises(LogicBenchError, match="never rose"):
        bench.flag_delay_us(2_000_000, [1_000_000])
    with pytest.raises(LogicBenchError):
        bench.flag_delay_us(2_000_000, ["soon"])


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_delay_in_both_orders(order):
    values = {"fast": 12.5, "slow": 16.25}
    delays = {name: values[name] for name in order}
    assert bench.worst_delay(delays) == ("slow", 16.25)


def test_worst_delay_rejects_missing_values():
    with pytest.raises(LogicBenchError):
        bench.worst_delay({})
    with pytest.raises(LogicBenchError):
        bench.worst_delay({"fast": 3.0, "slow": None})
    with pytest.raises(LogicBenchError):
        bench.worst_delay({"fast": 3.0, "slow": float("nan")})
    with pytest.raises(LogicBenchError, match="negative"):
        bench.worst_delay({"fast": -3.0})


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_monitor_flag_figure_is_the_longer_run(order):
    runs = {"fast": {"perturbed_ps": 1_000_000, "flag_rises_ps": [13_000_000]},
            "slow": {"perturbed_ps": 2_000_000, "flag_rises_ps": [500_000, 19_600_000]}}
    record = {"runs": {name: runs[name] for name in order}}
    assert bench.monitor_flag_us(record) == ("slow", pytest.approx(17.6))


def test_monitor_flag_figure_needs_both_runs():
    with pytest.raises(LogicBenchError, match="fast and a slow"):
        bench.monitor_flag_us({"runs": {"fast": {"perturbed_ps": 0, "flag_rises_ps": [5]}}})
    with pytest.raises(LogicBenchError, match="never rose"):
        bench.monitor_flag_us({"runs": {"fast": {"perturbed_ps": 0, "flag_rises_ps": [5]},
                                        "slow": {"perturbed_ps": 0, "flag_rises_ps": []}}})


def test_rises_and_flags_in_lock():
    rows = [(0, "lock", 0), (0, "monitor_flag", 0),
            (100, "lock", 1),
            (200, "monitor_flag", 1),                       # in lock
            (300, "monitor_flag", 0),
            (400, "lock", 0), (400, "monitor_flag", 1),     # raised by the loss of lock
            (500, "monitor_flag", 0),
            (600, "monitor_flag", 1),                       # out of lock
            (700, "lock", 1), (700, "monitor_flag", 0)]
    assert bench.rises(rows, "monitor_flag") == [200, 400, 600]
    assert bench.rises(rows, "lock") == [100, 700]
    assert bench.flags_in_lock(rows) == 2
    assert bench.flags_in_lock(rows[:3]) == 0
    assert bench.falls_after(rows, "lock", 0) == 1
    assert bench.falls_after(rows, "lock", 400) == 0
    assert bench.falls_after(rows, "monitor_flag", 350) == 2
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.falls_after([(0, "lock")], "lock", 0)


def test_count_between_and_edge_offsets():
    assert bench.count_between([10, 20, 30, 40], 10, 30) == 2
    with pytest.raises(LogicBenchError):
        bench.count_between([10], 30, 10)
    period = 3.2e-9
    edges = [5 * period + 12e-12, 6 * period - 7e-12, 7 * period + 1.5e-9]
    offsets = bench.edge_offsets_ps(edges, -3e-12, period)
    assert offsets == pytest.approx([15.0, -4.0, 1503.0])
    with pytest.raises(LogicBenchError):
        bench.edge_offsets_ps([], 0.0, period)


def test_falls_give_times():
    rows = [(0, "bb_en", 0), (100, "bb_en", 1), (250, "bb_en", 0), (300, "cp_en", 1),
            (400, "bb_en", 1), (600, "bb_en", 0)]
    assert bench.falls(rows, "bb_en") == [250, 600]
    assert bench.falls(rows, "cp_en") == []
    assert bench.falls([(0, "bb_en", 1), (50, "bb_en", 0)], "bb_en") == [50]
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.falls([(0, "bb_en", 1), (50, "bb_en")], "bb_en")


# ----------------------------------------------------------------------------
# Injection-phase-error monitor
# ----------------------------------------------------------------------------

def decision_samples(count, early_a, early_b, period=3200):
    """One (time, early_a, early_b) a ref2 rise, each side early at the
    given rise indices."""
    return [(period * index, int(index in early_a), int(index in early_b)) for index in range(count)]


def test_side_counts_take_the_window_before_the_flops():
    # the window closed at rise 300 holds rises 43 to 298
    sampled = decision_samples(320, early_a=set(range(43, 299)), early_b={42, 299})
    assert bench.side_counts(sampled, 300) == (256, 0)
    assert bench.side_counts(sampled, 301) == (255, 1)
    assert bench.side_counts(sampled, 299) == (255, 1)
    sampled = decision_samples(320, early_a=set(range(100, 164)), early_b=set(range(0, 320, 2)))
    assert bench.side_counts(sampled, 300) == (64, 128)


def test_side_counts_refuse_short_or_garbled_samples():
    sampled = decision_samples(300, early_a=set(), early_b=set())
    with pytest.raises(LogicBenchError, match="outside"):
        bench.side_counts(sampled, 256)
    with pytest.raises(LogicBenchError, match="outside"):
        bench.side_counts(sampled, 300)
    with pytest.raises(LogicBenchError, match="rise index"):
        bench.side_counts(sampled, 280.0)
    sampled[200] = (640_000, 2, 0)
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.side_counts(sampled, 280)
    sampled[200] = (640_000, 1)
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.side_counts(sampled, 280)


def test_window_ends_are_the_rises_before_the_wrap():
    rises = [3200 * index + 295 for index in range(600)]
    rows = [(1600 * step, "window_cycle", value) for step, value in
            ((10, 0), (20, 254), (22, 255), (24, 0), (26, 1), (530, 255), (532, 0), (540, 7))]
    assert bench.window_end_rises(rows, "window_cycle", rises) == [11, 265]
    assert bench.window_end_rises(rows, "other", rises) == []
    # a fall to 0 from any other value is a stop, not a window's end
    rows = [(0, "window_cycle", 100), (3200, "window_cycle", 0)]
    assert bench.window_end_rises(rows, "window_cycle", rises) == []


def test_window_ends_need_ordered_rises_before_them():
    rows = [(1600, "window_cycle", 255), (3200, "window_cycle", 0)]
    with pytest.raises(LogicBenchError, match="before any"):
        bench.window_end_rises(rows, "window_cycle", [5000, 8200])
    with pytest.raises(LogicBenchError, match="time order"):
        bench.window_end_rises(rows, "window_cycle", [295, 3495, 3495])
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.window_end_rises([(1600, "window_cycle")], "window_cycle", [295])


def test_count_reading_saturates_only_a_full_window():
    assert [bench.count_reading(count) for count in (0, 1, 128, 254, 255, 256)] == [0, 1, 128, 254, 255, 255]
    for garbled in (-1, 257, 12.0, True, None, "64"):
        with pytest.raises(LogicBenchError):
            bench.count_reading(garbled)


def test_first_at_or_below():
    values = [0.02, 0.01, -0.03, -0.07, -0.05, -0.08]
    assert bench.first_at_or_below(values, -0.06) == 3
    assert bench.first_at_or_below(values, -0.06, start=4) == 5
    assert bench.first_at_or_below(values, -0.03) == 2
    assert bench.first_at_or_below(values, -0.09) is None
    with pytest.raises(LogicBenchError):
        bench.first_at_or_below([0.0, float("nan")], -0.06)
    with pytest.raises(LogicBenchError):
        bench.first_at_or_below(values, None)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target, nearest", [(4.70e9, 6), (4.95e9, 5), (4.86e9, 5), (4.84e9, 6)])
def test_nearest_band(target, nearest):
    frequencies = {5: 5.0e9, 6: 4.7e9, 7: 4.35e9}
    assert bench.nearest_band(frequencies, target) == nearest
    assert bench.nearest_band(dict(reversed(list(frequencies.items()))), target) == nearest


def test_nearest_band_on_a_tie_and_bad_input():
    assert bench.nearest_band({6: 4.7e9, 5: 5.0e9}, 4.85e9) == 5
    with pytest.raises(LogicBenchError):
        bench.nearest_band({}, 4.85e9)
    with pytest.raises(LogicBenchError):
        bench.nearest_band({5: -1.0}, 4.85e9)


def test_half_band_step_takes_the_smaller_neighbour():
    gain = 7.5e9
    below_smaller = {5: 5.04e9, 6: 4.65e9, 7: 4.32e9}
    above_smaller = {5: 4.98e9, 6: 4.65e9, 7: 4.26e9}
    assert bench.half_band_step_v(below_smaller, gain, 6) == pytest.approx(0.022)
    assert bench.half_band_step_v(above_smaller, gain, 6) == pytest.approx(0.022)
    assert bench.half_band_step_v({15: 2.3e9, 14: 2.5e9}, 2e9, 15) == pytest.approx(0.05)
    with pytest.raises(LogicBenchError):
        bench.half_band_step_v({6: 4.65e9}, gain, 6)
    with pytest.raises(LogicBenchError):
        bench.half_band_step_v(below_smaller, -gain, 6)


# ----------------------------------------------------------------------------
# Files of a run
# ----------------------------------------------------------------------------

def test_reset_line():
    assert bench.reset_unknown("VCD info\nreset_unknown_outputs = 0\n") == 0
    assert bench.reset_unknown("reset_unknown_outputs = 17\n") == 17
    for text in ("", "reset_unknown_outputs = \n", "reset_unknown_outputs = x\n",
                 "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n", "reset_unknown_outputs = -2\n"):
        with pytest.raises(LogicBenchError):
            bench.reset_unknown(text)


def test_results_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="cold_start_steps" classname="test_logic"/>'
                    '<testcase name="search_too_slow" classname="test_logic"><failure message="x"/></testcase>'
                    '</testsuite></testsuites>')
    assert bench.verdicts(path) == {"cold_start_steps": True, "search_too_slow": False}
    path.write_text("<testsuites><testcase")
    with pytest.raises(LogicBenchError, match="garbled"):
        bench.verdicts(path)
    with pytest.raises(LogicBenchError, match="no results"):
        bench.verdicts(tmp_path / "none.xml")


def test_records_file(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps({"case": "a", "passed": True}) + "\n" + json.dumps({"case": "b", "passed": False}))
    assert set(bench.read_records(path)) == {"a", "b"}
    for text in ('{"case": "a", "passed": true}\n{"case": "a", "passed": true}\n',
                 '{"case": "a"}\n', '{"case": "a", "passed": tru\n', "[1, 2]\n"):
        path.write_text(text)
        with pytest.raises(LogicBenchError):
            bench.read_records(path)


def full_records():
    lock = [(0, "lock", 0), (0, "monitor_flag", 0), (10, "lock", 1)]
    fail = [(0, "search_fail", 0), (700, "search_fail", 1)]
    records = {name: {"case": name, "passed": True} for name in bench.CASES}
    records["monitor_quiet_100us"]["transitions"] = lock
    records["search_too_slow"]["transitions"] = fail
    records["search_too_fast"]["transitions"] = fail
    records["monitor_flag_0p1pct"]["runs"] = {"fast": {"perturbed_ps": 0, "flag_rises_ps": [12_000_000]},
                                              "slow": {"perturbed_ps": 0, "flag_rises_ps": [13_100_000]}}
    return records


def test_summary_figures():
    verdict = {name: True for name in bench.CASES}
    verdict["reference_stops"] = False
    figures = bench.summarise(verdict, full_records(), 0)
    assert figures == {"failures": 1, "monitor_flag_us": pytest.approx(13.1), "false_flags": 0,
                       "search_fail_reported": 1, "reset_unknown_outputs": 0}
    assert list(figures) == list(bench.FIGURES)


def test_summary_with_one_search_unreported():
    records = full_records()
    records["search_too_fast"]["transitions"] = [(0, "search_fail", 0)]
    figures = bench.summarise({name: True for name in bench.CASES}, records, 3)
    assert figures["search_fail_reported"] == 0
    assert figures["reset_unknown_outputs"] == 3


def test_summary_fails_on_a_missing_case_or_record():
    verdict = {name: True for name in bench.CASES}
    del verdict["monitor_quiet_100us"]
    with pytest.raises(LogicBenchError, match="did not run"):
        bench.summarise(verdict, full_records(), 0)
    records = full_records()
    del records["monitor_flag_0p1pct"]
    with pytest.raises(LogicBenchError, match="left no record"):
        bench.summarise({name: True for name in bench.CASES}, records, 0)
    with pytest.raises(LogicBenchError):
        bench.summarise({name: True for name in bench.CASES}, full_records(), None)


# ----------------------------------------------------------------------------
# Fit and runs
# ----------------------------------------------------------------------------

def test_typed_in_fit_puts_the_target_in_band_6():
    fit = Fit.from_json(bench.FIT_TT)
    assert sorted(fit.tunings) == list(range(16))
    assert fit.tunings[6].inverse(fit.f_o) == pytest.approx(0.355, abs=0.002)
    assert fit.tunings[0](fit.vmid) / fit.tunings[1](fit.vmid) == pytest.approx(1.08, rel=1e-3)


def test_typed_in_fit_puts_the_threshold_on_the_early_slope():
    fit = Fit.from_json(bench.FIT_TT)
    assert fit.monitor
    correction = fit.corrections["a"]
    phase = correction.null + fit.sampler_theta
    assert fit.sampler_theta < 0
    assert 0.003 <= correction(phase) <= 0.006
    assert -correction.derivative(phase) >= 0.85 * correction.slope
    assert fit.i_bb == pytest.approx(0.25e-6)
    assert abs(fit.sampler_offset) <= 1e-12


@pytest.mark.parametrize("cycles", [0, 4425, -17])
def test_model_sampler_decides_within_one_ring_cycle(cycles):
    fit = Fit.from_json(bench.FIT_TT)
    for start, early in ((-0.10, True), (0.02, False)):
        loop = Loop(dataclasses.replace(fit), theta=cycles + start)
        loop.cp_en = False
        loop.step()
        loop.step()
        assert (loop.early_a, loop.early_b) == (early, early)


def test_garbled_fits_fail(tmp_path):
    with pytest.raises(ModelError):
        Fit.from_json(CASES / "logic_fit_garbled.json")
    data = json.loads(bench.FIT_TT.read_text())
    del data["tunings"]["6"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="band"):
        Fit.from_json(path)


def test_cold_start_needs_a_fit_with_every_band(tmp_path):
    with pytest.raises(LogicBenchError, match="not a Fit"):
        bench.cold_start(json.loads(bench.FIT_TT.read_text()), tmp_path)
    fit = Fit.from_json(bench.FIT_TT)
    fit = dataclasses.replace(fit, tunings={band: fit.tunings[band] for band in (5, 6, 7)})
    with pytest.raises(LogicBenchError, match="band 0, 1, 2, 3, 4, 8, 9"):
        bench.cold_start(fit, tmp_path)


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RTL", tmp_path / "none")
    with pytest.raises(LogicBenchError, match="no RTL"):
        bench.simulate(tmp_path, bench.FIT_TT, ["cold_start_steps"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(LogicBenchError, match="iverilog"):
        bench.reset_test(tmp_path)


# ----------------------------------------------------------------------------
# Short cocotb runs
# ----------------------------------------------------------------------------

def test_cold_start_on_the_typed_in_fit(tmp_path):
    result = bench.cold_start(Fit.from_json(bench.FIT_TT), tmp_path)
    assert 6.03 <= result.total_us <= 6.12
    assert result.total_us == pytest.approx(sum(time for _, time, _ in result.steps))
    for name, time, budget in result.steps:
        assert time == pytest.approx(RTL_CYCLES[name] * 3.2e-3, abs=0.02), name
        assert budget == pytest.approx(dict(bench.COLD_START_BUDGET)[name] * 3.2e-3)


def test_cold_start_without_the_monitor_runs_the_pfd_only(tmp_path):
    fit = dataclasses.replace(Fit.from_json(bench.FIT_TT), sampler_theta=None, i_bb=None)
    result = bench.cold_start(fit, tmp_path)
    assert 6.03 <= result.total_us <= 6.12
    assert json.loads((tmp_path / "logic_fit.json").read_text())["sampler_theta"] is None


def test_a_garbled_fit_stops_the_case(tmp_path):
    verdict, records = bench.simulate(tmp_path, CASES / "logic_fit_garbled.json", ["cold_start_steps"])
    assert verdict == {"cold_start_steps": False}
    assert "ModelError" in records["cold_start_steps"]["error"]


def test_cold_start_raises_without_lock(tmp_path):
    fit = Fit.from_json(bench.FIT_TT)
    slow = {band: Tuning(curve.vctrl, tuple(0.5 * value for value in curve.frequency))
            for band, curve in fit.tunings.items()}
    with pytest.raises(LogicBenchError, match="no lock within 4000 ref2 cycles"):
        bench.cold_start(dataclasses.replace(fit, tunings=slow), tmp_path)
