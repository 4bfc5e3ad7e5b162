"""Comparator decisions, decision delay and sampling margin from the comparator bench's waveform."""
import math
import os
import sys
from pathlib import Path

from swelta import post

NAME = "comparator_waveform.txt"

# Decisions closer to the threshold than this are not judged (the ramps' own crossing).
DEAD_BAND = 1.5e-3

# The bench's supply ramp and the bias settle before this.
START = 3e-6


class BadWaveform(ValueError):
    pass


def read_wrdata(path, vectors):
    """Time and one column for each vector from wrdata's (time, value) pairs."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path}: no such file; did the deck run?")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadWaveform(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * vectors or not all(map(math.isfinite, values)):
            raise BadWaveform(f"{path}:{number}: expected {2 * vectors} finite columns, got {line.strip()!r}")
        if len(set(values[::2])) != 1:
            raise BadWaveform(f"{path}:{number}: the vectors disagree on time")
        rows.append([values[0], *values[1::2]])
    if len(rows) < 2:
        raise BadWaveform(f"{path}: fewer than two time points")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BadWaveform(f"{path}: time runs backwards")
    return [list(column) for column in zip(*rows)]


def read_waveform(path):
    """Columns time, clk_core, comp, vout, vcm and the ungated clock of the comparator bench."""
    return read_wrdata(path, 5)


def crossings(time, values, level, direction=0):
    """Interpolated times where values cross level; direction +1 rising, -1 falling, 0 both."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and direction >= 0 or before >= 0 > after and direction <= 0:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise BadWaveform(f"{instant} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def edges(time, clock, comp, vdd, sample_clock=None):
    """Decision edges (falling, gated clock), sampling edges (rising, ungated clock) and COMP's transitions after START."""
    half = vdd / 2
    sample_clock = clock if sample_clock is None else sample_clock
    rising = [edge for edge in crossings(time, sample_clock, half, +1) if edge > START]
    falling = [edge for edge in crossings(time, clock, half, -1) if edge > START]
    transitions = [edge for edge in crossings(time, comp, half) if edge > START]
    return falling, rising, transitions


def decisions(time, comp, vout, vcm, vdd, falling, rising, transitions):
    """Each decision as (its edge, VCM - VOUT there, COMP high at the next sampling edge, its delay or None)."""
    for decision in falling:
        sample = next((edge for edge in rising if edge > decision), None)
        if sample is None:
            return
        moves = [edge for edge in transitions if decision < edge < sample]
        yield (decision, value_at(time, vcm, decision) - value_at(time, vout, decision),
               value_at(time, comp, sample) > vdd / 2, moves[-1] - decision if moves else None)


def judge(time, clock, comp, vout, vcm, vdd, sample_clock=None):
    """Wrong decisions, judged decisions, worst decision delay and narrowest sampling margin (s).

    The latch decides at each falling edge of its gated clock and the logic samples COMP at the
    next rising edge of the ungated clock. COMP is high when the integrator output lies below VCM.
    """
    falling, rising, transitions = edges(time, clock, comp, vdd, sample_clock)
    if len(falling) < 2 or not rising:
        raise BadWaveform("the clock has too few edges")
    if not transitions:
        raise BadWaveform("COMP never changes")

    wrong = judged = 0
    delay = 0.0
    for _, difference, high, moved in decisions(time, comp, vout, vcm, vdd, falling, rising, transitions):
        if abs(difference) >= DEAD_BAND:
            judged += 1
            wrong += high != (difference > 0)
        if moved is not None:
            delay = max(delay, moved)
    if not judged:
        raise BadWaveform("no decision lies outside the dead band")

    margin = min(abs(edge - sample) for edge in transitions for sample in rising)
    return wrong, judged, delay, margin


def measure(path):
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise BadWaveform("SIGNOFF_VDD is not set")
    time, clock, comp, vout, vcm, sample_clock = read_waveform(path)
    wrong, judged, delay, margin = judge(time, clock, comp, vout, vcm, float(vdd), sample_clock)
    return {"wrong_decisions": wrong, "judged_decisions": judged,
            "decision_delay_ns": f"{delay * 1e9:.4g}", "sample_margin_ns": f"{margin * 1e9:.4g}"}


if __name__ == "__main__":
    sys.exit(post.run(sys.argv, "comparator", NAME, measure, (BadWaveform, ValueError)))
