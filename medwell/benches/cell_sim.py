"""The cell benches of benches/cells at the locked corners, with their figures held to their bounds."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from medwell import spice
from medwell.output import OutputError, read_figures
from medwell.cells import tile_subckt
from medwell.primitives.params import ParameterError
from medwell.sizing import devices
from medwell.sizing.devices import Corner, DeviceError
from medwell.tech.kit import KitError, kit_root

BENCH_DIR = Path("benches/cells")
CELL_DIR = Path("cells")
BOUNDS = BENCH_DIR / "bounds.toml"
RUN_DIR = Path("build/cell-sim")
DECK = "run.sp"
TIMEOUT_S = 600
KIT_LIB = "libs.tech/combined/sky130.lib.spice"

# an instance line's cell is its last token that is not a parameter
INSTANCE = re.compile(r"^x\S*\s", re.IGNORECASE)
TILE_PREFIXES = ("switch_", "isolated_", "mim_array_", "resistor_string_")


class CellSimError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    low: float | None
    high: float | None

    def holds(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return ""


# bounds
def read_bounds(path: Path = BOUNDS) -> dict[str, dict[str, Bound]]:
    """Every bench's figures in print order, each with its bound; a figure with {} is printed only."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CellSimError(f"{path} cannot be read: {error}") from None
    if not table:
        raise CellSimError(f"{path} names no bench")

    benches = {}
    for bench, figures in table.items():
        if not isinstance(figures, dict) or not figures:
            raise CellSimError(f"{path}: [{bench}] lists no figure")
        benches[bench] = {}
        for name, entry in figures.items():
            if not isinstance(entry, dict) or set(entry) - {"min", "max"}:
                raise CellSimError(f"{path}: {bench}.{name} must be a table of min and max only")
            low, high = entry.get("min"), entry.get("max")
            for key, value in (("min", low), ("max", high)):
                if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                          or not math.isfinite(value)):
                    raise CellSimError(f"{path}: {bench}.{name} {key} = {value!r} is not a finite number")
            if low is not None and high is not None and low > high:
                raise CellSimError(f"{path}: {bench}.{name} has min {low} above max {high}")
            benches[bench][name] = Bound(low, high)
    return benches


def outside(figures: dict[str, float], bounds: dict[str, Bound]) -> list[str]:
    """One line for each figure outside its bound, in the bounds file's order."""
    return [f"{name} = {figures[name]:g} is outside {bound.text()}"
            for name, bound in bounds.items() if not bound.holds(figures[name])]


# netlists
def instanced_cells(text: str) -> set[str]:
    cells = set()
    for line in text.splitlines():
        if INSTANCE.match(line):
            tokens = [token for token in line.split() if "=" not in token]
            cells.add(tokens[-1])
    return cells


def cell_library(cell_dir: Path = CELL_DIR, bench_dir: Path = BENCH_DIR) -> str:
    """Our cells and every tile that they or the benches name, as our netlist writer gives them."""
    cell_files = sorted(cell_dir.glob("*.spice"))
    if not cell_files:
        raise CellSimError(f"{cell_dir} holds no .spice cell")
    texts = [path.read_text() for path in cell_files]
    used = set()
    for text in texts + [path.read_text() for path in sorted(bench_dir.glob("*.sp"))]:
        used |= {name for name in instanced_cells(text) if name.startswith(TILE_PREFIXES)}
    tiles = []
    for name in sorted(used):
        try:
            tiles.append(tile_subckt(name))
        except ParameterError as error:
            raise CellSimError(f"tile {name}: {error}") from None
    return "\n".join(tiles + texts)


def corner_file(corner: Corner) -> str:
    """ngspice expands $PDK_ROOT only in the deck itself, so an included file names the kit's path."""
    try:
        library = kit_root() / KIT_LIB
    except KitError as error:
        raise CellSimError(str(error)) from None
    return "\n".join([f"* {corner.name}: kit models, temperature and our cells",
                      f".lib {library} {corner.process}",
                      f".temp {corner.temp_c}",
                      ".include cells.sp",
                      ""])


# runs
def run_deck(deck: Path, run_dir: Path, corner: Corner, library: str, names, label: str,
             timeout_s: float = TIMEOUT_S, extra: dict[str, str] | None = None) -> dict[str, float]:
    """One deck with our cells at one corner in its own folder; every listed figure, or CellSimError."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise CellSimError(f"{label}: {error}") from None

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / DECK).write_text(text)
    (run_dir / "corner.sp").write_text(corner_file(corner))
    (run_dir / "cells.sp").write_text(library)
    for name, content in (extra or {}).items():
        (run_dir / name).write_text(content)
    try:
        return read_figures(spice.run(run_dir, DECK, timeout_s), names)
    except spice.SpiceError as error:
        raise CellSimError(f"{label}: {error}") from None
    except OutputError as error:
        raise CellSimError(f"{label}: {error} (log {spice.log_path(run_dir / DECK)})") from None


def run_bench(bench: str, corner: Corner, library: str, names, run_root: Path = RUN_DIR,
              bench_dir: Path = BENCH_DIR, timeout_s: float = TIMEOUT_S) -> dict[str, float]:
    return run_deck(bench_dir / f"{bench}.sp", run_root / bench / corner.name, corner, library, names,
                    f"{bench} at {corner.name}", timeout_s)


def run_all(corners: list[Corner], bounds: dict[str, dict[str, Bound]], jobs: int,
            run_root: Path = RUN_DIR, bench_dir: Path = BENCH_DIR, cell_dir: Path = CELL_DIR,
            timeout_s: float = TIMEOUT_S, only=None) -> tuple[dict, list[str]]:
    """(figures by bench and corner, failures); a run that fails is a failure, never a figure."""
    if jobs < 1:
        raise CellSimError(f"--jobs {jobs} is below 1")
    library = cell_library(cell_dir, bench_dir)
    decks = {path.stem for path in bench_dir.glob("*.sp")}
    unlisted = sorted(decks - set(bounds))
    if unlisted:
        raise CellSimError(f"{', '.join(unlisted)} in {bench_dir} have no figures in the bounds file")
    if only:
        bounds = {bench: figures for bench, figures in bounds.items() if bench in only}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(bench, corner.name): pool.submit(run_bench, bench, corner, library, list(figures),
                                                     run_root, bench_dir, timeout_s)
                   for bench, figures in bounds.items() for corner in corners}
    results: dict[str, dict[str, dict[str, float]]] = {bench: {} for bench in bounds}
    failures = []
    for (bench, corner), future in futures.items():
        try:
            figures = future.result()
        except CellSimError as error:
            failures.append(str(error))
            continue
        results[bench][corner] = figures
        failures += [f"{bench} at {corner}: {line}" for line in outside(figures, bounds[bench])]
    return results, failures


# report
def spread(values: list[float]) -> str:
    """Greatest over least of a delay that is positive at every corner."""
    if len(values) < 2 or min(values) <= 0:
        return ""
    return f"{max(values) / min(values):.2f}"


def number(name: str, value: float) -> str:
    """Volts and microamps to four decimals, so a node held at 0 V reads as 0.0000."""
    if name.endswith(("_v", "_ua")):
        text = f"{value:.4f}"
        return "0.0000" if text == "-0.0000" else text
    return f"{value:.4g}"


def rst_tables(results, bounds, corners: list[Corner]) -> str:
    """One table a bench: each figure at each corner, its bound, and a delay's spread over the corners."""
    out = []
    names = [corner.name for corner in corners]
    for bench, figures in bounds.items():
        header = ["Figure", *names, "Spread", "Bound"]
        rows = []
        for name, bound in figures.items():
            values = [results[bench].get(corner, {}).get(name) for corner in names]
            cells = [number(name, value) if value is not None else "failed" for value in values]
            delay = name.endswith("_ns") and "_per_" not in name
            ratio = spread(values) if delay and None not in values else ""
            rows.append([f"``{name}``", *cells, ratio, bound.text()])
        widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
        rule = "  ".join("=" * width for width in widths)
        out += [bench, "~" * len(bench), "", rule,
                "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
        out += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
        out += [rule, ""]
    return "\n".join(out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m medwell.benches.cell_sim")
    parser.add_argument("--corners", default="tt_27",
                        help="'locked', 'all' or corner names joined by commas (default tt_27)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bounds", type=Path, default=BOUNDS)
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--rst", type=Path, help="write the figures as reStructuredText tables to this file")
    args = parser.parse_args(argv)

    try:
        corners = devices.select_corners(args.corners)
        bounds = read_bounds(args.bounds)
        unknown = sorted(set(args.bench or ()) - set(bounds))
        if unknown:
            raise CellSimError(f"no bench {', '.join(unknown)} in {args.bounds}")
        results, failures = run_all(corners, bounds, args.jobs, only=args.bench)
    except (CellSimError, DeviceError) as error:
        print(f"cell-sim: {error}", file=sys.stderr)
        return 1

    for bench, by_corner in results.items():
        for corner, figures in by_corner.items():
            for name, value in figures.items():
                print(f"{bench} {corner} {name} = {value:.6g}")
    if args.rst:
        args.rst.parent.mkdir(parents=True, exist_ok=True)
        args.rst.write_text(rst_tables(results, {bench: bounds[bench] for bench in results}, corners))
    for line in failures:
        print(f"cell-sim FAIL: {line}")
    runs = len(bounds if not args.bench else args.bench) * len(corners)
    completed = sum(len(by_corner) for by_corner in results.values())
    print(f"cell-sim: {completed} of {runs} runs completed, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
