"""Logic testbench in Icarus, on the RTL and on a planted fault."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from helpers import tool

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "control_tb.sv"
RTL = ROOT / "rtl" / "control.sv"
FAULTS = [ROOT / "tests" / "faults" / name
          for name in ("logic_last_period.patch", "logic_comparator_enable.patch")]

SUMMARY = re.compile(r"^(failures|unknown_outputs) = (\d+)$")


def parse_summary(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        pytest.fail(f"bench printed no summary:\n{text}")
    figures = {}
    for line in lines[-2:]:
        match = SUMMARY.match(line)
        if match is None:
            pytest.fail(f"unparsed summary line: {line!r}")
        figures[match.group(1)] = int(match.group(2))
    if set(figures) != {"failures", "unknown_outputs"}:
        pytest.fail(f"summary lines are {lines[-2:]}")
    return figures


def run_bench(rtl, work):
    image = work / "control_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(rtl)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_summary_parser():
    assert parse_summary("x\nfailures = 3\nunknown_outputs = 0\n") == {
        "failures": 3, "unknown_outputs": 0}
    for garbled in ("failures = 0\n", "failures = 0\nunknown_outputs = -1\n",
                    "failures = 0\nunknown_outputs = 0\ntrailing\n",
                    "failures = 0\nfailures = 0\n"):
        with pytest.raises(pytest.fail.Exception):
            parse_summary(garbled)


def test_control_bench(tmp_path):
    output = run_bench(RTL, tmp_path)
    figures = parse_summary(output)
    assert figures["unknown_outputs"] == 0, output
    assert figures["failures"] == 0, output


@pytest.mark.parametrize("fault", FAULTS, ids=lambda path: path.stem)
def test_bench_catches_fault(tmp_path, fault):
    copy = tmp_path / "rtl" / "control.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    apply = subprocess.run([tool("patch"), "-p1", "-i", str(fault)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert apply.returncode == 0, apply.stdout + apply.stderr
    assert copy.read_text() != RTL.read_text()

    figures = parse_summary(run_bench(copy, tmp_path))
    assert figures["failures"] > 0
