"""swelta.dnl on synthetic transfers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NORMAL = 80e-9


def write_transfer(folder, steps, name="dnl_transfer.txt"):
    current = -15 * NORMAL
    lines = [f"{-15} {current:.12e}"]
    for code, step in zip(range(-14, 16), steps):
        current += step
        lines.append(f"{code} {current:.12e}")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, folder=None):
    environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "swelta.dnl", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def steps_with(changes):
    steps = [NORMAL] * 30
    for index, step in changes.items():
        steps[index] = step
    return steps


def test_ideal_transfer(tmp_path):
    found = figures(run(write_transfer(tmp_path, steps_with({}))))
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["unit_na"] == pytest.approx(80, abs=1e-6)


def test_reads_the_run_folder_by_default(tmp_path):
    write_transfer(tmp_path, steps_with({}))
    assert figures(run(folder=tmp_path))["unit_na"] == pytest.approx(80, abs=1e-6)


# One step of 104 nA and one of 72 nA: the end-point LSB is 2416 nA / 30 = 80.5333 nA,
# so the wide step has DNL 104 / 80.5333 - 1 = 0.291391, and INL peaks at the same value
# next to it, whichever end of the transfer it sits at.
@pytest.mark.parametrize("changes", [{0: 104e-9, 29: 72e-9}, {29: 104e-9, 0: 72e-9}],
                         ids=["worst_first", "worst_last"])
def test_worst_step_in_either_order(tmp_path, changes):
    found = figures(run(write_transfer(tmp_path, steps_with(changes))))
    assert found["dnl_lsb"] == pytest.approx(0.291391, abs=1e-5)
    assert found["inl_lsb"] == pytest.approx(0.291391, abs=1e-5)
    assert found["unit_na"] == pytest.approx(80.5333, abs=1e-3)


# A short step of 48 nA outweighs a wide one of 96 nA: LSB 2384 nA / 30 = 79.4667 nA,
# DNL -0.395973 and +0.208054; INL climbs to 0.322148 just before the short step.
@pytest.mark.parametrize("changes", [{4: 96e-9, 18: 48e-9}, {4: 48e-9, 18: 96e-9}],
                         ids=["worst_last", "worst_first"])
def test_negative_worst_step(tmp_path, changes):
    found = figures(run(write_transfer(tmp_path, steps_with(changes))))
    assert found["dnl_lsb"] == pytest.approx(0.395973, abs=1e-5)
    assert found["unit_na"] == pytest.approx(79.4667, abs=1e-3)
    assert found["inl_lsb"] > 0.2


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "nothing_here.txt")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = write_transfer(tmp_path, steps_with({}))
    text = path.read_text().replace("3 ", "3 Simulation interrupted ", 1)
    path.write_text(text)
    done = run(path)
    assert done.returncode != 0
    assert "expected 'code current'" in done.stderr or "not a number" in done.stderr


def test_unreadable_number_fails(tmp_path):
    path = write_transfer(tmp_path, steps_with({}))
    lines = path.read_text().splitlines()
    lines[15] = "0 -nan(ind)"
    path.write_text("\n".join(lines) + "\n")
    done = run(path)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_short_file_fails(tmp_path):
    path = write_transfer(tmp_path, steps_with({}))
    path.write_text("\n".join(path.read_text().splitlines()[:30]) + "\n")
    done = run(path)
    assert done.returncode != 0
    assert "missing [15]" in done.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "dnl_transfer.txt"
    path.write_text("")
    assert run(path).returncode != 0
