"""Conversion results read back from the channel's count pins."""
import math
import re

REFERENCE_NA = 200.0
FRAME_CLOCKS = 500
# the logic raises VALID from this conversion after reset on
FIRST_VALID = 4

FIGURE_LINE = re.compile(r"^swelta (\w+) = (\S+)\s*$")


class MeasurementError(ValueError):
    pass


def reset_time(deck_text):
    """t_reset of the channel deck, in seconds."""
    match = re.search(r"(?m)^\.param t_reset = ([\d.]+)u\s*$", deck_text)
    if not match:
        raise MeasurementError("the channel deck has no '.param t_reset = N u' line")
    return float(match[1]) * 1e-6


def parse_figures(text, required):
    """Figures printed as 'swelta NAME = VALUE'; every required one must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise MeasurementError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasurementError("missing figures: " + ", ".join(missing))
    return figures


def bus_value(bits):
    """A count from its pins, least significant bit first."""
    if len(bits) != 10:
        raise MeasurementError(f"a count has 10 bits, not {len(bits)}")
    return sum(1 << index for index, bit in enumerate(bits) if bit)


def flag_value(level, vdd, name):
    if level > 0.8 * vdd:
        return True
    if level < 0.2 * vdd:
        return False
    raise MeasurementError(f"{name} = {level} V is not a logic level at {vdd} V")


def residual_na(conversions):
    """Input current over several conversions: 200 nA times the signed sum of N_ref over the sum of N_tot.

    Each conversion is (count_ref, count_tot, negative).
    """
    if not conversions:
        raise MeasurementError("no conversion to average")
    signed_reference = 0
    total = 0
    for count_ref, count_tot, negative in conversions:
        if count_tot <= 0:
            raise MeasurementError(f"a conversion has N_tot = {count_tot}")
        if count_ref > count_tot:
            raise MeasurementError(f"a conversion has N_ref = {count_ref} above N_tot = {count_tot}")
        signed_reference += -count_ref if negative else count_ref
        total += count_tot
    return REFERENCE_NA * signed_reference / total


def worst_against(values, target):
    """The value farthest from the target; the first one wins a tie."""
    if not values:
        raise MeasurementError("no value to compare")
    return max(values, key=lambda value: abs(value - target))
