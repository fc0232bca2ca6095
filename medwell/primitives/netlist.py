"""SPICE subcircuits of the primitives, written from the parameters apart from the layout code."""

from medwell.primitives import isolated, resistor, rings, switch
from medwell.tech.templates import SD_WIDTH

KIT_PREFIX = "sky130_fd_pr__"


def _number(value_nm):
    return f"{value_nm / 1000:g}"


def _junctions(finger, nf, width, length, first):
    """Junction geometry of one folded finger, for its first node (D or S) and its other node.

    Fingers fold into rows as the layout folds them. A diffusion column inside a row is shared
    by two fingers and counted half to each; the columns at a row's ends belong to one finger.
    """
    rows = switch.row_count(nf, width, SD_WIDTH + length)
    per_row = nf // rows
    column = finger % per_row
    left_net = "S" if column % 2 == 0 else "D"
    sides = []
    for edge in (column == 0, column == per_row - 1):
        share = 1 if edge else 0.5
        sides.append((share * SD_WIDTH * width / 1e6, share * 2 * (SD_WIDTH + width) / 1e3))
    left, right = sides
    first_side, other_side = (left, right) if left_net == first else (right, left)
    (first_area, first_perimeter), (other_area, other_perimeter) = first_side, other_side
    return (f"ad={first_area:g} as={other_area:g} pd={first_perimeter:g} ps={other_perimeter:g}")


def switch_subckt(device, nf, wf, l=0.5):
    """One kit device line per finger; the layout's shared diffusions do not change the count."""
    kind, nf, width, length = switch.check_params(device, nf, wf, l)
    name = switch.cell_name(kind, nf, width, length)
    lines = [f"* {name}: {nf} x {device} W={_number(width)} L={_number(length)}",
             f".subckt {name} D G S B"]
    for finger in range(nf):
        # adjacent fingers share a diffusion, so drain and source swap every finger
        drain, source = ("D", "S") if finger % 2 == 0 else ("S", "D")
        lines.append(f"XM{finger} {drain} G {source} B {KIT_PREFIX}{device} "
                     f"L={_number(length)} W={_number(width)} {_junctions(finger, nf, width, length, drain)}")
    lines += [".ends", ""]
    return name, "\n".join(lines)


def ring_subckt(kind, width, height):
    """A bare ring has no device; its tap is one wire, the port B."""
    if kind not in rings.KINDS:
        raise rings.ParameterError(f"kind={kind!r} is not one of {', '.join(sorted(rings.KINDS))}")
    name, _, _ = rings.build_ring(kind, width, height)
    return name, "\n".join([f"* {name}: tap ring, no devices", f".subckt {name} B", ".ends", ""])




def isolated_subckt(device, nf, wf, l, extras=(), tag=""):
    """Main device fingers, then each extra device, all with the p-well PW as body.

    The wells carry no device of their own, so DNW and SUB are ports only.
    """
    params = isolated.check_params(device, nf, wf, l, extras, tag)
    name = isolated.cell_name(params)
    width, length = _number(params.width), _number(params.length)
    lines = [f"* {name}: {params.nf} x {device} W={width} L={length} in an isolated p-well",
             f".subckt {name} {' '.join(isolated.port_names(params))}"]
    for finger in range(params.nf):
        drain, source = ("D", "S") if finger % 2 == 0 else ("S", "D")
        junctions = _junctions(finger, params.nf, params.width, params.length, drain)
        lines.append(f"XM{finger} {drain} G {source} PW {KIT_PREFIX}{device} L={length} W={width} {junctions}")
    for extra, extra_width, extra_length in params.extras:
        junctions = _junctions(0, 1, extra_width, extra_length, "D")
        lines.append(f"X{extra.name} {extra.d} {extra.g} {extra.s} PW {KIT_PREFIX}{device} "
                     f"L={_number(extra_length)} W={_number(extra_width)} {junctions}")
    lines += [".ends", ""]
    return name, "\n".join(lines)


def resistor_subckt(units, w, l):
    """One kit resistor per unit from A to B through the taps, then the two dummies on SUB.

    l is the length between the slot licons, as Magic extracts it (its body plus 0.16 um).
    """
    params = resistor.check_params(units, w, l)
    name = resistor.cell_name(params)
    ports = resistor.port_names(params.units)
    nodes = ports[:params.units + 1]
    length = _number(params.length)
    lines = [f"* {name}: {params.units} x {params.model} l={length} in series, "
             f"a dummy at each end",
             f".subckt {name} {' '.join(ports)}"]
    for unit in range(params.units):
        lines.append(f"XR{unit} {nodes[unit]} {nodes[unit + 1]} SUB {params.model} l={length}")
    for dummy in range(2 * resistor.DUMMIES):
        lines.append(f"XD{dummy} SUB SUB SUB {params.model} l={length}")
    lines += [".ends", ""]
    return name, "\n".join(lines)
