# ============================================================================
# parameters.py : parameter set of the tick model
# ============================================================================

import dataclasses
import json
import math
from pathlib import Path


class ParameterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

# SI units throughout. Each law gives tc1 (1/K) and tc2 (1/K^2) of one
# parameter, relative to its value at the set's own temp.
@dataclasses.dataclass(frozen=True)
class Parameters:
    corner:            str
    source:            str      # run folder and netlist the figures came from
    vdd:               float    # V
    temp:              float    # C
    code:              int      # trim code the macro figures were taken at

    vref:              float    # V, reference and trip level
    ratio_a:           float    # sqrt(k0/k1)
    vth:               float    # V, threshold that gives the measured Vgs1

    seg_ohm:           float    # one rppd segment of the trim string
    switch_ohm:        float    # closed trim switch, and the string footer

    mirror_a:          float    # Ic/Ir into CA, at mid_level
    mirror_b:          float
    droop_a:           float    # 1/V, relative change of Ic per volt on the ramp node
    droop_b:           float
    mid_level:         float    # V

    cap_a:             float    # F, charge from the start level to vref over the swing
    cap_b:             float
    discharge_a:       float    # ohm, start level over Ic
    discharge_b:       float

    kick_a:            float    # s, time lost to a toggle, against the held node's settled current
    kick_b:            float
    delay_a:           float    # s, CA at vref to the toggle that starts CB, at the slope of code
    delay_b:           float
    delay_exponent_a:  float    # td falls as slope^-n
    delay_exponent_b:  float

    startup:           float    # s, added to the first ramp at wake-up
    laws:              dict     # name: [tc1, tc2]


LAW_NAMES = ("vth", "seg_ohm", "switch_ohm", "mirror_a", "mirror_b", "droop_a", "droop_b",
             "cap_a", "cap_b", "discharge_a", "discharge_b", "kick_a", "kick_b",
             "delay_a", "delay_b", "delay_exponent_a", "delay_exponent_b")


FIELDS = {field.name: field.type for field in dataclasses.fields(Parameters)}


# ----------------------------------------------------------------------------
# JSON file
# ----------------------------------------------------------------------------

def from_dict(data, label="parameters"):
    if not isinstance(data, dict):
        raise ParameterError(f"{label}: not a JSON object")
    missing = sorted(FIELDS.keys() - data.keys())
    unknown = sorted(data.keys() - FIELDS.keys())
    if missing:
        raise ParameterError(f"{label}: missing {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{label}: unknown {', '.join(unknown)}")

    values = {}
    for name, kind in FIELDS.items():
        value = data[name]
        if kind is dict:
            value = checked_laws(value, label)
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{label}: {name} = {value!r} is not a name")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParameterError(f"{label}: {name} = {value!r} is not an integer")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{label}: {name} = {value!r} is not a finite number")
            value = float(value)
        values[name] = value

    parameters = Parameters(**values)
    check(parameters, label)
    return parameters


def checked_laws(value, label):
    if not isinstance(value, dict):
        raise ParameterError(f"{label}: laws is not an object")
    missing = sorted(set(LAW_NAMES) - value.keys())
    unknown = sorted(value.keys() - set(LAW_NAMES))
    if missing or unknown:
        raise ParameterError(f"{label}: laws lack {missing} or have unknown {unknown}")
    laws = {}
    for name in LAW_NAMES:
        law = value[name]
        if (not isinstance(law, list) or len(law) != 2 or
                any(isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)
                    for x in law)):
            raise ParameterError(f"{label}: law of {name} = {law!r} is not [tc1, tc2]")
        laws[name] = [float(x) for x in law]
    return laws


def check(parameters, label="parameters"):
    positive = ("vdd", "vref", "vth", "seg_ohm", "switch_ohm", "mirror_a", "mirror_b",
                "mid_level", "cap_a", "cap_b", "discharge_a", "discharge_b", "delay_a", "delay_b")
    bad = [name for name in positive if not getattr(parameters, name) > 0]
    if bad:
        raise ParameterError(f"{label}: {', '.join(bad)} must be positive")
    if not parameters.ratio_a > 1:
        raise ParameterError(f"{label}: ratio_a = {parameters.ratio_a} must exceed 1")
    if not 0 <= parameters.code <= 15:
        raise ParameterError(f"{label}: code {parameters.code} is outside 0..15")
    if parameters.startup < 0:
        raise ParameterError(f"{label}: startup = {parameters.startup} is negative")
    return parameters


def to_dict(parameters):
    return dataclasses.asdict(parameters)


def save(parameters, path, note):
    # JSON has no comments, so the generated-file note is a field of its own.
    text = json.dumps({"generated": note, "parameters": to_dict(parameters)}, indent=2)
    Path(path).write_text(text + "\n")


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict) or "parameters" not in data:
        raise ParameterError(f"{path}: no parameters object")
    return from_dict(data["parameters"], str(path))
