"""The key by which the channel and model benches share a channel run."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel  # noqa: E402
from swelta.conversion import MeasurementError  # noqa: E402


def write_run(folder, bench, netlist="m1 d g s b nfet w=1 l=1\n", logic="logic v1\n"):
    """A run folder as the benches write it: a deck that includes a header and the cells."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=1.8\n.include models.spice\n")
    (folder / "models.spice").write_text(".model nfet nmos\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist}")
    (folder / "control.vvp").write_text(logic)
    (folder / "clock.txt").write_text("0 0s\n1e-7 1s\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "channel_rising.sp"
    deck.write_text("swelta channel\n"
                    f".include {folder / 'header.spice'}\n"
                    f".include {folder / 'cells.spice'}\n"
                    f'.model swelta_control d_cosim simulation="ivlng" sim_args=["{folder / "control.vvp"}"]\n'
                    ".param polarity = 1\n")
    return deck


def test_two_benches_share_a_run(tmp_path):
    assert channel.run_key(write_run(tmp_path / "channel", "channel")) == \
        channel.run_key(write_run(tmp_path / "model", "model"))


def test_another_netlist_is_another_run(tmp_path):
    assert channel.run_key(write_run(tmp_path / "a", "channel")) != \
        channel.run_key(write_run(tmp_path / "b", "channel", netlist="m1 d g s b nfet w=2 l=1\n"))


def test_another_logic_is_another_run(tmp_path):
    assert channel.run_key(write_run(tmp_path / "a", "channel")) != \
        channel.run_key(write_run(tmp_path / "b", "channel", logic="logic v2\n"))


def test_a_nested_include_counts(tmp_path):
    first = channel.run_key(write_run(tmp_path / "a", "channel"))
    deck = write_run(tmp_path / "b", "channel")
    (deck.parent / "models.spice").write_text(".model nfet nmos level=54\n")
    assert channel.run_key(deck) != first


def test_a_missing_include_fails(tmp_path):
    deck = write_run(tmp_path / "a", "channel")
    (deck.parent / "models.spice").unlink()
    with pytest.raises(MeasurementError):
        channel.run_key(deck)
