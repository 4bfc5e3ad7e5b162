import json
import math

import numpy as np
import pytest

from swelta.model import agreement, calibration, cycle, parameters
from swelta.model.channel import Channel, reconstruct_na
from swelta.model.front_end import expm
from swelta.model.logic import Control, Conversion
from swelta.model.noise import Noise

FREQUENCIES = [10.0 ** (index / 2) for index in range(15)]


def ideal(**changes):
    values = dict(corner="tt", vdd=1.8, sink_units_na=[80.0] * 15, source_units_na=[80.0] * 15,
                  reference_sink_na=200.0, reference_source_na=200.0, gm_us=230.0, gain_db=80.0,
                  integrator_pf=10.0, vcm_v=0.9, comparator_offset_mv=0.0, comparator_delay_ns=7.0,
                  noise_frequency_hz=FREQUENCIES, noise_current_a=[1e-14] * len(FREQUENCIES),
                  threshold_frequency_hz=FREQUENCIES, threshold_v=[1e-9] * len(FREQUENCIES), runs={})
    values.update(changes)
    return parameters.Parameters(**values)


def converted_na(model, faradic_na, conversions=6):
    """Mean input current over conversions 4 onwards, with the electrode and a constant faradic current."""
    channel = Channel(model)
    channel.settle(channel.vcm, faradic_na)
    read = []
    while len(read) < conversions:
        closed = channel.clock(faradic_na=faradic_na)
        if closed and closed.valid:
            read.append(closed)
    signed = sum(conversion.signed_ref for conversion in read)
    return 200.0 * signed / sum(conversion.count_tot for conversion in read)


# known answers

def test_one_unit_reads_exactly_in_test_mode():
    # 80 nA against 200 nA is 0.4, and the sum of conversions is exact to one count
    total = calibration.READ_CONVERSIONS * 500
    assert abs(calibration.read(ideal(), 1, False) - 0.4) <= 1 / total
    assert abs(calibration.read(ideal(), 1, True) + 0.4) <= 1 / total


def test_both_polarities_of_a_constant_input():
    assert converted_na(ideal(), 40.0) == pytest.approx(40.0, abs=0.5)
    assert converted_na(ideal(), -40.0) == pytest.approx(-40.0, abs=0.5)


def test_reference_error_scales_the_reading():
    # A sink reference 10% high reads a positive input 10% low, and leaves negative inputs alone.
    model = ideal(reference_sink_na=220.0)
    assert converted_na(model, 40.0) == pytest.approx(40.0 / 1.1, abs=0.5)
    assert converted_na(model, -40.0) == pytest.approx(-40.0, abs=0.5)


def test_reconstruction_adds_the_dac_share_with_its_sign():
    closed = Conversion(count_ref=100, count_tot=500, negative=False, valid=True, overrange=False, edge=0)
    assert reconstruct_na(closed, 400.0) == pytest.approx(440.0)
    negative = Conversion(count_ref=100, count_tot=500, negative=True, valid=True, overrange=False, edge=0)
    assert reconstruct_na(negative, -400.0) == pytest.approx(-440.0)


# calibration

def test_calibration_finds_a_high_unit_and_a_low_reference():
    # A unit above 100 nA would overrange in test mode, so the high one is 20% off.
    sink = [80.0] * 15
    sink[2] = 96.0
    source = [80.0] * 15
    source[6] = 76.0
    model = ideal(sink_units_na=sink, source_units_na=source, reference_sink_na=190.0, reference_source_na=210.0)
    units = calibration.calibrate(model)
    assert units.sink_na[2] == pytest.approx(96.0, abs=0.2)
    assert units.sink_na[0] == pytest.approx(80.0, abs=0.2)
    assert units.source_na[6] == pytest.approx(76.0, abs=0.2)
    assert units.reference_sink_na == pytest.approx(190.0, abs=0.3)
    assert units.reference_source_na == pytest.approx(210.0, abs=0.3)


def test_units_give_signed_code_currents():
    units = calibration.Units([1.0 * k for k in range(1, 16)], [10.0] * 15, 200.0, 200.0)
    assert units.code_na(3) == pytest.approx(6.0)
    assert units.code_na(-2) == pytest.approx(-20.0)
    assert units.code_na(0) == 0


# control logic

def test_firings_at_clock_0_and_250_and_valid_from_the_fourth_conversion():
    control = Control()
    fired = []
    closes = []
    for edge in range(2600):
        # comparator: below the threshold (sink fires) and crossing after ten clocks of each firing
        comp = not (control.ref_sink and any(edge - start >= 10 for start in fired[-1:]))
        was_off = not control.ref_sink
        closed = control.clock(comp)
        if was_off and control.ref_sink:
            fired.append(edge)
        if closed:
            closes.append(closed)
    assert fired[:4] == [0, 250, 500, 750]
    assert [conversion.valid for conversion in closes[:5]] == [False, False, False, True, True]
    assert closes[4].count_tot == 500 and closes[4].count_ref == 20


def test_overrange_closes_a_full_frame():
    control = Control()
    closes = [closed for closed in (control.clock(True) for _ in range(2100)) if closed]
    assert closes and all(conversion.overrange for conversion in closes[1:])
    assert (closes[2].count_ref, closes[2].count_tot) == (500, 500)


def test_test_mode_decode():
    # the code is taken two edges after the edge that samples DAC_LOAD
    control = Control()
    for _ in range(3):
        control.clock(False, dac_load=True, dac_code=4, dac_sign=True)
    sink, source = control.units(test_mode=True)
    assert sink == [unit == 4 for unit in range(1, 16)] and not any(source)
    for _ in range(3):
        control.clock(False, dac_load=True, dac_code=0, dac_sign=False)
    sink, source = control.units(test_mode=True)
    assert sink[0] and source[0] and sum(sink) + sum(source) == 2
    for _ in range(3):
        control.clock(False, dac_load=True, dac_code=3, dac_sign=False)
    sink, source = control.units()
    assert source == [unit <= 3 for unit in range(1, 16)] and not any(sink)


# agreement

def conversion(signed, total):
    return Conversion(abs(signed), total, signed < 0, True, False, 0)


def test_count_error_takes_the_worst_in_either_order():
    transistors = [(94, 485, False), (98, 496, False)]
    assert agreement.count_error([conversion(92, 486), conversion(98, 496)], transistors) == 2
    assert agreement.count_error([conversion(94, 485), conversion(98, 499)], transistors) == 3
    assert agreement.count_error([conversion(-94, 485), conversion(98, 496)], transistors) == 188


# front end and cycle

def test_matrix_exponential_of_a_stiff_diagonal():
    rates = np.diag([-2e9, -1e4, 0.0])
    assert np.allclose(expm(rates * 1e-7), np.diag([math.exp(-200), math.exp(-1e-3), 1.0]))


def test_schedule_steps_through_every_code_once():
    codes = [code for _, code in cycle.schedule()]
    assert codes == [1, 2, 3, 4, 5, 4, 3, 2, 1, 0, -1, -2, -3, -4, -5, -4, -3, -2, -1, 0]


def test_noise_draw_is_repeatable_and_sized():
    model = ideal(noise_current_a=[1e-12] * len(FREQUENCIES))
    first, second = Noise(model, 4096), Noise(model, 4096)
    assert np.array_equal(first.output, second.output)
    # white 1 pA/rtHz sampled every 200 ns: rms sqrt(2.5 MHz) pA
    assert np.std(first.current) == pytest.approx(1e-12 * math.sqrt(2.5e6), rel=0.1)


# parameter file

def write(path, data):
    path.write_text(json.dumps(data))
    return path


def good():
    return {"format": parameters.FORMAT, **ideal().__dict__}


def test_parameter_file_round_trip(tmp_path):
    parameters.save(ideal(), tmp_path / "p.json")
    assert parameters.load(tmp_path / "p.json") == ideal()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "p.json").write_text('{"format": "swelta-model-parameters 1", "vdd": 1.8,')
    with pytest.raises(parameters.ParameterError, match="not a parameter file"):
        parameters.load(tmp_path / "p.json")


@pytest.mark.parametrize("change, message", [
    ({"gm_us": None}, "gm_us"),
    ({"gm_us": "229"}, "gm_us"),
    ({"sink_units_na": [80.0] * 14}, "14 values"),
    ({"reference_source_na": -200.0}, "positive"),
    ({"noise_frequency_hz": FREQUENCIES[::-1]}, "does not rise"),
    ({"format": "other"}, "format"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    data = good()
    data.update(change)
    if change.get("gm_us", 0) is None:
        del data["gm_us"]
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.load(write(tmp_path / "p.json", data))
