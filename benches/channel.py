#!/usr/bin/env python3
"""Channel bench: both ramp polarities at one corner, printing the worst residual and the supply current."""
import os
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from swelta.conversion import (MeasurementError, bus_value, flag_value, parse_figures,  # noqa: E402
                               residual_na, worst_against)

EXPECTED_NA = 40.0
PINS = [f"count_ref{bit}" for bit in range(10)] + [f"count_tot{bit}" for bit in range(10)] + ["negative", "overrange"]
FIGURES = ["t_first", "t_second", "supply_current", "vout_max", "vout_min"] + [
    f"{pin}_{which}" for pin in PINS for which in ("first", "second")]
INIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


# clock edges: a burst for the DAC load in reset, then the clock from 78 us
PERIOD = 200e-9
BURST_START = 1e-6
BURST_PERIODS = 50
RUN_START = 78e-6
CLOCK_STOP = 600e-6


def write_clock(folder):
    starts = [BURST_START + k * PERIOD for k in range(BURST_PERIODS)]
    starts += [RUN_START + k * PERIOD for k in range(round((CLOCK_STOP - RUN_START) / PERIOD))]
    lines = ["0 0s"]
    for start in starts:
        lines += [f"{start:.9e} 1s", f"{start + PERIOD / 2:.9e} 0s"]
    (folder / "clock.txt").write_text("\n".join(lines) + "\n")


def write_deck(folder, name, parameters, header, netlist, logic):
    kit_cells = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    template = (ROOT / "benches" / "channel.sp").read_text()
    title, body = template.split("\n", 1)
    deck = folder / f"channel_{name}.sp"
    write_clock(folder)
    circuit, control = body.split("\n.control", 1)
    # the run's parameters come last, so they win over the template's defaults
    deck.write_text("\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {kit_cells}",
        f".include {ROOT / 'cells' / 'channel.spice'}",
        f'.model swelta_control d_cosim simulation="ivlng" sim_args=["{logic}"]',
        circuit,
        *[f".param {key} = {value}" for key, value in parameters.items()],
        ".control" + control.replace("wrdata waveform.txt", f"wrdata waveform_{name}.txt"),
    ]))
    return deck


def bench_seconds():
    """The bench's own time limit in the configuration, which each ngspice process also gets."""
    config = tomllib.loads((ROOT / "signoff" / "swelta.toml").read_text())
    for bench in config.get("bench", []):
        if bench.get("name") == "channel" and "minutes" in bench:
            return 60 * bench["minutes"]
    raise MeasurementError("signoff/swelta.toml gives the channel bench no minutes")


def solver_settings():
    """The option lines of the channel deck's control section, for decks built on its circuit."""
    control = (ROOT / "benches" / "channel.sp").read_text().split("\n.control", 1)[1]
    return [line for line in control.splitlines() if line.startswith(("option ", "set xtrtol"))]


def simulate(deck, seconds):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=seconds)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited {result.returncode} on {deck.name}; see {log}")
    # The logic runs ahead of the analog solver across a rejected time step, and d_cosim drops
    # an input change that falls into that gap, with this warning.
    if "simulated event is in the past" in text:
        raise MeasurementError(f"d_cosim dropped an input change in {deck.name}; see {log}")
    return text


def conversions(figures, vdd):
    result = []
    for which in ("first", "second"):
        def level(pin):
            return flag_value(figures[f"{pin}_{which}"], vdd, f"{pin}_{which}")

        if level("overrange"):
            raise MeasurementError(f"the {which} measured conversion is an overrange frame")
        result.append((bus_value([level(f"count_ref{bit}") for bit in range(10)]),
                       bus_value([level(f"count_tot{bit}") for bit in range(10)]),
                       level("negative")))
    return result


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    logic = ROOT / "build" / "rtl" / "control.vvp"
    if not logic.exists():
        raise MeasurementError(f"{logic} is missing; run make rtl first")
    (folder / ".spiceinit").write_text(INIT)

    decks = [write_deck(folder, "rising", {"polarity": 1}, header, netlist, logic),
             write_deck(folder, "falling", {"polarity": -1}, header, netlist, logic)]
    seconds = bench_seconds()
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = list(pool.map(simulate, decks, [seconds] * len(decks)))

    signed = []
    currents = []
    for polarity, text in zip((1, -1), logs):
        figures = parse_figures(text, FIGURES)
        residual = residual_na(conversions(figures, vdd))
        name = "rising" if polarity > 0 else "falling"
        print(f"residual_{name}_na = {residual:.4f}")
        print(f"vout_swing_{name}_v = {figures['vout_max'] - figures['vout_min']:.4f}")
        signed.append(polarity * residual)
        currents.append(-figures["supply_current"] * 1e6)
    print(f"residual_na = {worst_against(signed, EXPECTED_NA):.4f}")
    print(f"idd_ua = {max(currents):.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
