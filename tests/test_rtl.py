# ----------------------------------------------------------------------------
# test_rtl.py    lint, synthesis read and reset test of the logic
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT        = Path(__file__).resolve().parent.parent
RTL         = ROOT / "rtl"
RESET_TEST  = ROOT / "tb" / "reset_test.sv"
TOP         = "gumlock_logic"
RESULT_LINE = re.compile(r"reset_unknown_outputs = (\d+)")


class RtlCheckError(ValueError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    names = {path.stem for path in files}
    if TOP not in names:
        raise RtlCheckError(f"{TOP}.sv missing from {RTL}")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def parse_unknown(text):
    """The reset test's count of unknown output bits. Its output must be the
    one result line and nothing else."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise RtlCheckError(f"expected one result line, got {len(lines)}: {lines!r}")
    match = RESULT_LINE.fullmatch(lines[0])
    if match is None:
        raise RtlCheckError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


def reset_test(folder, files):
    """Builds and runs the reset test on the given RTL files in folder and
    returns its count."""
    image = folder / "reset_test.vvp"
    build = run([tool("iverilog"), "-g2012", "-o", str(image), str(RESET_TEST),
                 *map(str, files)], folder)
    assert build.returncode == 0, build.stdout + build.stderr
    assert build.stdout.strip() == "" and build.stderr.strip() == "", build.stdout + build.stderr

    result = run([tool("vvp"), "-n", str(image)], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_unknown(result.stdout)


def planted_copy(folder, old, new):
    """Copies the RTL into folder with one replacement in the top."""
    files = []
    for path in sources():
        text = path.read_text()
        if path.stem == TOP:
            assert text.count(old) == 1, f"{old!r} not found once in {path.name}"
            text = text.replace(old, new)
        copy = folder / path.name
        copy.write_text(text)
        files.append(copy)
    return files


# ----------------------------------------------------------------------------
# Result line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, count", [
    ("reset_unknown_outputs = 0\n", 0),
    ("reset_unknown_outputs = 7\n", 7),
    ("\nreset_unknown_outputs = 164\n\n", 164),
])
def test_parse_unknown(text, count):
    assert parse_unknown(text) == count


@pytest.mark.parametrize("text", [
    "",
    "reset_unknown_outputs = \n",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = -1\n",
    "reset_unknown_outputs=3\n",
    "reset_unknown_outputs = 3 bits\n",
    "reset_unknown_outputs = 3\nreset_unknown_outputs = 0\n",
    "reset_unknown_outputs = 0\nreset_test.sv:170: $finish called\n",
    "VCD warning\nreset_unknown_outputs = 0\n",
])
def test_parse_unknown_rejects(text):
    with pytest.raises(RtlCheckError):
        parse_unknown(text)


def test_missing_tool_fails():
    with pytest.raises(pytest.fail.Exception):
        tool("nokit-verilator")


def test_missing_top_raises(tmp_path, monkeypatch):
    (tmp_path / "sequencer.sv").write_text("module sequencer; endmodule\n")
    monkeypatch.setattr(sys.modules[__name__], "RTL", tmp_path)
    with pytest.raises(RtlCheckError):
        sources()


# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------

def test_verilator_lint_clean():
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP,
                  *map(str, sources())], ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_synthesis_checks():
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files} --top {TOP}; hierarchy -check -top {TOP}; "
              f"synth -top {TOP}; check -assert; stat")
    result = run([tool("yosys"), "-p", script], ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Found and reported 0 problems" in output, output

    # The last stat section is the whole synthesised top
    cells = re.findall(r"^\s+(\d+)\s+cells$", output, re.MULTILINE)
    flops = re.findall(r"^\s+(\d+)\s+\$_(?:S?DFFE?|ALDFF)\w*$", output, re.MULTILINE)
    assert cells and int(cells[-1]) > 0, output
    assert flops, output


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_outputs_known(tmp_path):
    assert reset_test(tmp_path, sources()) == 0


def test_reset_test_counts_planted_bits(tmp_path):
    """An output driven unknown must be counted at every check, bit by bit:
    two planted bits count twice as often as one."""
    one = tmp_path / "one"
    two = tmp_path / "two"
    one.mkdir()
    two.mkdir()

    single = planted_copy(one, "assign cp_en       = cp_en_seq  & ~ref_stopped;",
                          "assign cp_en       = 1'bx;")
    double = planted_copy(two, ".ratio         (m),",
                          ".ratio         (),")
    top = two / f"{TOP}.sv"
    top.write_text(top.read_text().replace("endmodule", "    assign m = 2'bxx;\n\nendmodule"))

    count_single = reset_test(one, single)
    count_double = reset_test(two, double)
    assert count_single > 0
    assert count_double == 2 * count_single


def test_reset_test_counts_the_monitor_outputs(tmp_path):
    """bb_en is counted as cp_en is, and monitor_stuck twice as often, on its
    pin and in result bit 4."""
    counts = []
    for name, old in (("cp_en", "assign cp_en       = cp_en_seq  & ~ref_stopped;"),
                      ("bb_en", "assign bb_en       = bb_en_seq  & ~ref_stopped;"),
                      ("monitor_stuck", ".stuck      (monitor_stuck)")):
        folder = tmp_path / name
        folder.mkdir()
        if name == "monitor_stuck":
            files = planted_copy(folder, old, ".stuck      ()")
            top = folder / f"{TOP}.sv"
            top.write_text(top.read_text().replace("endmodule", "    assign monitor_stuck = 1'bx;\n\nendmodule"))
        else:
            files = planted_copy(folder, old, f"assign {name:<11} = 1'bx;")
        counts.append(reset_test(folder, files))
    assert counts[0] > 0
    assert counts[1] == counts[0]
    assert counts[2] == 2 * counts[0]          # the pin and result bit 4
