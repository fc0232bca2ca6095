"""The stage's cells as drawn: their tiles and areas, and the cell-bench figures that the sizing takes."""

from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from medwell import cells, spice
from medwell.primitives import mim, resistor
from medwell.primitives.params import ParameterError, um_value
from medwell.sizing import area

CELL_DIR = Path("cells")
BENCH_DIR = Path("benches/cells")
FIGURES = Path("medwell/sizing/cells.csv")
COLUMNS = ("corner", "bench", "figure", "value")

# the cell benches run with VDDL at 1.8 V, VDDG stiff at 3.6 V in the drivers bench, VDDH at 4.0 V
BENCH_VDDL = 1.8
BENCH_VDDG = 3.6

# the stage's own cells, with how many of each it places
STAGE_CELLS = (
    ("driver_mls", 1), ("driver_m1", 1), ("driver_mb", 1), ("driver_md", 1), ("level_shifter", 3),
    ("turn_on_delay", 1), ("vddl_low_detect", 1), ("vddg_doubler", 1), ("pwell_network", 1), ("vin_clamp", 1),
)

# the stage's 1 um replicas beside MLS, M1 and MB
SENSE_REPLICAS = ("XSLS", "XS1", "XSB")

# tiles inside a cell whose size the sizing chooses, placed at the model's size instead
SIZED_TILES = {("pwell_network", "XM1"): "m1", ("vddg_doubler", "XRES"): "reservoir"}

# drivers bench: the switch tile each driver loads, and the supply it runs from
DRIVER_LOADS = {"mls": "xmls", "m1": "xm1", "mb": "xmb", "md": "xmd", "mpw": "xmpw", "mcl": "xmcl"}
MS_WIDTH_UM = {extra.name: extra.wf for extra in cells.M1_SELECTOR}["MS"]


class DrawnError(ValueError):
    pass


# netlists

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)


def _joined(text: str, source: str) -> list[tuple[int, str]]:
    try:
        return spice.logical_lines(text)
    except ValueError as error:
        raise DrawnError(f"{source}:{error.args[0]}: continuation line with nothing to continue") from None


def read_subckts(text: str, source: str) -> dict[str, tuple[tuple, list[Instance]]]:
    """Every subcircuit of a netlist: its ports and instances, parameters left out."""
    found, current = {}, None
    for number, line in _joined(text, source):
        match = _SUBCKT.match(line)
        if match:
            if current:
                raise DrawnError(f"{source}:{number}: .subckt {match.group(1)} inside {current}")
            current = match.group(1)
            found[current] = (tuple(match.group(2).split()), [])
        elif line.lower().startswith(".ends"):
            if not current:
                raise DrawnError(f"{source}:{number}: .ends outside a subcircuit")
            current = None
        elif current and line[0] in "xX":
            tokens = [token for token in line.split() if "=" not in token]
            if len(tokens) < 3:
                raise DrawnError(f"{source}:{number}: instance {tokens[0]} names no cell")
            found[current][1].append(Instance(tokens[0], tuple(tokens[1:-1]), tokens[-1]))
        elif current:
            raise DrawnError(f"{source}:{number}: {line.split()[0]} is not an instance of a tile or cell")
    if current:
        raise DrawnError(f"{source}: .subckt {current} has no .ends")
    return found


@lru_cache(maxsize=None)
def _library(cell_dir: str) -> dict:
    library = {}
    paths = sorted(Path(cell_dir).glob("*.spice"))
    if not paths:
        raise DrawnError(f"{cell_dir} holds no .spice cell")
    for path in paths:
        try:
            library.update(read_subckts(path.read_text(), str(path)))
        except OSError as error:
            raise DrawnError(f"{path} cannot be read ({error})") from None
    return library


def cell(name: str, cell_dir: Path = CELL_DIR) -> tuple[tuple, list[Instance]]:
    library = _library(str(cell_dir))
    if name not in library:
        raise DrawnError(f"no cell {name} in {cell_dir}")
    return library[name]


def is_tile(name: str) -> bool:
    return name.startswith(("switch_", "isolated_", "mim_array_", "resistor_string_"))


def flat_tiles(name: str, cell_dir: Path = CELL_DIR, skip=frozenset()) -> list[tuple[str, str]]:
    """(instance path within the cell, tile) of every tile below it, less the (cell, instance) pairs in skip."""
    tiles = []
    for instance in cell(name, cell_dir)[1]:
        if (name, instance.name) in skip:
            continue
        if is_tile(instance.cell):
            tiles.append((instance.name, instance.cell))
        else:
            tiles += [(f"{instance.name}/{path}", tile) for path, tile in flat_tiles(instance.cell, cell_dir, skip)]
    return tiles


def instance_cell(name: str, instance: str, cell_dir: Path = CELL_DIR) -> str:
    for item in cell(name, cell_dir)[1]:
        if item.name == instance:
            return item.cell
    raise DrawnError(f"cell {name} has no instance {instance}")


# tiles

def switch_width_um(tile: str) -> float:
    """Total channel width of a switch or isolated tile, its extra devices left out."""
    match = cells.TILE_NAME.match(tile)
    if not match:
        raise DrawnError(f"{tile} is not a switch or isolated tile")
    return int(match.group(2)) * um_value(match.group(3))


def mim_pattern(tile: str):
    match = cells.MIM_NAME.match(tile)
    if not match:
        raise DrawnError(f"{tile} is not a mim_array tile")
    width, length, rows, _ = match.groups()
    return tuple(row.upper() for row in rows[1:].split("_")), um_value(width), um_value(length)


def mim_capacitance_f(tile: str) -> float:
    """Capacitance of every active unit of a mim_array at tt, both groups together."""
    pattern, width, length = mim_pattern(tile)
    if width != length:
        raise DrawnError(f"{tile}: only square units are modelled")
    return sum(len(row) for row in pattern) * area.mim_unit_f(width)


@lru_cache(maxsize=None)
def tile_box_nm(tile: str) -> tuple[int, int, int, int]:
    """The tile's box as our generator draws it, its ring included."""
    try:
        if tile.startswith("mim_array_"):
            pattern, width, length = mim_pattern(tile)
            return area.mim_box_nm(pattern, width, length, not is_bare_mim(tile))
        if tile.startswith("resistor_string_"):
            match = cells.RESISTOR_NAME.match(tile)
            if not match:
                raise DrawnError(f"{tile} is not a resistor_string tile")
            units, width, length = match.groups()
            _, objects, _ = resistor.build_string(int(units), um_value(width), um_value(length))
            return area._extent(objects)
        match = cells.TILE_NAME.match(tile)
        if not match:
            raise DrawnError(f"{tile} is not a tile that our generators draw")
        prefix, nf, width, length, tag = match.groups()
        if prefix.startswith("switch"):
            return area.switch_box_nm(cells.TILE_DEVICES[prefix], int(nf), um_value(width), um_value(length))
        if cells.TILE_DEVICES[prefix] != area.ISOLATED_DEVICE:
            raise DrawnError(f"{tile}: only {area.ISOLATED_DEVICE} isolated tiles are measured")
        extras = cells.TILE_TAGS[tag] if tag else ()
        return area.isolated_box_nm(int(nf), um_value(width), um_value(length), extras)
    except ParameterError as error:
        raise DrawnError(f"{tile}: {error}") from None


def tile_area_um2(tile: str) -> float:
    x0, y0, x1, y1 = tile_box_nm(tile)
    return (x1 - x0) * (y1 - y0) / 1e6


def cell_area_um2(name: str, cell_dir: Path = CELL_DIR, skip=frozenset(SIZED_TILES)) -> float:
    """Sum of the drawn areas of a cell's tiles, before any routing allowance."""
    return sum(tile_area_um2(tile) for _, tile in flat_tiles(name, cell_dir, skip))


# cell-bench figures

class Figures:
    """The committed table of cell-bench figures, by corner, bench and figure."""

    def __init__(self, values: dict, source: str):
        self.values = values
        self.source = source
        self.corners = sorted({corner for corner, _, _ in values})

    def value(self, corner: str, bench: str, figure: str) -> float:
        try:
            return self.values[(corner, bench, figure)]
        except KeyError:
            raise DrawnError(f"{self.source} has no {bench}.{figure} at {corner}") from None


def load_figures(path: Path = FIGURES) -> Figures:
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DrawnError(f"{path} cannot be read ({error})") from None
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows:
        raise DrawnError(f"{path} holds no figure")
    reader = csv.reader(rows)
    if tuple(next(reader)) != COLUMNS:
        raise DrawnError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(COLUMNS):
            raise DrawnError(f"{path}: row {number} has {len(row)} fields, not {len(COLUMNS)}")
        corner, bench, figure, text = row
        try:
            value = float(text)
        except ValueError:
            raise DrawnError(f"{path}: row {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DrawnError(f"{path}: row {number}: {text!r} is not finite")
        if (corner, bench, figure) in values:
            raise DrawnError(f"{path}: {bench}.{figure} at {corner} is listed twice")
        values[(corner, bench, figure)] = value
    return Figures(values, str(path))


# what the benches load

def bench_tile(bench: str, instance: str, bench_dir: Path = BENCH_DIR) -> str:
    path = bench_dir / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawnError(f"{path} cannot be read ({error})") from None
    line = re.search(rf"^{instance}\s.*$", text, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise DrawnError(f"{path} has no instance {instance}")
    return [token for token in line.group(0).split() if "=" not in token][-1]


def driver_load_um(switch: str, bench_dir: Path = BENCH_DIR) -> float:
    """Width of the switch that the drivers bench hangs on a driver."""
    if switch == "ms":
        return MS_WIDTH_UM
    if switch not in DRIVER_LOADS:
        raise DrawnError(f"the drivers bench loads no driver of {switch}")
    return switch_width_um(bench_tile("drivers", DRIVER_LOADS[switch], bench_dir))


def window_widths_um(bench_dir: Path = BENCH_DIR) -> dict[str, float]:
    """The four power switches on VX in the window bench."""
    return {switch: switch_width_um(bench_tile("window", instance, bench_dir))
            for switch, instance in (("mls", "xmls"), ("mb", "xmb"), ("m1", "xm1"), ("md", "xmd"))}


def mim_sheet_um2(tile: str) -> float:
    """The met3 bottom plate under every unit of a mim_array, its dummies included."""
    pattern, width, length = mim_pattern(tile)
    ring = 0 if is_bare_mim(tile) else 1
    rows, columns = len(pattern) + 2 * ring, len(pattern[0]) + 2 * ring
    side_x = columns * width * 1000 + (columns - 1) * mim.COLUMN_GAP + 2 * mim.SHEET_MARGIN
    side_y = rows * length * 1000 + (rows - 1) * mim.ROW_GAP + 2 * mim.SHEET_MARGIN
    return side_x * side_y / 1e6


def is_bare_mim(tile: str) -> bool:
    mim_pattern(tile)
    return tile.endswith(mim.NO_RING_SUFFIX)


@dataclass(frozen=True)
class DrawnStage:
    """What the sizing takes from the drawn cells: their bench figures and a few of their sizes."""
    figures: Figures
    driver_load_um: dict
    window_widths_um: dict
    flying_f: tuple
    flying_sheets_um2: tuple
    mcl_um: float

    @property
    def corners(self):
        return self.figures.corners

    def value(self, corner, bench, figure):
        return self.figures.value(corner, bench, figure)


def stage(figures: Figures, cell_dir: Path = CELL_DIR, bench_dir: Path = BENCH_DIR) -> DrawnStage:
    flying = [instance_cell("vddg_doubler", instance, cell_dir) for instance in ("XCFA", "XCFB")]
    return DrawnStage(
        figures=figures,
        driver_load_um={switch: driver_load_um(switch, bench_dir) for switch in (*DRIVER_LOADS, "ms")},
        window_widths_um=window_widths_um(bench_dir),
        flying_f=tuple(mim_capacitance_f(tile) for tile in flying),
        flying_sheets_um2=tuple(mim_sheet_um2(tile) for tile in flying),
        mcl_um=switch_width_um(instance_cell("vin_clamp", "XMCL", cell_dir)),
    )


@lru_cache(maxsize=None)
def committed_stage() -> DrawnStage:
    return stage(load_figures(FIGURES))


def reservoir(capacitance_f: float, unit_um: float) -> tuple[str, float]:
    """(tile, tt capacitance) of the least tied array, without the ring, that reaches capacitance_f."""
    try:
        array = area.tied_mim_array(capacitance_f, unit_um)
    except ParameterError as error:
        raise DrawnError(f"a reservoir of {capacitance_f!r} F cannot be drawn ({error})") from None
    return array.name, array.capacitance_f
