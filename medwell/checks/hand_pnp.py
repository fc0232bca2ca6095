"""Extracted delta V_BE of the pnp array at tt 27 C against n*kT/q*ln 8 from the kit's model."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from medwell.checks.ron_compare import CompareError, read_values
from medwell.tech.kit import KitError, pdk_root, read_text

FIGURE = "pnp_dvbe_mV"
VALUES = "build/signoff/primitives/spec/values.csv"
CORNER = "tt_27"
TEMPERATURE_C = 27.0
RATIO = 8
MODEL_FILE = "sky130A/libs.tech/combined/continuous/models_bjt.spice"
MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68_model"

BOLTZMANN_OVER_Q = 8.617333262e-5     # V/K
KELVIN = 273.15

# The hand figure leaves out high injection (IKF), the reverse Early term (VAR) and the series
# resistance, which together add about 3 % at 1 uA a side. ln 4 and ln 16 lie 33 % away and a
# swapped pair is negative, so 5 % either way catches them and still admits the 3 %.
LOW_RATIO = 0.95
HIGH_RATIO = 1.05


def model_block(text: str, model: str = MODEL) -> str:
    """The .model card of one device, up to the next .model, .subckt or .ends."""
    start = re.search(rf"^\.model\s+{re.escape(model)}\s", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise CompareError(f"no .model {model} in the model file")
    end = re.search(r"^\.(model|subckt|ends)\b", text[start.end():], re.MULTILINE | re.IGNORECASE)
    return text[start.start():start.end() + (end.start() if end else len(text))]


def read_ideality(path: Path, model: str = MODEL) -> float:
    """Forward ideality factor NF of the model card, as written in the kit's file."""
    block = model_block(read_text(path), model)
    lines = [line for line in block.splitlines() if not line.lstrip().startswith("*")]
    found = re.findall(r"(?<![\w.])nf\s*=\s*'?([^\s']*)'?", "\n".join(lines), re.IGNORECASE)
    if len(found) != 1:
        raise CompareError(f"{path}: {model} gives nf {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise CompareError(f"{path}: nf of {model} is '{found[0]}', not a number") from None
    if not math.isfinite(value) or not 0.9 <= value <= 2.0:
        raise CompareError(f"{path}: nf of {model} is {value}, outside 0.9 to 2.0")
    return value


def hand_dvbe_mv(ideality: float, temperature_c: float = TEMPERATURE_C, ratio: int = RATIO) -> float:
    return 1000 * ideality * BOLTZMANN_OVER_Q * (temperature_c + KELVIN) * math.log(ratio)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=Path(VALUES))
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--model", type=Path, help=f"default: $PDK_ROOT/{MODEL_FILE}")
    args = parser.parse_args(argv)

    try:
        extracted = read_values(args.values, args.corner, (FIGURE,))[FIGURE]
        ideality = read_ideality(args.model or pdk_root() / MODEL_FILE)
    except (CompareError, KitError) as error:
        print(f"hand_pnp: ERROR {error}", file=sys.stderr)
        return 2

    hand = hand_dvbe_mv(ideality)
    ratio = extracted / hand
    print(f"{'figure':<10}{'nf':>7}{'hand_mV':>10}{'extracted_mV':>14}{'ratio':>8}")
    print(f"{'pnp_dvbe':<10}{ideality:>7.4g}{hand:>10.3f}{extracted:>14.3f}{ratio:>8.3f}")
    if not LOW_RATIO <= ratio <= HIGH_RATIO:
        print(f"hand_pnp: FAIL ratio {ratio:.3f} outside {LOW_RATIO:g} to {HIGH_RATIO:g}")
        return 1
    print("hand_pnp: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
