"""The model against a transistor run of the channel bench, conversion by conversion."""
from dataclasses import dataclass

from swelta.comparator import crossings, value_at
from swelta.events import FIRST_EDGE, PERIOD
from swelta.model.channel import Channel

COMPARED = (4, 5)
CODE = 5
# COMP settles about 6 ns after the falling edge and is sampled this long before each rising edge
SAMPLE_BEFORE = 20e-9


class AgreementError(ValueError):
    pass


@dataclass
class Bench:
    polarity: int
    faradic_na: float
    t_reset: float
    vdd: float


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def replay(parameters, bench, time, columns):
    """Model conversions 4 and 5, and those of the model's logic on the transistors' COMP alone.

    The model follows the transistors' comparator from release until conversion 3 closes, takes
    VOUT from the transistors one clock after that close, and converts on its own from there. The
    power-up and reset (VCM's settling and the charge that it leaves on the electrode) are not
    modelled, so the first conversions are not compared.
    """
    half = bench.vdd / 2
    firings = [instant for name in ("ref_sink", "ref_source")
               for instant in crossings(time, columns[name], half, +1) if instant > bench.t_reset]
    if not firings:
        raise AgreementError("no reference fires after reset in the transistor run")
    first = round((min(firings) - FIRST_EDGE) / PERIOD)

    model = Channel(parameters)
    replayed = Channel(parameters)
    for channel in (model, replayed):
        channel.control.code, channel.control.sign = CODE, bench.polarity > 0
        re_volts = bench.vdd / 2 + bench.polarity * 400.0 * (edge_time(first) - bench.t_reset)
        channel.settle(re_volts, bench.faradic_na, channel.dac_na())

    conversions = {"model": [], "replayed": []}
    handover = None
    index = first
    while len(conversions["model"]) < max(COMPARED) or len(conversions["replayed"]) < max(COMPARED):
        own = handover is not None and index > handover + 1
        running = [("model", model)] * (len(conversions["model"]) < max(COMPARED))
        running += [("replayed", replayed)] * (len(conversions["replayed"]) < max(COMPARED))
        comp = None
        if not own or len(running) > 1:
            instant = edge_time(index) - SAMPLE_BEFORE
            if instant > time[-1]:
                raise AgreementError(f"the transistor run ends before conversion {max(COMPARED)} of its replay")
            comp = value_at(time, columns["comp"], instant) > half
        for name, channel in running:
            seen = None if own and name == "model" else comp
            closed = channel.clock(slope=bench.polarity * 400.0, faradic_na=bench.faradic_na, comp=seen)
            if closed:
                conversions[name].append(closed)
        if handover is None and len(conversions["model"]) == min(COMPARED) - 1:
            handover = index
            model.state[3] = value_at(time, columns["vout"], edge_time(index + 1))
        index += 1
    pick = [number - 1 for number in COMPARED]
    return [conversions["model"][k] for k in pick], [conversions["replayed"][k] for k in pick]


def count_error(model, transistors):
    """Largest difference in counts, N_ref (signed) or N_tot, over matching conversions."""
    if len(model) != len(transistors):
        raise AgreementError(f"{len(model)} model conversions against {len(transistors)} of the transistors")
    worst = 0
    for ours, theirs in zip(model, transistors):
        count_ref, count_tot, negative = theirs
        signed = -count_ref if negative else count_ref
        worst = max(worst, abs(ours.signed_ref - signed), abs(ours.count_tot - count_tot))
    return worst
