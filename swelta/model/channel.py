"""The channel clock by clock: front end, DAC units, references, comparator and control logic."""
import math

import numpy as np

from swelta.model.front_end import FrontEnd
from swelta.model.logic import Control

CLOCK_SECONDS = 200e-9
REFERENCE_NA = 200.0
UNIT_NA = 80.0


class Channel:
    def __init__(self, parameters, electrode=True, noise=None):
        self.parameters = parameters
        self.front_end = FrontEnd(gm=parameters.gm_us * 1e-6, gain=10 ** (parameters.gain_db / 20),
                                  integrator=parameters.integrator_pf * 1e-12, electrode=electrode)
        half = CLOCK_SECONDS / 2
        self.phi, self.gamma = self.front_end.step(half)
        self.vcm = parameters.vcm_v
        self.threshold = parameters.vcm_v + parameters.comparator_offset_mv * 1e-3

        # A decision that takes longer than the low half of the clock reaches the logic one edge later.
        self.latency = 1 + math.floor(parameters.comparator_delay_ns * 1e-9 / half)
        self.noise = noise
        self.control = Control()
        self.state = np.array([0.0, self.vcm, self.vcm, self.vcm, 0.0])
        self.decisions = [False] * self.latency
        self.edge = 0

    def settle(self, re_volts, faradic_na=0.0, into_we_na=0.0):
        """Start from the DC point of a ramp-free electrode, with VOUT at VCM."""
        current = (faradic_na + into_we_na) * 1e-9
        we = self.vcm + current / self.front_end.gm
        layer = re_volts - faradic_na * 1e-9 * self.front_end.solution
        self.state = np.array([re_volts, layer, we, self.vcm, 0.0])

    def dac_na(self, test_mode=False):
        """Current of the enabled DAC units and references into WE."""
        sink, source = self.control.units(test_mode)
        current = sum(unit for unit, on in zip(self.parameters.source_units_na, source) if on)
        current -= sum(unit for unit, on in zip(self.parameters.sink_units_na, sink) if on)
        if self.control.ref_sink:
            current -= self.parameters.reference_sink_na
        if self.control.ref_source:
            current += self.parameters.reference_source_na
        return current

    @property
    def electrode_charge(self):
        """Charge that has reached WE from the electrode (through R_s), in coulombs."""
        return self.state[4]

    def clock(self, slope=0.0, faradic_na=0.0, comp=None, test_mode=False, **host):
        """One clock period from a rising edge: the logic acts on the edge, then the front end runs.

        comp, when given, replaces the model's comparator at this edge (a replay of another run's
        decisions). Returns the conversion that closed at the edge, or None.
        """
        self.edge += 1
        seen = self.decisions[-self.latency] if comp is None else comp
        closed = self.control.clock(seen, **host)
        inputs = self.gamma @ np.array([slope, faradic_na * 1e-9, self.dac_na(test_mode) * 1e-9, self.vcm])
        self.state = self.phi @ self.state + inputs

        # the latch decides on the falling edge
        level = self.state[3]
        if self.noise is not None:
            level += self.noise.output_volts(self.edge) + self.noise.threshold_volts(self.edge)
        self.decisions.append(level < self.threshold)
        del self.decisions[:-self.latency - 1]
        self.state = self.phi @ self.state + inputs
        return closed


def reconstruct_na(conversion, code_units_na, reference_sink_na=REFERENCE_NA, reference_source_na=REFERENCE_NA):
    """Input current of one conversion: the DAC's share plus the converted residual."""
    reference = reference_source_na if conversion.negative else reference_sink_na
    return code_units_na + reference * conversion.signed_ref / conversion.count_tot
