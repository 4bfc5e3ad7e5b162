#!/usr/bin/env python3
"""Control logic through the stock OpenROAD flow, with its slack, routing and power figures."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "control" / "base"
LOGS = WORK / "logs" / "sky130hd" / "control" / "base"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "control.sdc"
THREADS = 2
SUPPLY_VOLTS = 1.8

CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


class FlowError(Exception):
    pass


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # ABC hangs under a long TMPDIR.
    env.update(SWELTA_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES=str(THREADS))
    return env


def run(command, log, env, timeout=1800):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=WORK, env=env, stdout=stream,
                              stderr=subprocess.STDOUT, timeout=timeout)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}")
    return Path(log).read_text()


def liberty(corner):
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNER_LIBS[corner]


def session(corner, body):
    """Tcl for one corner on the routed database, with OpenRCX parasitics."""
    rules = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/rcx_patterns.rules"
    return f"""read_db {RESULTS / '6_final.odb'}
read_liberty {liberty(corner)}
set ::clock_tree_built 1
read_sdc {SDC}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
{body}
exit
"""


def openroad(name, tcl, env):
    script = WORK / f"{name}.tcl"
    script.write_text(tcl)
    text = run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(script)],
               WORK / f"{name}.log", env)
    figures = dict(re.findall(r"^figure (\w+) (\S+)$", text, re.M))
    return {key: float(value) for key, value in figures.items()}


def slacks(corner, env):
    body = """puts "figure setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -group_path_count 3"""
    figures = openroad(f"timing_{corner}", session(corner, body), env)
    if set(figures) != {"setup", "hold"}:
        raise FlowError(f"no slack from the {corner} session")
    return figures


def route_violations(report):
    metrics = json.loads(report.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{report} has no {key}")
    return int(metrics[key])


def bench_figures(text, what):
    """The last two lines of a logic bench run, failures first."""
    lines = [line.strip() for line in text.splitlines() if line.strip()][-2:]
    found = [re.fullmatch(r"(failures|unknown_outputs) = (\d+)", line) for line in lines]
    if len(found) != 2 or not all(found) or [m.group(1) for m in found] != ["failures", "unknown_outputs"]:
        raise FlowError(f"{what} printed no summary")
    return {m.group(1): int(m.group(2)) for m in found}


def worst(corners, key):
    """Least slack of one kind over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(figures[key] for figures in corners.values())


def supply_ua(watts):
    return watts / SUPPLY_VOLTS * 1e6


def gate_level(env):
    """The logic bench on the routed netlist, whole and as the workload run with its VCD."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    image = WORK / "gate_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(image),
         str(ROOT / "tb/control_tb.sv"), str(RESULTS / "6_final.v"),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        WORK / "gate_build.log", env)
    whole = bench_figures(run(["vvp", "-n", str(image)], WORK / "gate_bench.log", env),
                          "the gate-level bench")
    vcd = WORK / "workload.vcd"
    workload = bench_figures(run(["vvp", "-n", str(image), "+workload", f"+vcd={vcd}"],
                                 WORK / "gate_workload.log", env), "the workload run")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError("the workload run wrote no VCD")
    return whole, workload, vcd


def power(vcd, env):
    body = f"""read_vcd -scope control_tb/dut {vcd}
report_activity_annotation
report_power
puts "figure total [lindex [sta::design_power [sta::cmd_scene]] 3]\""""
    figures = openroad("power_typical", session("typical", body), env)
    text = (WORK / "power_typical.log").read_text()
    match = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    if "total" not in figures or match is None or int(match.group(1)) < 100:
        raise FlowError("the VCD did not annotate the netlist")
    return figures["total"]


def main():
    global WORK, RESULTS, LOGS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG, help="flow configuration (config.mk)")
    parser.add_argument("--work", type=Path, default=WORK, help="work folder, emptied first")
    args = parser.parse_args()
    WORK = args.work.resolve()
    RESULTS = WORK / RESULTS.relative_to(ROOT / "build" / "flow")
    LOGS = WORK / LOGS.relative_to(ROOT / "build" / "flow")

    env = environment()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    run(["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={args.config.resolve()}", f"WORK_HOME={WORK}"],
        WORK / "flow.log", env, timeout=3600)
    violations = route_violations(LOGS / "5_2_route.json")
    corners = {corner: slacks(corner, env) for corner in ("slow", "fast")}
    whole, workload, vcd = gate_level(env)
    watts = power(vcd, env)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime) / 60

    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.3f}")
    print(f"setup_slack_ns = {worst(corners, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(corners, 'hold'):.3f}")
    print(f"route_violations = {violations}")
    print(f"gate_failures = {whole['failures'] + workload['failures']}")
    print(f"gate_unknown_outputs = {whole['unknown_outputs'] + workload['unknown_outputs']}")
    print(f"logic_power_uw = {watts * 1e6:.2f}")
    print(f"logic_supply_ua = {supply_ua(watts):.2f}")
    print(f"cpu_minutes = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
