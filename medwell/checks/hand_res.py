"""Extracted end-to-end resistance of the resistor string against the kit's res_xhigh_po equations."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from medwell.cells import RESISTOR_STRING
from medwell.checks.ron_compare import CompareError, read_values
from medwell.tech.kit import KitError, pdk_root, read_text

FIGURE = "r_end_kohm"
VALUES = "build/signoff/primitives/spec/values.csv"
CORNER = "tt_27"
TEMPERATURE_C = 27.0

# A missing unit reads 7/8 and an extra one 9/8 of the hand figure, and a factor of two is far
# outside. The extracted wiring adds tens of ohms per joint and the substrate's voltage
# coefficient takes off under 0.1 %. ngspice 45 also leaves out the body's tc1 and tc2, because
# the kit writes the body as a voltage-dependent resistor, so at 27 C the simulated body is its
# 25 C value, 0.49 % above the hand figure. All of it stays well inside 2 %.
LOW_RATIO = 0.98
HIGH_RATIO = 1.02

# kit files under $PDK_ROOT; the tt section of sky130.lib.spice sets corner_factor = 1
COMBINED = "sky130A/libs.tech/combined/continuous"
MODEL_FILE = f"{COMBINED}/models_resistors.spice"
RES_PARAMETERS = f"{COMBINED}/parameters_res_nom.spice"
FET_PARAMETERS = f"{COMBINED}/parameters_fet_tt.spice"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_FACTOR = "sw_poly_head_res"
POLY_CD = "sw_polycd"

# Constants of the subcircuit sky130_fd_pr__res_xhigh_po in MODEL_FILE. The lines are looked up
# at run time, so a kit whose equations differ fails here instead of giving a wrong figure.
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
CROWDING_UM = 0.0672            # narrow-width term below 0.69 um
CROWDING_BELOW_UM = 0.69
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
BODY_TC1 = (-1.47e-3, -5e-7)    # tc1 = a + b * sheet resistance
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM_C = 25.0
MODEL_LINES = (
    "leff = {l-0.0592}",
    "weff = {w-0.056+2*sw_polycd}",
    "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
    "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
    "rhead = {rhead0*sw_poly_head_res*",
    "rend1 r0 t1 reshead r = {rhead}",
    "rend2 t2 r1 reshead r = {rhead}",
    "rbody t1 t2 resbody r = {rbody*",
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
    ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25",
)
SUBCKT_START = re.compile(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s+r0\s+r1\s+sub\b", re.IGNORECASE)
SUBCKT_END = re.compile(r"^\.ends\s+sky130_fd_pr__res_xhigh_po\s*$", re.IGNORECASE)

# .param name = {nominal+corner_factor*shift} + process_mc_factor*...
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([^{}]*)\}")
CORNER_TERM = re.compile(r"^\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*$")


def read_parameter(path: Path, name: str) -> float:
    """nominal + corner_factor * shift of one .param, with corner_factor = 1."""
    found = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = PARAMETER.match(line.strip())
        if match and match.group(1) == name:
            found.append((number, match.group(2)))
    if len(found) != 1:
        raise CompareError(f"{path} sets {name} {len(found)} times, not once")
    number, expression = found[0]
    terms = CORNER_TERM.match(expression)
    if not terms:
        raise CompareError(f"{path} line {number}: {name} = {{{expression}}} is not nominal+corner_factor*shift")
    try:
        value = float(terms.group(1)) + float(terms.group(2))
    except ValueError:
        raise CompareError(f"{path} line {number}: {name} = {{{expression}}} holds no number") from None
    if not math.isfinite(value):
        raise CompareError(f"{path} line {number}: {name} is not finite")
    return value


def check_model(path: Path) -> None:
    """The xhigh_po subcircuit must still hold the lines the constants above were taken from."""
    lines, inside = [], False
    for line in read_text(path).splitlines():
        if SUBCKT_START.match(line.strip()):
            inside = True
        elif inside and SUBCKT_END.match(line.strip()):
            break
        elif inside:
            lines.append(" ".join(line.lstrip("+").split()))
    else:
        raise CompareError(f"{path} holds no complete subcircuit sky130_fd_pr__res_xhigh_po")
    body = "\n".join(lines)
    missing = [text for text in MODEL_LINES if " ".join(text.split()) not in body]
    if missing:
        raise CompareError(f"{path}: sky130_fd_pr__res_xhigh_po no longer holds {missing[0]!r}")


def temperature_factor(tc1: float, tc2: float, temperature_c: float) -> float:
    delta = temperature_c - TNOM_C
    return 1 + tc1 * delta + tc2 * delta * delta


def unit_ohm(sheet: float, head_factor: float, poly_cd: float, w_um: float, l_um: float,
             temperature_c: float) -> tuple[float, float]:
    """(body, one head) of one unit in ohm, without the voltage coefficients."""
    crowded = w_um - WIDTH_LOSS_UM + 2 * poly_cd - CROWDING_UM * max(CROWDING_BELOW_UM - w_um, 0)
    body = sheet * (l_um - LENGTH_LOSS_UM) / crowded
    head = HEAD_OHM_UM / (crowded + HEAD_WIDTH_UM) * head_factor
    tc1 = BODY_TC1[0] + BODY_TC1[1] * sheet
    return (body * temperature_factor(tc1, BODY_TC2, temperature_c),
            head * temperature_factor(HEAD_TC1, HEAD_TC2, temperature_c))


def hand_kohm(root: Path, units: int, w_um: float, l_um: float,
              temperature_c: float = TEMPERATURE_C) -> tuple[float, dict]:
    """units x (body + two heads) at tt, in kohm, and the kit figures it used."""
    check_model(root / MODEL_FILE)
    sheet = read_parameter(root / RES_PARAMETERS, SHEET)
    head_factor = read_parameter(root / RES_PARAMETERS, HEAD_FACTOR)
    poly_cd = read_parameter(root / FET_PARAMETERS, POLY_CD)
    body, head = unit_ohm(sheet, head_factor, poly_cd, w_um, l_um, temperature_c)
    body_tnom, _ = unit_ohm(sheet, head_factor, poly_cd, w_um, l_um, TNOM_C)
    used = {"sheet_ohm_sq": sheet, "head_factor": head_factor, "poly_cd": poly_cd,
            "body_ohm": body, "head_ohm": head, "body_tnom_ohm": body_tnom}
    return units * (body + 2 * head) / 1000, used


def compare(hand: float, extracted: float) -> tuple[float, bool]:
    ratio = extracted / hand
    return ratio, LOW_RATIO <= ratio <= HIGH_RATIO


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=Path(VALUES),
                        help=f"signoff's spec/values.csv (default {VALUES})")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    try:
        extracted = read_values(args.values, args.corner, (FIGURE,))[FIGURE]
        hand, used = hand_kohm(pdk_root(), RESISTOR_STRING["units"], RESISTOR_STRING["w"],
                               RESISTOR_STRING["l"])
    except (CompareError, KitError) as error:
        print(f"hand_res: ERROR {error}", file=sys.stderr)
        return 2

    ratio, inside = compare(hand, extracted)
    print(f"kit at tt: {used['sheet_ohm_sq']:g} ohm/sq, head factor {used['head_factor']:g}, "
          f"poly CD {used['poly_cd']:g}")
    print(f"unit at {TEMPERATURE_C:g} C: body {used['body_ohm']:.1f} ohm, head {used['head_ohm']:.2f} ohm "
          f"(body {used['body_tnom_ohm']:.1f} ohm at {TNOM_C:g} C, as ngspice simulates it)")
    print(f"{'figure':<12}{'hand_kohm':>12}{'extracted_kohm':>16}{'ratio':>8}")
    verdict = "ok" if inside else f"outside {LOW_RATIO:g} to {HIGH_RATIO:g}"
    print(f"{FIGURE:<12}{hand:>12.5g}{extracted:>16.5g}{ratio:>8.4f}  {verdict}")
    if not inside:
        print(f"hand_res: FAIL {FIGURE}")
        return 1
    print("hand_res: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
