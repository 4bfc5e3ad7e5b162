"""Test mode: each DAC unit and both references read from counts with the electrode open."""
from dataclasses import dataclass

from swelta.model.channel import REFERENCE_NA, Channel
from swelta.model.logic import UNITS

# conversions averaged for each read, after those that VALID suppresses
READ_CONVERSIONS = 10


@dataclass
class Units:
    sink_na: list
    source_na: list
    reference_sink_na: float
    reference_source_na: float

    def code_na(self, code):
        """Current that a signed code takes from WE (sinks positive)."""
        if code >= 0:
            return sum(self.sink_na[:code])
        return -sum(self.source_na[:-code])


def read(parameters, code, sign):
    """Signed N_ref over N_tot of one test-mode code, summed over READ_CONVERSIONS conversions."""
    channel = Channel(parameters, electrode=False)
    channel.control.code, channel.control.sign = code, sign
    channel.settle(channel.vcm, into_we_na=channel.dac_na(test_mode=True))
    signed = total = 0
    read_so_far = 0
    while read_so_far < READ_CONVERSIONS:
        closed = channel.clock(test_mode=True)
        if closed and closed.valid:
            if closed.overrange:
                raise ValueError(f"test-mode code {code}, sign {int(sign)} reads an overrange frame")
            signed += closed.signed_ref
            total += closed.count_tot
            read_so_far += 1
    return signed / total


def calibrate(parameters):
    """Units and references from test-mode reads, scaled so that the references average 200 nA.

    A sink unit alone is converted against the source reference and a source unit against the
    sink reference. Code 0 turns on sink and source unit 1 together, and their difference ties
    the two references to each other. Counts give no absolute scale, which IBIAS sets.
    """
    sink = [-read(parameters, unit, True) for unit in range(1, UNITS + 1)]
    source = [read(parameters, unit, False) for unit in range(1, UNITS + 1)]
    both = read(parameters, 0, False)

    # source_1 R_snk - sink_1 R_src = both R_snk (or R_src when the difference is negative)
    if both >= 0:
        ratio = sink[0] / (source[0] - both)
    else:
        ratio = (sink[0] + both) / source[0]
    reference_source = 2 * REFERENCE_NA / (1 + ratio)
    reference_sink = ratio * reference_source
    return Units([value * reference_source for value in sink], [value * reference_sink for value in source],
                 reference_sink, reference_source)


def actual(parameters):
    """The block runs' own currents, which the calibration should find."""
    return Units(list(parameters.sink_units_na), list(parameters.source_units_na),
                 parameters.reference_sink_na, parameters.reference_source_na)
