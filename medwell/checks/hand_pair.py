"""Matched-pair offset at tt 27 C against the Pelgrom estimate from the kit's mismatch parameters."""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from medwell.cells import PAIR
from medwell.checks.ron_compare import CompareError
from medwell.tech.kit import KitError, pdk_root, read_text

# spec row: device of the pair it measures
ROWS = {"pair_offset_n": "nfet_01v8", "pair_offset_p": "pfet_01v8"}

# Thirty samples put the sample 3-sigma within 0.72 to 1.38 of the true one in about 98 % of
# seed sets (chi distribution, 29 degrees of freedom). The band still fails a factor of 2, a
# missing or doubled sqrt(2) between one device and the pair (0.707, 1.414), and the n and p
# matching constants exchanged (1.745).
LOW_RATIO = 0.72
HIGH_RATIO = 1.38

VALUES = "build/signoff/primitives/spec/values.csv"
CORNER = "tt_27"
UNIT = "mV"

MODELS = "sky130A/libs.tech/combined/continuous"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# delvto's size factor, (a*b/l+c)*(d*e/w+f)*(g*h/(w*l)+k), in the kit's nfet_01v8 and pfet_01v8
FACTOR = re.compile(r"\((N)\*(N)/l\+(N)\)\*\((N)\*(N)/w\+(N)\)\*\((N)\*(N)/\(w\*l\)\+(N)\)".replace("N", NUMBER))


def model_text(root: Path, name: str) -> str:
    return read_text(root / MODELS / name)


def matching_constant(global_text: str, device: str) -> float:
    """sw_mm_vth0 of one device, V*um: the sigma of one device's threshold at W*L = 1 um^2."""
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    found = re.findall(rf"^\+\s*{name}\s*=\s*(\S+)", global_text, re.MULTILINE)
    if len(found) != 1:
        raise CompareError(f"models_global.spice holds {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise CompareError(f"models_global.spice: {name} = '{found[0]}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"models_global.spice: {name} = {found[0]} is not a positive number")
    return value


def size_factor(fet_text: str, device: str):
    """How delvto scales the mismatch term: (a, b, c, d, e, f, g, h, k) of FACTOR, or None if unscaled."""
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", fet_text, re.MULTILINE)
    if start is None:
        raise CompareError(f"models_fet.spice has no subcircuit sky130_fd_pr__{device}")
    end = fet_text.find(".ends", start.end())
    body = fet_text[start.end():end if end >= 0 else None]
    term = f"sw_mm_vth0_sky130_fd_pr__{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    delvto = re.findall(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", body, re.MULTILINE)
    if len(delvto) != 1:
        raise CompareError(f"sky130_fd_pr__{device} holds {len(delvto)} delvto lines, not one")
    delvto = delvto[0].replace(" ", "")
    factor = FACTOR.search(delvto)
    if factor is None:
        raise CompareError(f"sky130_fd_pr__{device}: delvto has no size factor we can read")
    coefficients = tuple(float(value) for value in factor.groups())

    # the nfet scales its whole threshold shift, mismatch included; the pfet adds mismatch after
    swx_vth = re.findall(r"swx_vth\s*=\s*\{(.*)\}", body)
    if delvto.startswith("swx_vth*") and len(swx_vth) == 1 and term in swx_vth[0].replace(" ", ""):
        return coefficients
    if delvto.endswith("+" + term):
        return None
    raise CompareError(f"sky130_fd_pr__{device}: the mismatch term is not where we read it")


def pelgrom_3sigma_mv(constant: float, factor, nf: int, width_um: float, length_um: float) -> float:
    """3-sigma of the gate difference of two devices of nf fingers each, one draw per finger."""
    scale = 1.0
    if factor is not None:
        a, b, c, d, e, f, g, h, k = factor
        scale = (a * b / length_um + c) * (d * e / width_um + f) * (g * h / (width_um * length_um) + k)
    return 3 * math.sqrt(2) * constant * scale / math.sqrt(nf * width_um * length_um) * 1000


def hand_figures(root: Path, nf: int, width_um: float, length_um: float) -> dict[str, float]:
    global_text = model_text(root, "models_global.spice")
    fet_text = model_text(root, "models_fet.spice")
    return {row: pelgrom_3sigma_mv(matching_constant(global_text, device), size_factor(fet_text, device),
                                   nf, width_um, length_um)
            for row, device in ROWS.items()}


def read_spread(path: Path, corner: str = CORNER, rows=tuple(ROWS)) -> dict[str, float]:
    """3-sigma about the mean of each row: half the gap between signoff's mean - 3sigma and mean + 3sigma."""
    if not path.is_file():
        raise CompareError(f"{path} does not exist; run signoff first")
    try:
        table = list(csv.DictReader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"{path} cannot be read as CSV: {error}") from None
    if not table or not {"row", "where", "value", "unit", "netlist"} <= set(table[0]):
        raise CompareError(f"{path} lacks the columns row, where, value, unit, netlist")

    spreads = {}
    for row in rows:
        found = [entry for entry in table
                 if entry["row"] == row and entry["netlist"] == "layout"
                 and re.fullmatch(rf"{re.escape(corner)}, 3sigma of \d+ samples", entry["where"] or "")]
        if len(found) != 2:
            raise CompareError(f"{path} holds {len(found)} 3sigma rows of {row} at {corner} "
                               "on the extracted netlist, not two")
        values = []
        for entry in found:
            if entry["unit"] != UNIT:
                raise CompareError(f"{path}: {row} is in {entry['unit']!r}, not {UNIT!r}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}: {row} at {corner}: '{entry['value']}' is not a number") from None
            if not math.isfinite(value):
                raise CompareError(f"{path}: {row} at {corner}: {entry['value']} is not finite")
            values.append(value)
        least, greatest = min(values), max(values)
        if greatest <= least:
            raise CompareError(f"{path}: {row} has no spread over its samples, so mismatch was not applied")
        spreads[row] = (greatest - least) / 2
    return spreads


def compare(hand: dict[str, float], simulated: dict[str, float]):
    rows = []
    for row in ROWS:
        ratio = simulated[row] / hand[row]
        rows.append((row, hand[row], simulated[row], ratio, LOW_RATIO <= ratio <= HIGH_RATIO))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=Path(VALUES))
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    try:
        simulated = read_spread(args.values, args.corner)
        hand = hand_figures(pdk_root(), PAIR["nf"], PAIR["wf"], PAIR["l"])
    except (CompareError, KitError) as error:
        print(f"hand_pair: ERROR {error}", file=sys.stderr)
        return 2

    rows = compare(hand, simulated)
    print(f"{'row':<16}{'pelgrom_3sigma_mv':>19}{'signoff_3sigma_mv':>19}{'ratio':>8}")
    for row, hand_mv, simulated_mv, ratio, inside in rows:
        verdict = "ok" if inside else f"outside {LOW_RATIO:g} to {HIGH_RATIO:g}"
        print(f"{row:<16}{hand_mv:>19.4g}{simulated_mv:>19.4g}{ratio:>8.3f}  {verdict}")
    failed = [row[0] for row in rows if not row[4]]
    if failed:
        print(f"hand_pair: FAIL {', '.join(failed)}")
        return 1
    print("hand_pair: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
