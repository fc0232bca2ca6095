"""mim_array's group capacitance at tt 27 C against the kit's area and perimeter capacitance."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from medwell.cells import MIM
from medwell.checks.kit import pdk_root, read_text
from medwell.checks.ron_compare import CompareError, read_values
from medwell.primitives import mim

VALUES = "build/signoff/primitives/spec/values.csv"
CORNER = "tt_27"
FIGURES = ("mim_ca_pF", "mim_cb_pF", "mim_ratio_ratio")

# Extracted wiring only adds to the kit's capacitance, by 7 to 12 % on this array from Magic's
# metal4 coefficients, so 1.25 leaves room and still fails a factor of 2 or a swapped group
# (3.2 and 0.37 here). The ratio may sit 2 % under the drawn one, as its spec row allows.
BANDS = {
    "mim_ca_pF": (1.0, 1.25),
    "mim_cb_pF": (1.0, 1.25),
    "mim_ratio_ratio": (0.98, 1.10),
}

# where the kit keeps each parameter, under $PDK_ROOT/sky130A/libs.tech/combined
PARAMETER_FILES = {
    "camimc": "rescap/res_typical__cap_typical__lin.spice",
    "cpmimc": "rescap/res_typical__cap_typical__lin.spice",
    "tol_m3": "rescap/res_typical__cap_typical.spice",
    "m3_dw": "continuous/models_resistors.spice",
}
MODEL_FILE = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"

# the model's lines that the hand calculation follows
MODEL_LINES = (
    ".param wc = 'w+m3_dw*1e6+tol_m3*1e6'",
    ".param lc = 'l+m3_dw*1e6+tol_m3*1e6'",
    ".param carea = 'camimc*(wc)*(lc)'",
    ".param cperim = 'cpmimc*((wc)+(lc))*2'",
)

SUFFIXES = {"": 1.0, "u": 1e-6}


@dataclass(frozen=True)
class Model:
    area_f_per_um2: float
    perimeter_f_per_um: float
    shrink_um: float          # m3_dw + tol_m3, added to w and l

    def unit_farad(self, width_um, length_um):
        width, length = width_um + self.shrink_um, length_um + self.shrink_um
        return self.area_f_per_um2 * width * length + self.perimeter_f_per_um * 2 * (width + length)


def kit_root() -> Path:
    return pdk_root() / "sky130A"


def parameter(text: str, name: str, path) -> float:
    """One '+ name = value' assignment, with an optional u suffix."""
    found = re.findall(rf"^\+\s*{name}\s*=\s*(\S+?)\s*(?:;.*)?$", text, re.MULTILINE)
    if len(found) != 1:
        raise CompareError(f"{path} assigns {name} {len(found)} times, not once")
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)", found[0])
    if not match:
        raise CompareError(f"{path}: {name} = {found[0]!r} is not a number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def read_model(root: Path) -> Model:
    model_path = root / MODEL_FILE
    model_text = read_text(model_path)
    for line in MODEL_LINES:
        if line not in model_text:
            raise CompareError(f"{model_path} no longer holds {line}, which this check computes")
    values = {}
    for name, relative in PARAMETER_FILES.items():
        path = root / "libs.tech" / "combined" / relative
        values[name] = parameter(read_text(path), name, path)
    return Model(values["camimc"], values["cpmimc"], (values["m3_dw"] + values["tol_m3"]) * 1e6)


def hand_figures(model: Model, params) -> dict[str, float]:
    unit = model.unit_farad(params.width / 1000, params.length / 1000)
    group_a, group_b = mim.count(params, "A") * unit, mim.count(params, "B") * unit
    return {"mim_ca_pF": group_a * 1e12, "mim_cb_pF": group_b * 1e12, "mim_ratio_ratio": group_a / group_b}


def compare(hand: dict[str, float], extracted: dict[str, float]):
    rows = []
    for name in FIGURES:
        low, high = BANDS[name]
        ratio = extracted[name] / hand[name]
        rows.append((name, hand[name], extracted[name], ratio, low <= ratio <= high))
    return rows


def print_rows(rows) -> None:
    print(f"{'figure':<17}{'hand':>10}{'extracted':>11}{'ratio':>8}")
    for name, hand, extracted, ratio, inside in rows:
        low, high = BANDS[name]
        verdict = "ok" if inside else f"outside {low:g} to {high:g}"
        print(f"{name:<17}{hand:>10.5g}{extracted:>11.5g}{ratio:>8.3f}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=Path(VALUES))
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    try:
        extracted = read_values(args.values, args.corner, FIGURES)
        model = read_model(kit_root())
    except CompareError as error:
        print(f"hand_mim: ERROR {error}", file=sys.stderr)
        return 2

    params = mim.check_params(**MIM)
    print(f"{mim.cell_name(params)}: cap_mim_m3_1 at tt, {model.area_f_per_um2 * 1e15:g} fF/um2 and "
          f"{model.perimeter_f_per_um * 1e15:g} fF/um, w and l {model.shrink_um:+g} um")
    rows = compare(hand_figures(model, params), extracted)
    if not all(math.isfinite(row[3]) for row in rows):
        print("hand_mim: ERROR a ratio is not finite", file=sys.stderr)
        return 2
    print_rows(rows)
    failed = [row[0] for row in rows if not row[4]]
    if failed:
        print(f"hand_mim: FAIL {', '.join(failed)}")
        return 1
    print("hand_mim: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
