import math
import re
from pathlib import Path

import pytest

from medwell.sizing import devices, model
from medwell.sizing.area import fingers
from medwell.sizing.model import Conditions, Design, Model, ModelError
from tests import sizing_cells
from tests.sizing_table import CORNERS, Table

CONTROL = Path("benches/control/sido_control.sp")
REFERENCES = {"ls": "mls", "1": "m1", "b": "mb"}

L = 47e-6
I_PK = 6e-3
TT = Conditions(corner="tt_27")
DRAWN = sizing_cells.stage()


# each formula at one point

def test_inductor_energy():
    # 0.5 * 47 uH * (6 mA)^2
    assert model.inductor_energy(L, I_PK) == pytest.approx(0.846e-9, rel=1e-4)


def test_input_energy_has_the_boost_factor():
    e_l = 0.846e-9
    assert model.input_energy(e_l, 1.0, 4.0) == pytest.approx(1.128e-9, rel=1e-4)    # 4/3
    assert model.input_energy(e_l, 1.0, 1.8) == pytest.approx(1.90350e-9, rel=1e-4)  # 1.8/0.8


def test_energize_and_drain_times():
    assert model.energize_time(L, I_PK, 1.0) == pytest.approx(282e-9, rel=1e-6)
    assert model.drain_time(L, I_PK, 1.0, 4.0) == pytest.approx(94e-9, rel=1e-6)
    assert model.drain_time(L, I_PK, 1.0, 1.8) == pytest.approx(352.5e-9, rel=1e-6)


def test_esr_share_is_two_r_i_over_three_vin():
    t_e = model.energize_time(L, I_PK, 1.0)
    for v_out in (4.0, 1.8):
        e_esr = model.resistive_energy(I_PK, 5.6, t_e + model.drain_time(L, I_PK, 1.0, v_out))
        share = e_esr / model.input_energy(model.inductor_energy(L, I_PK), 1.0, v_out)
        assert share == pytest.approx(2 * 5.6 * 6e-3 / 3, rel=1e-9)
        assert share == pytest.approx(0.0224, rel=1e-9)


def test_optimum_width_balances_conduction_and_gate_energy():
    # MLS: 3.9 kohm*um, 1.7 fF/um at 1.8 V, t_E 282 ns: sqrt(36e-6 * 3900 * 282e-9 / (3 * 1.7e-15 * 3.24))
    per_um = 1.7e-15 * 1.8 ** 2
    width = model.optimum_width(I_PK, 282e-9, 3900, per_um)
    assert width == pytest.approx(1548.0, rel=1e-3)
    e_r = model.resistive_energy(I_PK, 3900 / width, 282e-9)
    assert e_r == pytest.approx(width * per_um, rel=1e-9)
    # a wider or narrower switch loses more
    for other in (0.8 * width, 1.25 * width):
        assert model.resistive_energy(I_PK, 3900 / other, 282e-9) + other * per_um > 2 * e_r


def test_reservoir_is_gate_charge_over_droop():
    assert model.reservoir(4.5e-12, 0.1) == pytest.approx(45e-12)
    assert model.reservoir(4.5e-12, 0.2) == pytest.approx(22.5e-12)


def test_vx_loss_is_five_pj_per_pf_at_four_volts():
    assert model.vx_energy(1e-12, 4.0, 1.0) == pytest.approx(5e-12)
    assert model.vx_energy(3e-12, 1.8, 1.0) == pytest.approx(0.5 * 3e-12 * (0.64 + 1.0))


def test_early_turn_on():
    assert model.early_turn_on_energy(3e-12, 1.8, 0.0) == pytest.approx(4.86e-12)
    assert model.early_turn_on_energy(3e-12, 1.8, 2.0) == 0.0


def test_sense_energy_is_the_references_from_vddl():
    # VOUT1 packet: 6 mA over 1746 for 282 ns, 0.2 mA over 1152 for 352.5 ns, at 1.8 V
    hand = 1.8 * (6e-3 / 1746 * 282e-9 + 0.2e-3 / 1152 * 352.5e-9)
    assert model.sense_energy(1.8, I_PK, 282e-9, 352.5e-9, "m1") == pytest.approx(hand, rel=1e-9)
    assert model.sense_energy(1.8, I_PK, 282e-9, 94e-9, "mb") == pytest.approx(
        1.8 * (6e-3 / 1746 * 282e-9 + 0.2e-3 / 706 * 94e-9), rel=1e-9)


def test_sense_ratios_are_the_controller_divisors():
    text = CONTROL.read_text()
    divisors = {}
    for line in text.splitlines():
        match = re.match(r"^bref_(\w+)\s.*?/\s*([0-9.]+)\s*}", line, re.IGNORECASE)
        if match:
            divisors[REFERENCES[match.group(1).lower()]] = float(match.group(2))
    assert divisors == {switch: float(ratio) for switch, ratio in model.SENSE_RATIOS.items()}


def test_packet_books_the_drawn_sense():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = stage_model.sized(I_PK, 0.15)
    for kind, destination in (("vbat", "mb"), ("vout1", "m1")):
        packet = stage_model.packet(kind, design)
        assert packet.losses["current sense"] == pytest.approx(
            model.sense_energy(1.8, I_PK, packet.t_e, packet.t_d, destination), rel=1e-12)


def test_ripple_at_the_comparator_worst_end():
    # 7.3 mA, peak 5 % high and 3 ns late from VIN 1.015 V, VOUT1 at 1.785 V, one VBAT packet of wait
    i_actual = 7.3e-3 * 1.05 + 1.015 / L * 3e-9
    step = L * i_actual ** 2 / (2 * (1.785 - 1.015)) / 100e-9
    wait = 3e-9 + 0.5 * L * i_actual ** 2 * 4.0 / (4.0 - 1.015) / 1e-3
    hand = step + 100e-6 * wait / 100e-9 + 2.5e-3
    assert i_actual == pytest.approx(7.73e-3, abs=0.005e-3)
    assert step == pytest.approx(18.2e-3, abs=0.05e-3)
    case = model.RippleCase("charging", 1.015, 4.0)
    assert model.ripple(7.3e-3, case, TT) == pytest.approx(hand, rel=1e-9)


def test_ripple_cap_sits_on_the_limit():
    case = model.ripple_cases(TT)[0]
    cap = model.ripple_cap(case, TT, 20e-3)
    assert model.ripple(cap, case, TT) <= 20e-3
    assert model.ripple(cap * 1.001, case, TT) > 20e-3


def test_cap_chosen_just_past_the_bound_optimum_just_inside():
    cap = 6.7e-3
    assert model.choose_i_pk(cap * 1.001, cap) == (cap, "cap")
    assert model.choose_i_pk(cap * 0.999, cap) == (cap * 0.999, "optimum")


def test_cap_is_the_least_case_in_both_orders():
    caps = [(6.9e-3, "charging"), (6.6e-3, "clamp")]
    assert model.least(caps, key=lambda item: item[0])[1] == "clamp"
    assert model.least(caps[::-1], key=lambda item: item[0])[1] == "clamp"


def test_smaller_of_two_losses_in_both_orders():
    losses = {"a": 2e-12, "b": 1e-12}
    assert model.least(["a", "b"], key=losses.get) == "b"
    assert model.least(["b", "a"], key=losses.get) == "b"


@pytest.mark.parametrize("slow", ["ss_85", "sf_m20"])
def test_search_starts_at_the_widest_corner_and_ends_at_the_least_efficient(slow):
    scale = {corner: 1.0 for corner in CORNERS}
    scale[slow] = 1.3
    sized = model.size_stage(Table(scale), drawn_stage=DRAWN)
    assert set(sized.sizing_corner[name] for name in ("mls_um", "mb_um", "m1_um")) == {slow}
    assert sized.sizing_corner["efficiency"] == slow


def models_of(table):
    charging = {c.corner: Model(table, c, drawn_stage=DRAWN) for c in model.locked_conditions()}
    low = {c.corner: Model(table, c, drawn_stage=DRAWN) for c in model.locked_conditions(vbat=3.0)}
    return charging, low


def test_searched_widths_are_the_narrowest_near_the_peak():
    charging, low = models_of(Table())
    start, _ = model._widest(charging, low, 6.6e-3, 0.15)
    best, corner = model.best_widths(charging, low, start)
    score, _ = model.least_efficiency(charging, best)
    peak = score
    for field_name, finger in model.SEARCHED:
        for sign in (1, -1):
            trial = model.completed(charging, low, model.replace(best, **{field_name: getattr(best, field_name)
                                                                           + sign * finger}), 0.15)
            trial_score = model.least_efficiency(charging, trial)[0]
            peak = max(peak, trial_score)
            if sign < 0:
                # one finger narrower falls out of the tolerance
                assert trial_score < score + model.WIDTH_TOLERANCE
    assert score >= peak - model.WIDTH_TOLERANCE
    assert score >= model.least_efficiency(charging, model.completed(charging, low, start, 0.15))[0] \
        - model.WIDTH_TOLERANCE
    assert best.mls_um % 10 == 0 and best.m1_um % 10 == 0 and best.md_um % 5 == 0
    assert best.reservoir_tile.endswith("_nodummy")


def test_least_efficiency_in_both_orders():
    class Fixed:
        def __init__(self, value):
            self.value = value

        def efficiency(self, design):
            return model.Mix(self.value, 0, 0, None, None)

    models = {"tt_27": Fixed(0.93), "ss_85": Fixed(0.91)}
    assert model.least_efficiency(models, None) == (0.91, "ss_85")
    assert model.least_efficiency(dict(reversed(list(models.items()))), None) == (0.91, "ss_85")


def test_completed_design_damps_and_holds_the_droop():
    charging, low = models_of(Table())
    design = model.completed(charging, low, Design(i_pk=6.6e-3, mls_um=1500, mb_um=500, m1_um=1000, md_um=1.0,
                                                    droop=0.0), 0.15)
    assert design.droop == 0.15
    for stage_model in list(charging.values()) + list(low.values()):
        assert stage_model.md_rsp() / design.md_um <= 0.5 * 1100
        assert stage_model.droop(design) <= 0.15 + 1e-12


def test_larger_of_two_corners_in_both_orders():
    widths = {"tt_27": 1500.0, "ss_85": 1700.0}
    assert model.greatest(["tt_27", "ss_85"], key=widths.get) == "ss_85"
    assert model.greatest(["ss_85", "tt_27"], key=widths.get) == "ss_85"


def test_droop_is_the_largest_within_the_tolerance():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    droop = stage_model.best_droop(6.6e-3)
    packets = {d: stage_model.packet("vout1", stage_model.sized(6.6e-3, d)) for d in stage_model.stage.droops}
    lowest = min(packet.loss for packet in packets.values())
    assert packets[droop].loss <= lowest + 0.001 * packets[droop].e_in
    larger = [d for d in packets if d > droop]
    assert all(packets[d].loss > lowest + 0.001 * packets[d].e_in for d in larger)


def test_area_target_raises_the_droop():
    free = model.size_stage(Table(), area=lambda design, stage_model: 0.0, drawn_stage=DRAWN)
    tight = model.size_stage(Table(), area=lambda design, stage_model: 1e6 * (design.droop < 0.2),
                             drawn_stage=DRAWN)
    assert free.design.droop <= tight.design.droop == 0.2


def test_efficiency_mix_feeds_the_vout1_load_first():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = stage_model.sized(6.6e-3, 0.2)
    mix = stage_model.efficiency(design)
    assert mix.vout1_rate * mix.vout1.e_out == pytest.approx(0.18e-3)
    p_in = mix.vbat_rate * mix.vbat.e_in + mix.vout1_rate * mix.vout1.e_in
    assert p_in == pytest.approx(1e-3)
    assert 0.8 < mix.efficiency < 1


# bad input

@pytest.mark.parametrize("field, value, name", [
    ("inductance", 0.0, "L"), ("inductance", -47e-6, "L"), ("vin", 0.0, "VIN"), ("vin", float("nan"), "VIN"),
    ("p_in", 0.0, "P_IN"), ("vout1", -1.8, "VOUT1"), ("vbat", 0.0, "VBAT"),
])
def test_conditions_refuse_a_non_positive_input(field, value, name):
    with pytest.raises(ModelError, match=name):
        Conditions(corner="tt_27", **{field: value})


def test_output_must_be_above_input():
    with pytest.raises(ModelError, match="VOUT1.*above VIN"):
        Conditions(corner="tt_27", vin=1.8)
    with pytest.raises(ModelError, match="V_O.*above VIN"):
        model.input_energy(1e-9, 1.0, 1.0)
    with pytest.raises(ModelError, match="V_O.*above VIN"):
        model.drain_time(L, I_PK, 2.0, 1.8)


def test_formulas_refuse_non_positive_values():
    with pytest.raises(ModelError, match="L"):
        model.inductor_energy(0, I_PK)
    with pytest.raises(ModelError, match="VIN"):
        model.energize_time(L, I_PK, -1.0)
    with pytest.raises(ModelError, match="droop"):
        model.reservoir(4.5e-12, 0)


def test_unknown_corner_is_named():
    with pytest.raises(ModelError, match="nokit_27"):
        Model(Table(), Conditions(corner="nokit_27"))


def test_drive_outside_the_characterised_range():
    # 3.55 - 0.36 - 1.8 = 1.39 V, below the 1.4 V point
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    assert stage_model.m1_rsp(0.35) == pytest.approx(7300, rel=1e-6)
    with pytest.raises(ModelError, match="droop 0.36"):
        stage_model.m1_rsp(0.36)
    with pytest.raises(ModelError, match="outside"):
        Model(Table(), TT, drawn_stage=sizing_cells.stage({("doubler", "vddg_settled_v"): 3.7})).m1_rsp(0.0)


def test_locked_conditions_read_the_specification():
    conditions = model.locked_conditions()
    assert [c.corner for c in conditions] == list(CORNERS)
    assert {(c.vin, c.vbat, c.vout1, c.p_in) for c in conditions} == {(1.0, 4.0, 1.8, 1e-3)}
    assert {c.vbat for c in model.locked_conditions(vbat=3.0)} == {3.0}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ModelError, match="corner"):
        model.locked_conditions(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]]\nname = 'ripple'\nmax = 20\nunit = 'V'\n")
    with pytest.raises(ModelError, match="ripple"):
        model.ripple_limit(tmp_path / "bad.toml")


def test_ripple_limit_is_the_specification_row():
    assert math.isclose(model.ripple_limit(), 20e-3)


def test_report_lists_every_loss_category():
    from medwell.sizing import report
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = stage_model.sized(6.6e-3, 0.2)
    for kind in ("vbat", "vout1"):
        assert set(stage_model.packet(kind, design).losses) <= set(report.CATEGORIES)


@pytest.mark.parametrize("low_drive, expected", [(8000, "VBAT 3 V"), (1000, None)])
def test_damper_sized_at_the_weaker_drive_in_both_orders(low_drive, expected):
    sized = model.size_stage(Table(rsp_md_vgs2v0=low_drive, rsp_md_vgs3v0=4000), drawn_stage=DRAWN)
    corner = sized.sizing_corner["md_um"]
    assert (expected in corner) if expected else ("VBAT" not in corner)


# what the drawn cells give

def test_m1_resistance_between_two_drives():
    # 3.55 - 0.1 - 1.8 = 1.65 V, halfway from 5300 at 1.6 V to 4850 at 1.7 V
    assert Model(Table(), TT, drawn_stage=DRAWN).m1_rsp(0.1) == pytest.approx(5075, rel=1e-9)


def test_drive_is_the_settled_level_less_droop_and_vout1():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    assert stage_model.vddg() == pytest.approx(3.55)
    assert stage_model.m1_drive(0.15) == pytest.approx(1.6)
    # a bench VDDL of 1.8 V scales to the condition's
    other = Model(Table(), Conditions(corner="tt_27", vout1=1.7), drawn_stage=DRAWN)
    assert other.vddg() == pytest.approx(3.55 * 1.7 / 1.8)


def test_driver_energy_is_the_bench_figure_with_its_load_moved():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    # MLS: 14 pJ at 1860 um, less 930 um of 1.7 fF/um at (1.8 V)^2
    assert stage_model.driver_energy("mls", 930) == pytest.approx(14e-12 - 930 * 1.7e-15 * 3.24, rel=1e-9)
    assert stage_model.driver_energy("mls", 2000) == pytest.approx(14e-12 + 140 * 1.7e-15 * 3.24, rel=1e-9)
    # M1 runs from the settled VDDG, the bench from a stiff 3.6 V
    assert stage_model.driver_energy("m1", 1370) == pytest.approx(36e-12 * (3.55 / 3.6) ** 2, rel=1e-9)
    assert stage_model.m1_gate_charge(1370) == pytest.approx(36e-12 * 3.55 / 3.6 ** 2, rel=1e-9)
    # one more micron of M1 costs its gate charge at 2*VDDL
    assert stage_model.switch_gate_energy_per_um("m1") == pytest.approx(1.7e-15 * 3.55 * 3.6, rel=1e-9)


@pytest.mark.parametrize("vbat, energy", [(4.0, 20e-12), (3.0, 11e-12)])
def test_cell_voltage_picks_the_bench_case(vbat, energy):
    stage_model = Model(Table(), Conditions(corner="tt_27", vbat=vbat), drawn_stage=DRAWN)
    assert stage_model.driver_energy("mb", 600) == pytest.approx(energy, rel=1e-9)
    assert stage_model.shifter_energy("mb") == pytest.approx(1.4e-12 if vbat == 4.0 else 0.9e-12)


def test_missing_cell_figure_is_named():
    drawn_stage = sizing_cells.stage({("drivers", "e_mb_drv_vbat3_pj"): None})
    assert Model(Table(), TT, drawn_stage=drawn_stage).driver_energy("mb", 600) > 0
    with pytest.raises(ModelError, match="e_mb_drv_vbat3_pj"):
        Model(Table(), Conditions(corner="tt_27", vbat=3.0), drawn_stage=drawn_stage).driver_energy("mb", 600)
    with pytest.raises(ModelError, match="cell-bench figures"):
        Model(Table(), TT, drawn_stage=sizing_cells.stage(corners=("ss_85",)))


def test_turn_on_vx_follows_the_slew():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    bench = Design(i_pk=6.7e-3, mls_um=1860, mb_um=600, m1_um=1370, md_um=15, droop=0.1)
    assert stage_model.turn_on_vx("m1", bench) == pytest.approx(1.2, rel=1e-9)
    assert stage_model.turn_on_vx("mb", replace_i(bench, 3.35e-3)) == pytest.approx(1.2, rel=1e-9)
    # a larger C_VX slows VX in proportion
    c_vx = stage_model.vx_capacitance(bench)
    slower = Design(**{**bench.__dict__, "c_x": c_vx})
    assert stage_model.turn_on_vx("mb", slower) == pytest.approx(1.2, rel=1e-9)


def replace_i(design, i_pk):
    return Design(**{**design.__dict__, "i_pk": i_pk})


def test_c_x_added_only_past_the_window():
    bench = Design(i_pk=6.7e-3, mls_um=1860, mb_um=600, m1_um=1370, md_um=15, droop=0.1)
    inside = Model(Table(), TT, drawn_stage=sizing_cells.stage({("window", "vx_on_mb_v"): 4.29}))
    assert inside.least_c_x(bench) == 0.0
    late = Model(Table(), TT, drawn_stage=sizing_cells.stage({("window", "vx_on_mb_v"): 4.4}))
    c_x = late.least_c_x(bench)
    assert c_x > 0
    assert late.turn_on_vx("mb", Design(**{**bench.__dict__, "c_x": c_x})) == pytest.approx(4.3, rel=1e-9)


def test_early_turn_on_loss_uses_the_drawn_turn_on():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = Design(i_pk=6.7e-3, mls_um=1860, mb_um=600, m1_um=1370, md_um=15, droop=0.1)
    c_vx = stage_model.vx_capacitance(design)
    assert stage_model.packet("vbat", design).losses["early turn-on"] == pytest.approx(
        0.5 * c_vx * (4.0 - 2.4) ** 2, rel=1e-9)


def test_doubler_energy_by_hand():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = Design(i_pk=6.7e-3, mls_um=1860, mb_um=600, m1_um=1370, md_um=15, droop=0.1)
    vddg = 3.55
    charge = (36e-12 + 0.3e-12) * (vddg / 3.6) ** 2 / vddg
    hand = 4 * 4e-12 + 4 * 2 * 12.37e-18 * 5600 * 1.8 ** 2 + charge * (3.6 - vddg)
    assert stage_model.doubler_energy(design) == pytest.approx(hand, rel=1e-9)


def test_droop_of_the_drawn_reservoir():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = stage_model.sized(6.6e-3, 0.15)
    assert stage_model.droop(design) == pytest.approx(0.15, rel=1e-9)
    design.c_res *= 2
    assert stage_model.droop(design) == pytest.approx(0.075, rel=1e-9)


def test_drawn_widths_are_kept_only_within_the_tolerance():
    free = model.size_stage(Table(), drawn_stage=DRAWN)
    design = free.design
    widths = {"mls_um": design.mls_um, "mb_um": design.mb_um, "m1_um": design.m1_um}
    kept = model.size_stage(Table(), drawn_stage=DRAWN, incumbent=widths)
    assert kept.sizing_corner["kept"] and kept.design.m1_um == design.m1_um

    # M1 far too wide loses more than the tolerance, so the search's widths are taken
    wide = model.size_stage(Table(), drawn_stage=DRAWN, incumbent={**widths, "m1_um": 3 * design.m1_um})
    assert not wide.sizing_corner["kept"] and wide.design.m1_um == design.m1_um

    # a neighbour within the tolerance is kept as drawn
    charging, low = models_of(Table())
    peak = model.least_efficiency(charging, design)[0]
    outcomes = set()
    for extra in (10, 20, 40, 80, 160, 320):
        trial = model.completed(charging, low, model.replace(design, mls_um=design.mls_um + extra), design.droop)
        inside = model.least_efficiency(charging, trial)[0] >= peak - model.WIDTH_TOLERANCE
        moved = model.size_stage(Table(), drawn_stage=DRAWN, incumbent={**widths, "mls_um": design.mls_um + extra})
        assert moved.sizing_corner["kept"] == inside
        assert moved.design.mls_um == (design.mls_um + extra if inside else design.mls_um)
        outcomes.add(inside)
    assert outcomes == {True, False}


# MD's damper

START = Design(i_pk=6.6e-3, mls_um=1500, mb_um=500, m1_um=1000, md_um=1.0, droop=0.0)


def test_idle_is_the_controllers():
    text = CONTROL.read_text()
    delay, = re.findall(r"^aidle_d\s+idle\s+idle_d\s+(\w+)\s*$", text, re.MULTILINE)
    rise, = re.findall(rf"^\.model\s+{delay}\s+d_buffer\(rise_delay=([0-9.]+)n\b", text, re.MULTILINE)
    assert model.IDLE == pytest.approx(float(rise) * 1e-9)


def test_window_leaves_under_a_tenth_of_a_milliampere():
    # 0.6 mA after the least idle at the longest decay the window allows
    assert 0.6e-3 * math.exp(-model.IDLE / (model.IDLE / model.IDLE_TIME_CONSTANTS)) < 0.1e-3


def test_damper_is_the_switch_and_its_series_resistor():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    resistance, decay = stage_model.damper(10)
    assert resistance == pytest.approx(300 + 1100)
    assert decay == pytest.approx(47e-6 / (1400 + 5.6))
    low = Model(Table(), Conditions(corner="tt_27", vbat=3.0), drawn_stage=DRAWN)
    assert low.damper(10)[0] == pytest.approx(480 + 1100)


@pytest.mark.parametrize("rsp, md_um", [(5500.0, 10), (5500.6, 15)])
def test_md_is_the_least_fingers_under_half_the_resistor(rsp, md_um):
    # VBAT 3 V: 5500 ohm*um over 10 um is exactly half of 1100 ohm, and a little more takes a third finger
    charging, low = models_of(Table(rsp_md_vgs2v0=rsp))
    assert model.completed(charging, low, START, 0.15).md_um == md_um


@pytest.mark.parametrize("order", [1, -1])
def test_md_follows_the_corner_of_the_least_resistor_in_both_orders(order):
    series = {corner: 1100 for corner in CORNERS}
    series["ff_85"] = 900
    charging, low = models_of(Table(r_md_series=series))
    charging = dict(list(charging.items())[::order])
    low = dict(list(low.items())[::order])
    # 4800 / (0.5 * 900) = 10.7 um at ff_85, VBAT 3 V; 8.7 um elsewhere
    assert model.completed(charging, low, START, 0.15).md_um == 15
    _, corner = model._widest(charging, low, 6.6e-3, 0.15)
    assert corner["md_um"] == "ff_85, VBAT 3 V"


def window_models(series, vbat=4.0):
    table = Table(r_md_series=series, rsp_md_vgs3v0=3000, rsp_md_vgs2v0=3000)
    return [Model(table, Conditions(corner=corner, vbat=vbat), drawn_stage=DRAWN) for corner in CORNERS]


@pytest.mark.parametrize("series, refused", [(1699.9, False), (1700.1, True)])
def test_damper_just_past_its_highest(series, refused):
    # 3000 ohm*um over 10 um and the resistor, against 2000 ohm
    models = window_models({corner: 1100 if corner != "ss_85" else series for corner in CORNERS})
    if refused:
        with pytest.raises(ModelError, match=r"ss_85, VBAT 4 V: MD's damper of 10 um is 2000.1 ohm, above 2000"):
            model.damper_window(models, 10)
    else:
        assert model.damper_window(models, 10)[0] == pytest.approx(1999.9)


@pytest.mark.parametrize("series, refused", [(634.4 + 0.1, False), (634.4 - 0.1, True)])
def test_damper_just_past_its_slowest(series, refused):
    # L/(R_MD + ESR) of 50 ns needs 940 ohm: 300 of the switch, 5.6 of the ESR and 634.4 of the resistor
    models = window_models({corner: 1100 if corner != "sf_m20" else series for corner in CORNERS})
    if refused:
        with pytest.raises(ModelError, match=r"sf_m20, VBAT 4 V: .* decays in 50.01 ns, more than the least "
                                             r"idle of 100 ns over 2"):
            model.damper_window(models, 10)
    else:
        assert model.damper_window(models, 10)[1] == pytest.approx(47e-6 / (940 + 0.1), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, limit, worst", [
    ((1750, 1800), "above 2000", "ss_85"), ((1800, 1750), "above 2000", "ff_85"),
    ((600, 620), "decays in", "ff_85"), ((620, 600), "decays in", "ss_85"),
])
def test_window_names_the_worst_corner_in_both_orders(order, values, limit, worst):
    # ff_85 and ss_85 both past the limit, the other corners inside it
    series = {corner: 1100 for corner in CORNERS}
    series["ff_85"], series["ss_85"] = values
    with pytest.raises(ModelError, match=rf"^{worst}, VBAT 4 V: .* {limit}"):
        model.damper_window(window_models(series)[::order], 10)


def test_sizing_refuses_a_damper_outside_the_window():
    series = {corner: 1100 for corner in CORNERS}
    series["ss_m20"] = 2500
    with pytest.raises(ModelError, match="ss_m20, VBAT 3 V: MD's damper of 10 um is 2980.0 ohm"):
        model.size_stage(Table(r_md_series=series), drawn_stage=DRAWN)
    with pytest.raises(ModelError, match="ss_m20, VBAT 3 V: MD's damper of 10 um is 2980.0 ohm"):
        model.completed(*models_of(Table(r_md_series=series)), START, 0.15)


def test_packet_refuses_a_damper_outside_the_window():
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = stage_model.sized(I_PK, 0.15)
    assert stage_model.packet("vbat", design).loss > 0
    with pytest.raises(ModelError, match="above 2000"):
        stage_model.packet("vbat", replace_md(design, 3.0))


def replace_md(design, md_um):
    return Design(**{**design.__dict__, "md_um": md_um})


@pytest.mark.parametrize("kind, v_rail", [("vbat", 4.0), ("vout1", 1.8)])
def test_freewheel_is_burnt_in_md_and_the_esr(kind, v_rail):
    stage_model = Model(Table(), TT, drawn_stage=DRAWN)
    design = replace_md(stage_model.sized(I_PK, 0.15), 10)
    losses = stage_model.packet(kind, design).losses
    # 0.2 mA and 3 ns of the drain slope, 1400 ohm of MD against 5.6 ohm of ESR
    residual = 0.2e-3 + (v_rail - 1.0) / L * 3e-9
    energy = 0.5 * L * residual ** 2
    assert losses["MD freewheel conduction"] == pytest.approx(energy * 1400 / 1405.6, rel=1e-12)
    assert losses["ESR freewheel conduction"] == pytest.approx(energy * 5.6 / 1405.6, rel=1e-12)
    assert "zero-current residual" not in losses


def test_committed_data_give_two_fingers_of_md_inside_the_window():
    table = devices.load("medwell/sizing/devices.csv")
    charging = {c.corner: Model(table, c) for c in model.locked_conditions()}
    low = {c.corner: Model(table, c) for c in model.locked_conditions(vbat=3.0)}
    design = model.completed(charging, low, START, 0.2)
    assert design.md_um == 10
    every = list(charging.values()) + list(low.values())
    assert all(stage_model.md_rsp() / 10 <= 0.5 * stage_model.figure("r_md_series") for stage_model in every)
    # one finger would be past half the resistor at ff_85, VBAT 3 V, whose resistor is the least
    assert low["ff_85"].md_rsp() / 5 > 0.5 * low["ff_85"].figure("r_md_series")
    resistance, decay = model.damper_window(every, 10)
    assert 1000 < resistance < 2000 and decay < 50e-9
