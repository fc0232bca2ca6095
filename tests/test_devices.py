import math
import os
import re
from pathlib import Path

import pytest

from medwell.checks import hand_res
from medwell.primitives.netlist import _junctions
from medwell.sizing import devices, drawn
from medwell.sizing.devices import DeviceError, compare, compare_files, load

from fake_ngspice import install as install_fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
LOCKED = ["tt_27", "ss_m20", "ss_85", "ff_85", "sf_m20"]
BOTH = ["tt_27", "ss_85"]


def case(name):
    return CASES / name


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_fake_ngspice(tmp_path, monkeypatch, case("good.log"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return monkeypatch


def spoiled_log(tmp_path, old, new):
    text = case("good.log").read_text()
    assert old in text
    path = tmp_path / "spoiled.log"
    path.write_text(text.replace(old, new, 1))
    return path


def run_main(tmp_path, *extra):
    return devices.main(["--run-dir", str(tmp_path / "runs"), "--out", str(tmp_path / "devices.csv"), *extra])


# corners
def test_locked_corners_come_from_the_limits():
    assert [corner.name for corner in devices.locked_corners(ROOT / devices.LIMITS)] == LOCKED


def test_all_corners_hold_the_locked_ones_under_their_names():
    everything = devices.all_corners()
    names = [corner.name for corner in everything]
    assert len(set(names)) == 15
    assert {"tt_27", "ss_m20", "fs_85", "sf_27"} <= set(names)
    for corner in devices.locked_corners(ROOT / devices.LIMITS):
        assert corner in everything


def test_locked_corner_under_another_name_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.0\ntemp = -20\n')
    with pytest.raises(DeviceError, match="slow_cold"):
        devices.locked_corners(limits)


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(DeviceError, match=r"no \[\[corner\]\]"):
        devices.locked_corners(limits)


def test_unknown_corner_name_fails():
    with pytest.raises(DeviceError, match="nokit_27"):
        devices.select_corners("tt_27,nokit_27")


def test_corner_named_twice_fails():
    with pytest.raises(DeviceError, match="tt_27 is named twice"):
        devices.select_corners("tt_27,ss_85,tt_27")


# deck
def test_interior_finger_geometry():
    width, length, junctions = devices.finger("mls")
    assert (width, length) == (10, 0.5)
    assert junctions == "ad=1.4 as=1.4 pd=10.28 ps=10.28"
    assert junctions == _junctions(1, 150, 10000, 500, "D")
    assert devices.finger("md")[2] == "ad=0.7 as=0.7 pd=5.28 ps=5.28"


def test_deck_gives_every_figure_its_own_sources():
    text = devices.deck(devices.select_corners("ss_85")[0])
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in text
    assert ".temp 85" in text
    sources = re.findall(r"^(v\S+) (\S+) 0 ", text, re.MULTILINE)
    assert len(sources) == 4 * len(devices.PROBES) + 3
    assert len({name for name, _ in sources}) == len(sources)
    assert len({node for _, node in sources}) == len(sources)
    for figure in devices.FIGURES:
        assert text.count(f'echo "{figure} = ') == 1


def test_series_resistor_is_the_stage_tile_at_md_bias():
    tile = drawn.instance_cell("sido_stage", "XRD")
    assert devices.series_tile() == tile
    text = devices.deck(devices.select_corners("tt_27")[0])
    node = f"p{len(devices.PROBES) + 1}"
    assert f".subckt {tile} A B SUB" in text
    assert f"x{node} {node}a {node}b {node}s {tile}" in text
    assert f"v{node}a {node}a 0 1.05\nv{node}b {node}b 0 1\nv{node}s {node}s 0 0\n" in text
    assert f"let r_md_series = 0.05 / abs(i(v{node}a))" in text


def test_locked_corner_runs_at_its_resistor_and_capacitor_corner():
    rescap = devices.locked_rescap(ROOT / devices.LIMITS)
    assert rescap == {"ss_m20": ("low", "low"), "ss_85": ("high", "high"), "ff_85": ("low", "low")}
    text = devices.deck(devices.select_corners("ss_85")[0], rescap=rescap["ss_85"])
    assert ".lib " not in text
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high"):
        assert f"{name}.spice" in text
    assert "_nom.spice" not in text and "res_typical" not in text
    assert text.splitlines()[0].endswith("at ss_85, res high, cap high")


def test_figure_names_stay_off_node_and_source_lines():
    text = devices.deck(devices.select_corners("tt_27")[0])
    for line in text.splitlines():
        if line.startswith(("x", "v")):
            assert not any(figure in line for figure in devices.FIGURES), line


@pytest.mark.parametrize("start, stop, text", [
    (0.0, 1.8, "sin(0.9 0.9 500000 0 0 -90)"),
    (4.0, 0.0, "sin(2 2 500000 0 0 90)"),
])
def test_ramp_starts_at_its_start_value(start, stop, text):
    assert devices._ramp(start, stop, 2e-6) == text


def test_contract_units():
    assert devices.FIGURES["rsp_m1_vgs1v6"] == "ohm*um"
    assert devices.FIGURES["rsp_m1_vgs1v4"] == "ohm*um"
    assert devices.FIGURES["cg_p5_vbat3v0"] == "fF/um"
    assert devices.FIGURES["cd_md"] == "fF/um"
    assert devices.FIGURES["ioff_p"] == "pA/um"
    assert devices.FIGURES["r_md_series"] == "ohm"
    assert len(devices.FIGURES) == 28


def test_m1_probes_differ_only_in_gate():
    m1 = {probe.figure: probe for probe in devices.PROBES if probe.figure.startswith("rsp_m1_")}
    assert list(m1) == ["rsp_m1_vgs1v8", "rsp_m1_vgs1v7", "rsp_m1_vgs1v6", "rsp_m1_vgs1v5", "rsp_m1_vgs1v4"]
    for figure, probe in m1.items():
        drive = float(figure.removeprefix("rsp_m1_vgs").replace("v", "."))
        assert (probe.device, probe.finger, probe.drain, probe.source, probe.body) == ("nfet", "m1", 1.85, 1.8, 1.05)
        assert probe.gate == pytest.approx(probe.source + drive)


# load
def test_load_reads_the_table():
    table = load(case("good.csv"))
    assert table.corners == BOTH
    assert table.value("tt_27", "rsp_mls") == 3940.0
    assert table.value("ss_85", "cg_mls") > table.value("tt_27", "cg_mls") * 0.9
    assert table.unit("tt_27", "ioff_n") == "pA/um"
    assert table.corner("ss_85").temp_c == 85


@pytest.mark.parametrize("name, message", [
    ("no_such.csv", "does not exist"),
    ("missing_column.csv", "columns"),
    ("extra_column.csv", "columns"),
    ("garbled_value.csv", "line 13: cg_mls at tt_27 is '1.5l64', not a number"),
    ("nan_value.csv", "line 13: cg_mls at tt_27 is nan"),
    ("inf_value.csv", "line 13: cg_mls at tt_27 is inf"),
    ("zero_value.csv", "not a finite positive number"),
    ("negative_value.csv", "not a finite positive number"),
    ("wrong_unit.csv", "line 13: cg_mls at tt_27 is in 'pF/um'"),
    ("duplicate_row.csv", "line 14: cg_mls at tt_27 appears twice"),
    ("missing_figure.csv", "corner ss_85 lacks cd_md"),
    ("short_row.csv", "line 13: 5 fields"),
    ("other_process.csv", "ss_85 is ff at 85 C here"),
    ("garbled_temp.csv", "temperature '85C' of ss_85"),
    ("header_only.csv", "holds no rows"),
    ("comments_only.csv", "no header line"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(DeviceError, match=re.escape(message)) as error:
        load(case(name))
    assert name in str(error.value)


@pytest.mark.parametrize("corner, figure, message", [
    ("tt_85", "rsp_mls", "no corner 'tt_85'"),
    ("nokit_27", "cg_mls", "no corner 'nokit_27'"),
    ("tt_27", "rsp_mls_typo", "no figure 'rsp_mls_typo' at tt_27"),
])
def test_unknown_corner_or_figure_asked_for_fails(corner, figure, message):
    table = load(case("good.csv"))
    with pytest.raises(DeviceError, match=message):
        table.value(corner, figure)


def test_extra_figure_is_kept():
    table = load(case("new_extra_figure.csv"))
    assert table.value("ss_85", "cg_extra") == 1.1


# compare
@pytest.mark.parametrize("name", ["good.csv", "new_inside_high.csv", "new_inside_low.csv"])
def test_compare_inside_passes(name):
    assert compare(load(case(name)), load(case("good.csv"))) == []
    assert compare(load(case("good.csv")), load(case(name))) == []


@pytest.mark.parametrize("name, figure", [
    ("new_past_high.csv", "tt_27 rsp_mls"),
    ("new_past_low.csv", "ss_85 ioff_p"),
])
def test_compare_past_tolerance_fails(name, figure):
    problems = compare(load(case(name)), load(case("good.csv")))
    assert len(problems) == 1 and problems[0].startswith(figure)


def test_compare_tolerance_is_relative_to_the_committed_value():
    # 1.001e-3 above the committed value is 1.000e-3 below the new one
    problems = compare(load(case("good.csv")), load(case("new_past_high.csv")))
    assert problems == []


def test_compare_fails_on_a_corner_missing_either_side():
    assert compare_files(case("new_tt_only.csv"), case("good.csv"), BOTH) == \
        [f"ss_85: missing from {case('new_tt_only.csv')}"]
    problems = compare_files(case("good.csv"), case("new_tt_only.csv"), BOTH)
    assert any("ss_85: missing from" in problem for problem in problems)
    assert any("ss_85: in" in problem for problem in problems)


def test_compare_fails_on_a_figure_missing_either_side():
    one_way = compare(load(case("new_extra_figure.csv")), load(case("good.csv")))
    other_way = compare(load(case("good.csv")), load(case("new_extra_figure.csv")))
    assert len(one_way) == 2 and all("cg_extra" in problem for problem in one_way)
    assert len(other_way) == 2 and all("cg_extra" in problem for problem in other_way)


def test_compare_command(capsys):
    assert devices.main(["--compare", str(case("new_inside_high.csv")), str(case("good.csv")),
                         "--corners", "tt_27,ss_85"]) == 0
    assert devices.main(["--compare", str(case("new_past_high.csv")), str(case("good.csv")),
                         "--corners", "tt_27,ss_85"]) == 1
    assert "tt_27 rsp_mls" in capsys.readouterr().out


def test_compare_command_at_the_locked_corners_fails_without_them(capsys):
    assert devices.main(["--compare", str(case("good.csv")), str(case("good.csv"))]) == 1
    assert "ss_m20: missing from" in capsys.readouterr().out


def test_compare_command_fails_on_a_bad_table(capsys):
    assert devices.main(["--compare", str(case("garbled_value.csv")), str(case("good.csv")),
                         "--corners", "tt_27"]) == 2
    assert "garbled_value.csv line 13" in capsys.readouterr().err


# run path with a stand-in ngspice
def test_run_writes_the_table(fake_ngspice, tmp_path):
    assert run_main(tmp_path, "--corners", "tt_27,ss_85") == 0
    out = tmp_path / "devices.csv"
    first = out.read_text().splitlines()[0]
    assert first.startswith("# generated by medwell/sizing/devices.py (python -m medwell.sizing.devices --run-dir ")
    assert "--corners tt_27,ss_85" in first and first.endswith("); do not edit")
    table = load(out)
    assert table.corners == BOTH
    assert table.value("ss_85", "rsp_mls") == 3940.0
    assert table.value("tt_27", "ioff_p") == 0.037374
    assert "tt_27,tt,27,cd_mls,0.39326,fF/um" in out.read_text()
    assert table.value("tt_27", "r_md_series") == 1120.2
    for corner in BOTH:
        folder = tmp_path / "runs" / corner
        assert "num_threads=1" in (folder / ".spiceinit").read_text()
        assert (folder / devices.DECK).is_file() and (folder / "devices.log").is_file()
    assert "parameters_res_high.spice" in (tmp_path / "runs" / "ss_85" / devices.DECK).read_text()
    assert "sky130.lib.spice tt\n" in (tmp_path / "runs" / "tt_27" / devices.DECK).read_text()


@pytest.mark.parametrize("old, new, message", [
    ("cg_mls = 1.51639", "cg_mls = 1.5l639", "'1.5l639' is not a number"),
    ("cd_md = 0.395635\n", "", "ngspice printed no cd_md"),
    ("cd_md = 0.395635", "Error: no such vector qdown25", "reports an error"),
    ("ioff_p = 0.0373739", "ioff_p = -0.0373739", "ioff_p = -0.0373739 is not positive"),
    ("ioff_p = 0.0373739", "ioff_p = 0", "ioff_p = 0 is not positive"),
    ("rsp_mls = 3940.01", "rsp_mls = nan", "nan is not finite"),
])
def test_bad_output_fails_naming_corner_and_figure(fake_ngspice, tmp_path, capsys, old, new, message):
    fake_ngspice.setenv("FAKE_NGSPICE_LOG", str(spoiled_log(tmp_path, old, new)))
    assert run_main(tmp_path, "--corners", "tt_27") == 2
    error = capsys.readouterr().err
    assert "tt_27: " in error and message in error
    assert not (tmp_path / "devices.csv").exists()


def test_nonzero_exit_fails(fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_NGSPICE_STATUS", "1")
    assert run_main(tmp_path, "--corners", "ss_85") == 2
    assert f"ss_85: {tmp_path / 'runs' / 'ss_85' / 'devices.sp'}: ngspice exited with status 1" in capsys.readouterr().err


def test_failed_run_keeps_the_old_table(fake_ngspice, tmp_path):
    out = tmp_path / "devices.csv"
    out.write_text(case("good.csv").read_text())
    fake_ngspice.setenv("FAKE_NGSPICE_STATUS", "1")
    assert run_main(tmp_path, "--corners", "tt_27") == 2
    assert out.read_text() == case("good.csv").read_text()


def test_jobs_below_one_fail(fake_ngspice, tmp_path):
    assert run_main(tmp_path, "--corners", "tt_27", "--jobs", "0") == 2


# the one real simulation
BOUNDS = {
    "rsp_mls": (2000, 8000),
    "rsp_mb_vbat4v0": (3000, 12000),
    "rsp_m1_vgs1v8": (2000, 10000),
    "rsp_md_vgs3v0": (1000, 8000),
    "cg_mls": (1, 3),
    "cg_mb_vbat4v0": (1, 3),
    "cg_m1": (0.8, 3),
    "cd_mls": (0.1, 1),
    "cd_mb": (0.1, 1),
    "ioff_n": (1e-3, 1e3),
    "ioff_p": (1e-4, 1e2),
    "r_md_series": (900, 1400),
}


def test_tt_27_in_ngspice(tmp_path):
    figures = devices.run_corner(devices.select_corners("tt_27")[0], tmp_path)
    for figure, (low, high) in BOUNDS.items():
        assert low < figures[figure] < high, figure
    assert all(math.isfinite(value) and value > 0 for value in figures.values())
    assert figures["rsp_mb_vbat4v0"] > figures["rsp_mls"]
    assert figures["rsp_mb_vbat3v0"] > figures["rsp_mb_vbat4v0"]
    m1 = [figures[f"rsp_m1_vgs{drive}"] for drive in ("1v8", "1v7", "1v6", "1v5", "1v4")]
    assert m1 == sorted(m1) and len(set(m1)) == 5
    assert figures["rsp_md_vgs2v0"] > figures["rsp_md_vgs3v0"]
    assert figures["cg_n5_1v8"] == figures["cg_mls"]
    assert figures["cg_p5_vbat4v0"] == figures["cg_mb_vbat4v0"]

    # ngspice leaves out the body's temperature coefficients, so its body is the 25 C one
    body, _ = hand_res.unit_ohm(2000.0, 1.0, 0.0, 2.85, 1.5, 25.0)
    _, head = hand_res.unit_ohm(2000.0, 1.0, 0.0, 2.85, 1.5, 27.0)
    assert figures["r_md_series"] == pytest.approx(body + 2 * head, rel=5e-3)
