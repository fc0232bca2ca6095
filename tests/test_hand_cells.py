import pytest

from medwell.checks import hand_cells
from medwell.checks.hand_cells import HandError


class Table:
    def __init__(self, values):
        self.values = values

    def value(self, corner, figure):
        return self.values[figure]


def test_c_vx_sums_each_switch_once():
    table = Table({"cd_mls": 0.4, "cd_mb": 0.3, "cd_m1": 0.2, "cd_md": 0.1})
    widths = {"mls": 1000.0, "mb": 100.0, "m1": 10.0, "md": 1.0}
    assert hand_cells.c_vx_f(table, widths) == pytest.approx((400 + 30 + 2 + 0.1) * 1e-15)


def test_committed_sizes_give_every_width():
    widths = hand_cells.widths_um()
    assert widths["mls"] == 1620 and widths["md"] == 10


def test_sizes_without_a_switch_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[mls]\nnf = 186\nwf = 10\n")
    with pytest.raises(HandError, match="no width for every switch"):
        hand_cells.widths_um(path)


@pytest.mark.parametrize("ours, reference, held", [
    (0.8, 1.0, True), (1.25, 1.0, True), (0.799, 1.0, False), (1.251, 1.0, False),
    (1.0, 0.0, False), (0.0, 1.0, False),
])
def test_band_edges(ours, reference, held):
    assert hand_cells.compare("delay", ours, reference, hand_cells.DELAY_BAND)[0] is held


def test_swapped_edges_fail():
    # tt_27 figures: the drivers bench and the capacitor run
    on, off, on_cap, off_cap = 0.6515, 1.211, 0.7052, 1.207
    assert hand_cells.compare("on", on, on_cap, hand_cells.DELAY_BAND)[0]
    assert not hand_cells.compare("on", off, on_cap, hand_cells.DELAY_BAND)[0]
    assert not hand_cells.compare("off", on, off_cap, hand_cells.DELAY_BAND)[0]


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(HandError, match="run make cell-sim first"):
        hand_cells.bench_figures("window", ["vx_slope_v_per_ns"], tmp_path)


def write_log(run_root, bench, text):
    log = run_root / bench / "tt_27" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_a_garbled_log_fails(tmp_path):
    write_log(tmp_path, "window", "il_release_ma = 6.79\nvx_slope_v_per_ns = fast\n")
    with pytest.raises(HandError, match="'fast' is not a number"):
        hand_cells.bench_figures("window", ["il_release_ma", "vx_slope_v_per_ns"], tmp_path)


def test_a_log_without_one_of_the_bench_figures_fails(tmp_path):
    write_log(tmp_path, "default", "ramp_iddh_ua = 0.2164\nrelease_vddl_v = 0.8854\n")
    with pytest.raises(HandError, match="ngspice printed no held_mls_v"):
        hand_cells.bench_figures("default", ["ramp_iddh_ua", "release_vddl_v"], tmp_path)


def test_a_name_the_bench_does_not_print_fails(tmp_path):
    bounds = tmp_path / "bounds.toml"
    bounds.write_text("[default]\nramp_iddh_ua = {}\n")
    write_log(tmp_path, "default", "ramp_iddh_ua = 0.2164\n")
    with pytest.raises(HandError, match="lists no release_vddl_v for default"):
        hand_cells.bench_figures("default", ["ramp_iddh_ua", "release_vddl_v"], tmp_path, bounds)


def test_startup_cycles_by_hand():
    # half the gap closes each half cycle: 2.0 -> 3.0 -> 3.5 V takes two halves, one cycle
    assert hand_cells.startup_cycles(2.0, 3.5, 4.0, 1.0, 1.0) == 1
    # three halves to reach 3.6 V, so the second rising edge
    assert hand_cells.startup_cycles(2.0, 3.6, 4.0, 1.0, 1.0) == 2


def test_a_larger_flying_capacitor_starts_sooner():
    slow = hand_cells.startup_cycles(2.2, 3.4, 3.6, 40e-12, 5e-12)
    fast = hand_cells.startup_cycles(2.2, 3.4, 3.6, 40e-12, 10e-12)
    assert fast < slow


@pytest.mark.parametrize("start, target, top", [(3.5, 3.4, 3.6), (2.2, 3.7, 3.6), (2.2, 3.4, 3.4)])
def test_startup_levels_out_of_order_fail(start, target, top):
    with pytest.raises(HandError, match="out of order"):
        hand_cells.startup_cycles(start, target, top, 40e-12, 10e-12)


def test_the_committed_doubler_gives_its_capacitors():
    c_res, c_fly = hand_cells.doubler_capacitors()
    assert c_res == pytest.approx(36.59e-12, rel=0.01) and c_fly == pytest.approx(10.13e-12, rel=0.01)


@pytest.mark.parametrize("text, message", [
    ("XRES VDDG VDDG GND mim_array_w20_l20_ab_ba\n", "no instance XCFA"),
    ("XRES VDDG VDDG GND mim_array_w20_l10_ab_ba\nXCFA TOPA TOPA BOTA mim_array_w25_l25_ab_ba\n",
     "no square mim_array tile on XRES"),
])
def test_a_doubler_without_its_capacitors_fails(tmp_path, text, message):
    path = tmp_path / "vddg_doubler.spice"
    path.write_text(text)
    with pytest.raises(HandError, match=message):
        hand_cells.doubler_capacitors(path)


def test_droop_band_catches_half_and_twice_the_capacitance():
    # tt_27 at b64e552: 0.1663 V against 7.312 pC over 49.98 pF
    reference = 7.312e-12 / 49.98e-12
    assert hand_cells.compare("droop", 0.1663, reference, hand_cells.DROOP_BAND)[0]
    assert not hand_cells.compare("droop", 0.1663, 2 * reference, hand_cells.DROOP_BAND)[0]
    assert not hand_cells.compare("droop", 0.1663, reference / 2, hand_cells.DROOP_BAND)[0]


def test_clamp_band_catches_half_and_twice_the_resistance():
    def vin(resistance):
        return 2.0 * resistance / (resistance + 1000.0)
    resistance = 2527.3 / 20
    assert hand_cells.compare("clamp", 0.2253, vin(resistance), hand_cells.CLAMP_BAND)[0]
    assert not hand_cells.compare("clamp", 0.2253, vin(2 * resistance), hand_cells.CLAMP_BAND)[0]
    assert not hand_cells.compare("clamp", 0.2253, vin(resistance / 2), hand_cells.CLAMP_BAND)[0]


def test_trip_band_catches_half_and_twice_the_reference_current():
    # tt_27: the cell's DC trip 1.3825 V; the lone pfet at 45.5, 91.1 and 182 nA
    assert hand_cells.compare("trip", 1.3825, 1.38365, hand_cells.TRIP_BAND)[0]
    assert not hand_cells.compare("trip", 1.3825, 1.24267, hand_cells.TRIP_BAND)[0]
    assert not hand_cells.compare("trip", 1.3825, 1.58704, hand_cells.TRIP_BAND)[0]


def test_the_committed_clamp_gives_its_trip_pfet():
    assert hand_cells.switch_tile(hand_cells.CLAMP, "XPC").group(0) == "switch_p5_nf1_w0p42_l16"


def test_a_missing_doubler_fails(tmp_path):
    with pytest.raises(HandError, match="cannot be read"):
        hand_cells.doubler_capacitors(tmp_path / "vddg_doubler.spice")


def test_the_committed_clamp_gives_mcl_width():
    assert hand_cells.switch_width_um(hand_cells.CLAMP, "XMCL") == 20


@pytest.mark.parametrize("text, message", [
    ("XMCL VIN GCL GND GND mim_array_w5_l5_ab_ba\n", "no switch tile on XMCL"),
    ("XDRV OFF GCL VDDH GND driver_mcl\n", "no instance XMCL"),
    ("XMCL VIN GCL GND GND switch_n5_nf4_w5_l0p5_sel\n", "no switch tile on XMCL"),
])
def test_a_clamp_without_its_switch_fails(tmp_path, text, message):
    path = tmp_path / "vin_clamp.spice"
    path.write_text(text)
    with pytest.raises(HandError, match=message):
        hand_cells.switch_width_um(path, "XMCL")
