"""The sizing model against the power bench's offset-free run at tt_27, over one VOUT1 period."""

from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from medwell.checks.hand_cells import HandError
from medwell.output import OutputError, read_figures
from medwell.sizing import devices, drawn, model
from medwell.sizing.devices import DeviceError
from medwell.sizing.drawn import DrawnError

LOG = Path("build/stage-sim/tt_27_3n_free/run.log")
DEVICES = Path("medwell/sizing/devices.csv")
SIZES = Path("medwell/sizing/sizes.toml")
CORNER = "tt_27"
RUN = "python -m medwell.benches.stage_sim --runs tt_27_3n_free"

# every figure, in points of E_IN; the efficiency in points
BAND = 2.0

FIGURES = ("efficiency_pct", "il_start_ma", "il_peak_ma", "n_vout1_packets", "n_vbat_packets", "e_in_pj", "e_vout1_pj",
           "e_vbat_pj", "e_vddl_pj", "e_vddh_pj", "e_sense_pj", "e_esr_pj", "e_mls_pj", "e_m1_pj", "e_mb_pj",
           "e_md_pj", "e_rest_pj")

# ngspice prints this once the transient has reached its end
COMPLETED = "No. of Data Rows"

# Every gate, driver, shifter and doubler energy of the model is drawn on the bench from VDDL,
# VDDG (which the doubler refills from VDDL within the period) or VDDH, so all of it is in
# e_vddl + e_vddh. The bench's rest holds what is lost on VX outside the conduction integrals:
# C_VX's charge (each off switch's gate-drain charge with it, since the drain figures are taken
# with the gate held), the early turn-on, the residual current that MD damps, and conduction while
# a gate is short of half swing.
CATEGORIES = (
    # name, the bench's figures, the model's losses
    ("ESR", ("e_esr_pj",), ("inductor ESR", "ESR freewheel conduction")),
    ("MLS conduction", ("e_mls_pj",), ("MLS conduction",)),
    ("M1 conduction", ("e_m1_pj",), ("M1 conduction",)),
    ("MB conduction", ("e_mb_pj",), ("MB conduction",)),
    ("drivers, shifters, doubler, p-well", ("e_vddl_pj", "e_vddh_pj"),
     ("MLS gate and driver", "M1 gate and driver", "MB gate and driver", "MD gate and driver", "level shifters",
      "VDDG doubler", "p-well switches")),
    ("sense", ("e_sense_pj",), ("current sense",)),
    ("rest", ("e_rest_pj", "e_md_pj"), ("C_VX", "early turn-on", "MD freewheel conduction")),
)


@dataclass
class Window:
    """One VOUT1 period: its input energy and each category's energy in pJ, and the efficiency in %."""
    e_in: float
    packets: int
    efficiency: float
    energies: dict

    def share(self, category):
        return 100 * self.energies[category] / self.e_in

    @property
    def e_in_per_packet(self):
        return self.e_in / self.packets


@dataclass
class Row:
    figure: str
    bench: float
    model: float
    difference: float     # model less bench, in points

    @property
    def held(self):
        return abs(self.difference) <= BAND

    def line(self, width):
        verdict = "ok" if self.held else "FAIL"
        return (f"{self.figure:<{width}}{self.bench:>10.2f}{self.model:>10.2f}{self.difference:>+12.2f}"
                f"{BAND:>7.1f}  {verdict}")


# the bench

def read_log(path: Path, extra=()) -> dict[str, float]:
    """The power bench's figures, and the extra ones named, from a run that completed, its window one VOUT1 period."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path} cannot be read ({error}); run {RUN}") from None
    if COMPLETED not in text:
        raise HandError(f"{path}: the run did not complete (ngspice printed no '{COMPLETED}')")
    try:
        figures = read_figures(text, FIGURES + tuple(extra))
    except OutputError as error:
        raise HandError(f"{path}: {error}") from None

    if figures["n_vout1_packets"] != 1:
        raise HandError(f"{path}: the window holds {figures['n_vout1_packets']:g} VOUT1 packets, not one")
    vbat = figures["n_vbat_packets"]
    if vbat < 0 or vbat != round(vbat):
        raise HandError(f"{path}: {vbat:g} VBAT packets is not a whole number")
    if figures["e_in_pj"] <= 0:
        raise HandError(f"{path}: e_in_pj {figures['e_in_pj']:g} is not positive")
    return figures


def bench_window(figures) -> Window:
    energies = {name: sum(figures[figure] for figure in bench) for name, bench, _ in CATEGORIES}
    return Window(figures["e_in_pj"], 1 + round(figures["n_vbat_packets"]), figures["efficiency_pct"], energies)


# the model

def committed_design(path: Path = SIZES) -> model.Design:
    """The design of the sizes file, which make sizing holds to the model's, the reservoir at its tile's value."""
    try:
        sizes = tomllib.loads(path.read_text())
        widths = {name: sizes[name]["nf"] * sizes[name]["wf"] for name in ("mls", "mb", "m1", "md")}
        tile = sizes["vddg_reservoir"]["tile"]
        return model.Design(i_pk=sizes["i_pk_ma"] * 1e-3, mls_um=widths["mls"], mb_um=widths["mb"],
                            m1_um=widths["m1"], md_um=widths["md"], droop=sizes["vddg_reservoir"]["droop_v"],
                            c_res=drawn.mim_capacitance_f(tile), c_x=sizes["c_x"]["capacitance_pf"] * 1e-12,
                            reservoir_tile=tile)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise HandError(f"{path} gives no design ({error!r})") from None


def design_model(table) -> model.Model:
    conditions = {c.corner: c for c in model.locked_conditions()}[CORNER]
    if conditions.vbat != 4.0:
        raise HandError(f"{CORNER} is locked at VBAT {conditions.vbat:g} V, not the bench's 4.0 V")
    return model.Model(table, conditions)


def model_window(stage_model: model.Model, design: model.Design, vbat_packets: int) -> Window:
    """One VOUT1 packet and vbat_packets VBAT packets; idle leakage, some 0.03 pJ a period, is left out."""
    packets = [stage_model.packet("vout1", design)] + [stage_model.packet("vbat", design)] * vbat_packets
    losses = {}
    for packet in packets:
        for name, energy in packet.losses.items():
            losses[name] = losses.get(name, 0.0) + energy * 1e12

    compared = {name for _, _, names in CATEGORIES for name in names}
    left = sorted(set(losses) - compared)
    if left:
        raise HandError(f"the model's {', '.join(left)} is in no compared category")

    e_in = sum(packet.e_in for packet in packets) * 1e12
    energies = {name: sum(losses.get(loss, 0.0) for loss in names) for name, _, names in CATEGORIES}
    return Window(e_in, len(packets), 100 * (1 - sum(losses.values()) / e_in), energies)


# the comparison

def compare(bench: Window, predicted: Window, at_peak: Window) -> list[Row]:
    """Efficiency, each category's share of E_IN, and E_IN per packet with the model at the bench's peak."""
    rows = [Row("efficiency (%)", bench.efficiency, predicted.efficiency, predicted.efficiency - bench.efficiency)]
    for name, _, _ in CATEGORIES:
        rows.append(Row(f"{name} (% of E_IN)", bench.share(name), predicted.share(name),
                        predicted.share(name) - bench.share(name)))
    per_packet = bench.e_in_per_packet
    rows.append(Row("E_IN per packet (pJ), model at il_peak", per_packet, at_peak.e_in_per_packet,
                    100 * (at_peak.e_in_per_packet - per_packet) / per_packet))
    return rows


def check(figures, stage_model: model.Model, design: model.Design):
    """(rows, the model's window at the design's i_pk, its window at the bench's i_L at M1's turn-on)."""
    vbat_packets = round(figures["n_vbat_packets"])
    predicted = model_window(stage_model, design, vbat_packets)
    at_peak = model_window(stage_model, replace(design, i_pk=figures["il_peak_ma"] * 1e-3), vbat_packets)
    return compare(bench_window(figures), predicted, at_peak), predicted, at_peak


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m medwell.checks.hand_stage", description=__doc__)
    parser.add_argument("--log", type=Path, default=LOG, help=f"the power bench's run.log (default {LOG})")
    args = parser.parse_args(argv)

    try:
        figures = read_log(args.log)
        stage_model = design_model(devices.load(DEVICES))
        design = committed_design()
        rows, predicted, at_peak = check(figures, stage_model, design)
    except (HandError, DeviceError, DrawnError, model.ModelError) as error:
        print(f"hand_stage: {error}", file=sys.stderr)
        return 1

    print(f"hand_stage: {args.log}, 1 VOUT1 and {predicted.packets - 1} VBAT packets, against the model at "
          f"{CORNER}, VBAT 4 V: i_pk {design.i_pk * 1e3:.3f} mA, MLS {design.mls_um:g} um, M1 {design.m1_um:g} um, "
          f"MB {design.mb_um:g} um, MD {design.md_um:g} um")
    width = max(len(row.figure) for row in rows) + 2
    print(f"{'figure':<{width}}{'bench':>10}{'model':>10}{'model-bench':>12}{'band':>7}")
    for row in rows:
        print(row.line(width))
    bench_per_packet = rows[-1].bench
    print(f"E_IN per packet with the model at the design's {design.i_pk * 1e3:.3f} mA: {predicted.e_in_per_packet:.1f} "
          f"pJ, {100 * (predicted.e_in_per_packet / bench_per_packet - 1):+.2f} points; the bench's peak i_L, "
          f"{figures['il_peak_ma']:.3f} mA, is past it by the sense's ratio and the peak comparator's delay")
    return 0 if all(row.held for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
