"""SPICE subcircuits of the primitives, written from the parameters apart from the layout code."""

from medwell.primitives import isolated, rings, switch

KIT_PREFIX = "sky130_fd_pr__"


def _number(value_nm):
    return f"{value_nm / 1000:g}"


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
                     f"L={_number(length)} W={_number(width)}")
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
        lines.append(f"XM{finger} {drain} G {source} PW {KIT_PREFIX}{device} L={length} W={width}")
    for extra, extra_width, extra_length in params.extras:
        lines.append(f"X{extra.name} {extra.d} {extra.g} {extra.s} PW {KIT_PREFIX}{device} "
                     f"L={_number(extra_length)} W={_number(extra_width)}")
    lines += [".ends", ""]
    return name, "\n".join(lines)
