"""One voltammetry cycle through the model: the triangle, its faradic peaks and the host's DAC schedule."""
import math
from dataclasses import dataclass

import numpy as np

from swelta.model.channel import CLOCK_SECONDS, REFERENCE_NA, UNIT_NA, Channel
from swelta.model.front_end import DOUBLE_LAYER_FARADS, SOLUTION_OHMS
from swelta.model.logic import FRAME

# waveform
LOW_VOLTS = -0.4
HIGH_VOLTS = 1.3
SCAN_VOLTS_PER_SECOND = 400.0
PERIOD_SECONDS = 100e-3
RAMP_CLOCKS = round((HIGH_VOLTS - LOW_VOLTS) / SCAN_VOLTS_PER_SECOND / CLOCK_SECONDS)
PERIOD_CLOCKS = round(PERIOD_SECONDS / CLOCK_SECONDS)

# The channel starts in the hold this many frames before the scan, so VALID is up when it begins.
LEAD_FRAMES = 6

# faradic peaks of dopamine: (potential, width, current) on the forward and the reverse scan
OXIDATION = (0.6, 0.08, 30.0)
REDUCTION = (-0.2, 0.08, -20.0)

# The host schedules its code steps on R_s C_dl of the electrode it expects.
HOST_TAU = SOLUTION_OHMS * DOUBLE_LAYER_FARADS
BACKGROUND_NA = DOUBLE_LAYER_FARADS * SCAN_VOLTS_PER_SECOND * 1e9
SCAN_CODE = 5


def potential(clock):
    """RE potential, its slope and the scan (+1 forward, -1 reverse, 0 hold) at a clock of the cycle."""
    if 0 <= clock < RAMP_CLOCKS:
        return LOW_VOLTS + SCAN_VOLTS_PER_SECOND * clock * CLOCK_SECONDS, SCAN_VOLTS_PER_SECOND, 1
    if RAMP_CLOCKS <= clock < 2 * RAMP_CLOCKS:
        return HIGH_VOLTS - SCAN_VOLTS_PER_SECOND * (clock - RAMP_CLOCKS) * CLOCK_SECONDS, -SCAN_VOLTS_PER_SECOND, -1
    return LOW_VOLTS, 0.0, 0


def faradic_na(volts, scan):
    if not scan:
        return 0.0
    centre, width, peak = OXIDATION if scan > 0 else REDUCTION
    return peak * math.exp(-0.5 * ((volts - centre) / width) ** 2)


def code_steps(start_clock, before_na, after_na):
    """(clock, code) at each half-unit crossing of the background as it moves from before to after."""
    steps = []
    low, high = sorted((before_na, after_na))
    for code in range(-15, 16):
        boundary = (code + 0.5) * UNIT_NA
        if low < boundary < high:
            seconds = HOST_TAU * math.log((before_na - after_na) / (boundary - after_na))
            code_after = code + 1 if after_na > before_na else code
            steps.append((start_clock + math.ceil(seconds / CLOCK_SECONDS), code_after))
    return sorted(steps)


def schedule():
    """The host's DAC code from clock 0 of the scan, as sorted (clock, signed code); sinks count positive."""
    return (code_steps(0, 0.0, BACKGROUND_NA)
            + code_steps(RAMP_CLOCKS, BACKGROUND_NA, -BACKGROUND_NA)
            + code_steps(2 * RAMP_CLOCKS, -BACKGROUND_NA, 0.0))


@dataclass
class Frame:
    clock: int
    count_ref: int
    count_tot: int
    negative: bool
    overrange: bool
    code_clocks: dict
    applied_na: float

    def reconstructed_na(self, units=None):
        """DAC share and converted residual, with nominal units or calibrated ones (Calibration)."""
        signed = -self.count_ref if self.negative else self.count_ref
        if units is None:
            dac = sum(code * clocks for code, clocks in self.code_clocks.items()) * UNIT_NA
            return (dac + REFERENCE_NA * signed) / self.count_tot
        dac = sum(units.code_na(code) * clocks for code, clocks in self.code_clocks.items())
        reference = units.reference_source_na if self.negative else units.reference_sink_na
        return (dac + reference * signed) / self.count_tot


def replay(parameters, noise=None, clocks=PERIOD_CLOCKS):
    """Every VALID conversion of one cycle, with the charge that the electrode delivered in it."""
    channel = Channel(parameters, noise=noise)
    channel.settle(channel.vcm + LOW_VOLTS)
    steps = schedule()
    code = 0
    frames = []
    code_clocks = {}
    charge = channel.electrode_charge
    for clock in range(-LEAD_FRAMES * FRAME, clocks):
        while steps and steps[0][0] <= clock:
            code = steps.pop(0)[1]
        volts, slope, scan = potential(clock)
        at_edge = channel.electrode_charge
        closed = channel.clock(slope=slope, faradic_na=faradic_na(volts, scan), dac_load=True,
                               dac_code=abs(code), dac_sign=code > 0)
        if closed:
            delivered = at_edge - charge
            charge = at_edge
            if closed.valid and clock >= 0:
                frames.append(Frame(clock, closed.count_ref, closed.count_tot, closed.negative, closed.overrange,
                                    code_clocks, 1e9 * delivered / (closed.count_tot * CLOCK_SECONDS)))
            code_clocks = {}
        # The code loaded at this edge drives the clock that follows it.
        code_clocks[code] = code_clocks.get(code, 0) + 1
    return frames


def errors_na(frames, units=None):
    return np.array([frame.reconstructed_na(units) - frame.applied_na for frame in frames])


def summary(frames, units=None):
    """Largest and rms error of the conversions, and the error of the whole cycle's charge."""
    error = errors_na(frames, units)
    if not len(error):
        raise ValueError("the cycle gave no VALID conversion")
    weights = np.array([frame.count_tot for frame in frames])
    return {"max": float(np.max(np.abs(error))), "rms": float(np.sqrt(np.mean(error ** 2))),
            "charge": float(np.sum(error * weights) / np.sum(weights))}
