#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "crossings.toml"

# name, process, supply, temperature, passives
CROSSINGS = [
    ("ss_low_cold", "ss", 1.71, 0, "high"),
    ("ff_low_hot", "ff", 1.71, 70, "low"),
    ("ss_low_passives", "ss", 1.71, 0, "low"),
    ("ff_high_passives", "ff", 1.89, 70, "high"),
]

# block: its shortest bench
BENCHES = {
    "comparator": "comparator",
    "ota": "ota_loop",
    "dump": "dump_loop",
    "vcm": "noise",
    "dac, deint": "charge",
}


def write_config():
    text = (ROOT / "signoff" / "swelta.toml").read_text()
    # faults belong to the sign-off run, not to these extra corners
    text = re.sub(r"\n\[\[fault\]\]\n(?:[^\[\n][^\n]*\n?)*", "\n", text)
    corners = "".join(
        f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        f'res = "{passives}"\ncap = "{passives}"\n'
        for name, process, vdd, temp, passives in CROSSINGS)
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(f'name = "crossings"\n{text}{corners}')


def simulate(job):
    bench, corner = job
    result = subprocess.run(
        ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
         "--out", str((FOLDER / f"{bench}-{corner}").relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True)
    return bench, corner, result.returncode, result.stdout + result.stderr


def main():
    write_config()
    jobs = [(bench, corner[0]) for bench in BENCHES.values() for corner in CROSSINGS]
    failed = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        for bench, corner, code, output in pool.map(simulate, jobs):
            print(f"== {bench} at {corner} (exit {code})")
            print(output.strip())
            failed += code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
