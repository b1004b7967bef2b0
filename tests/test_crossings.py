# ----------------------------------------------------------------------------
# test_crossings.py    crossing settings, judging, table and run options
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gumlock import block, crossings, spice
from gumlock.bench import __main__ as bench_main
from gumlock.bench import common
from gumlock.crossings import Crossing, Job, Result, Setting

CASES = Path(__file__).parent / "cases" / "crossings"
COMMIT = "abc1234"


def case(name):
    return (CASES / name).read_text()


def job(bench, crossing="fast_hot_low_supply"):
    chosen = Setting("ff", 125.0, 0.665, 0.8, 0.8)
    return Job(crossing, bench, chosen, spice.ROOT / "runs" / "crossings" / crossing)


def by_figure(table):
    return {row["figure"]: row for row in table}


def made_up_corners():
    """Corners whose every value differs, so a swapped field shows."""
    return {"ss": spice.Corner("ss", "ss", 0.61, 101.0, {"res_scale": 1.3, "cap_scale": 1.4}),
            "ff": spice.Corner("ff", "ff", 0.79, -11.0, {"res_scale": 0.7, "cap_scale": 0.6}),
            "tt": spice.Corner("tt", "tt", 0.70, 25.0, {"res_scale": 1.0, "cap_scale": 1.0})}


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def test_settings_from_the_limits_file():
    found = {crossing.name: crossings.setting(crossing) for crossing in crossings.CROSSINGS}
    assert found == {
        "slow_cold":                Setting("ss", -40.0, 0.665, 1.2, 1.2),
        "fast_hot_low_supply":      Setting("ff", 125.0, 0.665, 0.8, 0.8),
        "ss_devices_fast_passives": Setting("ss", 125.0, 0.665, 0.8, 0.8),
        "ff_devices_slow_passives": Setting("ff", -40.0, 0.735, 1.2, 1.2),
    }


def test_settings_take_each_field_from_its_own_corner():
    known = made_up_corners()
    found = {crossing.name: crossings.setting(crossing, known) for crossing in crossings.CROSSINGS}
    assert found["slow_cold"] == Setting("ss", -40.0, 0.61, 1.3, 1.4)
    assert found["fast_hot_low_supply"] == Setting("ff", 125.0, 0.61, 0.7, 0.6)
    assert found["ss_devices_fast_passives"] == Setting("ss", 101.0, 0.61, 0.7, 0.6)
    assert found["ff_devices_slow_passives"] == Setting("ff", -11.0, 0.79, 1.3, 1.4)


def test_setting_with_an_unknown_corner_fails():
    with pytest.raises(crossings.CrossingError, match="no corner"):
        crossings.setting(Crossing("odd", "sf", "ss", "ss", None), made_up_corners())


def test_setting_with_passives_missing_fails():
    known = made_up_corners()
    known["ff"].params.pop("cap_scale")
    with pytest.raises(crossings.CrossingError, match="cap_scale"):
        crossings.setting(Crossing("odd", "ss", "ss", "ff", None), known)


def test_commands_carry_the_setting():
    ring, refdiv2 = job("ring_band").command(), job("refdiv2").command()
    tail = ["--corner", "ff", "--temp", "125", "--vdd", "0.665", "--res-scale", "0.8", "--cap-scale", "0.8", "--out"]
    assert ring == ["python3", "-m", "gumlock.bench", "ring_band", *tail, "runs/crossings/fast_hot_low_supply/ring_band"]
    assert refdiv2 == ["python3", "-m", "gumlock.block", "refdiv2", *tail, "runs/crossings/fast_hot_low_supply"]


# ----------------------------------------------------------------------------
# Figures and judging
# ----------------------------------------------------------------------------

def test_figures_skip_measure_lines_and_keep_the_last_value():
    text = ("delay_ps            =  4.148848e-11 targ=  5.0e-10 trig=  4.6e-10\n"
            "delay_ps = 4.1488480000e+01\n"
            "pulse_3 = 1 inj_a width 12.586 ps\n"
            "# 4.6875 GHz in band 3 at vctrl 0.307 V\n"
            "count = 1\ncount = 2\nfolder runs/x\n")
    assert crossings.figures(text) == {"delay_ps": "4.1488480000e+01", "count": "2"}


@pytest.mark.parametrize("bench, figure, value, expected", [
    ("alignment", "t_align_ps", "20", "works"),
    ("alignment", "t_align_ps", "-20", "works"),
    ("alignment", "t_align_ps", "26.6", "works"),
    ("alignment", "t_align_ps", "30", "misses"),
    ("alignment", "t_align_ps", "-30", "misses"),
    ("chargepump", "mismatch_pct_top", "4", "works"),
    ("chargepump", "mismatch_pct_top", "-6", "misses"),
    ("chargepump", "mismatch_pct_0p15", "6", "misses"),
    ("ring_band", "cover_margin_pct", "0.1", "works"),
    ("ring_band", "cover_margin_pct", "-0.1", "misses"),
    ("outbuf", "duty_5g00", "50", "works"),
    ("outbuf", "duty_5g00", "47", "misses"),
    ("outbuf", "duty_4g06", "53", "misses"),
    ("refdiv2", "ref2_period_ns", "3.2", "works"),
    ("refdiv2", "ref2_period_ns", "6.4", "misses"),
    ("refdiv2", "ref2_period_ns", "1.6", "misses"),
    ("refdiv2", "reset_ref2_max_vdd", "0.05", "works"),
    ("refdiv2", "reset_ref2_max_vdd", "0.95", "misses"),
    ("refdiv2", "reset_ref2_n_min_vdd", "0.05", "misses"),
    ("bias", "vtail_settle_ns", "1400", "works"),
    ("bias", "vtail_settle_ns", "2800", "misses"),
    ("bias", "vctrl_settle_ns", "1600", "works"),
    ("divider", "count_m15_first", "14.99", "works"),
    ("divider", "count_m15_first", "7.5", "misses"),
    ("divider", "count_m13_at_166ps", "14.0", "misses"),
    ("injgen", "weak_pulses", "0", "works"),
    ("injgen", "weak_pulses", "2", "misses"),
    ("pfd", "fast_false", "0.0000000000e+00", "works"),
    ("pfd", "slow_false", "1", "misses"),
])
def test_verdicts(bench, figure, value, expected):
    assert crossings.verdict(crossings.rules_for(bench)[figure], value) == expected


@pytest.mark.parametrize("value", ["3.2OO1", "nan", "inf", ""])
def test_a_garbled_value_is_an_error(value):
    assert crossings.verdict(crossings.rules_for("refdiv2")["ref2_period_ns"], value).startswith("error")


def test_every_rule_has_a_bound_and_a_reason():
    for rule in crossings.RULES:
        assert rule.low is not None or rule.high is not None
        assert rule.low is None or rule.high is None or rule.low <= rule.high
        assert len(rule.reason.split()) >= 5
    assert len({(rule.bench, rule.figure) for rule in crossings.RULES}) == len(crossings.RULES)


def test_targets_and_units():
    rules = crossings.rules_for("alignment") | crossings.rules_for("ring_band") | crossings.rules_for("injgen")
    assert crossings.target_text(rules["t_align_ps"]) == "-26.6667 to 26.6667"
    assert crossings.target_text(rules["cover_margin_pct"]) == ">= 0"
    assert crossings.target_text(rules["weak_pulses"]) == "0"
    assert crossings.target_text(crossings.rules_for("bias")["vtail_settle_ns"]) == "<= 1536"
    assert crossings.unit_of("iup_ua_0p15") == "uA"
    assert crossings.unit_of("kvco_ghz_per_v") == "GHz/V"
    assert crossings.unit_of("width_ps_code1") == "ps"
    assert crossings.unit_of("reset_ref2_n_min_vdd") == "x vdd"
    assert crossings.unit_of("count_m13_at_286ps") == ""


# ----------------------------------------------------------------------------
# Rows and table
# ----------------------------------------------------------------------------

def test_rows_of_a_good_run():
    table = crossings.rows(job("refdiv2"), Result(0, case("refdiv2.txt"), ""), COMMIT)
    found = by_figure(table)
    assert list(found) == ["reset_ref2_max_vdd", "reset_ref2_n_min_vdd", "ref_to_ref2_rise_ps", "ref_to_ref2_fall_ps",
                           "skew_at_ref2_rise_ps", "skew_at_ref2_fall_ps", "ref2_period_ns", "ref2_duty_pct",
                           "refdiv2_power_uw"]
    assert found["ref2_period_ns"] == {
        "crossing": "fast_hot_low_supply", "block": "refdiv2", "bench": "refdiv2", "figure": "ref2_period_ns",
        "value": "3.20001", "unit": "ns", "target": "3.168 to 3.232", "verdict": "works",
        "command": "python3 -m gumlock.block refdiv2 --corner ff --temp 125 --vdd 0.665 --res-scale 0.8 "
                   "--cap-scale 0.8 --out runs/crossings/fast_hot_low_supply",
        "commit": COMMIT}
    assert found["refdiv2_power_uw"]["verdict"] == "no target"
    assert found["refdiv2_power_uw"]["unit"] == "uW"


def test_rows_of_the_ring_band_and_alignment_runs():
    ring = by_figure(crossings.rows(job("ring_band"), Result(0, case("ring_band.txt"), ""), COMMIT))
    assert ring["cover_margin_pct"]["block"] == "ring"
    assert ring["cover_margin_pct"]["verdict"] == "works"
    assert ring["bands_measured"]["value"] == "7"
    alignment = by_figure(crossings.rows(job("alignment"), Result(0, case("alignment.txt"), ""), COMMIT))
    assert alignment["t_align_ps"]["value"] == "-0.93975"
    assert alignment["t_align_ps"]["verdict"] == "works"
    assert "edge_a" not in alignment


def test_garbled_and_missing_figures_are_error_rows():
    garbled = by_figure(crossings.rows(job("refdiv2"), Result(0, case("refdiv2_garbled.txt"), ""), COMMIT))
    assert garbled["ref2_period_ns"]["verdict"].startswith("error")
    missing = by_figure(crossings.rows(job("refdiv2"), Result(0, case("refdiv2_no_period.txt"), ""), COMMIT))
    assert missing["ref2_period_ns"]["verdict"] == "error: not printed"
    assert missing["ref2_period_ns"]["value"] == ""


def test_a_failed_or_silent_run_is_one_error_row():
    failed = crossings.rows(job("pfd"), Result(1, case("refdiv2.txt"), "ngspice\npfd: timestep too small\n"), COMMIT)
    assert [(row["figure"], row["verdict"]) for row in failed] == [("run", "error: exit code 1: pfd: timestep too small")]
    silent = crossings.rows(job("pfd"), Result(0, "folder runs/x\n", ""), COMMIT)
    assert [row["verdict"] for row in silent] == ["error: the run printed no figure"]


def test_table_round_trip(tmp_path):
    table = (crossings.rows(job("refdiv2"), Result(0, case("refdiv2.txt"), ""), COMMIT)
             + crossings.rows(job("pfd"), Result(2, "", ""), COMMIT))
    path = tmp_path / "crossings.csv"
    crossings.write_table(path, table)
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by gumlock/crossings.py through 'make crossings'. Do not edit by hand."
    assert lines[1] == ",".join(crossings.COLUMNS)
    assert crossings.read_table(path) == table
    assert crossings.read_table(path)[-1]["verdict"] == "error: exit code 2: no message"


def test_table_refuses_a_short_row(tmp_path):
    row = crossings.rows(job("refdiv2"), Result(0, case("refdiv2.txt"), ""), COMMIT)[0]
    row.pop("commit")
    with pytest.raises(crossings.CrossingError):
        crossings.write_table(tmp_path / "crossings.csv", [row])


def test_reading_a_foreign_or_garbled_table_fails(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text("crossing,block\nslow_cold,pfd\n")
    with pytest.raises(crossings.CrossingError, match="first line"):
        crossings.read_table(path)
    path.write_text("# Generated by gumlock/crossings.py through 'make crossings'.\ncrossing,block\n")
    with pytest.raises(crossings.CrossingError, match="columns"):
        crossings.read_table(path)


def test_summary_lists_misses_and_errors():
    table = (crossings.rows(job("refdiv2"), Result(0, case("refdiv2_garbled.txt"), ""), COMMIT)
             + crossings.rows(job("ring_band"), Result(0, case("ring_band.txt").replace("= 6.17261", "= -1.5"), ""),
                              COMMIT))
    text = crossings.summary(table)
    assert "fast_hot_low_supply: 2 of 4 judged figures work" in text
    assert "ring_band cover_margin_pct = -1.5 % (target >= 0): misses" in text
    assert "slow_cold: 0 of 0 judged figures work" in text


def test_a_bench_that_cannot_start_is_an_error_row(tmp_path):
    broken = Job("slow_cold", "nobench", Setting("ss", -40.0, 0.665, 1.2, 1.2), tmp_path)
    result = crossings.execute(broken)
    assert result.returncode != 0
    table = crossings.rows(broken, result, COMMIT)
    assert len(table) == 1 and table[0]["verdict"].startswith("error: exit code")
    assert (tmp_path / "nobench.txt").is_file()


def test_unknown_bench_stops_before_any_run(tmp_path, capsys):
    assert crossings.main(["refdiv2", "nobench", "--out", str(tmp_path), "--table", str(tmp_path / "t.csv")]) == 1
    assert not (tmp_path / "t.csv").exists()
    assert "nobench" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Block and bench options
# ----------------------------------------------------------------------------

def capture_run(monkeypatch):
    seen = {}

    def fake_run(ctx, name, body, seconds_cap=None):
        seen["ctx"] = ctx
        return Path(ctx.folder) / name, "reset_ps = 5.5e+01\nup_rise             =  3.5e-09\n"

    monkeypatch.setattr(spice, "run", fake_run)
    return seen


def test_block_options_reach_the_header(monkeypatch, tmp_path, capsys):
    seen = capture_run(monkeypatch)
    assert block.main(["pfd_reset", "--corner", "ss", "--temp", "-40", "--vdd", "0.61", "--res-scale", "1.3",
                       "--cap-scale", "0.7", "--out", str(tmp_path)]) == 0
    ctx = seen["ctx"]
    head = ctx.header_text.splitlines()
    assert ".temp -40" in head and ".param vdd=0.61" in head
    assert ".param res_scale=1.3" in head and ".param cap_scale=0.7" in head
    assert ".param vdd=0.665" not in head
    assert ctx.corner.vdd == 0.61 and ctx.corner.res_scale == 1.3 and ctx.corner.cap_scale == 0.7
    assert ctx.folder == tmp_path
    assert "7nm_SS.pm" in head[0]
    assert capsys.readouterr().out.splitlines()[0] == "reset_ps = 5.5e+01"


def test_block_without_options_keeps_the_corner(monkeypatch):
    seen = capture_run(monkeypatch)
    assert block.main(["pfd_reset", "--corner", "ff"]) == 0
    head = seen["ctx"].header_text.splitlines()
    assert ".param vdd=0.735" in head and ".param res_scale=0.8" in head and ".temp -40" in head
    assert seen["ctx"].folder == spice.ROOT / "runs" / "blocks" / "pfd_reset_ff"


@pytest.mark.parametrize("option", ["--vdd", "--res-scale", "--cap-scale"])
@pytest.mark.parametrize("value", ["0", "-0.7", "high"])
def test_block_refuses_a_bad_value(monkeypatch, option, value):
    capture_run(monkeypatch)
    with pytest.raises(SystemExit):
        block.main(["pfd_reset", option, value])


def test_block_with_an_unknown_corner_fails(monkeypatch):
    capture_run(monkeypatch)
    assert block.main(["pfd_reset", "--corner", "nokit"]) == 1


@pytest.mark.parametrize("head", ["* run\n.temp 25\n", "* run\n.param vdd=0.7\n.param vdd=0.7\n"])
def test_set_vdd_needs_exactly_one_supply_line(head):
    ctx = spice.Context(spice.Corner("tt", "tt", 0.7, 25.0), Path("."), head, "", False)
    with pytest.raises(spice.SimulationError, match="param vdd"):
        block.set_vdd(ctx, 0.665)


def test_bench_options_replace_the_context_for_the_run_only(monkeypatch, tmp_path):
    seen = {}

    def fake_bench(corner_name, temp, **options):
        ctx = common.context("ring_band", corner_name, temp)
        seen["ctx"] = ctx
        raise common.BenchError("stopped on purpose")

    from gumlock.bench import ring_band
    monkeypatch.setattr(ring_band, "main", fake_bench)
    original = common.context
    assert bench_main.main(["ring_band", "--corner", "ff", "--temp", "125", "--vdd", "0.665", "--res-scale", "0.8",
                            "--cap-scale", "0.8", "--out", str(tmp_path)]) == 1
    assert common.context is original
    ctx = seen["ctx"]
    head = ctx.header_text.splitlines()
    assert ".temp 125" in head and ".param vdd=0.665" in head and ".param vdd=0.735" not in head
    assert ".param res_scale=0.8" in head and ".param cap_scale=0.8" in head
    assert ctx.corner.vdd == 0.665 and ctx.folder == tmp_path
    assert common.vctrl_range(ctx.corner.vdd) == pytest.approx((0.15, 0.515))


def test_bench_without_options_keeps_common_context():
    assert bench_main.between_corners(common.context) is common.context
    calls = []

    def fake_context(name, corner_name="tt", temp=None, **params):
        calls.append(params)
        return spice.Context(spice.Corner(corner_name, corner_name, 0.7, 25.0), Path("x"), ".param vdd=0.7\n", "", False)

    built = bench_main.between_corners(fake_context, None, None, res_scale=1.2)
    assert built("ring_band", "ss", None, wire_scale=2).header_text == ".param vdd=0.7\n"
    assert calls == [{"res_scale": 1.2, "wire_scale": 2}]


def test_summary_names_a_failed_run():
    table = crossings.rows(job("alignment", "slow_cold"), Result(1, "", "alignment: measure failed\n"), COMMIT)
    assert "  alignment: error: exit code 1: alignment: measure failed" in crossings.summary(table).splitlines()
