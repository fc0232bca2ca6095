"""Parameter checks and cell names shared by the primitive generators."""

import math

from medwell.tech.rules import GRID, RULES

DEVICES = {
    "nfet_g5v0d10v5": "n",
    "pfet_g5v0d10v5": "p",
}

# kit model bins of the 5 V devices, nm
MIN_WIDTH = RULES["difftap.2"]
MIN_LENGTH = RULES["hvpoly.13"]

# the kit's model bins of nfet_01v8 and pfet_01v8 (libs.tech/combined/continuous/models_fet.spice), nm.
# The upper ends themselves are refused, one grid step inside the bins; a probe run of ngspice 45
# did find a bin at L = 20.2 um and W = 1010 um, so this is our margin, not the kit's limit.
BIN_WIDTH_1V8 = (420, 1_010_000)
BIN_LENGTH_1V8 = (150, 20_200)


class ParameterError(ValueError):
    pass


def to_nm(name, value_um):
    """Micron value to integer nm on the 5 nm grid, or ParameterError naming the parameter."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ParameterError(f"{name}={value_um!r} is not a number (a finite value in um)")
    nm = float(value_um) * 1000.0
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % GRID:
        raise ParameterError(f"{name}={value_um} um is off the {GRID} nm grid")
    return int(rounded)


def check_in_bin(name, given, value_nm, bounds, device):
    low, high = bounds
    if not low <= value_nm < high:
        raise ParameterError(f"{name}={given} um is outside the kit's model bins of {device} "
                             f"({low / 1000:g} to {high / 1000:g} um, upper end excluded)")
    return value_nm


def check_device(device):
    if device not in DEVICES:
        raise ParameterError(f"device={device!r} is not one of ours ({', '.join(sorted(DEVICES))})")
    return DEVICES[device]


def check_count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}={value!r} must be a whole number")
    if value < least:
        raise ParameterError(f"{name}={value} is below the minimum of {least}")
    return value


def check_at_least(name, value_nm, least_nm, rule):
    if value_nm < least_nm:
        raise ParameterError(
            f"{name}={value_nm / 1000:g} um is below the minimum of {least_nm / 1000:g} um ({rule})")
    return value_nm


def um_text(value_nm):
    """10000 -> '10', 420 -> '0p42' for cell names."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def um_value(text):
    """'0p42' -> 0.42, the micrometres of a cell name's um_text."""
    return float(text.replace("p", "."))
