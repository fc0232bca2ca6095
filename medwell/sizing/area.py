"""Drawn area of the tiles and MiM capacitors that the sizing model chooses, from our own generators."""

import math
import numbers
from dataclasses import dataclass
from functools import lru_cache

from laygo2.object.physical import VirtualInstance

from medwell import cells
from medwell.primitives import isolated, mim, switch
from medwell.primitives.params import ParameterError, check_at_least, to_nm
from medwell.tech.kit import KitError, kit_root, read_mim_model
from medwell.tech.rules import RULES

# Magic writes HVI 185 nm around every 5 V diffusion and tap when it writes the GDS (sky130A.tech,
# cifoutput style gdsii, thkox_area), so the GDS reaches past the drawn ring. Around a switch_n5 ring
# the HVI stands alone and is widened to its 840 nm minimum (small_ptap_mv), which makes 215 nm.
# Around the isolated tile's substrate ring it joins the n-well ring's HVI and stays at 185 nm.
# Both figures were measured on Magic builds of mls, md and m1, where the top edge of a switch_n5
# stayed at 185 nm, so its box comes out up to 30 nm taller than the GDS. The n-well of switch_p5 is
# drawn 330 nm past its ring and already holds the HVI.
SWITCH_HVI = 215
ISOLATED_HVI = 185
TAP_TEMPLATE = "tap5_segment"

# a ratio within this fraction of a whole number counts as that number, because float division
# of an exact multiple can land just above it
WHOLE_TOLERANCE = 1e-9


class KitModelError(RuntimeError):
    pass


def _extent(objects, tap_margin=0):
    """Bounding box in nm of every drawn shape, with each tap segment grown by tap_margin."""
    x0 = y0 = math.inf
    x1 = y1 = -math.inf
    for item in objects:
        if isinstance(item, VirtualInstance):
            if item.transform != "R0" or item.shape is not None:
                raise ValueError(f"{item.name}: only unrotated single instances are measured")
            margin = tap_margin if item.cellname == TAP_TEMPLATE else 0
            boxes = [(element.bbox + item.xy, margin) for element in item.native_elements.values()]
        else:
            boxes = [(item.bbox, 0)]
        for (bx0, by0), (bx1, by1) in ((box[0] - margin, box[1] + margin) for box, margin in boxes):
            x0, y0, x1, y1 = min(x0, bx0), min(y0, by0), max(x1, bx1), max(y1, by1)
    if not math.isfinite(x0):
        raise ValueError("the generator drew nothing")
    return int(x0), int(y0), int(x1), int(y1)


def _least_whole(ratio):
    """The least whole number that reaches ratio, at least 1."""
    nearest = round(ratio)
    if nearest >= 1 and abs(ratio - nearest) <= WHOLE_TOLERANCE * nearest:
        return nearest
    return max(1, math.ceil(ratio))


def _positive(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name}={value!r} is not a number (a value in {unit})")
    if not math.isfinite(value) or value <= 0:
        raise ParameterError(f"{name}={value!r} must be a finite value above 0 {unit}")
    return float(value)


def _um2(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0) / 1e6


# switch tiles
@lru_cache(maxsize=None)
def _switch_box(device, nf, width, length):
    _, objects, _ = switch.build_switch(device, nf, width / 1000, length / 1000)
    return _extent(objects, SWITCH_HVI if switch.check_device(device) == "n" else 0)


def switch_box_nm(device, nf, wf, l=0.5):
    """(x0, y0, x1, y1) of a switch tile as Magic writes it, nm."""
    _, nf, width, length = switch.check_params(device, nf, wf, l)
    return _switch_box(device, nf, width, length)


def switch_area_um2(device, nf, wf, l=0.5):
    return _um2(switch_box_nm(device, nf, wf, l))


# M1's isolated tile
ISOLATED_DEVICE = cells.M1["device"]


@lru_cache(maxsize=None)
def _isolated_box(nf, width, length, extras, tag):
    _, objects, _ = isolated.build_isolated(ISOLATED_DEVICE, nf, width / 1000, length / 1000, extras, tag)
    return _extent(objects, ISOLATED_HVI)


def isolated_box_nm(nf, wf, l=0.5, extras=cells.M1_SELECTOR):
    """(x0, y0, x1, y1) of an isolated nfet_g5v0d10v5 tile with its extra devices, nm."""
    extras = tuple(extras)
    tag = cells.M1["tag"] if extras else ""
    params = isolated.check_params(ISOLATED_DEVICE, nf, wf, l, extras, tag)
    return _isolated_box(params.nf, params.width, params.length, extras, tag)


def isolated_area_um2(nf, wf, l=0.5, extras=cells.M1_SELECTOR):
    return _um2(isolated_box_nm(nf, wf, l, extras))


# MiM capacitors
@lru_cache(maxsize=None)
def _kit_model(root):
    try:
        return read_mim_model(root)
    except KitError as error:
        raise KitModelError(f"cap_mim_m3_1 model: {error}") from None


def kit_model():
    """Area and perimeter coefficients of cap_mim_m3_1 at tt, read from $PDK_ROOT."""
    try:
        root = kit_root()
    except KitError as error:
        raise KitModelError(f"cap_mim_m3_1 model: {error}") from None
    return _kit_model(root)


def _unit_nm(unit_um):
    return check_at_least("unit_um", to_nm("unit_um", unit_um), RULES["capm.1"], "capm.1")


def mim_unit_f(unit_um=10):
    """Capacitance of one square cap_mim_m3_1 unit at tt, F."""
    side = _unit_nm(unit_um) / 1000
    return kit_model().unit_farad(side, side)


@dataclass(frozen=True)
class MimCapacitor:
    units: int
    rows: int
    columns: int
    unit_f: float
    width_um: float
    height_um: float

    @property
    def capacitance_f(self):
        return self.units * self.unit_f

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def mim_capacitor(capacitance_f, unit_um=10):
    """The fewest units that give capacitance_f, in a near-square array on one met3 sheet.

    A reservoir needs no dummy ring because it is not matched to anything, so the units sit at the
    pitch of mim.py with its sheet margin and nothing around them. The array's met4 buses are left out.
    """
    capacitance_f = _positive("capacitance_f", capacitance_f, "F")
    side = _unit_nm(unit_um)
    unit_f = mim_unit_f(unit_um)

    units = _least_whole(capacitance_f / unit_f)
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)

    width = columns * side + (columns - 1) * mim.COLUMN_GAP + 2 * mim.SHEET_MARGIN
    height = rows * side + (rows - 1) * mim.ROW_GAP + 2 * mim.SHEET_MARGIN
    return MimCapacitor(units, rows, columns, unit_f, width / 1000, height / 1000)


def mim_area_um2(capacitance_f, unit_um=10):
    return mim_capacitor(capacitance_f, unit_um).area_um2


# MiM arrays as mim.py draws them. Magic grows none of capm, met3 and met4 when it writes the GDS
# (sky130A.tech, cifoutput style gdsii) and cuts every via3 inside the contact area we draw, so the GDS box
# is the box of our shapes.
@lru_cache(maxsize=None)
def _mim_box(pattern, width, length, dummy_ring):
    _, objects, _ = mim.build_mim(pattern, width / 1000, length / 1000, dummy_ring)
    return _extent(objects)


def mim_box_nm(pattern, w, l, dummy_ring=True):
    """(x0, y0, x1, y1) of a mim_array, buses and outer tracks included, nm."""
    params = mim.check_params(pattern, w, l, dummy_ring)
    return _mim_box(params.pattern, params.width, params.length, params.dummy_ring)


def mim_array_area_um2(pattern, w, l, dummy_ring=True):
    return _um2(mim_box_nm(pattern, w, l, dummy_ring))


def tied_pattern(rows, columns):
    """A pattern of rows x columns units for a capacitor whose TA and TB are tied, or None.

    The letters are symmetric about the array's centre, so both groups have their centroid there.
    Units are paired with their mirror image and the pairs alternate between A and B, which needs
    at least three units (two pairs, or a pair and the centre unit).
    """
    units = rows * columns
    if units < 3:
        return None
    letters = ["AB"[min(index, units - 1 - index) % 2] for index in range(units)]
    return tuple("".join(letters[row * columns:(row + 1) * columns]) for row in range(rows))


@dataclass(frozen=True)
class TiedMimArray:
    name: str
    pattern: tuple
    unit_um: float
    unit_f: float
    box_nm: tuple

    @property
    def rows(self):
        return len(self.pattern)

    @property
    def columns(self):
        return len(self.pattern[0])

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def capacitance_f(self):
        return self.units * self.unit_f

    @property
    def width_um(self):
        return (self.box_nm[2] - self.box_nm[0]) / 1000

    @property
    def height_um(self):
        return (self.box_nm[3] - self.box_nm[1]) / 1000

    @property
    def area_um2(self):
        return _um2(self.box_nm)


# widest array that a tied capacitor may take, in columns over rows
TIED_ASPECT = 2


def tied_mim_array(capacitance_f, unit_um=10):
    """The fewest square units that reach capacitance_f at tt, drawn without the dummy ring.

    Of the shapes with those units, in whole rows and at most TIED_ASPECT columns a row, the most
    nearly square is taken. Shapes of one or two units hold no common-centroid pattern, so the
    least array is 2 x 2.
    """
    capacitance_f = _positive("capacitance_f", capacitance_f, "F")
    unit_f = mim_unit_f(unit_um)
    needed = max(4, _least_whole(capacitance_f / unit_f))

    shapes = [(rows * columns, columns - rows, rows, columns)
              for rows in range(2, math.isqrt(needed) + 1)
              for columns in [math.ceil(needed / rows)] if columns <= TIED_ASPECT * rows]
    _, _, rows, columns = min(shapes)

    pattern = tied_pattern(rows, columns)
    params = mim.check_params(pattern, unit_um, unit_um, dummy_ring=False)
    box = mim_box_nm(pattern, unit_um, unit_um, dummy_ring=False)
    return TiedMimArray(mim.cell_name(params), pattern, unit_um, unit_f, box)


def fingers(width_um, wf):
    """The least finger count whose total width reaches width_um."""
    return _least_whole(_positive("width_um", width_um, "um") / _positive("wf", wf, "um"))
