"""Extracted on-resistance of the switch tiles and of M1 against bare kit devices at tt 27 C."""

from __future__ import annotations

import argparse
import csv
import math
import shutil
import sys
from pathlib import Path

from medwell import spice
from medwell.output import OutputError, read_figures

FIGURES = ("ron_mls_ohm", "ron_mb_ohm", "ron_md_switch_ohm", "ron_md_ohm")
M1_FIGURES = ("ron_m1_ohm",)

# Extracted wiring can only add resistance, and a factor of two either way must fail.
LOW_RATIO = 1.0
HIGH_RATIO = 1.3

DECK = "benches/hand/ron_kit.sp"
M1_DECK = "benches/hand/ron_m1_kit.sp"

# tile group: kit deck and the figures it shares with the extracted rows
TILES = {
    "switches": (DECK, FIGURES),
    "m1": (M1_DECK, M1_FIGURES),
}

VALUES = "build/signoff/primitives/spec/values.csv"
RUN_DIR = "build/ron_compare"
CORNER = "tt_27"
TIMEOUT_S = 300


class CompareError(Exception):
    pass


def positive_number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"{what}: {text} is not a finite positive value")
    return value


def parse_figures(text: str, names=FIGURES) -> dict[str, float]:
    try:
        figures = read_figures(text, names)
    except OutputError as error:
        raise CompareError(str(error)) from None
    for name, value in figures.items():
        positive_number(repr(value), f"ngspice figure {name}")
    return figures


def read_values(path: Path, corner: str = CORNER, names=FIGURES, parse=positive_number) -> dict[str, float]:
    """Extracted figures at one corner from signoff's spec/values.csv (row, where, value, unit, netlist).

    parse(text, what) turns each value into a number or raises CompareError.
    """
    if not path.is_file():
        raise CompareError(f"{path} does not exist; run signoff on signoff/primitives.toml first")
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"{path} cannot be read as CSV: {error}") from None
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise CompareError(f"{path} lacks the columns row, where, value, unit, netlist")

    extracted: dict[str, float] = {}
    for name in names:
        row_name, unit = name.rsplit("_", 1)
        found = [row for row in rows
                 if row["row"] == row_name and row["where"] == corner and row["netlist"] == "layout"]
        if len(found) != 1:
            raise CompareError(f"{path} holds {len(found)} rows of {row_name} at {corner} "
                               "on the extracted netlist, not one")
        if found[0]["unit"] != unit:
            raise CompareError(f"{path}: {row_name} is in {found[0]['unit']!r}, not {unit!r}")
        extracted[name] = parse(found[0]["value"] or "", f"{path}: {row_name} at {corner}")
    return extracted


def run_kit_deck(deck: Path, run_dir: Path, timeout_s: float = TIMEOUT_S) -> str:
    if not deck.is_file():
        raise CompareError(f"{deck} does not exist")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(deck, run_dir / deck.name)
    return spice.run(run_dir, deck.name, timeout_s)


def compare(kit: dict[str, float], extracted: dict[str, float],
            names=FIGURES) -> list[tuple[str, float, float, float, bool]]:
    rows = []
    for name in names:
        ratio = extracted[name] / kit[name]
        rows.append((name, kit[name], extracted[name], ratio, LOW_RATIO <= ratio <= HIGH_RATIO))
    return rows


def print_rows(rows) -> None:
    print(f"{'figure':<18}{'kit_ohm':>12}{'extracted_ohm':>15}{'ratio':>8}")
    for name, kit, extracted, ratio, inside in rows:
        verdict = "ok" if inside else f"outside {LOW_RATIO:g} to {HIGH_RATIO:g}"
        print(f"{name:<18}{kit:>12.5g}{extracted:>15.5g}{ratio:>8.3f}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tile", choices=sorted(TILES), default="switches")
    parser.add_argument("--deck", type=Path, help="kit deck (default: the tile group's own)")
    parser.add_argument("--values", type=Path, default=Path(VALUES))
    parser.add_argument("--run-dir", type=Path, help=f"default: {RUN_DIR}/TILE")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    args = parser.parse_args(argv)

    default_deck, names = TILES[args.tile]
    deck = args.deck or Path(default_deck)
    run_dir = args.run_dir or Path(RUN_DIR) / args.tile

    # values first, so a missing table costs no simulation
    try:
        extracted = read_values(args.values, args.corner, names)
        kit = parse_figures(run_kit_deck(deck, run_dir, args.timeout), names)
    except (CompareError, spice.SpiceError) as error:
        print(f"ron_compare: ERROR {error}", file=sys.stderr)
        return 2

    rows = compare(kit, extracted, names)
    print_rows(rows)
    failed = [row[0] for row in rows if not row[4]]
    if failed:
        print(f"ron_compare: FAIL {', '.join(failed)}")
        return 1
    print("ron_compare: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
