"""Front-end and comparator noise drawn from the noise bench's spectra, with a fixed seed."""
import numpy as np

from swelta.model.channel import CLOCK_SECONDS

SEED = 20260


class Noise:
    """VOUT noise at each falling edge, and the comparator's threshold noise at each decision.

    The front-end density is the current that reaches C_f, so its integral on C_f is the output
    noise. The threshold density is integrated over its whole band and drawn white, one value a
    decision, which counts more noise than a latch sampling 200 ns apart would see.
    """

    def __init__(self, parameters, clocks, seed=SEED):
        generator = np.random.default_rng(seed)
        count = 1 << int(np.ceil(np.log2(max(clocks, 2) + 1)))
        frequencies = np.fft.rfftfreq(count, CLOCK_SECONDS)
        density = np.interp(frequencies, parameters.noise_frequency_hz, parameters.noise_current_a)
        density[0] = 0.0
        spectrum = np.fft.rfft(generator.standard_normal(count)) * density * np.sqrt(0.5 / CLOCK_SECONDS)
        current = np.fft.irfft(spectrum, count)
        self.current = current
        self.output = -np.cumsum(current) * CLOCK_SECONDS / (parameters.integrator_pf * 1e-12)

        band = np.array(parameters.threshold_frequency_hz)
        power = np.array(parameters.threshold_v) ** 2
        self.threshold_rms = float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))
        self.threshold = generator.standard_normal(count) * self.threshold_rms

    def output_volts(self, edge):
        return self.output[edge % len(self.output)]

    def threshold_volts(self, edge):
        return self.threshold[edge % len(self.threshold)]
