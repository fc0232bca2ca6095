"""SPICE subcircuits of the primitives, written from the parameters apart from the layout code."""

from medwell.primitives import isolated, mim, mirror, pair, pnp, resistor, rings, switch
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


def pair_subckt(device, nf, wf, l):
    """Both devices finger by finger in layout order, ABBA groups of two-finger units, a dummy at each end.

    A unit's two fingers share its drain; the sources between units are shared by two fingers, and
    the outer column of each dummy is its own. The dummies have gate, drain and source on S.
    """
    params = pair.check_params(device, nf, wf, l)
    name = pair.cell_name(params)
    width, length = _number(params.width), _number(params.length)
    half = (0.5 * SD_WIDTH * params.width / 1e6, (SD_WIDTH + params.width) / 1e3)
    whole = (SD_WIDTH * params.width / 1e6, 2 * (SD_WIDTH + params.width) / 1e3)

    fingers = [("S", "S", "S", whole, half)]
    for _ in range(params.nf // 4):
        for drain, gate in (("D1", "G1"), ("D2", "G2"), ("D2", "G2"), ("D1", "G1")):
            fingers += [(drain, gate, "S", half, half)] * 2
    fingers.append(("S", "S", "S", whole, half))

    lines = [f"* {name}: 2 x {params.nf} x {device} W={width} L={length} in common centroid, 2 dummies",
             f".subckt {name} D1 D2 G1 G2 S B"]
    for index, (drain, gate, source, (drain_area, drain_perimeter), (source_area, source_perimeter)) \
            in enumerate(fingers):
        lines.append(f"XM{index} {drain} {gate} {source} B {KIT_PREFIX}{device} L={length} W={width} "
                     f"ad={drain_area:g} as={source_area:g} pd={drain_perimeter:g} ps={source_perimeter:g}")
    lines += [".ends", ""]
    return name, "\n".join(lines)


def mim_subckt(pattern, w, l, dummy_ring=True):
    """One kit capacitor per unit, top plate first; the dummy ring, where drawn, is shorted to BOT."""
    params = mim.check_params(pattern, w, l, dummy_ring)
    name = mim.cell_name(params)
    size = f"w={_number(params.width)} l={_number(params.length)}"
    device = f"{KIT_PREFIX}cap_mim_m3_1"
    rows, columns = params.rows, params.columns
    dummies = 2 * (rows + columns) + 4 if params.dummy_ring else 0
    lines = [f"* {name}: {mim.count(params, 'A')} units on TA, {mim.count(params, 'B')} on TB, "
             f"{dummies or 'no'} dummies, {device} {size}",
             f".subckt {name} {' '.join(mim.PORTS)}"]
    for letter, port in mim.GROUPS.items():
        index = 0
        for row in range(rows):
            for column in range(columns):
                if params.group(row, column) == letter:
                    lines.append(f"X{letter}{index} {port} BOT {device} {size}")
                    index += 1
    lines += [f"XD{index} BOT BOT {device} {size}" for index in range(dummies)]
    lines += [".ends", ""]
    return name, "\n".join(lines)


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


def pnp_subckt(emitter, ratio):
    """The middle unit on E1, then one device per unit of the other side on E8; terminals c b e."""
    params = pnp.check_params(emitter, ratio)
    name = pnp.cell_name(params)
    lines = [f"* {name}: 1 + {params.ratio} x {params.model}, common centroid",
             f".subckt {name} E1 E8 B C",
             f"XQ0 C B E1 {params.model}"]
    for unit in range(1, params.ratio + 1):
        lines.append(f"XQ{unit} C B E8 {params.model}")
    lines += [".ends", ""]
    return name, "\n".join(lines)


def mirror_subckt(inputs=1, outputs=4, nf=2, wf=2, l=16, device=mirror.DEVICE):
    """Every finger of every unit, then the two end dummies, whose every terminal is S.

    Each active finger takes half of each of its diffusion columns and a dummy owns its outer
    column, as in a row without diffusion breaks. With an odd finger count the layout breaks the
    diffusion between some units, and only the extracted netlist shows the columns they own.
    """
    params = mirror.check_params(inputs, outputs, nf, wf, l, device)
    name = mirror.cell_name(params)
    width, length = _number(params.width), _number(params.length)
    half_area = 0.5 * SD_WIDTH * params.width / 1e6
    half_perimeter = (SD_WIDTH + params.width) / 1e3
    shared = f"ad={half_area:g} as={half_area:g} pd={half_perimeter:g} ps={half_perimeter:g}"
    end = f"ad={2 * half_area:g} as={half_area:g} pd={2 * half_perimeter:g} ps={half_perimeter:g}"
    device_name = f"{KIT_PREFIX}{mirror.DEVICE}"
    lines = [f"* {name}: {params.inputs} input and {params.outputs} output units of {params.nf} x "
             f"{mirror.DEVICE} W={width} L={length}, two dummies",
             f".subckt {name} {' '.join(mirror.PORTS)}"]
    for drain, units in (("IN", params.inputs), ("OUT", params.outputs)):
        for finger in range(units * params.nf):
            lines.append(f"X{drain}{finger} {drain} IN S B {device_name} L={length} W={width} {shared}")
    for dummy in range(2):
        lines.append(f"XDUMMY{dummy} S S S B {device_name} L={length} W={width} {end}")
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
