"""MOSFETs on a tile's body net, found by terminal nets, with the ngspice vectors of their body diodes."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from medwell import spice

KIT_PREFIX = "sky130_fd_pr__"
MOSFET_MODEL = re.compile(rf"^{KIT_PREFIX}\w*fet\w*$")

# Kit subcircuits whose inner device is named M plus the subcircuit's own name. The 20 V and
# g5v0d16v0 devices nest another level, so their vectors are not known here.
KNOWN_MOSFETS = frozenset(KIT_PREFIX + name for name in (
    "nfet_01v8", "nfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt", "nfet_g5v0d10v5",
    "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt", "pfet_g5v0d10v5",
))

# kit devices that may touch the body net without a junction of their own
PASSIVE_PREFIXES = (KIT_PREFIX + "cap_mim", KIT_PREFIX + "res_")

INSTANCE_PATH = re.compile(r"^x[\w]*(\.x[\w]*)*$")
INLINE_COMMENT = re.compile(r"(\s[$;]|^[$;]).*$")
SPACED_EQUALS = re.compile(r"\s*=\s*")


class ProbeError(Exception):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    elements: tuple[tuple[int, tuple[str, ...]], ...]  # (line number, tokens) of each element line


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    ibd: str
    ibs: str


def _read_text(netlist: str | Path) -> tuple[str, str]:
    if isinstance(netlist, Path):
        if not netlist.is_file():
            raise ProbeError(f"netlist {netlist} does not exist")
        try:
            return netlist.read_text(), str(netlist)
        except (OSError, UnicodeDecodeError) as error:
            raise ProbeError(f"netlist {netlist} cannot be read: {error}") from None
    return netlist, "netlist text"


def _logical_lines(text: str, where: str) -> list[tuple[int, str]]:
    """Comments dropped, continuation lines joined, everything lower case."""
    try:
        lines = spice.logical_lines(text, INLINE_COMMENT)
    except ValueError as error:
        raise ProbeError(f"{where} line {error.args[0]}: continuation line with nothing to continue") from None
    return [(number, SPACED_EQUALS.sub("=", line.lower())) for number, line in lines]


def read_netlist(netlist: str | Path) -> dict[str, Subckt]:
    """Every subcircuit of a netlist (text, or a Path to read), by lower-case name."""
    text, where = _read_text(netlist)
    found: dict[str, Subckt] = {}
    name = None
    ports: tuple[str, ...] = ()
    elements: list[tuple[int, tuple[str, ...]]] = []
    opened_at = 0

    for number, line in _logical_lines(text, where):
        tokens = tuple(line.split())
        keyword = tokens[0]
        if keyword == ".subckt":
            if name is not None:
                raise ProbeError(f"{where} line {number}: .subckt inside {name} (opened on line {opened_at})")
            if len(tokens) < 2:
                raise ProbeError(f"{where} line {number}: .subckt without a name")
            name, opened_at, elements = tokens[1], number, []
            ports = tuple(token for token in tokens[2:] if "=" not in token and token != "params:")
            if name in found:
                raise ProbeError(f"{where} line {number}: subcircuit {name} is defined twice")
        elif keyword == ".ends":
            if name is None:
                raise ProbeError(f"{where} line {number}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != name:
                raise ProbeError(f"{where} line {number}: .ends {tokens[1]} closes {name}")
            found[name] = Subckt(name, ports, tuple(elements))
            name = None
        elif name is not None:
            elements.append((number, tokens))

    if name is not None:
        raise ProbeError(f"{where}: .subckt {name} on line {opened_at} has no .ends")
    return found


def _pick(found: dict[str, Subckt], name: str, netlist: str | Path) -> Subckt:
    subckt = found.get(name.lower())
    if subckt is None:
        where = netlist if isinstance(netlist, Path) else "the netlist text"
        held = ", ".join(sorted(found)) or "none"
        raise ProbeError(f"subcircuit {name} is not in {where} (it holds {held})")
    return subckt


def find_subckt(netlist: str | Path, name: str) -> Subckt:
    return _pick(read_netlist(netlist), name, netlist)


def on_net(node: str, net: str, ports=()) -> bool:
    """True if node is net itself or one of its resistor pieces NET__something.

    A port whose name extends net (pw_ against pw) claims the pieces that match it too.
    """
    node, net = node.lower(), net.lower()
    claims = [name for name in {net, *(port.lower() for port in ports)}
              if node == name or node.startswith(name + "__")]
    return bool(claims) and max(claims, key=len) == net


def _element(number: int, tokens: tuple[str, ...], subckt: Subckt, defined) -> tuple | None:
    """(name, nodes, model) of a MOSFET line, or of any other kit device; None for other elements."""
    letter = tokens[0][0]
    if letter not in "xm":
        return None

    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    if any("=" not in token for token in tokens[len(positional):]):
        raise ProbeError(f"{subckt.name} line {number}: node or model after the parameters: "
                         f"{' '.join(tokens)}")
    if len(positional) < 3:
        raise ProbeError(f"{subckt.name} line {number}: too few nodes or no model: {' '.join(tokens)}")

    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    if letter == "m":
        if len(nodes) != 4:
            raise ProbeError(f"{subckt.name} line {number}: a MOSFET has 4 nodes, this has "
                             f"{len(nodes)}: {' '.join(tokens)}")
        return name, nodes, model
    if model in defined:
        raise ProbeError(f"{subckt.name} line {number}: {name} calls subcircuit {model}; "
                         "only flat netlists are probed")
    if MOSFET_MODEL.match(model) and len(nodes) != 4:
        raise ProbeError(f"{subckt.name} line {number}: a MOSFET has 4 nodes, this has "
                         f"{len(nodes)}: {' '.join(tokens)}")
    if not model.startswith(KIT_PREFIX):
        raise ProbeError(f"{subckt.name} line {number}: no model, {model} is neither a kit device "
                         f"nor a subcircuit: {' '.join(tokens)}")
    return name, nodes, model


def _is_one(text: str) -> bool:
    try:
        return float(text) == 1
    except ValueError:
        return False


def body_devices(netlist: str | Path, subckt: str, body: str, instance: str) -> list[Device]:
    """MOSFETs of subckt whose bulk is on net body, with vectors for the cell placed as instance.

    netlist is the text itself or a Path. instance is the cell's path in the bench (xdut, x1.xdut).
    """
    if not body or any(character.isspace() for character in body):
        raise ProbeError(f"body net {body!r} is not a net name")
    instance = instance.lower()
    if not INSTANCE_PATH.match(instance):
        raise ProbeError(f"instance path {instance!r} is not a chain of x instances (xdut, x1.xdut)")
    found = read_netlist(netlist)
    cell = _pick(found, subckt, netlist)

    devices = []
    for number, tokens in cell.elements:
        element = _element(number, tokens, cell, found)
        if element is None:
            continue
        name, nodes, model = element
        if not MOSFET_MODEL.match(model) and name[0] == "x":
            # a diode or bipolar on the body carries current that no ibd or ibs shows
            touches = any(on_net(node, body, cell.ports) for node in nodes)
            if touches and not model.startswith(PASSIVE_PREFIXES):
                raise ProbeError(f"{cell.name} line {number}: {name} ({model}) has a junction on "
                                 f"net {body}, whose current the MOSFET vectors do not include")
            continue
        drain, gate, source, bulk = nodes
        if not on_net(bulk, body, cell.ports):
            continue
        if name[0] == "m":
            raise ProbeError(f"{cell.name} line {number}: bare MOSFET {name} on the body net; "
                             "only kit subcircuit devices have known vectors")
        if model not in KNOWN_MOSFETS:
            raise ProbeError(f"{cell.name} line {number}: {name} is a {model}, whose inner "
                             "device name is not known, so its body diode cannot be probed")
        multipliers = [token for token in tokens if token.split("=")[0] in ("m", "mult")]
        if any(not _is_one(token.split("=", 1)[1]) for token in multipliers):
            raise ProbeError(f"{cell.name} line {number}: {name} has a multiplier "
                             f"({' '.join(multipliers)}), which its vectors would not show")
        if any(device.name == name for device in devices):
            raise ProbeError(f"{cell.name} line {number}: device {name} appears twice")
        inner = f"@m.{instance}.{name}.m{model}"
        devices.append(Device(name, drain, gate, source, bulk, model, f"{inner}[ibd]", f"{inner}[ibs]"))

    if not devices:
        raise ProbeError(f"no MOSFET of {cell.name} has its bulk on net {body}")
    return devices


def net_vector(cell: Subckt, connections: dict[str, str], instance: str, node: str) -> str:
    """The ngspice voltage of a node of cell, placed as instance with its ports on the given bench nets.

    A port's node is the bench net itself; any other node lives inside the instance.
    """
    node = node.lower()
    if node in cell.ports:
        bench_net = {port.lower(): net for port, net in connections.items()}.get(node)
        if bench_net is None:
            raise ProbeError(f"port {node} of {cell.name} has no bench net")
        return f"v({bench_net.lower()})"
    return f"v({instance.lower()}.{node})"
