"""Parameter set of one corner for the model of the two paths."""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import spectra  # noqa: E402

HALF_PERIOD = 1 / spectra.OUTPUT_RATE

# Relative sigma of a cap_cmim times the square root of its area in um^2. The kit draws
# cap_carea_mm = agauss(1, 0.01, 1) and scales the capacitor by 1 + (cap_carea_mm - 1) / sqrt(w l)
# with w and l in um, in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib
CMIM_MISMATCH_COEFFICIENT = 0.01
UNIT_WIDTH_UM = 4.0
UNIT_LENGTH_UM = 4.0


def unit_capacitor_sigma(width_um=UNIT_WIDTH_UM, length_um=UNIT_LENGTH_UM):
    """Relative sigma of one unit, 0.25% for 4 um x 4 um."""
    return CMIM_MISMATCH_COEFFICIENT / math.sqrt(width_um * length_um)


# Limits of each value: "positive", "non-negative" or "any" (finite)
REQUIRED = {
    "temperature_k": "positive",
    "unit_capacitance_f": "positive",
    "summing_node_capacitance_f": "non-negative",
    "ota_dc_gain": "positive",
    "loop_crossover_hz": "positive",
    "phase_margin_deg": "positive",
    "slew_rate_v_per_s": "positive",
    "settling_time_s": "positive",
    "mux_resistance_ohm": "positive",
    "load_capacitance_f": "positive",
    "output_capacitance_f": "positive",
    "reset_residue": "any",
    "mux_step_v": "any",
    "transfer_noise_v2": "non-negative",
    "reset_noise_v2": "non-negative",
    "capacitor_sigma": "non-negative",
    "ota_offset_sigma_v": "non-negative",
}

OPTIONAL = {}

# Where the values come from, printed with every figure
SOURCE_DEFAULT = "not stated"


class ParameterError(Exception):
    pass


def load(source):
    """A checked parameter set from a JSON file's path or from a dict."""
    if isinstance(source, dict):
        values = dict(source)
        where = "parameter set"
    else:
        path = Path(source)
        where = str(path)
        if not path.is_file():
            raise ParameterError(f"{where}: parameter file missing")
        try:
            values = json.loads(path.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ParameterError(f"{where}: not a JSON parameter set ({error})")
        if not isinstance(values, dict):
            raise ParameterError(f"{where}: not a JSON object of parameters")
    return checked(values, where)


def checked(values, where):
    corner = values.get("corner")
    if not isinstance(corner, str) or not corner.strip():
        raise ParameterError(f"{where}: 'corner' must name the corner")

    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(values) - set(REQUIRED) - set(OPTIONAL) - {"corner", "source"})
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")

    parameters = {"corner": corner, "source": str(values.get("source", SOURCE_DEFAULT))}
    limits = dict(REQUIRED, **{name: "non-negative" for name in OPTIONAL})
    for name, limit in limits.items():
        value = values.get(name, OPTIONAL.get(name))
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{where}: {name} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ParameterError(f"{where}: {name} = {value} is not finite")
        if limit == "positive" and value <= 0:
            raise ParameterError(f"{where}: {name} = {value} must be positive")
        if limit == "non-negative" and value < 0:
            raise ParameterError(f"{where}: {name} = {value} must not be negative")
        parameters[name] = value

    if parameters["phase_margin_deg"] >= 180:
        raise ParameterError(f"{where}: phase_margin_deg = {parameters['phase_margin_deg']} must be under 180")
    if parameters["settling_time_s"] > HALF_PERIOD:
        raise ParameterError(f"{where}: settling_time_s = {parameters['settling_time_s']} is longer than "
                             f"the half period of {HALF_PERIOD:.4g} s")
    if abs(parameters["reset_residue"]) >= 1:
        raise ParameterError(f"{where}: reset_residue = {parameters['reset_residue']} must lie within -1 and 1")
    return parameters
