"""The stage benches at schematic level, one ngspice run a case of benches/stage_runs.toml."""

from __future__ import annotations

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from medwell import spice
from medwell.benches.cell_sim import Bound, CellSimError, cell_library, number, outside, parse_bound
from medwell.output import OutputError, read_figures
from medwell.sizing import devices
from medwell.sizing.devices import Corner, DeviceError
from medwell.tech import kit
from medwell.tech.kit import KitError, kit_root

RUNS = Path("benches/stage_runs.toml")
BENCH_DIR = Path("benches")
RUN_DIR = Path("build/stage-sim")
LIMITS = Path("signoff/sido.limits.toml")
DECK = "run.sp"
TIMEOUT_S = 1800
KIT_LIB = kit.COMBINED_LIB
COMMAND = "python -m medwell.benches.stage_sim"

# CPU a run in the plan's run table, set for the extracted stage; a schematic run should be well inside it
RUN_TABLE_CPU_S = {"power": 120}

# the corner's conditions other than VBAT, as the locked limits give them
VIN_V = 1.0
VOUT1_V = 1.8
PIN_UW = 1000



class StageSimError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    bench: str
    corner: Corner
    vbat: float
    td_cmp_ns: float
    offset: int
    ci: bool = False
    bounds: dict[str, Bound] = field(default_factory=dict)
    vin_above_mv: float = 0.0


# runs table
def _bound(where: str, entry) -> Bound:
    try:
        return parse_bound(where, entry)
    except CellSimError as error:
        raise StageSimError(str(error)) from None


def read_runs(path: Path = RUNS) -> list[Case]:
    """Every run of the table, each with the bounds of its bench's figures and its own."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StageSimError(f"{path} cannot be read: {error}") from None
    benches = table.get("bench")
    entries = table.get("run")
    if not isinstance(benches, dict) or not benches:
        raise StageSimError(f"{path} names no [bench.NAME]")
    if not isinstance(entries, list) or not entries:
        raise StageSimError(f"{path} holds no [[run]]")

    figures = {bench: {name: _bound(f"{path}: {bench}.{name}", entry) for name, entry in listed.items()}
               for bench, listed in benches.items()}
    known = {corner.name: corner for corner in devices.all_corners()}
    cases, names = [], set()
    for index, entry in enumerate(entries, start=1):
        where = f"{path}: run {index}"
        unknown = set(entry) - {"name", "bench", "corner", "vbat", "td_cmp_ns", "offset", "ci", "bounds", "without",
                                "vin_above_mv"}
        if unknown:
            raise StageSimError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
        try:
            name, bench, corner = entry["name"], entry["bench"], entry["corner"]
            vbat, td_cmp_ns, offset = entry["vbat"], entry["td_cmp_ns"], entry["offset"]
        except KeyError as error:
            raise StageSimError(f"{where} lacks {error.args[0]}") from None
        for key, value in (("name", name), ("bench", bench), ("corner", corner)):
            if not isinstance(value, str):
                raise StageSimError(f"{where}: {key} = {value!r} is not a string")
        if not isinstance(entry.get("ci", False), bool):
            raise StageSimError(f"{where}: ci = {entry['ci']!r} is not true or false")
        if not isinstance(entry.get("without", []), list) or not isinstance(entry.get("bounds", {}), dict):
            raise StageSimError(f"{where}: without must be a list and bounds a table")
        if name in names:
            raise StageSimError(f"{where}: run {name} is named twice")
        names.add(name)
        if bench not in figures:
            raise StageSimError(f"{where}: bench {bench!r} has no [bench.{bench}]")
        if corner not in known:
            raise StageSimError(f"{where}: unknown corner {corner!r}")
        if not isinstance(offset, int) or isinstance(offset, bool) or offset not in (-1, 0, 1):
            raise StageSimError(f"{where}: offset {offset!r} must be 1, 0 or -1")
        vin_above_mv = entry.get("vin_above_mv", 0)
        for key, value, low, high in (("vbat", vbat, 2.5, 4.5), ("td_cmp_ns", td_cmp_ns, 0.1, 10),
                                      ("vin_above_mv", vin_above_mv, 0, 100)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise StageSimError(f"{where}: {key} = {value!r} is not between {low} and {high}")

        bounds = dict(figures[bench])
        for figure in entry.get("without", []):
            if figure not in bounds:
                raise StageSimError(f"{where}: without names {figure!r}, which {bench} does not print")
            del bounds[figure]
        for figure, own in entry.get("bounds", {}).items():
            if figure not in bounds:
                raise StageSimError(f"{where}: bounds name {figure!r}, which this run does not print")
            bounds[figure] = _bound(f"{where}: {figure}", own)
        cases.append(Case(name, bench, known[corner], float(vbat), float(td_cmp_ns), offset,
                          bool(entry.get("ci", False)), bounds, float(vin_above_mv)))
    return cases


def select(cases: list[Case], spec: str) -> list[Case]:
    if spec == "all":
        chosen = cases
    elif spec == "ci":
        chosen = [case for case in cases if case.ci]
    else:
        by_name = {case.name: case for case in cases}
        chosen = []
        for name in (part.strip() for part in spec.split(",")):
            if name not in by_name:
                raise StageSimError(f"no run {name!r}; the runs are {', '.join(by_name)}")
            if by_name[name] in chosen:
                raise StageSimError(f"run {name} is named twice")
            chosen.append(by_name[name])
    if not chosen:
        raise StageSimError(f"--runs {spec} selects no run")
    return chosen


# decks
def locked_rescap(path: Path = LIMITS) -> dict[str, tuple[str, str]]:
    """(res, cap) of each locked corner that sets them."""
    try:
        return kit.locked_rescap(path)
    except KitError as error:
        raise StageSimError(str(error)) from None


def kit_header(process: str, rescap: tuple[str, str] | None, library: Path) -> str:
    """The kit's section for the process, with its resistors and capacitors at rescap if given."""
    try:
        return kit.kit_header(process, rescap, library)
    except KitError as error:
        raise StageSimError(str(error)) from None


def corner_text(case: Case, rescap: dict[str, tuple[str, str]]) -> str:
    try:
        library = kit_root() / KIT_LIB
    except KitError as error:
        raise StageSimError(str(error)) from None
    corner = case.corner
    where = rescap.get(corner.name)
    label = f"res {where[0]}, cap {where[1]}" if where else "res and cap nominal"
    return "\n".join([f"* {corner.name}, {label}: kit models, temperature, conditions and our cells",
                      kit_header(corner.process, where, library),
                      f".temp {corner.temp_c}",
                      f".param vdd = {VIN_V:g} vbat = {case.vbat:g} vout1 = {VOUT1_V:g} pin_uw = {PIN_UW:g}",
                      ".include cells.sp", ""])


def deck_text(deck: str, case: Case, root: Path | None = None) -> str:
    """The bench with the corner's header after its title and our comparator case before .control.

    $ROOT, which signoff gives as the project's folder, becomes root where one is given.
    """
    if root is not None:
        deck = deck.replace("$ROOT/", f"{root}/")
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise StageSimError("the bench does not begin with a title line")
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise StageSimError(f"the bench has {len(controls)} .control lines, not one")
    case_lines = [f"* run {case.name}", f".param td_cmp = {case.td_cmp_ns:g}n", f".param offset = {case.offset}",
                  f".param vin_above = {case.vin_above_mv:g}m"]
    at = controls[0]
    return "\n".join([lines[0], ".include corner.sp", *lines[1:at], *case_lines, *lines[at:]]) + "\n"


# runs
def run_case(case: Case, library: str, rescap, run_root: Path = RUN_DIR, bench_dir: Path = BENCH_DIR,
             timeout_s: float = TIMEOUT_S) -> tuple[dict[str, float], float]:
    """(figures, CPU seconds) of one case in its own folder, or StageSimError."""
    label = f"{case.name} ({case.bench} at {case.corner.name})"
    deck = bench_dir / f"{case.bench}.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise StageSimError(f"{label}: {error}") from None
    run_dir = run_root / case.name
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        (run_dir / DECK).write_text(deck_text(text, case, Path.cwd().resolve()))
        (run_dir / "corner.sp").write_text(corner_text(case, rescap))
    except StageSimError as error:
        raise StageSimError(f"{label}: {error}") from None
    (run_dir / "cells.sp").write_text(library)
    usage: dict[str, float] = {}
    try:
        output = spice.run(run_dir, DECK, timeout_s, usage=usage)
        return read_figures(output, list(case.bounds)), usage["cpu_s"]
    except spice.SpiceError as error:
        raise StageSimError(f"{label}: {error}") from None
    except OutputError as error:
        raise StageSimError(f"{label}: {error} (log {spice.log_path(run_dir / DECK)})") from None


def run_all(cases: list[Case], jobs: int, run_root: Path = RUN_DIR, timeout_s: float = TIMEOUT_S):
    """(figures by run, CPU seconds by run, failures); a run that fails is a failure, never a figure."""
    if jobs < 1:
        raise StageSimError(f"--jobs {jobs} is below 1")
    try:
        library = cell_library()
    except CellSimError as error:
        raise StageSimError(str(error)) from None
    rescap = locked_rescap()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case.name: pool.submit(run_case, case, library, rescap, run_root, BENCH_DIR, timeout_s)
                   for case in cases}
    results, cpu, failures = {}, {}, []
    for case in cases:
        try:
            figures, cpu[case.name] = futures[case.name].result()
        except StageSimError as error:
            failures.append(str(error))
            continue
        results[case.name] = figures
        failures += [f"{case.name}: {line}" for line in outside(figures, case.bounds)]
    return results, cpu, failures


# report
def rst_table(cases: list[Case], results, names: list[str], commit: str, runs: str = "all") -> str:
    header = ["Run", "Corner", "VBAT (V)", "Delay (ns)", "Offset", "VIN start (mV)",
              *[f"``{name}``" for name in names]]
    rows = []
    for case in cases:
        figures = results.get(case.name)
        values = [number(name, figures[name]) if figures and name in figures else ("failed" if not figures else "")
                  for name in names]
        sign = {1: "+", 0: "none", -1: "-"}[case.offset]
        rows.append([case.name, case.corner.name, f"{case.vbat:g}", f"{case.td_cmp_ns:g}", sign,
                     f"{case.vin_above_mv:g}", *values])
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f"Made by ``{COMMAND} --runs {runs}`` at {commit}.", "", rule,
             "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--runs", default="ci", help="'ci', 'all' or run names joined by commas (default ci)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", type=Path, default=RUNS)
    parser.add_argument("--rst", type=Path, help="write the figures as a reStructuredText table to this file")
    parser.add_argument("--commit", default="the working tree", help="the commit that the --rst table names")
    parser.add_argument("--figures", help="the --rst table's figures, joined by commas (default every figure)")
    args = parser.parse_args(argv)

    try:
        cases = select(read_runs(args.table), args.runs)
        names = list(dict.fromkeys(name for case in cases for name in case.bounds))
        if args.figures:
            chosen = [name.strip() for name in args.figures.split(",")]
            unknown = [name for name in chosen if name not in names]
            if unknown:
                raise StageSimError(f"no run prints {', '.join(unknown)}")
            names = chosen
        results, cpu, failures = run_all(cases, args.jobs)
    except (StageSimError, DeviceError) as error:
        print(f"stage-sim: {error}", file=sys.stderr)
        return 1

    for case in cases:
        for name, value in results.get(case.name, {}).items():
            print(f"{case.name} {name} = {value:.6g}")
    for case in cases:
        if case.name in cpu:
            planned = RUN_TABLE_CPU_S.get(case.bench)
            against = f" (run table: {planned} s a {case.bench} run on the extracted stage)" if planned else ""
            print(f"stage-sim CPU: {case.name} {cpu[case.name]:.0f} s{against}")
    if args.rst:
        args.rst.parent.mkdir(parents=True, exist_ok=True)
        args.rst.write_text(rst_table(cases, results, names, args.commit, args.runs))
    for line in failures:
        print(f"stage-sim FAIL: {line}")
    print(f"stage-sim: {len(results)} of {len(cases)} runs completed, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
