#!/usr/bin/env python3
"""Model benches: block runs set the model's parameters, then the channel comparison or the cycle alone."""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import model_blocks  # noqa: E402
from swelta.comparator import BadWaveform  # noqa: E402
from swelta.conversion import MeasurementError, parse_figures, reset_time  # noqa: E402
from swelta.events import read_channel_waveform  # noqa: E402
from swelta.model import agreement, calibration, cycle, parameters  # noqa: E402
from swelta.model.noise import Noise  # noqa: E402

PARAMETERS = "model_parameters.json"
CYCLE_TABLE = "model_cycle.csv"
POLARITIES = {"rising": 1, "falling": -1}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def block_parameters(folder):
    data, extra = model_blocks.run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                   environment("PDK_ROOT"), float(environment("SIGNOFF_VDD")),
                                   environment("SIGNOFF_CORNER"))
    path = folder / PARAMETERS
    parameters.save(parameters.check(data), path)
    model = parameters.load(path)
    print(f"sink_five_na = {sum(model.sink_units_na[:5]):.4f}")
    print(f"source_five_na = {sum(model.source_units_na[:5]):.4f}")
    print(f"reference_sink_na = {model.reference_sink_na:.4f}")
    print(f"reference_source_na = {model.reference_source_na:.4f}")
    print(f"model_gm_us = {model.gm_us:.2f}")
    print(f"model_gain_db = {model.gain_db:.2f}")
    print(f"comparator_offset_mv = {model.comparator_offset_mv:.4f}")
    print(f"comparator_band_mv = {extra['comparator_band_mv']:.4f}")
    print(f"comparator_delay_ns = {model.comparator_delay_ns:.2f}")
    return model


def compare(model, folder, logs, vdd):
    """error_counts over conversions 4 and 5 of both polarities, from the channel runs' logs and waveforms."""
    worst = replay_worst = 0
    for name, polarity in POLARITIES.items():
        transistors = channel.conversions(parse_figures(logs[name], channel.FIGURES), vdd)
        time_points, columns = read_channel_waveform(folder / f"waveform_{name}.txt")
        deck = (folder / f"channel_{name}.sp").read_text()
        bench = agreement.Bench(polarity, polarity * channel.EXPECTED_NA, reset_time(deck), vdd)
        ours, replayed = agreement.replay(model, bench, time_points, columns)
        for number, (mine, theirs) in enumerate(zip(ours, transistors), agreement.COMPARED[0]):
            print(f"model_ref_{name}_{number} = {mine.signed_ref}")
            print(f"model_tot_{name}_{number} = {mine.count_tot}")
            print(f"transistor_ref_{name}_{number} = {-theirs[0] if theirs[2] else theirs[0]}")
            print(f"transistor_tot_{name}_{number} = {theirs[1]}")
        worst = max(worst, agreement.count_error(ours, transistors))
        replay_worst = max(replay_worst, agreement.count_error(replayed, transistors))
    print(f"logic_replay_counts = {replay_worst}")
    print(f"error_counts = {worst}")


def run_channel(folder):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    logic = ROOT / "build" / "rtl" / "control.vvp"
    if not logic.exists():
        raise MeasurementError(f"{logic} is missing; run make rtl first")
    (folder / ".spiceinit").write_text(channel.INIT)
    decks = [channel.write_deck(folder, name, {"polarity": polarity}, header, netlist, logic)
             for name, polarity in POLARITIES.items()]
    return dict(zip(POLARITIES, channel.run_decks(decks)))


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def cycle_figures(model, folder, source):
    """The cycle without and with noise, before and after the test-mode calibration."""
    quiet = cycle.replay(model)
    noisy = cycle.replay(model, noise=Noise(model, cycle.PERIOD_CLOCKS + cycle.LEAD_FRAMES * cycle.FRAME))
    units = calibration.calibrate(model)
    figures = {
        "cycle_error_na": cycle.summary(quiet)["max"],
        "cycle_error_rms_na": cycle.summary(quiet)["rms"],
        "cycle_charge_error_na": cycle.summary(quiet)["charge"],
        "cycle_noise_error_na": cycle.summary(noisy)["max"],
        "cycle_noise_error_rms_na": cycle.summary(noisy)["rms"],
        "cycle_calibrated_error_na": cycle.summary(quiet, units)["max"],
        "cycle_calibrated_error_rms_na": cycle.summary(quiet, units)["rms"],
        "calibration_unit_error_na": max(abs(found - real) for found, real in zip(
            units.sink_na + units.source_na, model.sink_units_na + model.source_units_na)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cycle_conversions = {len(quiet)}")

    run = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    lines = [f"# model cycle, corner {model.corner}, run {run} at {source}",
             "clock,applied_na,reconstructed_na,calibrated_na,noisy_applied_na,noisy_reconstructed_na"]
    for plain, with_noise in zip(quiet, noisy):
        lines.append(f"{plain.clock},{plain.applied_na:.4f},{plain.reconstructed_na():.4f},"
                     f"{plain.reconstructed_na(units):.4f},{with_noise.applied_na:.4f},"
                     f"{with_noise.reconstructed_na():.4f}")
    (folder / CYCLE_TABLE).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycle", action="store_true", help="block runs and the cycle, without the channel run")
    parser.add_argument("--stored", type=Path,
                        help="compare with the channel runs already in this folder instead of running them")
    args = parser.parse_args()
    started = time.process_time()
    source = revision()
    folder = Path(environment("SIGNOFF_DIR")) if not args.stored else args.stored

    if args.stored:
        model = parameters.load(folder / PARAMETERS)
        logs = {name: (folder / f"channel_{name}.log").read_text() for name in POLARITIES}
    else:
        model = block_parameters(folder)
        logs = None if args.cycle else run_channel(folder)
    if logs is not None:
        compare(model, folder, logs, model.vdd)
    cycle_figures(model, folder, source)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = time.process_time() - started
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime + own) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, BadWaveform, model_blocks.BlockError, parameters.ParameterError,
            agreement.AgreementError, subprocess.TimeoutExpired, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
