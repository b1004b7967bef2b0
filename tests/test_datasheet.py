# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet from a cut-down signoff run
# ----------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import pytest

from gumlock import datasheet, spice

CASES  = Path(__file__).parent / "cases" / "datasheet"
COMMIT = "abc1234"
CLOSE  = 1e-9


# ----------------------------------------------------------------------------
# Run folders and the datasheet's tables
# ----------------------------------------------------------------------------

@pytest.fixture
def run(tmp_path):
    """A copy of the cut-down run folder, outside any git tree."""
    folder = tmp_path / "signoff" / "gumlock"
    shutil.copytree(CASES / "run", folder)
    return folder


def generate(folder, out, *extra, commit=COMMIT):
    argv = ["--run-folder", str(folder), "--out", str(out), "--wire-table", str(CASES / "wire_double.csv"),
            "--block-power", str(CASES / "block_power.csv"), "--pending", str(CASES / "pending")]
    if commit:
        argv += ["--run-commit", commit]
    return datasheet.main(argv + list(extra))


def section(text, number):
    start = text.index(f"\n## {number}. ")
    end = text.find("\n## ", start + 1)
    return text[start:end if end > 0 else None]


def table_rows(text):
    """The cells of every table line, header included, by first cell."""
    rows = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("|-") and index:
            for body in [lines[index - 1], *lines[index + 1:]]:
                if not body.startswith("|"):
                    break
                cells = [cell.strip() for cell in body.strip().strip("|").split(" | ")]
                rows.setdefault(cells[0], cells)
    return rows


def spec_names():
    names = []
    for path in (spice.LIMITS, spice.ROOT / "signoff" / "gumlock.toml"):
        with open(path, "rb") as handle:
            names += [entry["name"] for entry in tomllib.load(handle).get("spec", [])]
    return names


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_margin_source_and_worst_corner_of_a_max_row(run, tmp_path):
    assert generate(run, tmp_path / "datasheet.md") == 0
    spur = table_rows(section((tmp_path / "datasheet.md").read_text(), 5))["spur_ref"]

    # -37.2105 at tt, -40.7575 at ss, -37.5793 at ff against at most -35
    assert spur[2:6] == ["<= -35 dBc", "-37.21 dBc", "tt", "2.211 dB"]
    assert spur[6] == "schematic"
    assert spur[7] == f"signoff run of commit {COMMIT}"
    assert spur[8] == "-12.22 dB (ss)"
    assert spur[9] == "met"

    corners, rows = datasheet.read_rows()
    result = datasheet.read_run(run, rows, corners, COMMIT).results["spur_ref"]
    assert result.worst == (-37.2105, "tt")
    assert result.row.margin(result.worst[0]) == pytest.approx(2.2105, abs=CLOSE)


def test_margin_and_worst_point_of_a_min_row(run):
    corners, rows = datasheet.read_rows()
    results = datasheet.read_run(run, rows, corners, COMMIT).results

    # least of six points, 3.20332 at ss 125 C, against at least 0
    cover = results["band_cover"]
    assert cover.worst == (3.20332, "ss temp=125")
    assert cover.row.margin(cover.worst[0]) == pytest.approx(3.20332, abs=CLOSE)

    gain = results["half_integral_gain"]
    assert gain.worst == (3.00817, "ff")
    assert gain.row.margin(gain.worst[0]) == pytest.approx(0.00817, abs=CLOSE)
    assert gain.status == "met"
    assert results["duty_error"].status == "missed"
    assert results["lock"].status == "pending"
    assert results["step_recovery_plus"].status == "pending"
    assert results["power"].status == "met"


def test_sources_of_the_rows(run):
    _, rows = datasheet.read_rows()
    sources = {row.name: datasheet.source(row) for row in rows}

    assert sources["jitter_5g"] == "model estimate"
    assert sources["jitter_5g_closed"] == "model estimate"
    assert sources["lock_6p5"] == "model"
    assert sources["lock"] == "schematic"
    assert sources["cold_start"] == "RTL"
    assert sources["reset_known"] == "RTL"
    assert sources["setup_slack"] == "routed layout"
    assert sources["model_agreement"] == "model and schematic"


@pytest.mark.parametrize("row", [
    datasheet.Row("vague", "loop.power_mw", "Supply power in lock (bench run)", "mW", maximum=12),
    datasheet.Row("bare", "loop.power_mw", "Supply power in lock", "mW", maximum=12),
    datasheet.Row("wrong_bench", "ring_band.cover_margin_pct", "Cover (model estimate)", "%", minimum=0),
])
def test_a_row_whose_source_cannot_be_told_fails(row):
    with pytest.raises(datasheet.DatasheetError, match=row.name):
        datasheet.source(row)


def test_power_by_block_and_the_ring_by_difference(run, tmp_path):
    assert generate(run, tmp_path / "datasheet.md") == 0
    power = table_rows(section((tmp_path / "datasheet.md").read_text(), 7))

    # 1625.47 uW less 2 + 11 + 4 + 5 + 20 + 3 + 30 + 40 + 2 x 50
    assert power["analog total, in lock at 4.6875 GHz"][1] == "1625.5"
    assert power["outbuf, two (clk_out and the divider's tap)"][1] == "100.0"
    assert power["ring cells and the rest, by difference"][1] == "1410.5"
    assert power["logic"][1] == "not run"
    assert "commit 4444444" in power["refbuf"][3]


def test_jitter_by_source_at_each_corner(run, tmp_path):
    assert generate(run, tmp_path / "datasheet.md") == 0
    jitter = table_rows(section((tmp_path / "datasheet.md").read_text(), 6))

    assert jitter["Source"][1:] == ["tt 5.0 GHz", "tt 4.6875 GHz", "ss 5.0 GHz", "ss 4.6875 GHz",
                                    "ff 5.0 GHz", "ff 4.6875 GHz"]
    assert jitter["ring devices"][1:3] == ["0.70 ps", "0.80 ps"]
    assert jitter["total"][5:7] == ["1.05 ps", "1.23 ps"]


# ----------------------------------------------------------------------------
# Worst of several corners
# ----------------------------------------------------------------------------

def test_both_orders_of_the_corners_give_the_same_worst(run, tmp_path):
    other = tmp_path / "reordered"
    shutil.copytree(run, other)
    shutil.copy(CASES / "values_reordered.csv", other / "spec" / "values.csv")
    corners, rows = datasheet.read_rows()
    forward = datasheet.read_run(run, rows, corners, COMMIT).results
    backward = datasheet.read_run(other, rows, corners, COMMIT).results

    assert {name: result.worst for name, result in forward.items()} == \
           {name: result.worst for name, result in backward.items()}
    assert forward["lock_6p5"].worst == (1.0, "tt")                  # equal at every corner
    assert forward["cold_start"].worst == (6.05091, "ff")

    assert generate(run, tmp_path / "forward.md") == 0
    assert generate(other, tmp_path / "backward.md") == 0
    assert section((tmp_path / "forward.md").read_text(), 5) == section((tmp_path / "backward.md").read_text(), 5)


# ----------------------------------------------------------------------------
# Every row, and what the first line says
# ----------------------------------------------------------------------------

def test_every_row_of_the_specification_appears(run, tmp_path):
    assert generate(run, tmp_path / "datasheet.md") == 0
    text = (tmp_path / "datasheet.md").read_text()
    rows = table_rows(section(text, 5))
    shown = {name.removesuffix(" (stretch)").removesuffix(" (design)") for name in rows}

    names = spec_names()
    assert names and set(names) <= shown
    assert rows["duty_error (stretch)"][9] == "missed"
    assert rows["step_recovery_plus (design)"][3] == "none"


def test_first_line_names_the_generator_the_run_and_the_commits(run, tmp_path):
    assert generate(run, tmp_path / "datasheet.md") == 0
    first = (tmp_path / "datasheet.md").read_text().splitlines()[0]

    assert first.startswith("Generated by gumlock/datasheet.py (`python3 -m gumlock.datasheet ")
    assert str(run) in first
    assert f"of commit {COMMIT}" in first
    assert "at commit " in first


def test_open_items_are_listed_with_their_reasons(run, tmp_path):
    assert generate(run, tmp_path / "datasheet.md") == 0
    rows = table_rows(section((tmp_path / "datasheet.md").read_text(), 9))

    assert rows["lock"][1] == "at ff the ring's phase drifts by 2.58 % of a period over the lock window"
    assert rows["flow"][1] == "bench: stock OpenROAD flow on the logic with STA at slow and fast"
    assert "duty_error" in rows


# ----------------------------------------------------------------------------
# Inputs that stop it, with nothing written
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, place, message", [
    ("report_not_json.json", "report.json", "is not JSON"),
    ("report_missing_item.json", "report.json", "no result for the row cold_start"),
    ("report_text_figure.json", "report.json", "spec.power is '1.62547 mW', not a number"),
    ("report_unknown_status.json", "report.json", "unknown status 'passed'"),
    ("values_text_value.csv", "spec/values.csv", "'low' is not a number"),
])
def test_a_garbled_input_writes_nothing(run, tmp_path, capsys, case, place, message):
    shutil.copy(CASES / case, run / place)
    out = tmp_path / "datasheet.md"
    assert generate(run, out) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv", "spec/model/ss/command.log",
                                     "spec/loop/tt/command.log"])
def test_a_missing_input_writes_nothing(run, tmp_path, capsys, missing):
    (run / missing).unlink()
    out = tmp_path / "datasheet.md"
    assert generate(run, out) == 1
    assert "is missing" in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_run_folder_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(tmp_path / "nowhere", out) == 1
    assert "run folder" in capsys.readouterr().err
    assert not out.exists()


def test_a_figure_that_is_text_in_a_printout_writes_nothing(run, tmp_path, capsys):
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("jitter_5g_ring_ps = 0.695762", "jitter_5g_ring_ps = high"))
    out = tmp_path / "datasheet.md"
    assert generate(run, out) == 1
    assert "jitter_5g_ring_ps = 'high' is not a number" in capsys.readouterr().err
    assert not out.exists()


def test_a_jitter_source_the_budget_does_not_know_writes_nothing(run, tmp_path, capsys):
    log = run / "spec" / "model" / "ff" / "command.log"
    log.write_text(log.read_text() + "jitter_5g_divider_ps = 0.01\n")
    out = tmp_path / "datasheet.md"
    assert generate(run, out) == 1
    assert "divider" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("option, case, message", [
    ("--pending", "pending_unparsed", "not a key and a reason"),
    ("--wire-table", "wire_double_text_margin.csv", "margin_2x 'wide' is not a number"),
    ("--wire-table", "missing.csv", "is missing"),
])
def test_a_garbled_table_beside_the_run_writes_nothing(run, tmp_path, capsys, option, case, message):
    out = tmp_path / "datasheet.md"
    assert generate(run, out, option, str(CASES / case)) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_run_outside_any_tree_needs_its_commit(run, tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert generate(run, out, commit=None) == 1
    assert "--run-commit" in capsys.readouterr().err
    assert not out.exists()


def test_without_the_block_power_table_the_total_stands_alone(run, tmp_path):
    out = tmp_path / "datasheet.md"
    assert generate(run, out, "--block-power", str(tmp_path / "none.csv")) == 0
    power = table_rows(section(out.read_text(), 7))
    assert set(power) == {"Block", "analog total, in lock at 4.6875 GHz", "logic"}
