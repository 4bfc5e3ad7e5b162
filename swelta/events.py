"""Compare the events of two channel runs: reference firings and VALID, by clock edge."""
import sys

from swelta.comparator import BadWaveform, crossings, read_wrdata

FIRST_EDGE = 1e-6
PERIOD = 200e-9

# wrdata columns of the channel deck, as (time, value) pairs
SIGNALS = ["vout", "valid", "we", "ref_sink", "ref_source", "comp"]
EVENT_SIGNALS = ["valid", "ref_sink", "ref_source"]


def read_channel_waveform(path):
    time, *values = read_wrdata(path, len(SIGNALS))
    return time, dict(zip(SIGNALS, values))


def events(time, columns, level, start, stop):
    """Sorted (clock edge, signal, +1 or -1) of every logic edge between start and stop."""
    found = []
    for name in EVENT_SIGNALS:
        for direction in (+1, -1):
            for instant in crossings(time, columns[name], level, direction):
                if start <= instant <= stop:
                    found.append((round((instant - FIRST_EDGE) / PERIOD), name, direction))
    return sorted(found)


def compare(first, second, level, start, stop):
    """The events of each run in the window, and the first one where they part (None if equal)."""
    one = events(*read_channel_waveform(first), level, start, stop)
    two = events(*read_channel_waveform(second), level, start, stop)
    for index, (left, right) in enumerate(zip(one, two)):
        if left != right:
            return one, two, index
    return one, two, None if len(one) == len(two) else min(len(one), len(two))


def main(argv):
    if len(argv) != 6:
        print("usage: python3 -m swelta.events FIRST SECOND VDD START_US STOP_US", file=sys.stderr)
        return 2
    try:
        one, two, parted = compare(argv[1], argv[2], float(argv[3]) / 2, float(argv[4]) * 1e-6,
                                   float(argv[5]) * 1e-6)
    except (BadWaveform, ValueError) as error:
        print(f"events.py: {error}", file=sys.stderr)
        return 1
    print(f"events: {len(one)} and {len(two)}")
    if parted is None:
        print("identical")
        return 0
    print(f"first difference at event {parted}: "
          f"{one[parted] if parted < len(one) else 'none'} against {two[parted] if parted < len(two) else 'none'}")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
