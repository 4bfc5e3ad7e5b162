"""DNL and INL of the DAC transfer that benches/dnl.sp writes."""

import math
import sys
from pathlib import Path

from swelta import post

CODES = list(range(-15, 16))
NAME = "dnl_transfer.txt"


class BadTransfer(Exception):
    pass


def read_transfer(path):
    """{code: current} from lines 'code current'; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise BadTransfer(f"{path}: no such file; did the dnl deck run?")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BadTransfer(f"{path}:{number}: expected 'code current', got {line.strip()!r}")
        try:
            code, current = float(words[0]), float(words[1])
        except ValueError:
            raise BadTransfer(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(code) and math.isfinite(current)) or code != round(code):
            raise BadTransfer(f"{path}:{number}: bad code or current in {line.strip()!r}")
        if int(code) in found:
            raise BadTransfer(f"{path}:{number}: code {int(code)} appears twice")
        found[int(code)] = current
    missing = [code for code in CODES if code not in found]
    extra = sorted(set(found) - set(CODES))
    if missing or extra:
        raise BadTransfer(f"{path}: needs codes -15 to +15 once each; "
                          f"{len(found)} read, missing {missing or 'none'}, unexpected {extra or 'none'}")
    return [found[code] for code in CODES]


def linearity(currents):
    """(worst |DNL|, worst |INL|, LSB) with the end-point LSB, in LSB and amperes."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb:
        raise BadTransfer("the end points carry the same current, so there is no LSB")
    dnl = [(high - low) / lsb - 1 for low, high in zip(currents, currents[1:])]
    inl = [(current - currents[0]) / lsb - step for step, current in enumerate(currents)]
    return max(map(abs, dnl)), max(map(abs, inl)), lsb


def measure(path):
    dnl, inl, lsb = linearity(read_transfer(path))
    return {"dnl_lsb": f"{dnl:.6g}", "inl_lsb": f"{inl:.6g}", "unit_na": f"{lsb * 1e9:.6g}"}


if __name__ == "__main__":
    sys.exit(post.run(sys.argv, "dnl", NAME, measure, BadTransfer))
