import os
import re
from pathlib import Path

import pytest

from medwell import cells, spice
from medwell.benches import probes
from medwell.output import read_figures
from medwell.benches.probes import ProbeError, body_devices, find_subckt, net_vector
from medwell.primitives import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "probes"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
TOLERANCE = 0.10


def case(name):
    return CASES / name


def names(devices):
    return [device.name for device in devices]


# netlist reading

def test_two_devices_on_the_body_and_not_the_third():
    devices = body_devices(case("two_on_body.spice"), "tile_a", "PW", "xdut")
    assert names(devices) == ["x0", "x1"]

    first, second = devices
    assert (first.drain, first.gate, first.source, first.bulk) == (
        "d__label0xt0", "g__label1xt1", "s__label2xt0", "pw__label3xt0")
    assert first.model == NFET
    assert first.ibd == f"@m.xdut.x0.m{NFET}[ibd]"
    assert first.ibs == f"@m.xdut.x0.m{NFET}[ibs]"
    assert second.bulk == "pw"


def test_other_body_net_finds_the_third():
    devices = body_devices(case("two_on_body.spice"), "tile_a", "SUB", "xdut")
    assert names(devices) == ["x2"]


def test_text_in_place_of_a_path():
    text = case("two_on_body.spice").read_text()
    assert names(body_devices(text, "tile_a", "pw", "xdut")) == ["x0", "x1"]


def test_nested_instance_path():
    devices = body_devices(case("two_on_body.spice"), "tile_a", "PW", "x1.xdut")
    assert devices[0].ibd == f"@m.x1.xdut.x0.m{NFET}[ibd]"


def test_no_device_on_the_body_fails():
    with pytest.raises(ProbeError, match="no MOSFET of tile_b has its bulk on net pw"):
        body_devices(case("none_on_body.spice"), "tile_b", "pw", "xdut")


@pytest.mark.parametrize("name, cell, cause", [
    ("too_few_nodes.spice", "tile_c", "a MOSFET has 4 nodes, this has 3"),
    ("no_model.spice", "tile_d", "no model"),
    ("other_fet.spice", "tile_k", "inner device name is not known"),
    ("hierarchical.spice", "tile_l", "only flat netlists"),
    ("bare_mosfet.spice", "tile_m", "bare MOSFET"),
    ("multiplier.spice", "tile_q", "x1 has a multiplier"),
])
def test_garbled_or_unprobeable_line_fails(name, cell, cause):
    with pytest.raises(ProbeError, match=cause):
        body_devices(case(name), cell, "PW", "xdut")


def test_missing_file_fails():
    with pytest.raises(ProbeError, match="does not exist"):
        body_devices(case("no_such_netlist.spice"), "tile_a", "PW", "xdut")


def test_missing_subckt_fails():
    with pytest.raises(ProbeError, match="subcircuit tile_z is not in .* holds tile_a"):
        body_devices(case("two_on_body.spice"), "tile_z", "PW", "xdut")


@pytest.mark.parametrize("name, cause", [
    ("no_ends.spice", "has no .ends"),
    ("ends_alone.spice", ".ends without .subckt"),
    ("nested.spice", ".subckt inside tile_i"),
    ("leading_continuation.spice", "nothing to continue"),
])
def test_unbalanced_or_broken_structure_fails(name, cause):
    with pytest.raises(ProbeError, match=re.escape(cause)):
        probes.read_netlist(case(name))


def test_rc_pieces_match_and_a_longer_name_does_not():
    devices = body_devices(case("prefix_pieces.spice"), "tile_e", "PW", "xdut")
    assert names(devices) == ["x0", "x3"]
    assert names(body_devices(case("prefix_pieces.spice"), "tile_e", "PWX", "xdut")) == ["x1", "x2"]


def test_a_longer_port_claims_its_own_pieces():
    assert names(body_devices(case("longer_port.spice"), "tile_p", "PW", "xdut")) == ["x0"]
    assert names(body_devices(case("longer_port.spice"), "tile_p", "PW_", "xdut")) == ["x1"]


def test_continuation_lines_comments_and_case():
    cell = find_subckt(case("continuation.spice"), "TILE_F")
    assert cell.ports == ("d", "g", "s", "pw", "sub")
    (device,) = body_devices(case("continuation.spice"), "tile_f", "PW", "xdut")
    assert (device.name, device.drain, device.gate, device.source, device.bulk, device.model) == (
        "x0", "d__label0xt0", "g__label1xt0", "s__label2xt0", "pw__label3xt0", NFET)


def test_capacitor_and_resistor_on_the_body_are_not_body_devices():
    assert names(body_devices(case("passives_on_body.spice"), "tile_r", "PW", "xdut")) == ["x0"]


def test_diode_on_the_body_fails():
    with pytest.raises(ProbeError, match=r"x1 \(sky130_fd_pr__diode_pw2nd_05v5\) has a junction on net PW"):
        body_devices(case("diode_on_body.spice"), "tile_o", "PW", "xdut")


@pytest.mark.parametrize("instance", ["dut", "xdut.m1", ""])
def test_instance_path_must_be_x_instances(instance):
    with pytest.raises(ProbeError, match="instance path"):
        body_devices(case("two_on_body.spice"), "tile_a", "PW", instance)


def test_net_vector_ports_and_inner_nodes():
    cell = find_subckt(case("two_on_body.spice"), "tile_a")
    connections = {"D": "vx", "G": "gate", "S": "vout1", "PW": "well", "SUB": "0"}
    assert net_vector(cell, connections, "xdut", "PW") == "v(well)"
    assert net_vector(cell, connections, "xdut", "pw__label3xt0") == "v(xdut.pw__label3xt0)"
    with pytest.raises(ProbeError, match="port sub of tile_a has no bench net"):
        net_vector(cell, {"D": "vx"}, "xdut", "SUB")


# ammeter on a brought-out p-well against the summed probe vectors

def within(value, reference, tolerance=TOLERANCE):
    return reference != 0 and abs(value - reference) <= tolerance * abs(reference)


def test_within_limit_both_sides_and_sign():
    assert within(1.099, 1.0) and within(0.901, 1.0)
    assert not within(1.101, 1.0) and not within(0.899, 1.0)
    assert not within(-1.0, 1.0) and not within(1.0, -1.0)
    assert not within(0.0, 0.0)


def kit_library():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"the kit's library {library} is missing")
    return library


def ammeter_deck(library, netlist_path, cell, devices, pw_v, drain_v, source_v):
    lines = [
        f"body-diode probe against an ammeter, p-well {pw_v} V, D {drain_v} V, S {source_v} V",
        f".lib {library} tt",
        ".temp 27",
        f".include {netlist_path}",
        f"xdut d g s sel gms pw dnw sub {cell}",
        f"vd d 0 {drain_v}",
        f"vs s 0 {source_v}",
        "vg g 0 0",
        "vgms gms 0 0",
        "vdnw dnw 0 1.5",
        "vsub sub 0 0",
        f"vpw pw_feed 0 {pw_v}",
        "vammeter pw_feed pw 0",
        ".control",
        "op",
        "let probe_sum = 0",
    ]
    lines += [f"let probe_sum = probe_sum + {device.ibd} + {device.ibs}" for device in devices]
    lines += [
        "let ammeter = i(vammeter)",
        'echo "probe_sum_a = $&probe_sum"',
        'echo "ammeter_a = $&ammeter"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# D and S apart at the second point, so the two junctions carry unequal currents
BIAS_POINTS = [(0.6, 0.0, 0.0), (0.6, 0.0, 0.3)]


@pytest.mark.parametrize("pw_v, drain_v, source_v", BIAS_POINTS)
def test_probe_sum_matches_ammeter(tmp_path, pw_v, drain_v, source_v):
    library = kit_library()
    cell, text = netlist.isolated_subckt(**cells.M1)
    netlist_path = tmp_path / f"{cell}.spice"
    netlist_path.write_text(text)
    devices = body_devices(netlist_path, cell, "PW", "xdut")
    assert len(devices) == 109

    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "ammeter.sp").write_text(
        ammeter_deck(library, netlist_path, cell, devices, pw_v, drain_v, source_v))
    figures = read_figures(spice.run(run_dir, "ammeter.sp", 300), ("probe_sum_a", "ammeter_a"))
    probe_sum, ammeter = figures["probe_sum_a"], figures["ammeter_a"]

    # microamps, so gmin (1e-12 S) and numerical noise are out of the picture
    assert ammeter > 10e-6
    assert within(probe_sum, ammeter), f"probes {probe_sum:g} A against ammeter {ammeter:g} A"
    assert not within(-probe_sum, ammeter)
