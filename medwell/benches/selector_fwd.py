"""Command bench: M1's selector holds the p-well through MS while VX rises to 2.0 V and returns to 1.0 V."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from medwell import output, spice
from medwell.benches import probes

CELL = "isolated_n5_nf106_w10_l0p5_sel"
INSTANCE = "xdut"
BODY = "pw"
FIGURES = ("fwd_bias_v", "diode_peak_ua")
END_FIGURE = "tran_end_s"
DECK = "selector_fwd.sp"

# a hang guard only, far above the run time; nothing is judged against it
TIMEOUT_S = 900

# bench net of each tile port
CONNECTIONS = {
    "d": "vx",
    "g": "gate_m1",
    "s": "vout1",
    "sel": "sel",
    "gms": "gate_ms",
    "pw": "pw",
    "dnw": "dnw",
    "sub": "sub",
}

# waveform, in ns and V
MPW_OPEN_NS = 1.0
VX_START_NS = 2.0
VX_RISE_NS = 1.0
VX_HIGH_V = 2.0
VX_HOLD_NS = 300.0
VX_FALL_NS = 2.0
VX_RETURN_V = 1.0
SETTLE_NS = 50.0
VOUT1_V = 1.8
GATE_MS_V = 3.6
GATE_MS_FALL_NS = 0.5
BREAK_NS = 0.5               # MS open before MPW closes
MD_AFTER_MPW_NS = 1.0        # MPW holds the p-well before MD pulls VX down
DNW_V = 4.2

# A 0.1 ns ceiling holds the diode peak after the MD return within 1 % of a 0.02 ns run;
# 0.3 ns already loses 5 %.
STEP_NS = 0.02
MAX_STEP_NS = 0.1

class BenchError(Exception):
    pass


def fall_start_ns(ms_held: bool = False) -> float:
    hold_end = VX_START_NS + VX_RISE_NS + VX_HOLD_NS
    return hold_end if ms_held else hold_end + GATE_MS_FALL_NS + BREAK_NS + MD_AFTER_MPW_NS


def stop_ns(ms_held: bool = False) -> float:
    return fall_start_ns(ms_held) + VX_FALL_NS + SETTLE_NS


def _ns(value: float) -> str:
    return f"{value:g}n"


def junctions(cell: probes.Subckt, devices: list[probes.Device]) -> list[tuple[str, str]]:
    """(p side, n side) voltage vectors of every junction of the tile."""
    def vector(node):
        return probes.net_vector(cell, CONNECTIONS, INSTANCE, node)

    pairs = []
    for device in devices:
        pairs.append((vector(device.bulk), vector(device.drain)))
        pairs.append((vector(device.bulk), vector(device.source)))
    pairs.append((f"v({CONNECTIONS['pw']})", f"v({CONNECTIONS['dnw']})"))
    pairs.append((f"v({CONNECTIONS['sub']})", f"v({CONNECTIONS['dnw']})"))
    return pairs


def running_max_lines(name: str, expressions: list[str]) -> list[str]:
    """ngspice lines that leave in name the pointwise maximum of the expressions."""
    if not expressions:
        raise BenchError(f"no expression for {name}")
    # max(a, b) = (a + b + |a - b|) / 2, since ngspice has no two-vector max
    lines = [f"let {name} = {expressions[0]}"]
    for expression in expressions[1:]:
        lines.append(f"let {name}_next = {expression}")
        lines.append(f"let {name} = ({name} + {name}_next + abs({name} - {name}_next)) / 2")
    return lines


def forward_sum_lines(name: str, vectors: list[str]) -> list[str]:
    """ngspice lines that leave in name the pointwise sum of the positive parts of the vectors."""
    if not vectors:
        raise BenchError(f"no vector for {name}")
    lines = [f"let {name} = 0 * time"]
    lines += [f"let {name} = {name} + ({vector} + abs({vector})) / 2" for vector in vectors]
    return lines


def write_deck(header: Path, netlist: Path, cell: probes.Subckt, devices: list[probes.Device],
               ms_held: bool = False) -> str:
    missing = sorted(set(CONNECTIONS) - set(cell.ports))
    extra = sorted(set(cell.ports) - set(CONNECTIONS))
    if missing or extra or len(cell.ports) != len(CONNECTIONS):
        raise BenchError(f"{cell.name} has ports {' '.join(cell.ports)}, the bench needs "
                         f"{' '.join(CONNECTIONS)} once each")
    instance_nets = " ".join(CONNECTIONS[port] for port in cell.ports)

    rise_end = VX_START_NS + VX_RISE_NS
    hold_end = rise_end + VX_HOLD_NS
    fall_start = fall_start_ns(ms_held)
    fall_end = fall_start + VX_FALL_NS
    lines = [
        f"selector_fwd: {cell.name} p-well held by its selector through MS, VX 0 to "
        f"{VX_HIGH_V:g} V and back to {VX_RETURN_V:g} V{', MS held' if ms_held else ''}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"{INSTANCE} {instance_nets} {cell.name}",
        "",
        "* VX rises as in a VOUT1 drain phase, then MD returns it to VIN",
        f"vvx vx 0 pwl(0 0 {_ns(VX_START_NS)} 0 {_ns(rise_end)} {VX_HIGH_V:g} "
        f"{_ns(fall_start)} {VX_HIGH_V:g} {_ns(fall_end)} {VX_RETURN_V:g})",
        "vgate_m1 gate_m1 0 0",
        f"vvout1 vout1 0 {VOUT1_V:g}",
        f"vdnw dnw 0 {DNW_V:g}",
        "vsub sub 0 0",
        "",
    ]
    mpw_open = f"pwl(0 1 {_ns(MPW_OPEN_NS - 0.01)} 1 {_ns(MPW_OPEN_NS)} 0"
    if ms_held:
        lines += [
            "* MS stays closed through the MD return, and MPW holds the p-well only until 1 ns",
            "* before VX moves",
            f"vgate_ms gate_ms 0 {GATE_MS_V:g}",
            f"vmpw_on mpw_on 0 {mpw_open})",
        ]
    else:
        # MD may pull VX down only once MPW holds the p-well: with the p-well floating a
        # threshold below VOUT1, the falling VX forward-biases M1's drain and the selector's node
        ms_open = hold_end + GATE_MS_FALL_NS
        mpw_close = ms_open + BREAK_NS
        lines += [
            "* MS opens, MPW takes the p-well back to 0 V, then MD returns VX to VIN",
            f"vgate_ms gate_ms 0 pwl(0 {GATE_MS_V:g} {_ns(hold_end)} {GATE_MS_V:g} {_ns(ms_open)} 0)",
            f"vmpw_on mpw_on 0 {mpw_open} {_ns(mpw_close)} 0 {_ns(mpw_close + 0.01)} 1)",
        ]
    lines += [
        "smpw pw 0 mpw_on 0 mpw_switch",
        ".model mpw_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
        "",
        ".control",
        "save all",
    ]
    lines += [f"save {device.ibd} {device.ibs}" for device in devices]
    lines += [f"tran {_ns(STEP_NS)} {_ns(stop_ns(ms_held))} 0 {_ns(MAX_STEP_NS)}", ""]

    lines.append("* largest forward bias over every junction")
    lines += running_max_lines("fwd", [f"{anode} - {cathode}" for anode, cathode in junctions(cell, devices)])
    lines.append("let fwd_bias = vecmax(fwd)")
    lines.append("")
    lines.append("* summed forward body-diode current")
    lines += forward_sum_lines("diode", [vector for device in devices for vector in (device.ibd, device.ibs)])
    lines.append("let diode_peak = vecmax(diode) * 1e6")
    lines.append("let tran_end = time[length(time) - 1]")
    lines.append("")
    lines += [
        'echo "fwd_bias_v = $&fwd_bias"',
        'echo "diode_peak_ua = $&diode_peak"',
        f'echo "{END_FIGURE} = $&tran_end"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse_output(text: str, ms_held: bool = False) -> dict[str, float]:
    """Both figures from ngspice's output, after checking that the transient reached its end."""
    try:
        figures = output.read_figures(text, (*FIGURES, END_FIGURE))
    except output.OutputError as error:
        raise BenchError(str(error)) from None
    end_s = stop_ns(ms_held) * 1e-9
    if figures[END_FIGURE] < end_s * (1 - 1e-6):
        raise BenchError(f"the transient ended at {figures[END_FIGURE]:g} s, before {end_s:g} s")
    return {name: figures[name] for name in FIGURES}


def _environment_file(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    path = Path(value)
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path


def run(cell_name: str = CELL, timeout_s: float = TIMEOUT_S, ms_held: bool = False) -> dict[str, float]:
    header = _environment_file("SIGNOFF_HEADER")
    netlist = _environment_file("SIGNOFF_NETLIST")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise BenchError("SIGNOFF_DIR is not set; signoff sets it for a command bench")
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {run_dir}, which is not a folder")

    try:
        cell = probes.find_subckt(netlist, cell_name)
        devices = probes.body_devices(netlist, cell_name, BODY, INSTANCE)
    except probes.ProbeError as error:
        raise BenchError(f"cannot probe {netlist}: {error}") from None

    deck = run_dir / DECK
    try:
        deck.write_text(write_deck(header.resolve(), netlist.resolve(), cell, devices, ms_held))
    except OSError as error:
        raise BenchError(f"cannot write {deck}: {error}") from None
    try:
        text = spice.run(run_dir, DECK, timeout_s)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return parse_output(text, ms_held)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    parser.add_argument("--ms-held", action="store_true",
                        help="keep MS closed through the MD return, as the issue words the bench")
    args = parser.parse_args(argv)

    try:
        figures = run(args.cell, args.timeout, args.ms_held)
    except BenchError as error:
        print(f"selector_fwd: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
