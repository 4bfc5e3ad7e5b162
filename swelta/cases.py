"""Readings, nominal currents and charge balance of the channel cases."""
from dataclasses import dataclass

from swelta.conversion import (FIRST_VALID, REFERENCE_NA, bus_value, flag_value, residual_na)

CLOCK_S = 200e-9
COUNT_FC = REFERENCE_NA * CLOCK_S * 1e6
DOUBLE_LAYER_F = 1e-9
BACKGROUND_A = 400e-9
UNIT_A = 80e-9
ALLOWANCE_NA = 3.0
# Each window edge may leave up to one count of overshoot on C_f.
SUM_ALLOWANCE_COUNTS = 2.0
# OTA output swing that the gain rows hold, around VCM
SWING_V = 0.6


@dataclass
class Case:
    name: str
    faradic: float
    code_before: int
    conversions: int
    stop: float
    code_after: int = None
    t_code_step: float = None
    faradic_after: float = None
    t_faradic_step: float = None

    def __post_init__(self):
        if self.code_after is None:
            self.code_after = self.code_before
        if self.faradic_after is None:
            self.faradic_after = self.faradic

    @property
    def parameters(self):
        parameters = {"polarity": 1, "faradic": self.faradic, "code_before": self.code_before,
                      "code_after": self.code_after, "faradic_after": self.faradic_after}
        if self.t_code_step is not None:
            parameters["t_code_step"] = self.t_code_step
        if self.t_faradic_step is not None:
            parameters["t_faradic_step"] = self.t_faradic_step
        return parameters

    @property
    def units(self):
        return range(1, max(self.code_before, self.code_after) + 1)

    @property
    def code_steps(self):
        return self.code_after != self.code_before

    @property
    def faradic_steps(self):
        return self.t_faradic_step is not None


@dataclass
class Conversion:
    number: int
    count_ref: int
    count_tot: int
    negative: bool
    overrange: bool
    start: float
    end: float
    applied_fc: float | None

    @property
    def signed_ref(self):
        return -self.count_ref if self.negative else self.count_ref

    @property
    def reading_na(self):
        return REFERENCE_NA * self.signed_ref / self.count_tot

    @property
    def reading_fc(self):
        return COUNT_FC * self.signed_ref


def split(start, end, instant):
    """Seconds of the window before and after an instant (None: never)."""
    if instant is None:
        return end - start, 0.0
    middle = min(max(instant, start), end)
    return middle - start, end - middle


def faradic_charge(case, start, end):
    before, after = split(start, end, case.t_faradic_step)
    return case.faradic * before + case.faradic_after * after


def nominal_na(case, start, end, step_time=None):
    """Faradic current plus background less the DAC's nominal current, averaged over one window."""
    before, after = split(start, end, step_time)
    dac = UNIT_A * (case.code_before * before + case.code_after * after)
    return 1e9 * (faradic_charge(case, start, end) + BACKGROUND_A * (end - start) - dac) / (end - start)


def read_conversions(case, figures, vdd):
    result = []
    start = figures["t_start"]
    for k in range(1, case.conversions + 1):
        def level(pin):
            return flag_value(figures[f"{pin}_{k}"], vdd, f"{pin}_{k}")

        end = figures[f"t_valid_{k}"]
        electrode = DOUBLE_LAYER_F * figures[f"electrode_step_{k}"] + faradic_charge(case, start, end)
        result.append(Conversion(
            number=FIRST_VALID + k - 1,
            count_ref=bus_value([level(f"count_ref{bit}") for bit in range(10)]),
            count_tot=bus_value([level(f"count_tot{bit}") for bit in range(10)]),
            negative=level("negative"),
            overrange=level("overrange"),
            start=start,
            end=end,
            applied_fc=None if f"dac_charge_{k}" not in figures else
            1e15 * (electrode + figures[f"dac_charge_{k}"])))
        start = end
    return result


def charge_balance(conversions):
    """The readings' sum and the charge that entered WE over the same windows, in counts."""
    reading = sum(conversion.reading_fc for conversion in conversions)
    applied = sum(conversion.applied_fc for conversion in conversions)
    return reading / COUNT_FC, applied / COUNT_FC


def conversion_table(case, conversions, step_time):
    rows = ["conversion  N_ref  N_tot  negative  overrange  reading_na  nominal_na  error_na  applied_na  "
            "difference_counts"]
    for conversion in conversions:
        nominal = nominal_na(case, conversion.start, conversion.end, step_time)
        if conversion.applied_fc is None:
            applied = difference = "-"
        else:
            applied = f"{conversion.applied_fc * 1e-6 / (conversion.end - conversion.start):.3f}"
            difference = f"{(conversion.reading_fc - conversion.applied_fc) / COUNT_FC:.2f}"
        rows.append(f"{conversion.number:10d}  {conversion.count_ref:5d}  {conversion.count_tot:5d}  "
                    f"{int(conversion.negative):8d}  {int(conversion.overrange):9d}  {conversion.reading_na:10.3f}  "
                    f"{nominal:10.3f}  {conversion.reading_na - nominal:8.3f}  {applied:>10}  {difference:>17}")
    return rows


def report(case, conversions, figures):
    """Lines of the case's table and verdicts, and its printed figures."""
    step_time = figures.get("t_step")
    described = f"{case.faradic * 1e9:g} nA faradic"
    if case.faradic_steps:
        described += f", {case.faradic_after * 1e9:g} nA from {case.t_faradic_step * 1e6:.3f} us"
    described += f", code +{case.code_before}"
    if step_time is not None:
        described += f" to +{case.code_after} at {step_time * 1e6:.3f} us"
    lines = [f"case {case.name}: {described}"]
    lines += conversion_table(case, conversions, step_time)
    printed = {}

    # residual, or the conversions after a step
    change = step_time if step_time is not None else case.t_faradic_step
    if change is None:
        residual = residual_na([(c.count_ref, c.count_tot, c.negative) for c in conversions])
        expected = nominal_na(case, conversions[0].start, conversions[-1].end)
        verdict = "meets" if abs(residual - expected) <= ALLOWANCE_NA else "misses"
        lines.append(f"residual {residual:.3f} nA against {expected:.3f} nA: "
                     f"{verdict} the +-{ALLOWANCE_NA:g} nA allowance")
        printed[f"{case.name}_residual_na"] = residual
    else:
        after = [c for c in conversions if c.end > change]
        errors = [c.reading_na - nominal_na(case, c.start, c.end, step_time) for c in after]
        off = [error for error in errors if abs(error) > ALLOWANCE_NA]
        worst = max(errors, key=abs)
        lines.append(f"{len(off)} of {len(after)} conversions after the step read off by more than "
                     f"{ALLOWANCE_NA:g} nA; worst {worst:+.3f} nA")
        printed[f"{case.name}_conversions_off"] = len(off)
        printed[f"{case.name}_worst_error_na"] = worst

    # overrange and swing
    overranges = sum(c.overrange for c in conversions)
    lines.append(f"{overranges} overrange conversions")
    printed[f"{case.name}_overranges"] = overranges
    if "vout_high" in figures and "vout_low" in figures:
        excursion = max(figures["vout_high"], figures["vout_low"])
        verdict = "within" if excursion <= SWING_V else "outside"
        lines.append(f"integrator output up to {figures['vout_high']:.3f} V above and {figures['vout_low']:.3f} V "
                     f"below VCM: {verdict} the +-{SWING_V:g} V swing")
        printed[f"{case.name}_excursion_v"] = excursion

    if any(conversion.applied_fc is None for conversion in conversions):
        lines.append("sum of conversions against the applied charge: not measured, because the deck gave no "
                     "DAC switch charge (an extracted DAC has no named switch devices)")
        return lines, printed
    reading, applied = charge_balance(conversions)
    verdict = "exact" if abs(reading - applied) <= SUM_ALLOWANCE_COUNTS else "not exact"
    lines.append(f"sum of conversions {reading:.2f} counts, applied {applied:.2f} counts: {verdict} "
                 f"(allowance {SUM_ALLOWANCE_COUNTS:g} counts)")
    printed[f"{case.name}_sum_error_counts"] = reading - applied
    return lines, printed
