import pytest

from swelta import comparator, events

VDD = 1.8


def write_run(path, firings):
    """A waveform whose ref_sink is high over each (first clock, last clock) of firings."""
    lines = []
    times = [0.0]
    for on, off in firings:
        for clock in (on, off):
            edge = events.FIRST_EDGE + clock * events.PERIOD
            times += [edge, edge + 1e-9]
    times.append(times[-1] + 1e-6)
    level = 0.0
    for index, instant in enumerate(times):
        if index and index % 2 == 0 and index < len(times) - 1:
            level = VDD - level
        row = [0.9, 0.0, 0.9, level, 0.0, 0.0]
        lines.append(" ".join(f"{instant:.12g} {value}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_equal_runs_are_identical(tmp_path):
    write_run(tmp_path / "a.txt", [(10, 60), (500, 560)])
    write_run(tmp_path / "b.txt", [(10, 60), (500, 560)])
    one, two, parted = events.compare(tmp_path / "a.txt", tmp_path / "b.txt", VDD / 2, 0, 1e-3)
    assert parted is None and len(one) == 4


def test_a_firing_one_clock_late_is_found(tmp_path):
    write_run(tmp_path / "a.txt", [(10, 60), (500, 560)])
    write_run(tmp_path / "b.txt", [(10, 60), (500, 561)])
    _, _, parted = events.compare(tmp_path / "a.txt", tmp_path / "b.txt", VDD / 2, 0, 1e-3)
    assert parted == 3


def test_a_missing_firing_is_found(tmp_path):
    write_run(tmp_path / "a.txt", [(10, 60), (500, 560)])
    write_run(tmp_path / "b.txt", [(10, 60)])
    _, _, parted = events.compare(tmp_path / "a.txt", tmp_path / "b.txt", VDD / 2, 0, 1e-3)
    assert parted == 2


def test_garbled_run_fails(tmp_path):
    (tmp_path / "a.txt").write_text("0 1 0 2\n")
    with pytest.raises(comparator.BadWaveform):
        events.read_channel_waveform(tmp_path / "a.txt")
