"""mim_array's group capacitance at tt 27 C against the kit's area and perimeter capacitance."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from medwell.cells import MIM
from medwell.checks.ron_compare import CompareError, read_values
from medwell.primitives import mim
from medwell.tech.kit import KitError, MimModel, kit_root, read_mim_model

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


def hand_figures(model: MimModel, params) -> dict[str, float]:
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
        model = read_mim_model(kit_root())
    except (CompareError, KitError) as error:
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
