import pytest

from swelta import comparator

VDD = 1.8
PERIOD = 200e-9


def clock_and_decisions(levels, delay=3e-9, comp_of=None):
    """A clock from 3.5 us with 1 ns edges, VCM at 0.9 V, and COMP deciding after each falling edge.

    levels[k] is the integrator output minus VCM at falling edge k; COMP follows the decision
    (high when the output is below VCM) delay after that edge, unless comp_of overrides it.
    """
    comp_of = comp_of or (lambda level: level < 0)
    time, clock, comp, vout, vcm = [], [], [], [], []
    state = False
    start = 3.5e-6
    for k, level in enumerate(levels):
        rise = start + k * PERIOD
        fall = rise + PERIOD / 2
        for instant, clk in ((rise, 0), (rise + 1e-9, VDD), (fall, VDD), (fall + 1e-9, 0),
                             (fall + 1e-9 + delay, 0), (fall + 2e-9 + delay, 0)):
            time.append(instant)
            clock.append(clk)
            if instant >= fall + 2e-9 + delay:
                state = comp_of(level)
            comp.append(VDD if state else 0.0)
            vout.append(0.9 + level)
            vcm.append(0.9)
    end = start + len(levels) * PERIOD + 1e-9
    time += [end - 1e-9, end]
    clock += [0, VDD]
    comp += [comp[-1]] * 2
    vout += [vout[-1]] * 2
    vcm += [0.9] * 2
    return time, clock, comp, vout, vcm


def test_right_decisions_and_their_timing():
    wrong, judged, delay, margin = comparator.judge(*clock_and_decisions([0.01, -0.01, 0.01, -0.002]), VDD)
    assert (wrong, judged) == (0, 4)
    assert delay == pytest.approx(4.5e-9, abs=0.6e-9)
    assert margin == pytest.approx(PERIOD / 2 - 4.5e-9, abs=1e-9)


def test_gated_clock_samples_on_the_ungated_edges():
    time, clock, comp, vout, vcm = clock_and_decisions([0.01, -0.01, 0.01, -0.01])
    start = 3.5e-6
    gated = [level if (instant - start) % (2 * PERIOD) < PERIOD - 2e-9 else 0.0
             for instant, level in zip(time, clock)]
    wrong, judged, delay, margin = comparator.judge(time, gated, comp, vout, vcm, VDD, clock)
    assert (wrong, judged) == (0, 2)
    assert margin == pytest.approx(PERIOD / 2 - 4.5e-9, abs=1e-9)


def test_swapped_sign_is_caught():
    waveform = clock_and_decisions([0.01, -0.01, 0.01], comp_of=lambda level: level > 0)
    wrong, judged, _, _ = comparator.judge(*waveform, VDD)
    assert (wrong, judged) == (3, 3)


def test_dead_band_is_not_judged():
    waveform = clock_and_decisions([0.01, -0.001, -0.01], comp_of=lambda level: level <= -0.001)
    wrong, judged, _, _ = comparator.judge(*waveform, VDD)
    assert (wrong, judged) == (0, 2)


def test_late_decision_shrinks_the_margin():
    _, _, delay, margin = comparator.judge(*clock_and_decisions([0.01, -0.01, 0.01], delay=90e-9), VDD)
    assert delay == pytest.approx(91.5e-9, abs=0.6e-9)
    assert margin == pytest.approx(8.5e-9, abs=1e-9)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(comparator.BadWaveform):
        comparator.read_waveform(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0 0\n1e-9 1 1e-9 0 1e-9 0.9 1e-9 nan\n")
    with pytest.raises(comparator.BadWaveform):
        comparator.read_waveform(garbled)


def test_waveform_columns_are_read(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text("0 0.1 0 0.2 0 0.3 0 0.4 0 0.5\n1e-9 1.1 1e-9 1.2 1e-9 1.3 1e-9 1.4 1e-9 1.5\n")
    assert comparator.read_waveform(path) == [[0, 1e-9], [0.1, 1.1], [0.2, 1.2], [0.3, 1.3], [0.4, 1.4],
                                              [0.5, 1.5]]


def test_a_comparator_that_never_moves_fails():
    waveform = clock_and_decisions([0.01, 0.01, 0.01])
    with pytest.raises(comparator.BadWaveform):
        comparator.judge(*waveform, VDD)
