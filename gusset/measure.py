"""Bench figures"""

import math
import os
import re

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# A broken circuit prints these, so that its row fails instead of voiding the run
BROKEN_OFFSET_UV = 1e9
FLOOR_CURRENT = 1e-18

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def thermal_voltage(temp_c):
    temp = float(temp_c)
    if not math.isfinite(temp) or temp + KELVIN <= 0:
        raise MeasureError(f"temperature {temp_c!r} C is not a physical temperature")
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def number(text, name):
    """A printed value as a finite float; anything else fails."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {text} is not finite")
    return value


def parse_figures(text, names):
    """The values printed as 'name = number' for each of names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        value = number(value, name)
        if name in found and found[name] != value:
            raise MeasureError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return found


def offset_uv(current_1, current_2, temp_c):
    """Input offset (uV) that equal base voltages leave: V_T |ln(I_C1 / I_C2)|."""
    if current_1 <= 0 or current_2 <= 0:
        return BROKEN_OFFSET_UV
    return thermal_voltage(temp_c) * abs(math.log(current_1 / current_2)) * 1e6


def balance_db(differential, common):
    """Differential over common-mode current magnitude, in dB."""
    if differential < 0 or common < 0:
        raise MeasureError("current magnitudes cannot be negative")
    return 20 * math.log10(max(differential, FLOOR_CURRENT) / max(common, FLOOR_CURRENT))


def worst(values):
    """Largest of a non-empty list of figures (the worst offset)."""
    if not values:
        raise MeasureError("no figures to pick the worst from")
    return max(values)


def weakest(values):
    """Smallest of a non-empty list of figures (the weakest balance)."""
    if not values:
        raise MeasureError("no figures to pick the weakest from")
    return min(values)


def ratio_error_pct(value, reference):
    """|value / reference - 1| in percent, for two positive readings."""
    if not value > 0 or not reference > 0:
        raise MeasureError(f"readings {value:g} and {reference:g} must both be positive")
    return abs(value / reference - 1) * 100


def run_post(script, figures):
    """Work out every figure from the bench's run.log in $SIGNOFF_DIR, then print them all."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit(f"{script}: SIGNOFF_DIR must be set")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"{script}: cannot read {path}: {error.strerror}") from None
    try:
        found = figures(text)
    except MeasureError as error:
        raise SystemExit(f"{script}: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
