"""Block-run parameters of the channel model, as written by the model benches."""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

FORMAT = "swelta-model-parameters 1"
UNITS = 15


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    vdd: float
    sink_units_na: list
    source_units_na: list
    reference_sink_na: float
    reference_source_na: float
    gm_us: float
    gain_db: float
    integrator_pf: float
    vcm_v: float
    comparator_offset_mv: float
    comparator_delay_ns: float
    noise_frequency_hz: list
    noise_current_a: list
    threshold_frequency_hz: list
    threshold_v: list
    runs: dict = field(default_factory=dict)


SCALARS = ["vdd", "reference_sink_na", "reference_source_na", "gm_us", "gain_db", "integrator_pf",
           "vcm_v", "comparator_offset_mv", "comparator_delay_ns"]
POSITIVE = ["vdd", "reference_sink_na", "reference_source_na", "gm_us", "integrator_pf"]
SPECTRA = [("noise_frequency_hz", "noise_current_a"), ("threshold_frequency_hz", "threshold_v")]


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _numbers(name, values, length=None):
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{name} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{name} holds {len(values)} values, not {length}")
    return [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]


def check(data):
    """Parameters from a decoded file; every field must be there and make sense."""
    if not isinstance(data, dict):
        raise ParameterError("the parameter file does not hold an object")
    if data.get("format") != FORMAT:
        raise ParameterError(f"format is {data.get('format')!r}, not {FORMAT!r}")
    missing = [name for name in Parameters.__dataclass_fields__ if name not in data and name != "runs"]
    if missing:
        raise ParameterError("missing parameters: " + ", ".join(missing))
    values = {name: _number(name, data[name]) for name in SCALARS}
    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"{name} = {values[name]} must be positive")
    for name in ("sink_units_na", "source_units_na"):
        values[name] = _numbers(name, data[name], UNITS)
        if min(values[name]) <= 0:
            raise ParameterError(f"{name} holds a unit that does not conduct the right way")
    for frequencies, densities in SPECTRA:
        values[frequencies] = _numbers(frequencies, data[frequencies])
        values[densities] = _numbers(densities, data[densities], len(values[frequencies]))
        if any(later <= earlier for earlier, later in zip(values[frequencies], values[frequencies][1:])):
            raise ParameterError(f"{frequencies} does not rise")
        if min(values[densities]) < 0:
            raise ParameterError(f"{densities} holds a negative density")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError("corner is not a name")
    runs = data.get("runs", {})
    if not isinstance(runs, dict):
        raise ParameterError("runs is not a table")
    return Parameters(corner=data["corner"], runs=runs, **values)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file; run the model bench's block runs first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    try:
        return check(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(parameters, path):
    data = {"format": FORMAT, **parameters.__dict__}
    check(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
