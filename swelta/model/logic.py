"""The conversion control of rtl/control.sv, one rising clock edge at a time."""
from dataclasses import dataclass

FRAME = 500
SECOND_FIRING = 250
SUPPRESSED = 3
UNITS = 15


@dataclass
class Conversion:
    count_ref: int
    count_tot: int
    negative: bool
    valid: bool
    overrange: bool
    edge: int

    @property
    def signed_ref(self):
        return -self.count_ref if self.negative else self.count_ref


class Control:
    def __init__(self):
        self.code = 0
        self.sign = False
        self.edge = 0
        self.release_sampled = self.reset_n = True
        self.load_sampled = self.load_synced = self.load_previous = False
        self.reset()

    def reset(self):
        """RST_N low: everything but the DAC code register."""
        self.phase = 0
        self.ref_sink = False
        self.ref_source = False
        self.main_firing = False
        self.net = 0
        self.total = 0
        self.closes = 0
        self.count_ref = 0
        self.count_tot = 0
        self.negative = False
        self.overrange = False
        self.overrange_run = False
        self.valid = False

    def clock(self, comp, dac_load=False, dac_code=0, dac_sign=False, rst_n=True):
        """One rising edge with COMP as sampled there; returns the Conversion that closes, or None."""
        self.edge += 1

        # reset and load synchronizer, two stages each, as in the RTL
        running = self.reset_n and rst_n
        load_synced, load_previous, reset_n = self.load_synced, self.load_previous, self.reset_n
        self.reset_n = rst_n and self.release_sampled
        self.release_sampled = rst_n
        self.load_previous, self.load_synced, self.load_sampled = self.load_synced, self.load_sampled, dac_load

        # code register
        if load_synced:
            self.code, self.sign = dac_code, dac_sign
        elif not reset_n and not load_previous:
            self.code, self.sign = 0, False
        if not running:
            self.reset()
            return None

        # turn-off, firing and close
        frame_start = self.phase == 0
        sink_held = self.ref_sink and comp
        source_held = self.ref_source and not comp
        turn_off = (self.ref_sink and not comp) or (self.ref_source and comp)
        fire = (frame_start or self.phase == SECOND_FIRING) and not sink_held and not source_held
        overrange_close = frame_start and (sink_held or source_held) and self.main_firing
        close = (turn_off and self.main_firing) or overrange_close
        net_next = self.net + int(self.ref_sink) - int(self.ref_source)
        total_next = self.total + 1

        # phase and references
        self.phase = 0 if self.phase == FRAME - 1 else self.phase + 1
        self.ref_sink = sink_held or (fire and comp)
        self.ref_source = source_held or (fire and not comp)
        self.main_firing = frame_start or (self.main_firing and not turn_off)

        # counters and results
        if not close:
            self.net, self.total, self.valid = net_next, total_next, False
            return None
        self.net, self.total = 0, 0
        self.count_ref = abs(net_next)
        self.count_tot = total_next
        self.negative = net_next < 0
        self.overrange = overrange_close or self.overrange_run
        self.overrange_run = overrange_close
        self.valid = self.closes == SUPPRESSED
        self.closes = min(self.closes + 1, SUPPRESSED)
        return Conversion(self.count_ref, self.count_tot, self.negative, self.valid, self.overrange, self.edge)

    def units(self, test_mode=False):
        """Sink and source enables of units 1 to 15 from the code register."""
        sink, source = [], []
        for unit in range(1, UNITS + 1):
            if test_mode:
                sink.append((self.code == unit and self.sign) or (self.code == 0 and unit == 1))
                source.append((self.code == unit and not self.sign) or (self.code == 0 and unit == 1))
            else:
                sink.append(unit <= self.code and self.sign)
                source.append(unit <= self.code and not self.sign)
        return sink, source
