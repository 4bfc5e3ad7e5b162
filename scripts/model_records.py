#!/usr/bin/env python3
"""Model records too long for CI: DAC linearity through the converter, long noise records, calibration."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from swelta import noise as noise_estimate  # noqa: E402
from swelta.model import calibration, cycle, parameters  # noqa: E402
from swelta.model.channel import CLOCK_SECONDS, REFERENCE_NA, UNIT_NA, Channel  # noqa: E402
from swelta.model.noise import Noise  # noqa: E402

READ_CONVERSIONS = 20
NOISE_CONVERSIONS = 2000


def conversions(model, code, faradic_na, count, noise=None):
    """count VALID conversions with the electrode, a constant faradic current and a fixed signed code."""
    channel = Channel(model, noise=noise)
    channel.control.code, channel.control.sign = abs(code), code > 0
    channel.settle(channel.vcm, faradic_na, channel.dac_na())
    found = []
    while len(found) < count:
        closed = channel.clock(faradic_na=faradic_na)
        if closed and closed.valid:
            if closed.overrange:
                raise ValueError(f"code {code} with {faradic_na} nA overranges")
            found.append(closed)
    return found


def linearity(model):
    """DAC transfer read through the converter: each code against a faradic current of code x 80 nA."""
    transfer = []
    for code in range(-15, 16):
        read = conversions(model, code, code * UNIT_NA, READ_CONVERSIONS)
        residual = REFERENCE_NA * sum(c.signed_ref for c in read) / sum(c.count_tot for c in read)
        transfer.append(code * UNIT_NA - residual)
    transfer = np.array(transfer)
    step = (transfer[-1] - transfer[0]) / 30
    line = transfer[0] + step * np.arange(31)
    inl = (transfer - line) / step
    dnl = np.diff(transfer) / step - 1
    direct = np.array([calibration.actual(model).code_na(code) for code in range(-15, 16)])
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "converter_error_na": float(np.max(np.abs(transfer - direct)))}


def exact_readings(model, count, noise=None):
    """Zero-input conversions with their quantization taken out by the integrator's own residue.

    Each reading gets C_f times the change of VOUT between its two turn-off edges, which the
    counts cannot see, so what is left is the noise and the electrode's transit.
    """
    channel = Channel(model, noise=noise)
    channel.settle(channel.vcm)
    capacitance = model.integrator_pf * 1e-12
    readings = []
    previous = None
    while len(readings) < count:
        level = channel.state[3] + (noise.output_volts(channel.edge) if noise else 0.0)
        closed = channel.clock()
        if not closed:
            continue
        if previous is not None and closed.valid:
            seconds = closed.count_tot * CLOCK_SECONDS
            counted = REFERENCE_NA * 1e-9 * closed.signed_ref / closed.count_tot
            readings.append(counted - capacitance * (level - previous) / seconds)
        previous = level
    return np.array(readings)


def long_noise(model):
    """Rms of single zero-input conversions with noise, quantization excluded, and the .noise estimate."""
    clocks = (NOISE_CONVERSIONS + 6) * 500
    noisy = exact_readings(model, NOISE_CONVERSIONS, Noise(model, clocks))
    quiet = exact_readings(model, NOISE_CONVERSIONS)
    front, threshold, estimate = noise_estimate.input_noise_amperes(
        model.noise_frequency_hz, model.noise_current_a, model.threshold_frequency_hz, model.threshold_v,
        capacitance=model.integrator_pf * 1e-12)
    return {"noise_pa": 1e12 * float(np.std(noisy)), "quiet_pa": 1e12 * float(np.std(quiet)),
            "noise_estimate_pa": 1e12 * estimate}


def calibration_record(model):
    units = calibration.calibrate(model)
    frames = cycle.replay(model)
    real = calibration.actual(model)
    return {"unit_error_na": max(abs(a - b) for a, b in zip(units.sink_na + units.source_na,
                                                            real.sink_na + real.source_na)),
            "reference_error_na": max(abs(units.reference_sink_na - real.reference_sink_na),
                                      abs(units.reference_source_na - real.reference_source_na)),
            "cycle_before_na": cycle.summary(frames)["max"],
            "cycle_after_na": cycle.summary(frames, units)["max"]}


RECORDS = {"linearity": linearity, "noise": long_noise, "calibration": calibration_record}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="holds CORNER/model_parameters.json for each corner")
    parser.add_argument("--only", choices=sorted(RECORDS), action="append")
    args = parser.parse_args()
    corners = sorted(path.parent for path in args.folder.glob("*/model_parameters.json"))
    if not corners:
        print(f"model records: no CORNER/model_parameters.json under {args.folder}", file=sys.stderr)
        return 1
    status = 0
    for name in args.only or RECORDS:
        for corner in corners:
            try:
                model = parameters.load(corner / "model_parameters.json")
                figures = RECORDS[name](model)
            except (parameters.ParameterError, ValueError) as error:
                print(f"{name} {corner.name}: failed: {error}")
                status = 1
                continue
            text = ", ".join(f"{key} = {value:.4f}" for key, value in figures.items())
            print(f"{name} {corner.name} (model, parameters of {corner / 'model_parameters.json'}): {text}")
    return status


if __name__ == "__main__":
    sys.exit(main())
