#!/usr/bin/env python3
"""Channel bench: both ramp polarities at one corner, printing the worst residual and the supply current."""
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from swelta.comparator import crossings  # noqa: E402
from swelta.events import read_channel_waveform  # noqa: E402
from swelta.conversion import (MeasurementError, bus_value, flag_value, parse_figures,  # noqa: E402
                               reset_time, residual_na, worst_against)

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


def write_clock(folder, stop=CLOCK_STOP):
    starts = [BURST_START + k * PERIOD for k in range(BURST_PERIODS)]
    starts += [RUN_START + k * PERIOD for k in range(round((stop - RUN_START) / PERIOD) + 1)]
    lines = ["0 0s"]
    for start in starts:
        lines += [f"{start:.9e} 1s", f"{start + PERIOD / 2:.9e} 0s"]
    (folder / "clock.txt").write_text("\n".join(lines) + "\n")


def write_deck(folder, name, parameters, header, netlist, logic, clock_stop=CLOCK_STOP):
    kit_cells = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    template = (ROOT / "benches" / "channel.sp").read_text()
    title, body = template.split("\n", 1)
    deck = folder / f"channel_{name}.sp"
    write_clock(folder, clock_stop)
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


# A run that another bench at the same corner has already made, on the same deck, is shared
# rather than simulated again: the model bench replays the channel bench's run at tt. A run is
# found by a hash of everything that ngspice reads (the deck, every file it includes, the clock
# edges and the logic), so a shared run is the same simulation, event for event.
SHARED = ROOT / "build" / "channel_runs"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.IGNORECASE | re.MULTILINE)
LOGIC = re.compile(r'sim_args=\["([^"]+)"\]')


def run_key(deck):
    """SHA-256 of a deck and of everything it reads, where each path counts by its content only."""
    digest = hashlib.sha256()
    seen = set()

    def add(name, folder):
        path = Path(name) if Path(name).is_absolute() else folder / name
        if not path.is_file():
            path = deck.parent / name
        if not path.is_file():
            raise MeasurementError(f"{path}, which {deck.name} reads, is missing")
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        text = path.read_text(errors="replace")
        # A comment line changes no run; the netlist's first line names the bench that wrote it.
        data = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")).encode()
        digest.update(str(len(data)).encode() + b"\0" + data)
        for inner in INCLUDE.findall(text):
            add(inner, path.parent)

    text = deck.read_text()
    names = INCLUDE.findall(text) + LOGIC.findall(text)
    for name in names:
        text = text.replace(name, "<file>")
    digest.update(text.encode())
    for name in names + ["clock.txt", ".spiceinit"]:
        add(name, deck.parent)
    return digest.hexdigest()


def outputs(deck):
    name = deck.stem.removeprefix("channel_")
    return [deck.with_suffix(".log"), deck.parent / f"waveform_{name}.txt"]


def simulate_shared(deck, seconds):
    """simulate(), or the stored result of the same run when another bench has made it.

    Returns the log's text and whether it was simulated here. A lock on the run's key makes a
    bench that starts while the other simulates wait for it rather than run it twice.
    """
    key = run_key(deck)
    store = SHARED / key
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "done").exists():
            for path in outputs(deck):
                shutil.copyfile(store / path.name, path)
            # simulate() checked this log before it was stored
            return deck.with_suffix(".log").read_text(), False
        text = simulate(deck, seconds)
        partial = SHARED / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in outputs(deck):
            shutil.copyfile(path, partial / path.name)
        (partial / "done").write_text(f"{deck.name}\n")
        shutil.rmtree(store, ignore_errors=True)
        partial.rename(store)
        return text, True



# host input edges of the channel deck: DAC_LOAD, RST_N, the end of DAC_LOAD
T_RESET = reset_time((ROOT / "benches" / "channel.sp").read_text())
HOST_EDGES = [10e-6, T_RESET, T_RESET + 1e-6]
GAP = re.compile(r"XSPICE time is behind vtime:\s*XSPICE\s+(\S+)\s+Cosim\s+(\S+)")


def check_gaps(text, waveform, vdd, host_edges=HOST_EDGES):
    """Fail if COMP or a host input changed while the logic ran ahead of the analog solver.

    d_cosim then takes the change late, at the logic's own time, and says so only in the log.
    """
    gaps = [(float(behind), float(ahead)) for behind, ahead in GAP.findall(text)]
    if text.count("XSPICE time is behind vtime") != len(gaps):
        raise MeasurementError("an unparsed d_cosim time message in the log")
    time, columns = read_channel_waveform(waveform)
    edges = crossings(time, columns["comp"], vdd / 2) + list(host_edges)
    for behind, ahead in gaps:
        for edge in edges:
            if behind <= edge <= ahead:
                raise MeasurementError(f"an input changed at {edge:.9e} s, while the logic ran ahead "
                                       f"of the analog solver from {behind:.9e} to {ahead:.9e} s")
    return len(gaps)


def run_decks(decks):
    """Both polarities in parallel, each simulated or taken from a shared run; prints which."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = list(pool.map(simulate_shared, decks, [bench_seconds()] * len(decks)))
    for deck, (_, simulated) in zip(decks, results):
        print(f"{deck.stem}_simulated = {int(simulated)}")
    return [text for text, _ in results]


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
    logs = run_decks(decks)

    signed = []
    currents = []
    for polarity, text in zip((1, -1), logs):
        name = "rising" if polarity > 0 else "falling"
        gaps = check_gaps(text, folder / f"waveform_{name}.txt", vdd)
        print(f"logic_ahead_{name} = {gaps}")
        figures = parse_figures(text, FIGURES)
        residual = residual_na(conversions(figures, vdd))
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
