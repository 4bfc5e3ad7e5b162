"""Electrode, integrator OTA and C_f as a linear state-space model, stepped exactly over a half clock."""
from dataclasses import dataclass

import numpy as np

# bench electrode
SOLUTION_OHMS = 10e3
DOUBLE_LAYER_FARADS = 1e-9

# wire-load estimates of the channel top on WE and VOUT
WE_FARADS = 100e-15
VOUT_FARADS = 60e-15

# An open electrode leaves the layer node floating; a small capacitor keeps the matrices regular.
OPEN_LAYER_FARADS = 1e-12

# state and input order
STATES = ("re", "layer", "we", "out", "charge")
INPUTS = ("slope", "faradic", "into_we", "vcm")


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class FrontEnd:
    gm: float
    gain: float
    integrator: float
    electrode: bool = True
    double_layer: float = DOUBLE_LAYER_FARADS
    solution: float = SOLUTION_OHMS

    def derivatives(self):
        """A and B of dx/dt = A x + B u for the states and inputs above.

        Node equations, currents into each node:
          layer: (v_re - v_layer) / R_s - i_f = C_dl d(v_layer - v_we)/dt
          we:    i_f + i_into_we = C_dl d(v_we - v_layer)/dt + C_f d(v_we - v_out)/dt + C_we dv_we/dt
          out:   gm (v_cm - v_we) - (gm / A) (v_out - v_cm) = C_f d(v_out - v_we)/dt + C_out dv_out/dt
        The last state counts the charge through R_s, which is what the electrode delivers to WE.
        The output has no limit, so an overload shows as a large swing rather than as lost gain.
        """
        double_layer = self.double_layer if self.electrode else 0.0
        layer_ground = 0.0 if self.electrode else OPEN_LAYER_FARADS
        output_conductance = self.gm / self.gain
        capacitance = np.array([
            [double_layer + layer_ground, -double_layer, 0.0],
            [-double_layer, double_layer + self.integrator + WE_FARADS, -self.integrator],
            [0.0, -self.integrator, self.integrator + VOUT_FARADS]])
        # rows: layer, we, out; columns: re, layer, we, out
        conductance = np.array([
            [1 / self.solution, -1 / self.solution, 0.0, 0.0],
            [0.0, 0.0, 0.0, 0.0],
            [0.0, 0.0, -self.gm, -output_conductance]])
        sources = np.array([
            [0.0, -1.0, 0.0, 0.0],
            [0.0, 1.0, 1.0, 0.0],
            [0.0, 0.0, 0.0, self.gm + output_conductance]])
        if not self.electrode:
            conductance[0] = 0.0
            sources[0] = 0.0
            sources[1, 1] = 0.0
        inverse = np.linalg.inv(capacitance)
        a = np.zeros((5, 5))
        b = np.zeros((5, 4))
        b[0, 0] = 1.0
        a[1:4, :4] = inverse @ conductance
        b[1:4] = inverse @ sources
        if self.electrode:
            a[4, :2] = 1 / self.solution, -1 / self.solution
        return a, b

    def step(self, seconds):
        """Phi and Gamma of x(t + seconds) = Phi x(t) + Gamma u, for inputs held over the step."""
        a, b = self.derivatives()
        augmented = np.zeros((9, 9))
        augmented[:5, :5] = a
        augmented[:5, 5:] = b
        exponential = expm(augmented * seconds)
        return exponential[:5, :5], exponential[:5, 5:]
