"""Extracted switch-tile on-resistance against bare kit devices at tt 27 C."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURES = ("ron_mls_ohm", "ron_mb_ohm", "ron_md_ohm")

# Extracted wiring can only add resistance, and a factor of two either way must fail.
LOW_RATIO = 1.0
HIGH_RATIO = 1.3

DECK = "benches/hand/ron_kit.sp"
REPORT = "build/signoff/primitives/report.json"
RUN_DIR = "build/ron_compare"
BENCH = "ron"
CORNER = "tt_27"
TIMEOUT_S = 300

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname", re.IGNORECASE)


class CompareError(Exception):
    pass


def positive_number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"{what}: {text} is not a finite positive resistance")
    return value


def parse_figures(text: str, names=FIGURES) -> dict[str, float]:
    figures: dict[str, float] = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if ERROR_LINE.search(line):
            raise CompareError(f"ngspice output line {number} reports an error: {line}")
        if not any(name in line for name in names):
            continue

        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            raise CompareError(f"ngspice output line {number} cannot be read: {line}")
        name = match.group(1)
        if name in figures:
            raise CompareError(f"ngspice output line {number} repeats {name}")
        figures[name] = positive_number(match.group(2), f"ngspice output line {number}")

    missing = [name for name in names if name not in figures]
    if missing:
        raise CompareError(f"ngspice printed no {', '.join(missing)}")
    return figures


# The layout of report.json is taken as figures, then BENCH.NAME, then corner
# name, until the first sign-off run of primitives.toml shows the real one.
def read_report(path: Path, bench: str = BENCH, corner: str = CORNER,
                names=FIGURES) -> dict[str, float]:
    if not path.is_file():
        raise CompareError(f"{path} does not exist; run signoff on signoff/primitives.toml first")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path} cannot be read as JSON: {error}") from None

    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CompareError(f"{path} has no 'figures' table")

    extracted: dict[str, float] = {}
    for name in names:
        key = f"{bench}.{name}"
        by_corner = figures.get(key)
        if not isinstance(by_corner, dict) or corner not in by_corner:
            nearby = sorted(k for k in figures if str(k).startswith(f"{bench}."))
            raise CompareError(
                f"{path} has no figures['{key}']['{corner}'] "
                f"(keys under '{bench}.': {', '.join(nearby) or 'none'})")
        value = by_corner[corner]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CompareError(f"{path}: figures['{key}']['{corner}'] is {value!r}, not a number")
        extracted[name] = positive_number(str(value), f"{path}: figures['{key}']['{corner}']")
    return extracted


def run_kit_deck(deck: Path, run_dir: Path, timeout_s: float = TIMEOUT_S) -> str:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CompareError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise CompareError("PDK_ROOT is not set, so the deck cannot load the kit's models")
    if not deck.is_file():
        raise CompareError(f"{deck} does not exist")

    # fresh run folder
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "ngspice.log"
    log.unlink(missing_ok=True)
    shutil.copyfile(deck, run_dir / deck.name)
    (run_dir / ".spiceinit").write_text(SPICEINIT)

    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, capture_output=True,
                                text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise CompareError(f"ngspice took more than {timeout_s:g} s on {deck}") from None
    output = result.stdout + result.stderr
    log.write_text(output)

    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise CompareError(f"ngspice exited with status {result.returncode} (log {log}):\n{tail}")
    return output


def compare(kit: dict[str, float], extracted: dict[str, float]) -> list[tuple[str, float, float, float, bool]]:
    rows = []
    for name in FIGURES:
        ratio = extracted[name] / kit[name]
        rows.append((name, kit[name], extracted[name], ratio, LOW_RATIO <= ratio <= HIGH_RATIO))
    return rows


def print_rows(rows) -> None:
    print(f"{'figure':<14}{'kit_ohm':>12}{'extracted_ohm':>15}{'ratio':>8}")
    for name, kit, extracted, ratio, inside in rows:
        verdict = "ok" if inside else f"outside {LOW_RATIO:g} to {HIGH_RATIO:g}"
        print(f"{name:<14}{kit:>12.5g}{extracted:>15.5g}{ratio:>8.3f}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=Path(DECK))
    parser.add_argument("--report", type=Path, default=Path(REPORT))
    parser.add_argument("--run-dir", type=Path, default=Path(RUN_DIR))
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    args = parser.parse_args(argv)

    # report first, so a missing one costs no simulation
    try:
        extracted = read_report(args.report, args.bench, args.corner)
        kit = parse_figures(run_kit_deck(args.deck, args.run_dir, args.timeout))
    except CompareError as error:
        print(f"ron_compare: ERROR {error}", file=sys.stderr)
        return 2

    rows = compare(kit, extracted)
    print_rows(rows)
    failed = [row[0] for row in rows if not row[4]]
    if failed:
        print(f"ron_compare: FAIL {', '.join(failed)}")
        return 1
    print("ron_compare: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
