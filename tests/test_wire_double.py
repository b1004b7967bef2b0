# ----------------------------------------------------------------------------
# test_wire_double.py    margin table with doubled wire loads
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import pytest

from gumlock import wire_double

CASES  = Path(__file__).parent / "cases" / "wire_double"
LIMITS = CASES / "limits.toml"
CONFIG = CASES / "config.toml"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
CLOSE  = 1e-9


# ----------------------------------------------------------------------------
# Run folders as signoff leaves them
# ----------------------------------------------------------------------------

def run_folder(parent, name, values, points=(), log=None):
    """parent/name/spec/values.csv from a case, with a folder for each bench/point that ran."""
    folder = parent / name
    (folder / "spec").mkdir(parents=True)
    (folder / ".signoff").touch()
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    for point in points:
        (folder / "spec" / point).mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, parent / f"{name}.log")
    return folder


@pytest.fixture
def runs(tmp_path):
    base = run_folder(tmp_path / "one", "base", "base.csv", ["amp/tt", "amp/ss", "rtl/tt"])
    doubled = tmp_path / "two"
    tt = run_folder(doubled, "tt", "doubled_tt.csv", ["amp/tt_wire_scale_2.0", "rtl/tt_wire_scale_2.0"],
                    log="doubled_tt.log")
    ss = run_folder(doubled, "ss", "doubled_ss.csv", ["amp/ss_wire_scale_2.0"])
    (doubled / "commit.txt").write_text(COMMIT + "\n")
    return tmp_path, base, tt, ss


def generate(out, base, *doubled, extra=()):
    argv = ["--limits", str(LIMITS), "--config", str(CONFIG), "--base", str(base), "--out", str(out)]
    for folder in doubled:
        argv += ["--doubled", str(folder)]
    return wire_double.main(argv + list(extra))


def read_table(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def by_point(table):
    return {(line["row"], line["where"]): line for line in table}


def number(text):
    return float(text)


# ----------------------------------------------------------------------------
# Margins, flags and points
# ----------------------------------------------------------------------------

def test_margin_of_a_min_row(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    gain = by_point(read_table(tmp_path / "table.csv")[1])[("gain", "tt")]

    assert gain["limit"] == "min 40"
    assert number(gain["margin_1x"]) == pytest.approx(6.0, abs=CLOSE)
    assert number(gain["margin_2x"]) == pytest.approx(5.0, abs=CLOSE)
    assert number(gain["margin_moved"]) == pytest.approx(-1.0, abs=CLOSE)
    assert number(gain["moved_share"]) == pytest.approx(-1 / 6, abs=1e-3)


def test_margin_of_a_max_row(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    lines = by_point(read_table(tmp_path / "table.csv")[1])
    delay_tt, delay_ss = lines[("delay", "tt")], lines[("delay", "ss")]

    assert delay_tt["limit"] == "max 100"
    assert number(delay_tt["margin_1x"]) == pytest.approx(20.0, abs=CLOSE)
    assert number(delay_tt["margin_2x"]) == pytest.approx(19.0, abs=CLOSE)
    assert number(delay_ss["margin_2x"]) == pytest.approx(-1.0, abs=CLOSE)
    assert number(delay_ss["margin_moved"]) == pytest.approx(-6.0, abs=CLOSE)
    assert "fails at 2x" in delay_ss["note"]
    assert "fails at 2x" not in delay_tt["note"]


def test_flag_above_a_tenth_and_not_below(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    lines = by_point(read_table(tmp_path / "table.csv")[1])

    flagged = {key for key, line in lines.items() if line["flag"] == "moved"}
    assert ("gain", "tt") in flagged                        # 1 of 6
    assert ("swing", "tt temp=125") in flagged              # 0.05 of 0.15
    assert ("delay", "ss") in flagged                       # 6 of 5
    assert ("gain", "ss") not in flagged                    # 0.2 of 4
    assert ("delay", "tt") not in flagged                   # 1 of 20
    assert ("swing", "tt temp=-40") not in flagged          # 0.01 of 0.2
    assert ("flags", "tt") not in flagged                   # 0 of 0


def test_points_with_conditions_match_without_wire_scale(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    lines = by_point(read_table(tmp_path / "table.csv")[1])

    swing = lines[("swing", "tt temp=-40")]
    assert number(swing["figure_1x"]) == pytest.approx(0.3, abs=CLOSE)
    assert number(swing["figure_2x"]) == pytest.approx(0.29, abs=CLOSE)
    assert not any(where.startswith("ss") for name, where in lines if name == "swing")


def test_both_orders_of_two_corners(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "forward.csv", base, tt, ss) == 0
    assert generate(tmp_path / "backward.csv", base, ss, tt) == 0
    forward, backward = read_table(tmp_path / "forward.csv")[1], read_table(tmp_path / "backward.csv")[1]

    assert forward == backward
    lines = by_point(forward)
    assert number(lines[("gain", "tt")]["figure_2x"]) == pytest.approx(45.0, abs=CLOSE)
    assert number(lines[("gain", "ss")]["figure_2x"]) == pytest.approx(43.8, abs=CLOSE)
    assert lines[("gain", "tt")]["run_2x"].endswith("two/tt")
    assert lines[("gain", "ss")]["run_2x"].endswith("two/ss")


@pytest.mark.parametrize("case", ["base_twice_ab.csv", "base_twice_ba.csv"])
def test_worst_of_two_values_of_a_max_row(tmp_path, case, runs):
    _, _, tt, _ = runs
    base = run_folder(tmp_path / "twice", "base", case, ["amp/tt"])
    assert generate(tmp_path / "table.csv", base, tt) == 0
    delay = by_point(read_table(tmp_path / "table.csv")[1])[("delay", "tt")]

    assert number(delay["figure_1x"]) == pytest.approx(90.0, abs=CLOSE)
    assert number(delay["margin_1x"]) == pytest.approx(10.0, abs=CLOSE)


@pytest.mark.parametrize("case", ["gain_twice_ab.csv", "gain_twice_ba.csv"])
def test_worst_of_two_values_of_a_min_row(tmp_path, case, runs):
    _, _, tt, _ = runs
    base = run_folder(tmp_path / "twice", "base", case, ["amp/tt"])
    assert generate(tmp_path / "table.csv", base, tt) == 0
    gain = by_point(read_table(tmp_path / "table.csv")[1])[("gain", "tt")]

    assert number(gain["figure_1x"]) == pytest.approx(41.0, abs=CLOSE)
    assert number(gain["margin_1x"]) == pytest.approx(1.0, abs=CLOSE)


# ----------------------------------------------------------------------------
# Rows without figures, stretch rows and the stamp
# ----------------------------------------------------------------------------

def test_every_row_stays_with_a_reason(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    table = read_table(tmp_path / "table.csv")[1]
    lines = by_point(table)

    assert list(dict.fromkeys(line["row"] for line in table)) == ["gain", "delay", "swing", "noise", "flags", "area"]
    area = lines[("area", "tt")]
    assert area["figure_1x"] == area["figure_2x"] == ""
    assert "no bench layout in the configuration" in area["note"]
    noise = lines[("noise", "tt")]
    assert noise["figure_1x"] and not noise["figure_2x"]
    assert "no line 'noise_uv = number' was printed" in noise["note"]


def test_stretch_and_no_corners_rows_are_marked(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    lines = by_point(read_table(tmp_path / "table.csv")[1])

    assert lines[("noise", "ss")]["note"].startswith("stretch")
    assert not lines[("gain", "ss")]["note"].startswith("stretch")
    assert "wire loads do not reach bench rtl" in lines[("flags", "tt")]["note"]
    assert lines[("flags", "tt")]["moved_share"] == ""


def test_stamp_names_command_runs_and_commits(runs):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    stamp = read_table(tmp_path / "table.csv")[0]

    assert stamp.startswith("# generated by gumlock/wire_double.py (python3 -m gumlock.wire_double ")
    assert f"{base} (commit not recorded)" in stamp
    assert f"{tt} (commit {COMMIT})" in stamp and f"{ss} (commit {COMMIT})" in stamp


def test_corner_run_again_takes_its_own_stamp(runs):
    tmp_path, base, tt, ss = runs
    (ss.parent / "ss.commit.txt").write_text("abc1234\n")
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    stamp = read_table(tmp_path / "table.csv")[0]
    assert f"{tt} (commit {COMMIT})" in stamp and f"{ss} (commit abc1234)" in stamp


def test_summary_lists_moved_and_failing_rows(runs, capsys):
    tmp_path, base, tt, ss = runs
    assert generate(tmp_path / "table.csv", base, tt, ss) == 0
    said = capsys.readouterr().out.split("fail at 2x")

    assert "gain" in said[0] and "delay" in said[0]
    assert said[1].startswith(": 1") and "delay" in said[1].split("\n")[1]


def test_benches_of_a_corner():
    corners, rows = wire_double.read_limits(LIMITS)
    benches = wire_double.read_benches(CONFIG)

    assert wire_double.benches_at("tt", corners, rows, benches) == ["amp", "rtl"]
    assert wire_double.benches_at("ss", corners, rows, benches) == ["amp"]
    with pytest.raises(wire_double.WireDoubleError, match="no corner fs"):
        wire_double.benches_at("fs", corners, rows, benches)


# ----------------------------------------------------------------------------
# Inputs that must stop the table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("values_empty.csv", "first line"),
    ("values_no_header.csv", "first line"),
    ("values_text_value.csv", "not a number"),
    ("values_nan.csv", "not finite"),
    ("values_short_line.csv", "4 fields"),
    ("values_unknown_row.csv", "'gainn' is not in the limits"),
    ("values_wrong_unit.csv", "unit 'mV'"),
    ("values_unknown_corner.csv", "no known corner"),
    ("doubled_tt.csv", "not run at wire_scale = 1"),
])
def test_garbled_base_fails(runs, case, message, capsys):
    tmp_path, _, tt, ss = runs
    base = run_folder(tmp_path / "garbled", "base", case)
    assert generate(tmp_path / "table.csv", base, tt, ss) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


@pytest.mark.parametrize("case, message", [
    ("doubled_plain.csv", "not run at wire_scale = 2"),
    ("doubled_triple.csv", "not run at wire_scale = 2"),
    ("values_text_value.csv", "not a number"),
])
def test_garbled_doubled_run_fails(runs, case, message, capsys):
    tmp_path, base, _, ss = runs
    doubled = run_folder(tmp_path / "garbled", "tt", case)
    assert generate(tmp_path / "table.csv", base, doubled, ss) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def test_missing_values_fail(runs, capsys):
    tmp_path, base, tt, _ = runs
    (tmp_path / "empty").mkdir()
    assert generate(tmp_path / "table.csv", base, tt, tmp_path / "empty") == 1
    assert "empty/spec/values.csv is missing" in capsys.readouterr().err
    assert generate(tmp_path / "table.csv", base, tt, tmp_path / "nowhere") == 1
    assert "nowhere is missing" in capsys.readouterr().err
    assert generate(tmp_path / "table.csv", tmp_path / "nothing.csv", tt) == 1
    assert "nothing.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def test_one_point_in_two_runs_fails(runs, capsys):
    tmp_path, base, tt, _ = runs
    assert generate(tmp_path / "table.csv", base, tt, tt) == 1
    assert "stands in both" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("limits_text_max.toml", "max = '100', not a number"),
    ("limits_garbled_line.toml", "does not parse"),
    ("limits_no_bound.toml", "neither min nor max"),
    ("limits_unknown_corner.toml", "unknown corners fs"),
    ("limits_missing.toml", "is missing"),
])
def test_garbled_limits_fail(runs, case, message, capsys):
    tmp_path, base, tt, ss = runs
    argv = ["--limits", str(CASES / case), "--config", str(CONFIG), "--base", str(base),
            "--doubled", str(tt), "--doubled", str(ss), "--out", str(tmp_path / "table.csv")]
    assert wire_double.main(argv) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


def test_no_doubled_runs_fails(tmp_path, runs, capsys, monkeypatch):
    _, base, _, _ = runs
    monkeypatch.setattr(wire_double, "RUNS", tmp_path / "empty")
    argv = ["--limits", str(LIMITS), "--config", str(CONFIG), "--base", str(base), "--out", str(tmp_path / "table.csv")]
    assert wire_double.main(argv) == 1
    assert "holds no signoff sim run folders" in capsys.readouterr().err
