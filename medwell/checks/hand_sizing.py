"""The figures that the sizing takes from the drawn cells against the tt_27 cell benches and a hand sum."""

from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from medwell.checks.hand_cells import HandError, bench_figures, compare
from medwell.sizing import devices, drawn, model
from medwell.sizing.devices import DeviceError
from medwell.sizing.drawn import DrawnError

DEVICES = Path("medwell/sizing/devices.csv")
CORNER = "tt_27"
SIGNOFF = Path("build/signoff/primitives")

# Our box of each capacitor tile against signoff's area of its cell. Magic writes nothing around
# met3 and capm, so the two should agree closely; a ring counted or left out by mistake is 40 % or more.
AREA_BAND = (0.98, 1.02)

# met3 to substrate over the drawn bottom plate against the extracted capacitance from BOT to the
# substrate, which adds the plate's fringe (0.84 of it at tt_27 when this band was set)
BOTTOM_BAND = (0.7, 1.05)

# The committed table came from the same benches, so a fresh run that moves a figure by more
# than this means the table is stale. A factor of 2 in the doubler's shortfall below 2*VDDL
# (50 mV) moves VDDG by 1.4 %.
TABLE_BAND = (0.995, 1.005)
ENERGY_BAND = (0.97, 1.03)

# VX at turn-on scales with the model's slew i_pk/C_VX, whose C_VX comes from the per-micron
# drain figures; at the bench's own widths and current the scaled figure is the bench's.
VX_BAND = (0.97, 1.03)

# The droop's charge is the driver's bench energy over VDDG, shared with the reservoir and the
# flying capacitor whose output switch is closed, as in hand_cells.
DROOP_BAND = (0.9, 1.4)

# Gate and drain charge of every node that driver_mb switches, with its 600 um MB, at VDDH 4 V.
# The hand sum leaves out the crowbar current and the tiles' own wiring, so the bench is higher,
# 1.13 at tt_27 when this band was set. Half or twice the energy falls outside.
HAND_DRIVER = "driver_mb"
HAND_BAND = (1.0, 1.4)

SIGNED_CAPACITORS = ("mim_array_w10_l10_bbab_abbb_bbba_babb", "mim_array_w25_l25_abba_baab_nodummy")

TABLE_FIGURES = {
    "doubler": ["vddg_settled_v", "vddg_settled_vbat3_v", "e_clock_pj", "e_clock_vbat3_pj"],
    "window": ["vx_on_m1_v", "vx_on_mb_v", "vx_on_m1_vbat3_v", "vx_on_mb_vbat3_v"],
}
DRIVEN = {"mls": False, "m1": False, "ms": False, "mb": True, "md": True, "mpw": True, "mcl": True}
SHIFTED = {"m1": False, "ms": False, "mb": True, "md": True, "mpw": True, "mcl": True}


def node_energy(table, corner: str, cell: str, supply: float, load_f: float = 0.0,
                cell_dir: Path = drawn.CELL_DIR) -> float:
    """Sum of C*V^2 over the nets that a driver's devices switch, its output load added."""
    ports, instances = drawn.cell(cell, cell_dir)
    if len(ports) != 4:
        raise HandError(f"{cell} has ports {' '.join(ports)}, not IN OUT VDD GND")
    fixed = {ports[0], ports[2], ports[3]}
    per_um = {"n": (table.value(corner, "cg_n5_vbat4v0"), table.value(corner, "cd_mls")),
              "p": (table.value(corner, "cg_p5_vbat4v0"), table.value(corner, "cd_mb"))}
    charge_f = load_f
    for instance in instances:
        if not instance.cell.startswith(("switch_n5_", "switch_p5_")):
            raise HandError(f"{cell}.{instance.name}: {instance.cell} is not a switch tile")
        gate_f, drain_f = per_um["n" if instance.cell.startswith("switch_n5_") else "p"]
        width = drawn.switch_width_um(instance.cell)
        drain, gate, source = instance.nets[:3]
        charge_f += (gate not in fixed) * gate_f * width * 1e-15
        charge_f += sum(net not in fixed for net in (drain, source)) * drain_f * width * 1e-15
    return charge_f * supply ** 2


def signoff_figures(path: Path = SIGNOFF / "report.json") -> dict[str, float]:
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise HandError(f"{path} gives no figures ({error}); run make signoff first") from None
    if not isinstance(figures, dict):
        raise HandError(f"{path}: figures is not a table")
    return figures


def signoff_area_um2(figures: dict, tile: str) -> float:
    value = figures.get(f"{tile}.area_um2")
    if not isinstance(value, (int, float)) or value <= 0:
        raise HandError(f"signoff reports no area for {tile}; is it in signoff/primitives.toml?")
    return float(value)


CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def extracted_to_substrate_f(tile: str, node: str, netlists: Path = SIGNOFF / "netlists") -> float:
    """Every capacitor from node to the substrate in signoff's extracted netlist of a tile."""
    path = netlists / f"{tile}.spice"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path} cannot be read ({error}); run make signoff first") from None
    total, found = 0.0, False
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        ends = {match.group(1), match.group(2)}
        if node in ends and ends & SUBSTRATE_NETS:
            try:
                total += float(match.group(3))
            except ValueError:
                raise HandError(f"{path}: {line.strip()!r} has no plain value") from None
            found = True
    if not found:
        raise HandError(f"{path} holds no capacitor from {node} to the substrate")
    return total


SUBSTRATE_NETS = {"untied_substrate", "SUB", "VSUBS", "0"}


def main(argv=None) -> int:
    argparse.ArgumentParser(prog="python -m medwell.checks.hand_sizing").parse_args(argv)
    try:
        table = devices.load(DEVICES)
        stage = drawn.committed_stage()
        fresh = {bench: bench_figures(bench, names) for bench, names in TABLE_FIGURES.items()}
        energies = ([f"e_{switch}_drv{'_vbat3' * low}_pj" for switch in DRIVEN for low in (False, True)
                     if low <= DRIVEN[switch]]
                    + [f"e_{switch}_ls{'_vbat3' * low}_pj" for switch in SHIFTED for low in (False, True)
                       if low <= SHIFTED[switch]])
        fresh["drivers"] = bench_figures("drivers", energies)
        doubler = bench_figures("doubler", ["droop_v"])
        window = bench_figures("window", ["il_release_ma"])
        conditions = {c.corner: c for c in model.locked_conditions()}[CORNER]
        stage_model = model.Model(table, conditions, drawn_stage=stage)
        lines = []
        for bench, figures in fresh.items():
            for name, value in figures.items():
                band = ENERGY_BAND if name.startswith("e_") else TABLE_BAND
                lines.append(compare(f"{bench}.{name}: the sizing's table against a fresh run", stage.value(
                    CORNER, bench, name), value, band))

        # VX at turn-on at the window bench's own current and widths
        widths = stage.window_widths_um
        bench_design = model.Design(i_pk=window["il_release_ma"] * 1e-3, mls_um=widths["mls"], mb_um=widths["mb"],
                                    m1_um=widths["m1"], md_um=widths["md"], droop=0.0)
        for switch in ("m1", "mb"):
            lines.append(compare(f"vx_on_{switch}_v: the model at the window bench's {bench_design.i_pk * 1e3:.3f} mA",
                                 stage_model.turn_on_vx(switch, bench_design), fresh["window"][f"vx_on_{switch}_v"],
                                 VX_BAND))

        # the droop of the doubler bench's M1 on its own reservoir
        m1_um = drawn.switch_width_um(drawn.bench_tile("doubler", "xm1"))
        c_res = drawn.mim_capacitance_f(drawn.instance_cell("vddg_doubler", "XRES"))
        charge = stage_model.m1_gate_charge(m1_um)
        lines.append(compare(f"droop_v against the model's {charge * 1e12:.2f} pC for {m1_um:.0f} um over "
                             f"{c_res * 1e12:.2f} + {stage.flying_f[0] * 1e12:.2f} pF", doubler["droop_v"],
                             charge / (c_res + stage.flying_f[0]), DROOP_BAND))

        # one driver's energy summed over its nodes
        load_f = table.value(CORNER, "cg_mb_vbat4v0") * stage.driver_load_um["mb"] * 1e-15
        hand = node_energy(table, CORNER, HAND_DRIVER, 4.0, load_f)
        lines.append(compare(f"e_mb_drv_pj against C*V^2 of {HAND_DRIVER}'s nodes and MB's gate",
                             fresh["drivers"]["e_mb_drv_pj"] * 1e-12, hand, HAND_BAND))

        # the capacitors as drawn, against signoff's own figures of the tiles it builds
        figures = signoff_figures()
        for tile in SIGNED_CAPACITORS:
            lines.append(compare(f"{tile}: our box against signoff's area", drawn.tile_area_um2(tile),
                                 signoff_area_um2(figures, tile), AREA_BAND))
        flying = drawn.instance_cell("vddg_doubler", "XCFA")
        if flying not in SIGNED_CAPACITORS:
            raise HandError(f"the flying capacitor {flying} is not among the signed-off {', '.join(SIGNED_CAPACITORS)}")
        ours = stage_model.stage.bottom_plate_f_per_um2 * drawn.mim_sheet_um2(flying)
        lines.append(compare(f"{flying}: the bottom plate's met3 to substrate against its extraction", ours,
                             extracted_to_substrate_f(flying, "BOT"), BOTTOM_BAND))
    except (HandError, DeviceError, DrawnError, model.ModelError) as error:
        print(f"hand_sizing: {error}", file=sys.stderr)
        return 1

    for _, line in lines:
        print(line)
    return 0 if all(held for held, _ in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
