"""Block runs that set the channel model's parameters, at the corner that signoff gives."""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from swelta.comparator import BadWaveform, decisions, edges, read_waveform
from swelta.conversion import MeasurementError
from swelta.model.parameters import FORMAT, check
from swelta.noise import SpectrumError, read_spectrum

ROOT = Path(__file__).resolve().parent.parent
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^(?:swelta )?(\w+)\s*=\s*(\S+)\s*$")
SECONDS = 600

# A slow ramp of 0.25 mV/us through the threshold each way, so that decisions 200 ns apart
# resolve the offset to 50 uV, after the comparator bench's own 1 us start.
OFFSET_RAMP = "voffset offset 0 pwl(0 -4m 4u -4m 36u 4m 38u 4m 70u -4m)"
OFFSET_STOP = "70.2u"


class BlockError(RuntimeError):
    pass


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError("missing figures: " + ", ".join(missing))
    return found


def deck(folder, name, template, header, netlist, edit=None, kit_cells=False):
    """A block deck from a bench template, in a folder of its own."""
    title, body = (ROOT / "benches" / template).read_text().split("\n", 1)
    if edit:
        body = edit(body)
    includes = [f".include {header}", f".include {netlist}"]
    if kit_cells:
        includes.append(f".include {kit_cells}")
    place = folder / "blocks" / name
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(INIT)
    path = place / f"{name}.sp"
    path.write_text("\n".join([title, *includes, body]))
    return path


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=SECONDS)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted", text):
        raise BlockError(f"ngspice failed on {path.name}; see {log}")
    return text


def slow_ramp(body):
    """The comparator bench's circuit with its test signal replaced by the offset ramp."""
    body, count = re.subn(r"(?m)^voffset .*\n(?:\+.*\n)*", OFFSET_RAMP + "\n", body)
    stop, stops = re.subn(r"(?m)^tran 50n \S+", f"tran 50n {OFFSET_STOP}", body)
    if count != 1 or stops != 1:
        raise BlockError("benches/comparator.sp no longer has the voffset source and tran line that the offset run replaces")
    return stop


def comparator_offset(path, vdd):
    """Threshold (mV, VOUT against VCM), the band where decisions change (mV) and the slowest decision (ns)."""
    time, clock, comp, vout, vcm, sample_clock = read_waveform(path)
    falling, rising, transitions = edges(time, clock, comp, vdd, sample_clock)
    flips = []
    delay = 0.0
    previous = None
    for _, below, high, moved in decisions(time, comp, vout, vcm, vdd, falling, rising, transitions):
        difference = -below
        if previous is not None and high != previous[1]:
            flips.append((previous[0] + difference) / 2)
        if moved is not None:
            delay = max(delay, moved)
        previous = (difference, high)
    # Near the threshold the latch's memory of its last decision makes it change its mind
    # several times within a few tenths of a millivolt, so the offset is the middle of them all.
    if len(flips) < 2:
        raise BlockError(f"the offset ramp gave {len(flips)} decision changes, not one each way at least")
    return 1e3 * sum(flips) / len(flips), 1e3 * (max(flips) - min(flips)), 1e9 * delay


def run(folder, header, netlist, pdk_root, vdd, corner):
    """Every block run, then the parameters; raises BlockError on any failed run or figure."""
    kit_cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    decks = {
        "units": deck(folder, "units", "model_units.sp", header, netlist),
        "ota_loop": deck(folder, "ota_loop", "ota_loop.sp", header, netlist),
        "comparator": deck(folder, "comparator", "comparator.sp", header, netlist, slow_ramp, kit_cells),
        "noise": deck(folder, "noise", "noise.sp", header, netlist),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(simulate, decks.values())))

    try:
        units = figures(logs["units"], [f"step{step}" for step in range(1, 33)])
        ota = figures(logs["ota_loop"], ["gm_us", "dc_gain_db", "vout_offset_mv"])
        noise = figures(logs["noise"], ["integrator_cap_pf", "vcm_error_mv"])
        offset, band, delay = comparator_offset(decks["comparator"].parent / "comparator_waveform.txt", vdd)
        noise_frequency, (noise_current,) = read_spectrum(decks["noise"].parent / "integrator_noise.txt")
        threshold_frequency, (threshold,) = read_spectrum(decks["noise"].parent / "comparator_noise.txt")
    except (MeasurementError, BadWaveform, SpectrumError) as error:
        raise BlockError(str(error)) from None

    data = {
        "format": FORMAT,
        "corner": corner,
        "vdd": vdd,
        "sink_units_na": [units[f"step{unit}"] for unit in range(1, 16)],
        "source_units_na": [-units[f"step{unit + 15}"] for unit in range(1, 16)],
        "reference_sink_na": units["step31"],
        "reference_source_na": -units["step32"],
        "gm_us": ota["gm_us"],
        "gain_db": ota["dc_gain_db"],
        "integrator_pf": noise["integrator_cap_pf"],
        # The OTA's offset moves the virtual ground, and VCM sits where the reset divider left it.
        "vcm_v": vdd / 2 + 1e-3 * (noise["vcm_error_mv"] + ota["vout_offset_mv"]),
        "comparator_offset_mv": offset,
        "comparator_delay_ns": delay,
        "noise_frequency_hz": noise_frequency,
        "noise_current_a": noise_current,
        "threshold_frequency_hz": threshold_frequency,
        "threshold_v": threshold,
        "runs": {name: str(path.with_suffix(".log")) for name, path in decks.items()},
    }
    check(data)
    return data, {"comparator_band_mv": band}
