"""The channel cases' decks and their analysis on synthetic figures."""

import importlib.util
import re
from pathlib import Path

import pytest

from swelta import cases as analysis

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cases.py"
# tests/cases is a folder of decks, so the bench is loaded under another name
spec = importlib.util.spec_from_file_location("channel_cases", SCRIPT)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

VDD = 1.8
STEP = analysis.Case("step", faradic=40e-9, code_before=5, code_after=6, t_code_step=470.1e-6, conversions=3,
                  stop=760e-6)


def pin_figures(k, count_ref, count_tot, negative):
    figures = {f"count_ref{bit}_{k}": VDD * ((count_ref >> bit) & 1) for bit in range(10)}
    figures.update({f"count_tot{bit}_{k}": VDD * ((count_tot >> bit) & 1) for bit in range(10)})
    figures.update({f"negative_{k}": VDD * negative, f"overrange_{k}": 0.0})
    return figures


def loop_figures(case, readings, start, step_time):
    """Figures of windows whose applied charge is exactly what each conversion reads."""
    figures = {"t_start": start}
    if step_time is not None:
        figures["t_step"] = step_time
    for k, (count_ref, count_tot, negative) in enumerate(readings, 1):
        end = start + count_tot * analysis.CLOCK_S
        before, after = analysis.split(start, end, step_time)
        dac = -analysis.UNIT_A * (case.code_before * before + case.code_after * after)
        reading = analysis.COUNT_FC * 1e-15 * (-count_ref if negative else count_ref)
        electrode = reading - dac - analysis.faradic_charge(case, start, end)
        figures.update(pin_figures(k, count_ref, count_tot, negative))
        figures.update({f"t_valid_{k}": end, f"electrode_step_{k}": electrode / analysis.DOUBLE_LAYER_F,
                        f"dac_charge_{k}": dac})
        start = end
    return figures


def test_nominal_current_before_after_and_across_the_step():
    assert analysis.nominal_na(STEP, 0, 100e-6) == pytest.approx(40)
    assert analysis.nominal_na(STEP, 0, 100e-6, step_time=0) == pytest.approx(-40)
    assert analysis.nominal_na(STEP, 0, 100e-6, step_time=200e-6) == pytest.approx(40)
    # a quarter of the window after the step
    assert analysis.nominal_na(STEP, 0, 100e-6, step_time=75e-6) == pytest.approx(20)


def test_conversions_chain_their_windows():
    figures = loop_figures(STEP, [(100, 500, 0), (60, 500, 0), (100, 500, 1)], 342e-6, 470.2e-6)
    conversions = analysis.read_conversions(STEP, figures, VDD)
    assert [conversion.number for conversion in conversions] == [4, 5, 6]
    assert [conversion.reading_na for conversion in conversions] == pytest.approx([40, 24, -40])
    assert conversions[1].start == conversions[0].end
    assert conversions[2].end - conversions[0].start == pytest.approx(1500 * analysis.CLOCK_S)


def test_charge_balance_in_counts():
    figures = loop_figures(STEP, [(100, 500, 0), (60, 500, 0), (100, 500, 1)], 342e-6, 470.2e-6)
    conversions = analysis.read_conversions(STEP, figures, VDD)
    assert analysis.charge_balance(conversions) == pytest.approx((60, 60))

    # one count more on the electrode in the second window
    figures["electrode_step_2"] += analysis.COUNT_FC * 1e-15 / analysis.DOUBLE_LAYER_F
    conversions = analysis.read_conversions(STEP, figures, VDD)
    assert analysis.charge_balance(conversions) == pytest.approx((60, 61))


def test_step_report_counts_conversions_off():
    figures = loop_figures(STEP, [(100, 500, 0), (60, 500, 0), (110, 500, 1)], 342e-6, 470.2e-6)
    conversions = analysis.read_conversions(STEP, figures, VDD)
    lines, printed = analysis.report(STEP, conversions, figures)
    # conversion 5 spans 442 to 542 us, 71.8 us of it after the step: nominal -17.44 nA
    assert printed["step_conversions_off"] == 2
    assert printed["step_worst_error_na"] == pytest.approx(24 + 17.44)
    assert printed["step_sum_error_counts"] == pytest.approx(0, abs=1e-9)


def test_control_prints_every_figure_it_needs():
    for case in cases.CASES:
        text = cases.control(case, VDD)
        for name in cases.figure_names(case):
            assert f'echo "swelta {name} = $&{name}"' in text
        assert f"tran 50n {case.stop * 1e6:g}u 0 100n" in text


RESIDUAL_STEP = analysis.Case("residual_step", faradic=0.0, faradic_after=100e-9, t_faradic_step=50e-6,
                              code_before=5, conversions=2, stop=300e-6)


def test_nominal_current_across_a_residual_step():
    assert analysis.nominal_na(RESIDUAL_STEP, 0, 40e-6) == pytest.approx(0, abs=1e-9)
    assert analysis.nominal_na(RESIDUAL_STEP, 0, 100e-6) == pytest.approx(50)
    assert analysis.nominal_na(RESIDUAL_STEP, 60e-6, 160e-6) == pytest.approx(100)


def test_residual_step_reports_overrange_and_excursion():
    figures = loop_figures(RESIDUAL_STEP, [(100, 500, 0), (250, 500, 0)], 0.0, None)
    figures["overrange_2"] = VDD
    figures.update({"vout_high": 0.52, "vout_low": 0.05})
    conversions = analysis.read_conversions(RESIDUAL_STEP, figures, VDD)
    lines, printed = analysis.report(RESIDUAL_STEP, conversions, figures)
    assert printed["residual_step_overranges"] == 1
    assert printed["residual_step_excursion_v"] == pytest.approx(0.52)
    assert any("within the +-0.6 V swing" in line for line in lines)


def test_first_valid_conversion_matches_the_logic():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "control.sv").read_text()
    suppressed = int(re.search(r"localparam int SUPPRESSED = (\d+);", text).group(1))
    assert analysis.FIRST_VALID == suppressed + 1
