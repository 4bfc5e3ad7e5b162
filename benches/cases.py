#!/usr/bin/env python3
"""Channel cases at tt: a 5 nA input, a DAC code step and a residual step during a run."""
import argparse
import math
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
from swelta.cases import Case, read_conversions, report  # noqa: E402
from swelta.conversion import FIRST_VALID, MeasurementError, parse_figures  # noqa: E402

CONFIG = Path("build") / "cases" / "cases.toml"
RUN_FOLDER = Path("build") / "signoff" / "cases.sim.cases" / "spec" / "cases" / "tt"
RESULTS = "cases.txt"

DAC_SWITCH = "@m.xchannel.xdac.xsink{unit}.xsteer.xm_we.msky130_fd_pr__nfet_01v8[id]"

# each simulation may take the whole bench's time
MINUTES = 120

# Conversion k closes in frame k - 1 after reset, on the turn-off of the firing that started at
# its clock 0, and VALID rises first at conversion FIRST_VALID.
# The synchronizer's two edges follow the end of reset, and clock 0 is the third edge.
SYNCHRONIZER_EDGES = 2
CLOCK_ZERO = (channel.RUN_START + (math.floor((channel.T_RESET - channel.RUN_START) / channel.PERIOD) + 1
                                   + SYNCHRONIZER_EDGES) * channel.PERIOD + 1e-9)
FRAME = 100e-6
FIRST_FRAME = CLOCK_ZERO + (FIRST_VALID - 1) * FRAME

# The code step's load rises 150 ns after a clock edge, in the frame where conversion FIRST_VALID + 1
# closes (about 20 us after clock 0) and before the second firing at clock 250, so no reference is
# on when unit 6 turns on. The residual step comes 100 ns after a clock 0, while that clock's firing
# is on, and leaves 100 nA to integrate until clock 250.
CASES = [
    Case("small", faradic=5e-9, code_before=5, conversions=2, stop=FIRST_FRAME + FRAME + 30e-6),
    Case("step", faradic=40e-9, code_before=5, code_after=6, t_code_step=FIRST_FRAME + FRAME + 39.949e-6,
         conversions=5, stop=FIRST_FRAME + 4 * FRAME + 30e-6),
    Case("residual_step", faradic=0.0, faradic_after=100e-9, t_faradic_step=FIRST_FRAME + 0.1e-6, code_before=5,
         conversions=4, stop=FIRST_FRAME + 3 * FRAME + 30e-6),
]


def control(case, vdd):
    half = f"{vdd / 2:.4g}"
    dac = [DAC_SWITCH.format(unit=unit) for unit in case.units]
    enable = f"v(xchannel.sink{max(case.units)})"
    lines = [
        ".control",
        "set num_threads=1",
        "save v(valid) v(layer) v(we) v(xchannel.vout) v(xchannel.vcm) " + " ".join(f"v({pin})" for pin in channel.PINS),
        "save " + " ".join(dac + ([enable] if case.code_steps else [])),
        *channel.solver_settings(),
        f"tran 50n {case.stop * 1e6:g}u 0 100n",
        "",
        "let electrode = v(layer) - v(we)",
        "* ngspice gives a BSIM4 drain current in the device's own orientation, so its sign flips",
        "* when a switch conducts backwards; the sink units take the magnitude and remove it from WE.",
        f"let dac = -({' + '.join(f'abs({switch})' for switch in dac)})",
    ]

    # DAC step
    if case.code_steps:
        # The unit's driver follows the supply ramp at start-up, so the search starts just before the step.
        lines += [f"meas tran t_step when {enable} = {half} td = {(case.t_code_step - 1e-6) * 1e6:g}u cross = 1",
                  'echo "swelta t_step = $&t_step"']

    # integrator excursion after a residual step
    if case.faradic_steps:
        lines += [f"meas tran vcm_level find v(xchannel.vcm) at = {case.t_faradic_step * 1e6:g}u",
                  f"meas tran vout_top max v(xchannel.vout) from = {case.t_faradic_step * 1e6:g}u",
                  f"meas tran vout_bottom min v(xchannel.vout) from = {case.t_faradic_step * 1e6:g}u",
                  "let vout_high = vout_top - vcm_level", "let vout_low = vcm_level - vout_bottom",
                  'echo "swelta vout_high = $&vout_high"', 'echo "swelta vout_low = $&vout_low"']

    # conversions
    # Window edges are the VALID rises, which share the clock edge that turns the reference off.
    for k in range(1, case.conversions + 1):
        lines += ["", f"meas tran t_valid_{k} when v(valid) = {half} rise = {k}", f"let t_read = t_valid_{k} + 100n"]
        for pin in channel.PINS:
            lines += [f"meas tran {pin}_{k} find v({pin}) at = $&t_read", f'echo "swelta {pin}_{k} = $&{pin}_{k}"']
        if k == 1:
            total = " + ".join(f"{1 << bit} * (count_tot{bit}_1 gt {half})" for bit in range(10))
            lines += [f"let t_start = t_valid_1 - 200n * ({total})", 'echo "swelta t_start = $&t_start"',
                      "let t_from = t_start"]
        else:
            lines.append(f"let t_from = t_valid_{k - 1}")
        lines += [
            f"meas tran electrode_from_{k} find electrode at = $&t_from",
            f"meas tran electrode_to_{k} find electrode at = $&t_valid_{k}",
            f"let electrode_step_{k} = electrode_to_{k} - electrode_from_{k}",
            f"meas tran dac_charge_{k} integ dac from = $&t_from to = $&t_valid_{k}",
        ]
        lines += [f'echo "swelta {name}_{k} = $&{name}_{k}"' for name in ("t_valid", "electrode_step", "dac_charge")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figure_names(case):
    names = ["t_start"] + (["t_step"] if case.code_steps else [])
    names += ["vout_high", "vout_low"] if case.faradic_steps else []
    for k in range(1, case.conversions + 1):
        names += [f"{name}_{k}" for name in ("t_valid", "electrode_step")]
        names += [f"{pin}_{k}" for pin in channel.PINS]
    return names


def write_case(folder, case, header, netlist, logic, vdd):
    deck = channel.write_deck(folder, case.name, case.parameters, header, netlist, logic,
                              clock_stop=case.stop + 1e-6)
    circuit = deck.read_text().split("\n.control", 1)[0]
    deck.write_text(circuit + "\n" + control(case, vdd))
    return deck


def run():
    folder = Path(channel.environment("SIGNOFF_DIR"))
    header = channel.environment("SIGNOFF_HEADER")
    netlist = channel.environment("SIGNOFF_NETLIST")
    vdd = float(channel.environment("SIGNOFF_VDD"))
    logic = ROOT / "build" / "rtl" / "control.vvp"
    if not logic.exists():
        raise MeasurementError(f"{logic} is missing; run make rtl first")
    (folder / ".spiceinit").write_text(channel.INIT)

    # every case, one thread each
    decks = [write_case(folder, case, header, netlist, logic, vdd) for case in CASES]

    def timed(deck):
        begin = time.monotonic()
        text = channel.simulate(deck, 60 * MINUTES)
        return text, (time.monotonic() - begin) / 60

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = list(pool.map(timed, decks))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # tables and figures
    lines = []
    unbalanced = []
    for case, (text, minutes) in zip(CASES, runs):
        figures = parse_figures(text, figure_names(case))
        conversions = read_conversions(case, figures, vdd)
        if any(conversion.applied_fc is None for conversion in conversions):
            unbalanced.append(case.name)
        case_lines, case_figures = report(case, conversions, figures)
        lines += case_lines + [f"run time {minutes:.1f} min", ""]
        for name, value in case_figures.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    (folder / RESULTS).write_text("\n".join(lines))
    print("\n".join(lines))

    # The tables stand, but a case without its charge balance is not a complete run.
    if unbalanced:
        print("cases bench failed: no charge balance for " + ", ".join(unbalanced), file=sys.stderr)
        return 1
    return 0


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f'"{value}"' if isinstance(value, str) else str(value)


def write_configuration():
    """The main configuration's cells, each drawn or schematic as there, with the cases bench alone."""
    main = tomllib.loads((ROOT / "signoff" / "swelta.toml").read_text())
    cells = main["library"]["cells"]
    text = [f'include = "signoff/swelta.limits.toml"', "", "[library]", f"cells = {toml_value(cells)}",
            f'schematic = "{main["library"]["schematic"]}"']
    for cell in main.get("cell", []):
        text += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    text += ["", "[[bench]]", 'name = "cases"', 'command = "python3 benches/cases.py --run"',
             f"cell = {toml_value(cells)}", f"minutes = {MINUTES}", ""]
    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text("\n".join(text))


def main():
    write_configuration()
    results = ROOT / RUN_FOLDER / RESULTS
    results.unlink(missing_ok=True)
    status = subprocess.run(["signoff", "sim", str(CONFIG), "cases", "--corner", "tt"], cwd=ROOT).returncode
    if results.exists():
        print(results.read_text())
    return status


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="simulate the cases inside a signoff command bench")
    try:
        sys.exit(run() if parser.parse_args().run else main())
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"cases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
