"""Extracted current-mirror ratio error at tt 27 C against the width ratio and the kit device's output conductance."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from medwell.cells import BIAS_MIRROR
from medwell.checks.ron_compare import CompareError, parse_figures, read_values, run_kit_deck
from medwell.spice import SpiceError

FIGURES = ("mirror_err_eq_pct", "mirror_err_up_pct", "mirror_err_dn_pct")
KIT_FIGURES = ("gds_id_0_per_v", "gds_id_up1_per_v", "gds_id_up2_per_v", "gds_id_dn1_per_v", "gds_id_dn2_per_v")

# V_DS step between the output and the input, V
STEP = 0.5

# One output finger more or fewer moves the current ratio by 12.5 %, and the extracted wiring's
# own offset is a few hundredths of a percent, so the width ratio must hold within 1 %.
RATIO_BAND = (0.99, 1.01)

# Simpson's rule over the bare device's gds/id lands within about 10 % of the full simulation on
# either side. A conductance term off by a factor of 2 (ratio 2 or 0.5) or of the wrong sign
# (a negative ratio) must fail, so the band is 0.7 to 1.4.
CONDUCTANCE_BAND = (0.7, 1.4)

DECK = "benches/hand/mirror_kit.sp"
VALUES = "build/signoff/primitives/spec/values.csv"
RUN_DIR = "build/hand_mirror"
CORNER = "tt_27"
TIMEOUT_S = 120


def finite_number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{what}: {text} is not finite")
    return value


def width_ratio(params=BIAS_MIRROR) -> float:
    """Output over input gate width: the units share W, L and finger count."""
    return params["outputs"] / params["inputs"]


def conductance_term(kit: dict[str, float], side: str) -> float:
    """Ratio error in percent from gds/id integrated over the step, Simpson's rule on three points."""
    sign = 1 if side == "up" else -1
    integral = STEP / 6 * (kit["gds_id_0_per_v"] + 4 * kit[f"gds_id_{side}1_per_v"] + kit[f"gds_id_{side}2_per_v"])
    return sign * 100 * integral


def compare(kit: dict[str, float], extracted: dict[str, float], params=BIAS_MIRROR):
    """(what, hand, extracted, ratio, inside) for the width ratio and each side's conductance term."""
    equal = extracted["mirror_err_eq_pct"]
    hand_ratio = width_ratio(params)
    rows = []
    measured = hand_ratio * (1 + equal / 100)
    ratio = measured / hand_ratio
    rows.append(("current_ratio", hand_ratio, measured, ratio, RATIO_BAND[0] <= ratio <= RATIO_BAND[1]))
    for side in ("up", "dn"):
        hand = conductance_term(kit, side)
        measured = extracted[f"mirror_err_{side}_pct"] - equal
        ratio = measured / hand
        rows.append((f"gds_term_{side}_pct", hand, measured, ratio,
                     CONDUCTANCE_BAND[0] <= ratio <= CONDUCTANCE_BAND[1]))
    return rows


def print_rows(rows) -> None:
    print(f"{'figure':<18}{'hand':>10}{'extracted':>12}{'ratio':>8}")
    for name, hand, measured, ratio, inside in rows:
        band = RATIO_BAND if name == "current_ratio" else CONDUCTANCE_BAND
        verdict = "ok" if inside else f"outside {band[0]:g} to {band[1]:g}"
        print(f"{name:<18}{hand:>10.4g}{measured:>12.4g}{ratio:>8.3f}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=Path(DECK))
    parser.add_argument("--values", type=Path, default=Path(VALUES),
                        help="signoff's spec/values.csv (build/signoff/try/spec/values.csv for a try run)")
    parser.add_argument("--run-dir", type=Path, default=Path(RUN_DIR))
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    args = parser.parse_args(argv)

    # values first, so a missing table costs no simulation
    try:
        extracted = read_values(args.values, args.corner, FIGURES, parse=finite_number)
        kit = parse_figures(run_kit_deck(args.deck, args.run_dir, args.timeout), KIT_FIGURES)
    except (CompareError, SpiceError) as error:
        print(f"hand_mirror: ERROR {error}", file=sys.stderr)
        return 2

    rows = compare(kit, extracted)
    print_rows(rows)
    failed = [row[0] for row in rows if not row[4]]
    if failed:
        print(f"hand_mirror: FAIL {', '.join(failed)}")
        return 1
    print("hand_mirror: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
