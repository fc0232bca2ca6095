"""SPICE subcircuits of the primitives, written from the parameters apart from the layout code."""

from medwell.primitives import rings, switch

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


