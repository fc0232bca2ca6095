"""MD's decay of the inductor's residual in the power bench against L/(R_MD + ESR) from the model's device data."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from medwell.checks import hand_stage
from medwell.checks.hand_cells import HandError
from medwell.sizing import devices, model
from medwell.sizing.devices import DeviceError
from medwell.sizing.drawn import DrawnError

FIGURE = "md_decay_ns"

# L, C_VX and the damper are an overdamped RLC, whose slow root is faster than L/(R_MD + ESR) by
# 6.5 % at tt_27 (R_MD 0.25 of sqrt(L/C_VX)) and by 15 % at the window's 2.0 kohm. The hand figure
# also leaves out the resistor's voltage coefficient and MD's channel at the residual's drop, each
# under 1 %. A decay of half or twice the hand figure falls well outside, as does the series
# resistor at half or twice its value (ratios of 0.57 and 1.73 at tt_27).
LOW_RATIO = 0.7
HIGH_RATIO = 1.4


def slow_root_s(resistance, c_vx, inductance, esr):
    """Decay time of the slower root of L with its ESR, shunted at VX by C_VX and the damper."""
    damping = 1 / (resistance * c_vx) + esr / inductance
    stiffness = (1 + esr / resistance) / (inductance * c_vx)
    discriminant = damping ** 2 - 4 * stiffness
    if discriminant <= 0:
        raise HandError(f"the damper of {resistance:.0f} ohm with {c_vx * 1e12:.3f} pF of C_VX rings")
    return 2 / (damping - math.sqrt(discriminant))


def compare(bench_ns, hand_ns):
    ratio = bench_ns / hand_ns
    return ratio, LOW_RATIO <= ratio <= HIGH_RATIO


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m medwell.checks.hand_md", description=__doc__)
    parser.add_argument("--log", type=Path, default=hand_stage.LOG,
                        help=f"the power bench's run.log (default {hand_stage.LOG})")
    args = parser.parse_args(argv)

    try:
        bench = hand_stage.read_log(args.log, (FIGURE,))[FIGURE]
        if bench <= 0:
            raise HandError(f"{args.log}: {FIGURE} = {bench:g} is not positive")
        stage_model = hand_stage.design_model(devices.load(hand_stage.DEVICES))
        design = hand_stage.committed_design()
        resistance, decay = stage_model.damper(design.md_um)
        slow = slow_root_s(resistance, stage_model.vx_capacitance(design), stage_model.conditions.inductance,
                           stage_model.conditions.esr)
    except (HandError, DeviceError, DrawnError, model.ModelError) as error:
        print(f"hand_md: ERROR {error}", file=sys.stderr)
        return 2

    c = stage_model.conditions
    hand = decay * 1e9
    ratio, inside = compare(bench, hand)
    print(f"hand_md: {args.log} against the model at {hand_stage.CORNER}, VBAT {c.vbat:g} V: MD {design.md_um:g} um, "
          f"switch {stage_model.md_rsp() / design.md_um:.1f} ohm and resistor {stage_model.figure('r_md_series'):.1f} "
          f"ohm, R_MD {resistance:.1f} ohm, ESR {c.esr:g} ohm, L {c.inductance * 1e6:g} uH")
    print(f"{'figure':<14}{'bench_ns':>10}{'hand_ns':>10}{'ratio':>8}  band")
    verdict = "ok" if inside else "FAIL"
    print(f"{FIGURE:<14}{bench:>10.3f}{hand:>10.3f}{ratio:>8.4f}  {LOW_RATIO:g} to {HIGH_RATIO:g}  {verdict}")
    print(f"the RLC's slow root with the model's C_VX of {stage_model.vx_capacitance(design) * 1e12:.3f} pF: "
          f"{slow * 1e9:.2f} ns, {slow / decay:.3f} of the hand figure")
    if not inside:
        print(f"hand_md: FAIL {FIGURE} outside {LOW_RATIO:g} to {HIGH_RATIO:g}")
        return 1
    print("hand_md: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
