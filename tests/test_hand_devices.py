import re
from pathlib import Path

import pytest

import kit_files
from kit_files import KIT_ROOT, spoil

from medwell.checks import hand_devices
from medwell.checks.hand_devices import CompareError, Row, gate_hand, model_parameters, tile_rows
from medwell.sizing import devices

from fake_ngspice import install as install_fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hand_devices"
TABLE = ROOT / "tests" / "cases" / "devices" / "good.csv"

# 2.9768 fF/um2 * (0.5 - 2 * 0.065995) um + 2 * (0.2754679 + 0.0449025) fF/um, nhv_model.21
HAND_CG = 1.736247
AC_MEAN = 0.3954029


def case(name):
    return CASES / name


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch, case("ac_good.log"))
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    return monkeypatch


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The three kit files the gate figure reads, copied so that a test can spoil one."""
    files = (hand_devices.MODEL_FILE, hand_devices.GLOBAL_FILE, hand_devices.FET_PARAMETERS)
    return kit_files.copy(tmp_path, monkeypatch, files)


def spoil_bin(root, old, new, model="nhv_model.21"):
    """Spoil one bin only; the other bins and devices hold the same lines."""
    path = root / hand_devices.MODEL_FILE
    text = path.read_text()
    start = text.index(f".model {model} nmos")
    end = text.index(".model", start + 10)
    assert old in text[start:end]
    path.write_text(text[:start] + text[start:end].replace(old, new, 1) + text[end:])


def run_main(tmp_path, values, table=TABLE):
    return hand_devices.main(["--devices", str(table), "--values", str(values),
                              "--run-dir", str(tmp_path / "run")])


def verdicts(values):
    return {row.figure: row.inside for row in tile_rows(devices.load(TABLE), values)}


# tiles against signoff's rows
def test_tile_rows_inside():
    rows = {row.figure: row for row in tile_rows(devices.load(TABLE), case("values_inside.csv"))}
    assert rows["rsp_mls"].ours == pytest.approx(3940.0 / 1620)
    assert rows["rsp_m1_vgs1v8"].ours == pytest.approx(4629.8 / 1060)
    assert rows["ioff_p"].ours == pytest.approx(0.037374 * 660 / 1000)
    assert rows["rsp_mb_vbat4v0"].ratio == pytest.approx(1.10, rel=1e-6)
    assert all(row.inside for row in rows.values())


def test_tile_widths_come_from_the_cells():
    assert [hand_devices.tile_width_um(name) for name in ("mls", "mb", "m1")] == [1620, 660, 1060]


@pytest.mark.parametrize("values, figure, inside", [
    ("values_ron_edge_high.csv", "rsp_mls", True),
    ("values_ron_past_high.csv", "rsp_mls", False),
    ("values_ron_edge_low.csv", "rsp_m1_vgs1v8", True),
    ("values_ron_past_low.csv", "rsp_m1_vgs1v8", False),
    ("values_ron_double.csv", "rsp_mb_vbat4v0", False),
    ("values_ioff_edge_high.csv", "ioff_n", True),
    ("values_ioff_past_high.csv", "ioff_n", False),
    ("values_ioff_edge_low.csv", "ioff_p", True),
    ("values_ioff_past_low.csv", "ioff_p", False),
    ("values_ioff_half.csv", "ioff_p", False),
])
def test_tile_band_edges(values, figure, inside):
    found = verdicts(case(values))
    assert found.pop(figure) is inside
    assert all(found.values())


@pytest.mark.parametrize("values, message", [
    ("no_such_values.csv", "does not exist"),
    ("values_missing_row.csv", "0 rows of ron_m1 at tt_27"),
    ("values_garbled.csv", "ioff_mls at tt_27"),
])
def test_bad_values_fail(values, message):
    with pytest.raises(CompareError, match=message):
        tile_rows(devices.load(TABLE), case(values))


def test_benches_bias_the_tiles_as_the_fingers():
    probes = {probe.figure: probe for probe in devices.PROBES}
    ron = (ROOT / "benches" / "ron.sp").read_text()
    iso = (ROOT / "benches" / "iso_ron.sp").read_text()
    ioff = (ROOT / "benches" / "ioff.sp").read_text()
    assert "xmls mls_d mls_g 0 0 " in ron and "vmls_d mls_d 0 50m" in ron and "vmls_g mls_g 0 1.8" in ron
    assert (probes["rsp_mls"].drain, probes["rsp_mls"].gate, probes["rsp_mls"].source) == (0.05, 1.8, 0)
    assert "xmb mb_d 0 mb_s mb_s " in ron and "vmb_s mb_s 0 4.0" in ron and "vmb_d mb_d 0 3.95" in ron
    assert (probes["rsp_mb_vbat4v0"].drain, probes["rsp_mb_vbat4v0"].source) == (3.95, 4.0)
    for line in ("vm1_s m1_s 0 1.8", "vm1_d m1_d 0 1.85", "vm1_g m1_g 0 3.6", "vm1_pw m1_pw 0 1.05"):
        assert line in iso
    m1 = probes["rsp_m1_vgs1v8"]
    assert (m1.source, m1.drain, m1.gate, m1.body) == (1.8, 1.85, 3.6, 1.05)
    assert "xmls mls_d 0 0 0 " in ioff and "vmls_d mls_d 0 4.2" in ioff
    assert "xmb mb_d mb_s mb_s mb_s " in ioff and "vmb_s mb_s 0 4.2" in ioff and "vmb_d mb_d 0 0" in ioff
    assert (probes["ioff_n"].drain, probes["ioff_p"].source, probes["ioff_p"].drain) == (4.2, 4.2, 0)


# gate charge against the kit's parameters
def test_gate_hand_at_tt():
    hand, used = gate_hand(KIT_ROOT, 10, 0.5)
    assert hand == pytest.approx(HAND_CG, rel=1e-5)
    assert used["model"] == "nhv_model.21"
    assert used["oxide_ff_um2"] == pytest.approx(2.97684, rel=1e-5)


def test_gate_hand_scales_with_length():
    short, _ = gate_hand(KIT_ROOT, 10, 0.5)
    longer, _ = gate_hand(KIT_ROOT, 10, 0.55)
    assert longer - short == pytest.approx(2.97684 * 0.05, rel=1e-4)


@pytest.mark.parametrize("ratio, inside", [(1.001, True), (0.999, False), (1.428, True), (1.43, False),
                                           (2.0, False), (0.5, False)])
def test_gate_band_edges(ratio, inside):
    assert Row("cg_mls", 1.0, ratio, "fF/um", hand_devices.GATE_BAND, "hand").inside is inside


@pytest.mark.parametrize("ratio, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_drain_band_edges(ratio, inside):
    assert Row("cd_mls", 1.0, ratio, "fF/um", hand_devices.DRAIN_BAND, "ac").inside is inside


def test_gate_ratio_is_hand_over_ours():
    assert Row("cg_mls", 1.5164, HAND_CG, "fF/um", hand_devices.GATE_BAND, "hand").inside
    assert not Row("cg_mls", HAND_CG, 1.5164, "fF/um", hand_devices.GATE_BAND, "hand").inside


@pytest.mark.parametrize("old, new, message", [
    ("toxe = 1.16E-8", "toxe = 1.l6E-8", "toxe = 1.l6E-8 is not a number"),
    ("lmin = 5E-7 lmax = 6E-7 wmin = 7E-6", "lmin = 5E-7 lmax = 6E-7 wmin = 1.1E-5", "0 bins"),
    ("cgso = {2.754679E-10/sw_func_tox_hv_ratio}", "cgso = 2.754679E-10", "cgso = 2.754679E-10 is not"),
    ("capmod = 2", "capmod = 0", "capmod = 0, not 2"),
    ("dlc = 6.5995E-8", "dlcx = 6.5995E-8", "sets no dlc"),
])
def test_spoiled_bin_fails(kit_copy, old, new, message):
    spoil_bin(kit_copy, old, new)
    with pytest.raises(CompareError, match=message):
        gate_hand(kit_copy, 10, 0.5)


def test_two_bins_holding_the_finger_fail(kit_copy):
    spoil_bin(kit_copy, "wmax = 1.01E-3", "wmax = 1.5E-5", "nhv_model.7")
    spoil_bin(kit_copy, "wmin = 2E-5", "wmin = 7E-6", "nhv_model.7")
    with pytest.raises(CompareError, match="2 bins"):
        gate_hand(kit_copy, 10, 0.5)


@pytest.mark.parametrize("name, old, new, message", [
    (hand_devices.FET_PARAMETERS, "sw_tox_hv_corner = {1.16e-08+", "sw_tox_hv_corner = {1.l6e-08+",
     "sets sw_tox_hv_corner 0 times"),
    (hand_devices.GLOBAL_FILE, "+ sw_tox_hv_nom = 11.60E-09", "+ sw_tox_hv_nom = 11.60E-O9", "sw_tox_hv_nom 0 times"),
])
def test_spoiled_kit_fails(kit_copy, name, old, new, message):
    spoil(kit_copy, name, old, new)
    with pytest.raises(CompareError, match=message):
        gate_hand(kit_copy, 10, 0.5)


def test_model_without_the_device_fails(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(".subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b\n.ends\n")
    with pytest.raises(CompareError, match="no complete subcircuit"):
        model_parameters(path, 10, 0.5)


# whole command with a stand-in ngspice for the small-signal run
def test_command_passes_inside(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_inside.csv")) == 0
    out = capsys.readouterr().out
    assert "hand_devices: PASS" in out
    assert re.search(r"cg_mls\s+1\.5164\s+1\.7362\s+fF/um\s+1\.1450", out)
    assert re.search(r"cd_mls\s+0\.39326\s+0\.3954\s+fF/um\s+1\.0054", out)


def test_command_fails_past_a_band(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_ioff_past_high.csv")) == 1
    assert "hand_devices: FAIL ioff_n" in capsys.readouterr().out


def test_command_fails_on_small_signal_past_its_band(fake_ngspice, tmp_path, capsys):
    # every capacitance 1.2 times the good run's
    text = case("ac_good.log").read_text()
    scaled = re.sub(r"^(cac\d+) = (\S+)$", lambda match: f"{match.group(1)} = {float(match.group(2)) * 1.2:g}",
                    text, flags=re.MULTILINE)
    log = tmp_path / "ac.log"
    log.write_text(scaled)
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(log))
    assert run_main(tmp_path, case("values_inside.csv")) == 1
    assert "hand_devices: FAIL cd_mls" in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [("cac4 = 0.390619", "cac4 = 0.39O619"), ("cac10 = 0.362136\n", "")])
def test_command_fails_on_bad_small_signal_output(fake_ngspice, tmp_path, capsys, old, new):
    text = case("ac_good.log").read_text()
    assert old in text
    log = tmp_path / "ac.log"
    log.write_text(text.replace(old, new))
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(log))
    assert run_main(tmp_path, case("values_inside.csv")) == 2
    assert "small-signal run at tt_27" in capsys.readouterr().err


def test_command_fails_missing_values(fake_ngspice, tmp_path):
    assert run_main(tmp_path, tmp_path / "values.csv") == 2


def test_command_fails_missing_devices(fake_ngspice, tmp_path, capsys):
    assert run_main(tmp_path, case("values_inside.csv"), tmp_path / "devices.csv") == 2
    assert "devices.csv does not exist" in capsys.readouterr().err


def test_command_fails_garbled_devices(fake_ngspice, tmp_path):
    garbled = ROOT / "tests" / "cases" / "devices" / "garbled_value.csv"
    assert run_main(tmp_path, case("values_inside.csv"), garbled) == 2


def test_command_fails_without_ngspice(fake_ngspice, tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    fake_ngspice.setenv("PATH", str(empty))
    assert run_main(tmp_path, case("values_inside.csv")) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_command_fails_without_pdk_root(fake_ngspice, tmp_path):
    fake_ngspice.delenv("PDK_ROOT")
    assert run_main(tmp_path, case("values_inside.csv")) == 2


# the one real small-signal run
def test_small_signal_run_in_ngspice(tmp_path):
    assert hand_devices.drain_ac(tmp_path) == pytest.approx(AC_MEAN, rel=1e-4)
