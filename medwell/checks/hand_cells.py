"""Figures of the tt_27 cell benches against a hand calculation and second simulations."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from medwell.benches import cell_sim
from medwell.benches.cell_sim import CellSimError
from medwell.output import OutputError, read_figures
from medwell.cells import MIM_NAME, TILE_NAME
from medwell.primitives.params import um_value
from medwell.sizing import area, devices
from medwell.sizing.area import KitModelError
from medwell.sizing.devices import DeviceError

DEVICES = Path("medwell/sizing/devices.csv")
SIZES = Path("medwell/sizing/sizes.toml")
CELL_RUNS = cell_sim.RUN_DIR
CORNER = "tt_27"
LOAD_DECK = Path("benches/hand/driver_m1_cap.sp")
DETECT_DECK = Path("benches/hand/detect_dc.sp")
CLAMP_DECK = Path("benches/hand/clamp_dc.sp")
TRIP_DECK = Path("benches/hand/clamp_pfet.sp")
DOUBLER = Path("cells/vddg_doubler.spice")
CLAMP = Path("cells/vin_clamp.spice")
VDDL = 1.8
VDDG_VALID = VDDL + 1.6
SOURCE_V, SOURCE_OHM = 2.0, 1000.0
RUN_DIR = Path("build/hand_cells")
TIMEOUT_S = 300

# switch: its drain-charge figure, each taken over 0 to 4.2 V with the gate off
DRAIN_FIGURES = {"mls": "cd_mls", "mb": "cd_mb", "m1": "cd_m1", "md": "cd_md"}

# VX between 1 and 2 V sits above the mean of a junction capacitance taken over 0 to 4.2 V, and
# the wiring of the tiles' own terminals adds to it, so the bench slope is a little below
# i_L/C_VX (0.94 at tt_27 when this band was set). Half or twice the capacitance falls outside.
SLOPE_BAND = (0.75, 1.1)

# The plain capacitor holds M1's gate charge at the sizing's bias (p-well at 1.05 V); the tile in
# the drivers bench has its p-well at 0 V and its own wiring. The on and off delays differ by
# about two, so a swapped edge falls outside as well as a load of half or twice the size.
DELAY_BAND = (0.8, 1.25)


# With VDDL valid the detector's weak pull-up is the only path from VDDH that conducts, so the
# default bench's current over its last 5 us is that of the detector alone plus the drivers' off
# current. The ramp of VDDL takes 10 us, slow against every node, so VLOW falls where the DC
# sweep says.
CURRENT_BAND = (0.8, 1.25)
RELEASE_BAND = (0.95, 1.05)

# M1's gate charge, with its shifter's and driver's, drawn from a stiff VDDG (driver_m1_cap) and
# shared with the reservoir and the flying capacitor whose output switch is closed. That switch
# passes its share in about 15 ns, so the droop's least value lies between q/(C_res + C_F) and
# q/C_res, 1 to 1.25 times the reference.
DROOP_BAND = (0.9, 1.4)

# Each half cycle one flying capacitor, its top plate at 2*VDDL, shares charge with the
# reservoir. Top-plate parasitics keep the top a little below 2*VDDL.
CYCLES_BAND = (0.75, 1.35)

# MCL in the linear region at V_GS = VDDH 3.0 V, from MD's per-micron figure at that drive
CLAMP_BAND = (0.9, 1.15)

# VIN cycles by 0.08 to 0.15 V, a little below the DC trip on average, because MCL pulls VIN
# down faster than the source raises it.
COARSE_BAND = (0.95, 1.05)

# The coarse trip is where the pfet from VIN carries the reference current that the sink mirrors
# 1:1. Half or twice that current moves the lone pfet's trip to 0.90 or 1.15 of the cell's
# at tt_27, so a wrong mirror ratio falls outside.
TRIP_BAND = (0.97, 1.03)


class HandError(Exception):
    pass


def widths_um(path: Path = SIZES) -> dict[str, float]:
    try:
        sizes = tomllib.loads(path.read_text())
        return {switch: sizes[switch]["nf"] * sizes[switch]["wf"] for switch in DRAIN_FIGURES}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise HandError(f"{path} gives no width for every switch ({error})") from None


def c_vx_f(table, widths: dict[str, float], corner: str = CORNER) -> float:
    """Drain charge of the four switches on VX, from the per-micron figures."""
    return sum(table.value(corner, figure) * widths[switch]
               for switch, figure in DRAIN_FIGURES.items()) * 1e-15


def bench_figures(bench: str, names, run_root: Path = CELL_RUNS, bounds: Path = cell_sim.BOUNDS) -> dict[str, float]:
    """The named figures of a bench's tt_27 log, read with every figure that the bench prints."""
    log = run_root / bench / CORNER / "run.log"
    try:
        printed = list(cell_sim.read_bounds(bounds).get(bench, {}))
        figures = read_figures(log.read_text(), printed)
    except CellSimError as error:
        raise HandError(str(error)) from None
    except OSError as error:
        raise HandError(f"{log} cannot be read ({error}); run make cell-sim first") from None
    except OutputError as error:
        raise HandError(f"{log}: {error}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise HandError(f"{bounds} lists no {', '.join(missing)} for {bench}")
    return {name: figures[name] for name in names}


def second_run(deck: Path, names, extra: dict[str, str], run_root: Path = RUN_DIR) -> dict[str, float]:
    """One deck of benches/hand at tt_27 with our cells, in its own folder."""
    try:
        corner, = devices.select_corners(CORNER)
        return cell_sim.run_deck(deck, run_root / deck.stem, corner, cell_sim.cell_library(), names,
                                 str(deck), TIMEOUT_S, extra)
    except (CellSimError, DeviceError) as error:
        raise HandError(str(error)) from None


def load_run(capacitance_f: float, run_root: Path = RUN_DIR) -> dict[str, float]:
    """M1's shifter and driver into a plain capacitor."""
    return second_run(LOAD_DECK, ["m1_on_ns", "m1_off_ns", "q_on_pc"], {"load.sp": f".param cload={capacitance_f:.6g}\n"},
                      run_root)


def instance_tile(path: Path, instance: str) -> str:
    """The cell that an instance of one of our cells names, its line's last token."""
    try:
        text = path.read_text()
    except OSError as error:
        raise HandError(f"{path} cannot be read ({error})") from None
    line = re.search(rf"^{instance}\s.*$", text, re.MULTILINE)
    if not line:
        raise HandError(f"{path} has no instance {instance}")
    return line.group(0).split()[-1]


def doubler_capacitors(path: Path = DOUBLER) -> tuple[float, float]:
    """Reservoir and one flying capacitor of the doubler at tt, from the mim_array tiles it names."""
    values = []
    for instance in ("XRES", "XCFA"):
        match = MIM_NAME.match(instance_tile(path, instance))
        if not match or match.group(1) != match.group(2):
            raise HandError(f"{path}: no square mim_array tile on {instance}")
        units = sum(len(row) for row in match.group(3).split("_"))
        try:
            values.append(units * area.mim_unit_f(um_value(match.group(1))))
        except KitModelError as error:
            raise HandError(str(error)) from None
    return values[0], values[1]


def switch_tile(path: Path, instance: str):
    """The name match of the switch tile that an instance names."""
    match = TILE_NAME.match(instance_tile(path, instance))
    if not match or not match.group(1).startswith("switch") or match.group(5):
        raise HandError(f"{path}: no switch tile on {instance}")
    return match


def switch_width_um(path: Path, instance: str) -> float:
    """Total width of the switch tile that an instance names."""
    match = switch_tile(path, instance)
    return int(match.group(2)) * um_value(match.group(3))


def trip_run(tile: str, iref_a: float, run_root: Path = RUN_DIR) -> dict[str, float]:
    """The clamp's trip pfet alone, VIN swept until it carries the reference current."""
    return second_run(TRIP_DECK, ["pfet_trip_v"], {"pfet.sp": f"xpc d 0 vin vin {tile}\n.csparam iref={iref_a:.6g}\n"},
                      run_root)


def startup_cycles(start_v: float, target_v: float, top_v: float, c_res: float, c_fly: float) -> int:
    """Clock cycles of a doubler whose reservoir takes c_fly/(c_fly + c_res) of the gap each half cycle."""
    if not start_v < target_v < top_v:
        raise HandError(f"start {start_v:g} V, target {target_v:g} V and top plate {top_v:g} V are out of order")
    share = c_fly / (c_fly + c_res)
    halves = math.log((top_v - target_v) / (top_v - start_v)) / math.log(1 - share)
    return math.ceil(math.ceil(halves - 1e-9) / 2)


def compare(name: str, ours: float, reference: float, band: tuple[float, float]) -> tuple[bool, str]:
    if reference <= 0 or ours <= 0:
        return False, f"{name}: ours {ours:.4g}, reference {reference:.4g}; both must be positive"
    ratio = ours / reference
    low, high = band
    held = low <= ratio <= high
    return held, (f"{name}: ours {ours:.4g}, reference {reference:.4g}, ratio {ratio:.3f}, "
                  f"band {low:g} to {high:g} {'ok' if held else 'FAIL'}")


def main(argv=None) -> int:
    argparse.ArgumentParser(prog="python -m medwell.checks.hand_cells").parse_args(argv)
    try:
        table = devices.load(DEVICES)
        widths = widths_um()
        window = bench_figures("window", ["il_release_ma", "vx_slope_v_per_ns"])
        drivers = bench_figures("drivers", ["m1_on_ns", "m1_off_ns"])
        default = bench_figures("default", ["ramp_iddh_ua", "release_vddl_v"])
        c_vx = c_vx_f(table, widths)
        c_gate = table.value(CORNER, "cg_m1") * widths["m1"] * 1e-15
        loaded = load_run(c_gate)
        detector = second_run(DETECT_DECK, ["detect_ua", "release_v"], {})
        doubler = bench_figures("doubler", ["vddg_precharge_v", "startup_cycles", "droop_v"])
        clamp = bench_figures("clamp", ["vin_on_vbat3_v", "coarse_max_v", "coarse_min_v"])
        c_res, c_fly = doubler_capacitors()
        mcl_um = switch_width_um(CLAMP, "XMCL")
        coarse = second_run(CLAMP_DECK, ["iref_na", "trip_v"], {})
        trip_pfet = switch_tile(CLAMP, "XPC").group(0)
        lone = trip_run(trip_pfet, coarse["iref_na"] * 1e-9)
        hand_cycles = startup_cycles(doubler["vddg_precharge_v"], VDDG_VALID, 2 * VDDL, c_res, c_fly)
    except (HandError, DeviceError) as error:
        print(f"hand_cells: {error}", file=sys.stderr)
        return 1

    slope = window["il_release_ma"] * 1e-3 / c_vx * 1e-9
    q_gate = loaded["q_on_pc"] * 1e-12
    r_clamp = table.value(CORNER, "rsp_md_vgs3v0") / mcl_um
    vin_on = SOURCE_V * r_clamp / (r_clamp + SOURCE_OHM)
    lines = [compare(f"vx_slope_v_per_ns against i_L/C_VX ({c_vx * 1e12:.3f} pF)", window["vx_slope_v_per_ns"], slope,
                     SLOPE_BAND)]
    for name in ("m1_on_ns", "m1_off_ns"):
        lines.append(compare(f"{name} against a {c_gate * 1e12:.3f} pF capacitor", drivers[name], loaded[name],
                             DELAY_BAND))
    lines.append(compare("ramp_iddh_ua against vddl_low_detect alone at DC", default["ramp_iddh_ua"],
                         detector["detect_ua"], CURRENT_BAND))
    lines.append(compare("release_vddl_v against a DC sweep of vddl_low_detect", default["release_vddl_v"],
                         detector["release_v"], RELEASE_BAND))
    lines.append(compare(f"droop_v against {loaded['q_on_pc']:.3f} pC over the reservoir and one flying "
                         f"capacitor ({c_res * 1e12:.2f} + {c_fly * 1e12:.2f} pF)", doubler["droop_v"],
                         q_gate / (c_res + c_fly), DROOP_BAND))
    lines.append(compare("startup_cycles against charge sharing from the precharge to VDDL + 1.6 V",
                         doubler["startup_cycles"], hand_cycles, CYCLES_BAND))
    lines.append(compare(f"vin_on_vbat3_v against 2.0 V over 1 kohm and MCL at {r_clamp:.1f} ohm",
                         clamp["vin_on_vbat3_v"], vin_on, CLAMP_BAND))
    lines.append(compare("the coarse clamp's mid VIN against its DC trip",
                         (clamp["coarse_max_v"] + clamp["coarse_min_v"]) / 2, coarse["trip_v"], COARSE_BAND))
    lines.append(compare(f"the coarse DC trip against {trip_pfet} alone at the reference's {coarse['iref_na']:.1f} nA",
                         coarse["trip_v"], lone["pfet_trip_v"], TRIP_BAND))
    for _, line in lines:
        print(line)
    return 0 if all(held for held, _ in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
