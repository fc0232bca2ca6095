import re
import shutil
import tomllib
from pathlib import Path

import pytest

from fake_ngspice import install as install_fake_ngspice
from medwell.benches import cell_sim
from medwell.benches.cell_sim import Bound, CellSimError
from medwell.cells import tile_subckt
from medwell.primitives.params import ParameterError
from medwell.sizing.devices import Corner

CASES = Path(__file__).parent / "cases" / "cell_sim"
TT = Corner("tt_27", "tt", 27)
SIZES = tomllib.loads(Path("medwell/sizing/sizes.toml").read_text())
ECHO = re.compile(r'^echo "(\w+) = ', re.MULTILINE)
IDEAL = re.compile(r"^[rclvibefgh]", re.IGNORECASE)


def write_bounds(tmp_path, text):
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    return path


def case_dirs(tmp_path):
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    shutil.copytree(CASES / "benches", tmp_path / "benches")
    return tmp_path / "cells", tmp_path / "benches"


# bounds file
def test_every_printed_figure_is_listed_in_print_order():
    bounds = cell_sim.read_bounds()
    decks = sorted(Path("benches/cells").glob("*.sp"))
    assert {deck.stem for deck in decks} == set(bounds)
    for deck in decks:
        assert ECHO.findall(deck.read_text()) == list(bounds[deck.stem]), deck


def test_bounds_missing_file_fails(tmp_path):
    with pytest.raises(CellSimError, match="cannot be read"):
        cell_sim.read_bounds(tmp_path / "none.toml")


def test_bounds_garbled_file_fails(tmp_path):
    with pytest.raises(CellSimError, match="cannot be read"):
        cell_sim.read_bounds(write_bounds(tmp_path, "[window\nvx_on_m1_v = {max = 2.1}\n"))


@pytest.mark.parametrize("text, message", [
    ("", "names no bench"),
    ("[window]\n", "lists no figure"),
    ("[window]\nvx_on_m1_v = 2.1\n", "table of min and max only"),
    ("[window]\nvx_on_m1_v = {most = 2.1}\n", "table of min and max only"),
    ("[window]\nvx_on_m1_v = {max = 'high'}\n", "not a finite number"),
    ("[window]\nvx_on_m1_v = {max = true}\n", "not a finite number"),
    ("[window]\nvx_on_m1_v = {max = nan}\n", "not a finite number"),
    ("[window]\nvx_on_m1_v = {min = 2.2, max = 2.1}\n", "min 2.2 above max 2.1"),
])
def test_bad_bounds_fail(tmp_path, text, message):
    with pytest.raises(CellSimError, match=message):
        cell_sim.read_bounds(write_bounds(tmp_path, text))


# bounds against figures
def test_a_value_at_a_bound_holds_and_one_just_past_fails():
    bounds = {"high": Bound(None, 2.1), "low": Bound(0.0, None), "both": Bound(0.5, 1.5), "free": Bound(None, None)}
    assert cell_sim.outside({"high": 2.1, "low": 0.0, "both": 1.5, "free": -9.0}, bounds) == []
    failures = cell_sim.outside({"high": 2.1001, "low": -0.0001, "both": 0.4999, "free": 9.0}, bounds)
    assert failures == ["high = 2.1001 is outside at most 2.1",
                        "low = -0.0001 is outside at least 0",
                        "both = 0.4999 is outside 0.5 to 1.5"]


def test_spread_is_greatest_over_least_in_either_order():
    assert cell_sim.spread([1.0, 1.57]) == "1.57"
    assert cell_sim.spread([1.57, 1.0]) == "1.57"
    assert cell_sim.spread([0.5, 2.0, 1.0]) == "4.00"
    assert cell_sim.spread([1.0, 0.0]) == ""
    assert cell_sim.spread([1.0]) == ""


def test_tables_mark_a_failed_run_and_give_no_spread_for_it():
    bounds = {"window": {"dead_m1_ns": Bound(0.0, None)}}
    results = {"window": {"tt_27": {"dead_m1_ns": 0.2}}}
    text = cell_sim.rst_tables(results, bounds, [TT, Corner("ss_m20", "ss", -20)])
    row = next(line for line in text.splitlines() if line.startswith("``dead_m1_ns``"))
    assert row.split() == ["``dead_m1_ns``", "0.2", "failed", "at", "least", "0"]


# netlists of the cells
def test_instanced_cells_take_the_last_token_that_is_not_a_parameter():
    text = "* XA a b c not_an_instance\nxmls vx g 0 0 switch_n5_nf186_w10_l0p5\nXC a b cap_cell w=3 l=2\nR1 a b 1k\n"
    assert cell_sim.instanced_cells(text) == {"switch_n5_nf186_w10_l0p5", "cap_cell"}


def test_our_cells_are_tiles_and_our_cells_only():
    cells = {path.stem for path in Path("cells").glob("*.spice")}
    for path in sorted(Path("cells").glob("*.spice")):
        inside = False
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        for line in lines:
            if line.lower().startswith(".subckt"):
                inside = True
            elif line.lower().startswith(".ends"):
                inside = False
            elif inside and line.strip() and not line.startswith("*"):
                assert line[0] in "xX", f"{path}: {line}"
                assert not IDEAL.match(line)
                assert " m=" not in line.lower(), f"{path}: {line}"
                name = cell_sim.instanced_cells(line).pop()
                assert name.startswith(cell_sim.TILE_PREFIXES) or name in cells - {path.stem}, f"{path}: {line}"


def test_library_writes_each_tile_once_after_our_generator():
    library = cell_sim.cell_library()
    assert library.count(f".subckt switch_n5_nf{SIZES['mls']['nf']}_w10_l0p5 ") == 1
    assert library.count(f".subckt isolated_n5_nf{SIZES['m1']['nf']}_w10_l0p5_sel ") == 1
    assert library.count(".subckt turn_on_delay ") == 1


def test_benches_load_the_drivers_with_the_sized_tiles():
    names = {"mls": "switch_n5_nf{nf}_w{wf}_l0p5", "mb": "switch_p5_nf{nf}_w{wf}_l0p5",
             "m1": "isolated_n5_nf{nf}_w{wf}_l0p5_sel", "md": "switch_n5_nf{nf}_w{wf}_l0p5"}
    for deck in ("drivers", "window", "default"):
        cells = cell_sim.instanced_cells((Path("benches/cells") / f"{deck}.sp").read_text())
        for switch, pattern in names.items():
            size = SIZES[switch]
            assert pattern.format(nf=size["nf"], wf=f"{size['wf']:g}") in cells, (deck, switch)


def test_a_tile_name_our_generator_refuses_fails(tmp_path):
    cells, benches = case_dirs(tmp_path)
    (cells / "bad.spice").write_text(".subckt bad A B\nX1 A B A A switch_n5_nf2_w1_l0p5\n.ends\n")
    with pytest.raises(CellSimError, match="tile switch_n5_nf2_w1_l0p5: wf=1.0 um is below 1.16 um"):
        cell_sim.cell_library(cells, benches)


def test_no_cells_fails(tmp_path):
    with pytest.raises(CellSimError, match="holds no .spice cell"):
        cell_sim.cell_library(tmp_path, tmp_path)


def test_corner_file_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CellSimError, match="PDK_ROOT is not set"):
        cell_sim.corner_file(TT)


# runs
def test_a_real_run_gives_the_hand_figures(tmp_path):
    cells, benches = case_dirs(tmp_path)
    bounds = cell_sim.read_bounds(CASES / "bounds.toml")
    results, failures = cell_sim.run_all([TT], bounds, 1, tmp_path / "runs", benches, cells)
    figures = results["inverter"]["tt_27"]
    assert failures == []

    # the p tile's 2 um at the kit's on-resistance for a 3.0 V gate drive, in series with 1 Mohm
    rsp = next(float(row.split(",")[4]) for row in Path("medwell/sizing/devices.csv").read_text().splitlines()
               if row.startswith("tt_27,") and ",rsp_mb_vbat3v0," in row)
    drop = 3.0 * (rsp / 2) / (1e6 + rsp / 2)
    assert 3.0 - figures["out_high_v"] == pytest.approx(drop, rel=0.2)
    assert figures["load_ua"] == pytest.approx(figures["out_high_v"], rel=1e-4)
    assert figures["out_low_v"] == pytest.approx(0.0, abs=0.001)
    assert (tmp_path / "runs" / "inverter" / "tt_27" / "run.log").is_file()


def test_a_figure_past_its_bound_fails_the_command(tmp_path, monkeypatch, capsys):
    cells, benches = case_dirs(tmp_path)
    monkeypatch.setattr(cell_sim, "RUN_DIR", tmp_path / "runs")
    monkeypatch.setattr(cell_sim, "BENCH_DIR", benches)
    monkeypatch.setattr(cell_sim, "CELL_DIR", cells)
    monkeypatch.setattr(cell_sim, "run_all", _run_all_from(benches, cells, tmp_path / "runs"))
    assert cell_sim.main(["--bounds", str(CASES / "bounds_tight.toml")]) == 1
    out = capsys.readouterr().out
    assert "cell-sim FAIL: inverter at tt_27: out_high_v = " in out
    assert "1 of 1 runs completed, 1 failures" in out
    assert cell_sim.main(["--bounds", str(CASES / "bounds.toml")]) == 0


def test_tables_of_one_bench_leave_out_the_others(tmp_path, monkeypatch):
    cells, benches = case_dirs(tmp_path)
    bounds = write_bounds(tmp_path, (CASES / "bounds.toml").read_text() + "\n[other]\nx_v = {}\n")
    monkeypatch.setattr(cell_sim, "run_all", _run_all_from(benches, cells, tmp_path / "runs"))
    tables = tmp_path / "tables.rst"
    assert cell_sim.main(["--bounds", str(bounds), "--bench", "inverter", "--rst", str(tables)]) == 0
    text = tables.read_text()
    assert "inverter\n~~~~~~~~" in text and "other" not in text


# table of figures
FAKE_LOG = "out_high_v = 2.99871\nload_ua = 2.99871\nout_low_v = 1.2e-07\n"


def _table_run(tmp_path, monkeypatch, log_text, bounds=CASES / "bounds.toml", status=None):
    cells, benches = case_dirs(tmp_path)
    log = tmp_path / "fake.log"
    log.write_text(log_text)
    install_fake_ngspice(tmp_path, monkeypatch, log)
    if status is not None:
        monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))
    monkeypatch.setattr(cell_sim, "run_all", _run_all_from(benches, cells, tmp_path / "runs"))
    table = tmp_path / "out" / "cells.csv"
    argv = ["--corners", "tt_27,ss_85", "--bounds", str(bounds), "--csv", str(table)]
    return cell_sim.main(argv), argv, table


def test_a_good_run_writes_every_figure_at_every_corner(tmp_path, monkeypatch):
    status, argv, table = _table_run(tmp_path, monkeypatch, FAKE_LOG)
    lines = table.read_text().splitlines()
    assert status == 0
    assert lines[0] == ("# generated by medwell/benches/cell_sim.py (python -m medwell.benches.cell_sim "
                        f"--corners tt_27,ss_85 --bounds {argv[3]} --csv {argv[5]}); do not edit")
    assert lines[1:] == ["corner,bench,figure,value",
                         "tt_27,inverter,out_high_v,2.99871", "tt_27,inverter,load_ua,2.99871",
                         "tt_27,inverter,out_low_v,1.2e-07",
                         "ss_85,inverter,out_high_v,2.99871", "ss_85,inverter,load_ua,2.99871",
                         "ss_85,inverter,out_low_v,1.2e-07"]
    assert not table.with_name("cells.csv.part").exists()


@pytest.mark.parametrize("log_text, bounds, status", [
    (FAKE_LOG, CASES / "bounds_tight.toml", None),
    (FAKE_LOG, CASES / "bounds.toml", 1),
    ("out_high_v = 2.99871\nload_ua = 2.99871\n", CASES / "bounds.toml", None),
], ids=["past a bound", "ngspice error", "missing figure"])
def test_a_run_with_a_failure_writes_no_table(tmp_path, monkeypatch, capsys, log_text, bounds, status):
    table = tmp_path / "out" / "cells.csv"
    table.parent.mkdir()
    table.write_text("earlier table\n")
    code, _, _ = _table_run(tmp_path, monkeypatch, log_text, bounds, status)
    assert code == 1
    assert table.read_text() == "earlier table\n"
    assert "cells.csv is not written, since the run has failures" in capsys.readouterr().err


def test_a_table_with_a_figure_missing_is_refused(tmp_path):
    bounds = {"inverter": {"out_high_v": Bound(None, None), "out_low_v": Bound(None, None)}}
    results = {"inverter": {"tt_27": {"out_high_v": 3.0, "out_low_v": 0.0}, "ss_85": {"out_high_v": 3.0}}}
    table = tmp_path / "cells.csv"
    message = "is not written, since figures are missing: inverter out_low_v at ss_85$"
    with pytest.raises(CellSimError, match=message):
        cell_sim.write_table(table, results, bounds, [TT, Corner("ss_85", "ss", 85)], "command")
    assert not table.exists()


def _run_all_from(benches, cells, runs):
    real = cell_sim.run_all

    def run_all(corners, bounds, jobs, only=None):
        return real(corners, bounds, jobs, runs, benches, cells, only=only)
    return run_all


def test_an_ngspice_error_is_a_failure_not_a_figure(tmp_path):
    cells, benches = case_dirs(tmp_path)
    deck = benches / "inverter.sp"
    deck.write_text(deck.read_text().replace("inverter\n", "no_such_cell\n", 1))
    bounds = cell_sim.read_bounds(CASES / "bounds.toml")
    results, failures = cell_sim.run_all([TT], bounds, 1, tmp_path / "runs", benches, cells)
    assert results == {"inverter": {}}
    assert len(failures) == 1 and failures[0].startswith("inverter at tt_27: ")
    assert "ngspice" in failures[0]


def test_a_missing_figure_fails(tmp_path):
    cells, benches = case_dirs(tmp_path)
    deck = benches / "inverter.sp"
    deck.write_text(deck.read_text().replace('echo "out_low_v = $&out_low_v"\n', ""))
    bounds = cell_sim.read_bounds(CASES / "bounds.toml")
    _, failures = cell_sim.run_all([TT], bounds, 1, tmp_path / "runs", benches, cells)
    assert failures == [f"inverter at tt_27: ngspice printed no out_low_v "
                        f"(log {tmp_path / 'runs' / 'inverter' / 'tt_27' / 'run.log'})"]


def test_a_garbled_figure_fails(tmp_path, monkeypatch):
    cells, benches = case_dirs(tmp_path)
    log = tmp_path / "garbled.log"
    log.write_text("out_high_v = 3.0\nload_ua = three\nout_low_v = 0\n")
    install_fake_ngspice(tmp_path, monkeypatch, log)
    bounds = cell_sim.read_bounds(CASES / "bounds.toml")
    _, failures = cell_sim.run_all([TT], bounds, 1, tmp_path / "runs", benches, cells)
    assert len(failures) == 1 and "'three' is not a number" in failures[0]


def test_a_deck_without_bounds_fails(tmp_path):
    cells, benches = case_dirs(tmp_path)
    shutil.copy(benches / "inverter.sp", benches / "other.sp")
    bounds = cell_sim.read_bounds(CASES / "bounds.toml")
    with pytest.raises(CellSimError, match="other in .* have no figures in the bounds file"):
        cell_sim.run_all([TT], bounds, 1, tmp_path / "runs", benches, cells)


def test_an_unknown_bench_fails_the_command(capsys):
    assert cell_sim.main(["--bench", "no_such_bench"]) == 1
    assert "no bench no_such_bench" in capsys.readouterr().err


def test_jobs_below_one_fail(tmp_path):
    with pytest.raises(CellSimError, match="--jobs 0 is below 1"):
        cell_sim.run_all([TT], {}, 0, tmp_path)


@pytest.mark.parametrize("name, message", [
    ("switch_n5_nf2_w5p0_l0p5", "is written as 'switch_n5_nf2_w5_l0p5'"),
    ("switch_n5_nf1_w1_l0p5_sel", "not the name of a switch or isolated tile"),
    ("switch_q5_nf1_w1_l0p5", "not the name of a switch or isolated tile"),
    ("isolated_n5_nf1_w1_l0p5_other", "not the name of a switch or isolated tile"),
    ("mim_array_w25_l25_ab", "the centroids"),
    ("mim_array_w25_l25_ab_bc", "not the name of a mim_array tile"),
    ("mim_array_w25p0_l25_ab_ba", "is written as 'mim_array_w25_l25_ab_ba'"),
    ("mim_array_w0p5_l25_ab_ba", "capm.1"),
    ("mim_array_w25_l25_abba_baab_nodumy", "not the name of a mim_array tile"),
    ("mim_array_w25_l25_abba_baab_nodummy_nodummy", "not the name of a mim_array tile"),
    ("mim_array_w25_l25_abba_nodummy_baab", "not the name of a mim_array tile"),
    ("mim_array_w25_l25_nodummy", "not the name of a mim_array tile"),
    ("mim_array_w25_l25_abba_baabnodummy", "not the name of a mim_array tile"),
    ("mim_array_w25_l25_ab_nodummy", "the centroids"),
    ("mim_array_w25p0_l25_ab_ba_nodummy", "is written as 'mim_array_w25_l25_ab_ba_nodummy'"),
    ("mim_array_w0p5_l25_ab_ba_nodummy", "capm.1"),
    ("resistor_string_n2_w0p3_l50", "not a width of the kit's res_xhigh_po models"),
    ("resistor_string_n2_w0p35_l50p0", "is written as 'resistor_string_n2_w0p35_l50'"),
    ("resistor_string_n0_w0p35_l50", "units=0"),
    ("resistor_string_n2_w0p35_l0p4", "0.35 um of body"),
    ("resistor_string_2_w0p35_l50", "not the name of a resistor_string tile"),
])
def test_tile_names_that_our_generator_does_not_write_fail(name, message):
    with pytest.raises(ParameterError, match=message):
        tile_subckt(name)


def test_a_tile_is_rebuilt_from_its_name():
    text = tile_subckt("isolated_n5_nf137_w10_l0p5_sel")
    assert ".subckt isolated_n5_nf137_w10_l0p5_sel D G S SEL GMS PW DNW SUB" in text
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5") == 137 + 3


def test_a_mim_tile_is_rebuilt_from_its_name():
    text = tile_subckt("mim_array_w25_l25_abba_baab")
    assert ".subckt mim_array_w25_l25_abba_baab TA TB BOT" in text
    assert text.count("XA") == 4 and text.count("XB") == 4 and text.count("XD") == 2 * (2 + 4) + 4


def test_a_mim_tile_without_its_ring_is_rebuilt_from_its_name():
    text = tile_subckt("mim_array_w25_l25_abba_baab_nodummy")
    assert ".subckt mim_array_w25_l25_abba_baab_nodummy TA TB BOT" in text
    assert text.count("XA") == 4 and text.count("XB") == 4 and "XD" not in text


def test_a_resistor_tile_is_rebuilt_from_its_name():
    text = tile_subckt("resistor_string_n2_w0p35_l50")
    assert ".subckt resistor_string_n2_w0p35_l50 A T1 B SUB" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 2 + 2 and all(line.endswith("sky130_fd_pr__res_xhigh_po_0p35 l=50") for line in devices)


def test_table_numbers():
    assert cell_sim.number("held_mls_v", -2.1e-160) == "0.0000"
    assert cell_sim.number("held_iddh_ua", 0.21644) == "0.2164"
    assert cell_sim.number("vx_on_m1_v", -0.0113) == "-0.0113"
    assert cell_sim.number("m1_on_ns", 0.65152) == "0.6515"


def test_a_slope_has_no_spread_column():
    bounds = {"window": {"vx_slope_v_per_ns": Bound(None, None), "tod_m1_ns": Bound(None, None)}}
    results = {"window": {"tt_27": {"vx_slope_v_per_ns": 4.0, "tod_m1_ns": 1.0},
                          "ff_85": {"vx_slope_v_per_ns": 5.0, "tod_m1_ns": 2.0}}}
    text = cell_sim.rst_tables(results, bounds, [TT, Corner("ff_85", "ff", 85)])
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("``")}
    assert rows["``vx_slope_v_per_ns``"] == ["4", "5"]
    assert rows["``tod_m1_ns``"] == ["1", "2", "2.00"]


def test_a_continued_instance_names_its_cell_on_the_last_line():
    text = "title\nxstage a b c\n+ d e sido_stage\nx2 a b\n+ c switch_n5_nf1_w1_l0p5 m=1\n"
    assert cell_sim.instanced_cells(text) == {"sido_stage", "switch_n5_nf1_w1_l0p5"}


def test_a_continuation_with_nothing_before_it_fails():
    with pytest.raises(CellSimError, match="line 1: continuation"):
        cell_sim.instanced_cells("+ a b c\n")
