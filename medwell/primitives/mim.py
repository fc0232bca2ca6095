"""mim_array: cap_mim_m3_1 units in two common-centroid groups over one bottom plate, in a ring of dummies.

Each unit's top plate carries a met4 plate that reaches into the row gap above or below and joins
its group's track there. The row gaps alternate between TB and TA tracks, so no track crosses
another, and the dummies' plates drop to the met3 bottom plate through via3 in the column gaps.
A capacitor that matches nothing can leave the ring out (dummy_ring=False). Its outermost tracks
then lie on the edge of the bottom plate, as every row still needs a gap above and below.
"""

from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from laygo2.object.physical import Pin

from medwell.primitives.params import ParameterError, check_at_least, to_nm, um_text
from medwell.tech.layers import layer
from medwell.tech.rules import RULES
from medwell.tech.templates import rect

PORTS = ["TA", "TB", "BOT"]
GROUPS = {"A": "TA", "B": "TB"}
NO_RING_SUFFIX = "_nodummy"

# gaps between capm plates, nm
COLUMN_GAP = 1200                    # holds a dummy's via3 down to the bottom plate
ROW_GAP = 1500                       # holds one met4 track
TRACK_WIDTH = 800

# inside one unit
PLATE_INSET = 100                    # met4 plate inside capm
CONTACT_INSET = 200                  # mimcc inside capm; Magic's cuts sit 60 nm further in (capm.4)

# dummy ties: one via3 cut in a contact area of Magic's least width, under a met4 pad
VIA3_AREA = 320
PAD_GROW = 60
BRIDGE_HEIGHT = 1000

# bottom plate and buses
SHEET_MARGIN = 1000                  # met3 beyond the outermost capm, capm.3 and room for BOT
PIN_HEIGHT = 600
BUS_SPACE = 600
BUS_WIDTH = 1000
TRACK_END_SPACE = 500


@dataclass(frozen=True)
class Params:
    pattern: tuple       # rows from the top as drawn, one letter per unit
    rows: int
    columns: int
    width: int           # capm, nm
    length: int
    dummy_ring: bool = True

    def group(self, row, column):
        """Group letter of active unit (row, column), counted from the bottom left."""
        return self.pattern[self.rows - 1 - row][column]


def check_pattern(pattern):
    """The pattern as a tuple of equal rows of A and B, with both groups on one centroid."""
    if isinstance(pattern, str) or not isinstance(pattern, (tuple, list)):
        raise ParameterError(f"pattern={pattern!r} must be a tuple of rows, such as ('AB', 'BA')")
    if not pattern:
        raise ParameterError(f"pattern={pattern!r} holds no unit")
    for row in pattern:
        if not isinstance(row, str) or not row:
            raise ParameterError(f"pattern={pattern!r}: row {row!r} is not a string of A and B")
        if set(row) - set(GROUPS):
            raise ParameterError(f"pattern={pattern!r}: row {row!r} holds a letter other than A and B")
    if len({len(row) for row in pattern}) != 1:
        raise ParameterError(f"pattern={pattern!r}: the rows differ in length")

    places = {letter: [] for letter in GROUPS}
    for y, row in enumerate(pattern):
        for x, letter in enumerate(row):
            places[letter].append((x, y))
    for letter, units in places.items():
        if not units:
            raise ParameterError(f"pattern={pattern!r} has no {letter} unit; both groups need one")

    centroids = {letter: tuple(Fraction(sum(point[axis] for point in units), len(units)) for axis in (0, 1))
                 for letter, units in places.items()}
    if centroids["A"] != centroids["B"]:
        shown = {letter: "({:g}, {:g})".format(*map(float, centroid)) for letter, centroid in centroids.items()}
        raise ParameterError(f"pattern={pattern!r}: the centroids of A {shown['A']} and B {shown['B']} "
                             "differ, so the groups are not common-centroid")
    return tuple(pattern)


def check_params(pattern, w, l, dummy_ring=True):
    """Parameters in nm, or ParameterError naming the parameter and its limit."""
    pattern = check_pattern(pattern)
    width = check_at_least("w", to_nm("w", w), RULES["capm.1"], "capm.1")
    length = check_at_least("l", to_nm("l", l), RULES["capm.1"], "capm.1")
    if not isinstance(dummy_ring, bool):
        raise ParameterError(f"dummy_ring={dummy_ring!r} must be True or False")
    return Params(pattern, len(pattern), len(pattern[0]), width, length, dummy_ring)


def cell_name(params):
    rows = "_".join(row.lower() for row in params.pattern)
    suffix = "" if params.dummy_ring else NO_RING_SUFFIX
    return f"mim_array_w{um_text(params.width)}_l{um_text(params.length)}_{rows}{suffix}"


def count(params, letter):
    return sum(row.count(letter) for row in params.pattern)


def track_group(gap):
    """Row gap k lies just below active row k, gap 0 under the first active row; even gaps carry TB."""
    return "B" if gap % 2 == 0 else "A"


def build_mim(pattern, w, l, dummy_ring=True):
    """The array. Returns (cellname, objects, ports); nothing is written here."""
    params = check_params(pattern, w, l, dummy_ring)
    width, length = params.width, params.length
    ring = 1 if params.dummy_ring else 0
    rows, columns = params.rows + 2 * ring, params.columns + 2 * ring
    x_pitch, y_pitch = width + COLUMN_GAP, length + ROW_GAP

    def capm_box(row, column):
        return column * x_pitch, row * y_pitch, column * x_pitch + width, row * y_pitch + length

    def dummy(row, column):
        return bool(ring) and (row in (0, rows - 1) or column in (0, columns - 1))

    def track_span(gap):
        centre = (gap + ring - 1) * y_pitch + length + ROW_GAP // 2
        return centre - TRACK_WIDTH // 2, centre + TRACK_WIDTH // 2

    # bottom plate
    right, top = columns * x_pitch - COLUMN_GAP, rows * y_pitch - ROW_GAP
    sheet = (-SHEET_MARGIN, -SHEET_MARGIN, right + SHEET_MARGIN, top + SHEET_MARGIN)
    plates, metal4, contacts = [], [], []

    # units: capm, met4 plate reaching to the group's track, via3 contact area
    for row in range(rows):
        for column in range(columns):
            x0, y0, x1, y1 = capm_box(row, column)
            plates.append(rect("capm", x0, y0, x1, y1))
            contacts.append(rect("capm_contact", x0 + CONTACT_INSET, y0 + CONTACT_INSET,
                                  x1 - CONTACT_INSET, y1 - CONTACT_INSET))
            plate = [x0 + PLATE_INSET, y0 + PLATE_INSET, x1 - PLATE_INSET, y1 - PLATE_INSET]
            if not dummy(row, column):
                below = row - ring
                letter = params.group(below, column - ring)
                if track_group(below) == letter:
                    plate[1] = track_span(below)[0]
                else:
                    plate[3] = track_span(below + 1)[1]
            metal4.append(rect("met4", *plate))

    # dummy ties to the bottom plate across the column gaps
    bridge = min(BRIDGE_HEIGHT, length - 2 * PLATE_INSET)
    for row in range(rows):
        middle_y = row * y_pitch + length // 2
        for column in range(columns - 1):
            left_dummy, right_dummy = dummy(row, column), dummy(row, column + 1)
            if not (left_dummy or right_dummy):
                continue
            middle_x = (column + 1) * x_pitch - COLUMN_GAP // 2
            half_via, half_pad = VIA3_AREA // 2, VIA3_AREA // 2 + PAD_GROW
            contacts.append(rect("via3", middle_x - half_via, middle_y - half_via,
                                  middle_x + half_via, middle_y + half_via))
            metal4.append(rect("met4", middle_x - half_pad, middle_y - half_pad,
                                middle_x + half_pad, middle_y + half_pad))
            bridge_x0 = capm_box(row, column)[2] - PLATE_INSET if left_dummy else middle_x - half_pad
            bridge_x1 = capm_box(row, column + 1)[0] + PLATE_INSET if right_dummy else middle_x + half_pad
            metal4.append(rect("met4", bridge_x0, middle_y - bridge // 2, bridge_x1, middle_y + bridge // 2))

    # tracks in the row gaps and the two buses
    left_bus = (sheet[0] - BUS_SPACE - BUS_WIDTH, sheet[0] - BUS_SPACE)
    right_bus = (sheet[2] + BUS_SPACE, sheet[2] + BUS_SPACE + BUS_WIDTH)
    spans = {"A": (left_bus[0], right_bus[0] - TRACK_END_SPACE),
             "B": (left_bus[1] + TRACK_END_SPACE, right_bus[1])}
    reach = {"A": [], "B": []}
    for gap in range(params.rows + 1):
        letter = track_group(gap)
        y0, y1 = track_span(gap)
        metal4.append(rect("met4", spans[letter][0], y0, spans[letter][1], y1))
        reach[letter] += [y0, y1]
    pins = []
    for letter, (x0, x1) in (("A", left_bus), ("B", right_bus)):
        y0, y1 = min(reach[letter]), max(reach[letter])
        metal4.append(rect("met4", x0, y0, x1, y1))
        pins.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=layer("met4", "pin"), netname=GROUPS[letter]))
    pins.append(Pin(xy=np.array([[sheet[0], sheet[1]], [sheet[2], sheet[1] + PIN_HEIGHT]]),
                    layer=layer("met3", "pin"), netname="BOT"))

    # contacts after the metal they join, so that Magic keeps them
    objects = [rect("met3", *sheet)] + plates + metal4 + contacts + pins
    return cell_name(params), objects, list(PORTS)
