import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from medwell import cells, output, spice
from medwell.benches import probes, selector_fwd
from medwell.benches.selector_fwd import BenchError, parse_output, write_deck
from medwell.primitives import netlist

from fake_ngspice import install as install_fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "selector_fwd"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def case(name):
    return CASES / name


def log(name):
    return case(name).read_text()


# ngspice output

# the logs are of the deck with MS held, whose transient ends at 355 ns

def test_good_output():
    assert parse_output(log("good.log"), ms_held=True) == {"fwd_bias_v": 0.322357, "diode_peak_ua": 0.0962897}


@pytest.mark.parametrize("name, cause", [
    ("garbled_number.log", "'0.09.62897' is not a number"),
    ("missing_figure.log", "printed no diode_peak_ua"),
    ("empty_figure.log", "cannot be read: fwd_bias_v ="),
    ("nan_figure.log", "nan is not finite"),
    ("repeated_figure.log", "repeats diode_peak_ua"),
    ("short_tran.log", "ended at 1.2e-07 s, before 3.55e-07 s"),
    ("timestep_too_small.log", "Timestep too small"),
    ("undefined_vector.log", "is not available"),
    ("error_after_figures.log", "Error: &fwd_bias: no such variable"),
])
def test_bad_output_fails(name, cause):
    with pytest.raises(BenchError, match=re.escape(cause)):
        parse_output(log(name), ms_held=True)


def test_empty_output_fails():
    with pytest.raises(BenchError, match="printed no fwd_bias_v, diode_peak_ua, tran_end_s"):
        parse_output("", ms_held=True)


@pytest.mark.parametrize("ms_held, end, reached", [
    (True, "3.55E-07", True), (True, "3.5501E-07", True), (True, "3.5499E-07", False),
    (False, "3.57E-07", True), (False, "3.5699E-07", False), (False, "3.55E-07", False),
])
def test_transient_end_just_either_side(ms_held, end, reached):
    text = log("good.log").replace("tran_end_s = 3.55E-07", f"tran_end_s = {end}")
    if reached:
        assert parse_output(text, ms_held)["fwd_bias_v"] == 0.322357
    else:
        with pytest.raises(BenchError, match="before 3.5[57]e-07 s"):
            parse_output(text, ms_held)


# deck text

def deck_for(name, cell="tile_sel", ms_held=False):
    subckt = probes.find_subckt(case(name), cell)
    devices = probes.body_devices(case(name), cell, selector_fwd.BODY, selector_fwd.INSTANCE)
    return write_deck(Path("/run/header.spice"), Path("/run/cells.spice"), subckt, devices, ms_held)


def test_deck_sources_and_analysis():
    lines = deck_for("tile_rc.spice").splitlines()
    assert lines[0].startswith("selector_fwd: tile_sel")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    for expected in [
        "xdut vx gate_m1 vout1 sel gate_ms pw dnw sub tile_sel",
        "vvx vx 0 pwl(0 0 2n 0 3n 2 305n 2 307n 1)",
        "vgate_m1 gate_m1 0 0",
        "vvout1 vout1 0 1.8",
        "vgate_ms gate_ms 0 pwl(0 3.6 303n 3.6 303.5n 0)",
        "vdnw dnw 0 4.2",
        "vsub sub 0 0",
        "smpw pw 0 mpw_on 0 mpw_switch",
        "vmpw_on mpw_on 0 pwl(0 1 0.99n 1 1n 0 304n 0 304.01n 1)",
        "tran 0.02n 357n 0 0.1n",
        'echo "fwd_bias_v = $&fwd_bias"',
        'echo "diode_peak_ua = $&diode_peak"',
    ]:
        assert expected in lines
    assert lines[-1] == ".end"


def test_deck_with_ms_held_keeps_ms_closed_and_mpw_open():
    lines = deck_for("tile_rc.spice", ms_held=True).splitlines()
    assert lines[0].endswith("MS held")
    assert "vgate_ms gate_ms 0 3.6" in lines
    assert "vmpw_on mpw_on 0 pwl(0 1 0.99n 1 1n 0)" in lines
    assert "vvx vx 0 pwl(0 0 2n 0 3n 2 303n 2 305n 1)" in lines


def test_deck_probes_every_device_at_its_own_nodes():
    text = deck_for("tile_rc.spice")
    saves = [line for line in text.splitlines() if line.startswith("save @")]
    assert saves == [f"save @m.xdut.{name}.m{NFET}[ibd] @m.xdut.{name}.m{NFET}[ibs]"
                     for name in ("x0", "x1", "x2", "x3")]

    # two junctions a device and the two well junctions
    assert text.count("let fwd_next = ") == 2 * 4 + 2 - 1
    assert "let fwd = v(xdut.pw__label4xt2) - v(xdut.s__label1xt0)" in text
    for junction in ["v(xdut.pw__label4xt2) - v(xdut.d__label0xt0)",
                     "v(xdut.pw__label4xt0) - v(sel)",
                     "v(pw) - v(sel)",
                     "v(pw) - v(xdut.pw__label4xt3)",
                     "v(pw) - v(dnw)",
                     "v(sub) - v(dnw)"]:
        assert f"let fwd_next = {junction}" in text
    assert text.count("let diode = diode + ") == 2 * 4


def test_deck_follows_the_port_order_of_the_netlist():
    assert "xdut sub dnw pw gate_ms sel vout1 gate_m1 vx tile_sel" in deck_for("tile_reordered.spice")


def test_deck_refuses_a_tile_without_sel():
    with pytest.raises(BenchError, match="the bench needs d g s sel gms pw dnw sub once each"):
        deck_for("tile_no_sel.spice")


# running maximum and forward sum, run in ngspice on plain waveforms

def run_waveforms(tmp_path, b_peak, lines):
    deck = "\n".join([
        "running maximum and forward sum on two waveforms",
        "va a 0 pwl(0 0 1n 0.5 2n 0)",
        f"vb b 0 pwl(0 0.2 1n 0.1 2n {b_peak})",
        "ra a 0 1k",
        "rb b 0 1k",
        ".control",
        "tran 0.01n 2n",
        *lines,
        'echo "peak_v = $&peak"',
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "waveforms.sp").write_text(deck)
    return output.read_figures(spice.run(tmp_path, "waveforms.sp", 60), ("peak_v",))["peak_v"]


# a peaks at 0.5 V at 1 ns; b at 2 ns, below a's peak or above it
@pytest.mark.parametrize("b_peak, expected", [(0.3, 0.5), (0.6, 0.6)])
@pytest.mark.parametrize("order", [1, -1])
def test_running_max_in_both_orders(tmp_path, b_peak, expected, order):
    lines = selector_fwd.running_max_lines("worst", ["v(a)", "v(b)"][::order])
    assert run_waveforms(tmp_path, b_peak, lines + ["let peak = vecmax(worst)"]) == pytest.approx(expected)


# only the parts above 0.25 V count: a gives 0.25 at 1 ns, b gives b_peak - 0.25 at 2 ns
@pytest.mark.parametrize("b_peak, expected", [(0.3, 0.25), (0.6, 0.35)])
@pytest.mark.parametrize("order", [1, -1])
def test_forward_sum_in_both_orders(tmp_path, b_peak, expected, order):
    lines = selector_fwd.forward_sum_lines("forward", ["(v(a) - 0.25)", "(v(b) - 0.25)"][::order])
    assert run_waveforms(tmp_path, b_peak, lines + ["let peak = vecmax(forward)"]) == pytest.approx(expected)


def test_empty_lists_fail():
    with pytest.raises(BenchError):
        selector_fwd.running_max_lines("worst", [])
    with pytest.raises(BenchError):
        selector_fwd.forward_sum_lines("forward", [])


# the command as signoff runs it, with ngspice replaced

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case("tile_rc.spice")))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    install_fake_ngspice(tmp_path, monkeypatch, case("good.log"))
    return monkeypatch


def test_main_prints_both_figures(signoff_env, capsys):
    assert selector_fwd.main(["--cell", "tile_sel", "--ms-held"]) == 0
    out = capsys.readouterr().out
    assert out == "fwd_bias_v = 0.322357\ndiode_peak_ua = 0.0962897\n"
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    assert (run_dir / "selector_fwd.sp").is_file()
    assert (run_dir / "selector_fwd.log").read_text() == log("good.log")


@pytest.mark.parametrize("setting, value, cause", [
    ("FAKE_NGSPICE_STATUS", "1", "ngspice exited with status 1"),
    ("FAKE_NGSPICE_LOG", str(case("missing_figure.log")), "printed no diode_peak_ua"),
    ("SIGNOFF_NETLIST", str(case("tile_no_sel.spice")), "the bench needs"),
    ("SIGNOFF_NETLIST", str(case("no_such_netlist.spice")), "SIGNOFF_NETLIST names"),
    ("SIGNOFF_HEADER", "", "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_DIR", "/nonexistent/run", "which is not a folder"),
])
def test_main_fails_with_reason(signoff_env, capsys, setting, value, cause):
    signoff_env.setenv(setting, value)
    assert selector_fwd.main(["--cell", "tile_sel", "--ms-held"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert cause in captured.err


def test_main_fails_on_a_cell_not_in_the_netlist(signoff_env, capsys):
    assert selector_fwd.main([]) == 1
    assert "subcircuit isolated_n5_nf106_w10_l0p5_sel is not in" in capsys.readouterr().err


# one real schematic run at tt, through the system python3 as signoff starts it

def test_schematic_run_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    python = shutil.which("python3")
    if python is None:
        pytest.fail("python3 is not on PATH")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"the kit's library {library} is missing")

    cell, text = netlist.isolated_subckt(**cells.M1)
    assert cell == selector_fwd.CELL
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text(f"* tt_27\n.lib {library} tt\n.option seed=1\n.temp 27\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_CORNER="tt_27")

    started = time.monotonic()
    result = subprocess.run([python, "-m", "medwell.benches.selector_fwd"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    seconds = time.monotonic() - started
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["fwd_bias_v", "diode_peak_ua"]
    for line in lines:
        value = float(line.split(" = ")[1])
        assert math.isfinite(value) and value >= 0
    print(f"schematic tt_27: {', '.join(lines)} in {seconds:.1f} s")
