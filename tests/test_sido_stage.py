"""Static checks of the stage netlist against the sizing and of its controller."""

import itertools
from collections import Counter
import re
import tomllib
from pathlib import Path

import pytest

from medwell.benches.cell_sim import TILE_PREFIXES
from medwell.cells import tile_subckt
from medwell.sizing import drawn

STAGE = Path("cells/sido_stage.spice")
CONTROL = Path("benches/control/sido_control.sp")
SIZES = tomllib.loads(Path("medwell/sizing/sizes.toml").read_text())
PORTS = ("VX VIN VOUT1 VBAT VDDL VDDH GND EN_LS EN_1 EN_B EN_D EN_PW EN_S EN_CL CK_G VDDG "
         "SNS_LS SNS_1 SNS_B").split()
IDEAL = re.compile(r"^[rclvibefgh]", re.IGNORECASE)
SWITCH = {"nfet_g5v0d10v5": "n5", "pfet_g5v0d10v5": "p5"}
INPUTS = ("vout1_hi", "vbat_hi", "vddg_ok", "vin_high_start")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text):
    """Ports and body lines of every subcircuit, without comments and blank lines."""
    found, name = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            name = tokens[1]
            found[name] = (tokens[2:], [])
        elif tokens[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def instances(body):
    """Instance name, nets and cell of each line; the cell is the last token that is not a parameter."""
    rows = {}
    for line in body:
        tokens = [token for token in line.split() if "=" not in token]
        rows[tokens[0]] = (tokens[1:-1], tokens[-1])
    return rows


def our_cells():
    found = {}
    for path in sorted(Path("cells").glob("*.spice")):
        found.update({name: ports for name, (ports, _) in subckts(path.read_text()).items()})
    return found


def dimension(value):
    return f"{value:g}".replace(".", "p")


def tile(size, prefix):
    return f"{prefix}_nf{size['nf']}_w{dimension(size['wf'])}_l{dimension(size['l'])}"


def tile_width(name):
    match = re.search(r"_nf(\d+)_w(\d+(?:p\d+)?)_", name)
    return int(match.group(1)) * float(match.group(2).replace("p", "."))


@pytest.fixture(scope="module")
def stage():
    return subckts(STAGE.read_text())["sido_stage"]


# ports and instances
def test_the_stage_ports_are_in_order(stage):
    assert stage[0] == PORTS


def test_the_stage_holds_our_cells_and_tiles_only(stage):
    cells = our_cells()
    for line in stage[1]:
        assert line[0] in "xX" and not IDEAL.match(line), line
        assert not any(token.lower().startswith("m=") for token in line.split()), line

    for name, (nets, cell) in instances(stage[1]).items():
        if cell in cells:
            ports = cells[cell]
            assert cell != "sido_stage", name
        else:
            assert cell.startswith(TILE_PREFIXES), name
            ports = subckts(tile_subckt(cell))[cell][0]
        assert len(nets) == len(ports), name


def test_the_switches_are_the_sized_tiles(stage):
    cells = instances(stage[1])
    for name, switch in (("XMLS", "mls"), ("XMB", "mb"), ("XMD", "md")):
        size = SIZES[switch]
        assert cells[name][1] == tile(size, f"switch_{SWITCH[size['device']]}"), name

    pwell = instances(subckts(Path("cells/pwell_network.spice").read_text())["pwell_network"][1])
    m1 = SIZES["m1"]
    assert m1["device"] == "nfet_g5v0d10v5"
    assert pwell["XM1"][1] == tile(m1, "isolated_n5") + "_sel" == "isolated_n5_nf106_w10_l0p5_sel"


# controller and bench
def test_the_bench_peak_current_is_the_sized_one():
    match = re.search(r"^\.param i_pk = ([0-9.]+)m$", Path("benches/power.sp").read_text(), re.MULTILINE)
    assert float(match.group(1)) * 1e-3 == pytest.approx(SIZES["i_pk_ma"] * 1e-3, rel=1e-9)


def test_the_replica_ratios_are_near_the_width_ratios(stage):
    divisors = dict(re.findall(r"^bref_(\w+) .*/ (\d+)\}", CONTROL.read_text(), re.MULTILINE))
    cells = instances(stage[1])

    # measured ratios sit 7 to 8 % above the drawn width ratio
    for reference, switch, replica in (("ls", "mls", "XSLS"), ("1", "m1", "XS1"), ("b", "mb", "XSB")):
        widths = SIZES[switch]["nf"] * SIZES[switch]["wf"] / tile_width(cells[replica][1])
        assert int(divisors[reference]) == pytest.approx(widths, rel=0.10), reference


def test_the_priority_tables_route_each_packet():
    text = CONTROL.read_text()
    tables = dict(re.findall(r'^\.model (\w+) d_lut\(table_values="([01]{16})"', text, re.MULTILINE))
    routes = {}
    for inputs, output, model in re.findall(r"^aroute_\w+ \[([^\]]+)\] (\w+) (\w+)$", text, re.MULTILINE):
        assert tuple(inputs.split()) == INPUTS, output
        routes[output] = tables[model]
    assert set(routes) == {"route_1", "route_b", "start_exception"}

    # the first input is the least significant bit of the table's index
    for index, bits in enumerate(itertools.product((False, True), repeat=4)):
        vin_high_start, vddg_ok, vbat_hi, vout1_hi = bits
        state = {output: routes[output][index] == "1" for output in routes}
        exception = vin_high_start and not vbat_hi
        assert state["route_1"] == (not vout1_hi and vddg_ok and not exception), bits
        assert state["route_b"] == ((vout1_hi and not vbat_hi) or exception), bits
        assert state["start_exception"] == exception, bits
        assert not (state["route_1"] and state["route_b"]), bits


def test_the_area_model_counts_the_cells_of_the_stage_netlist():
    _, instances = drawn.cell("sido_stage")
    cells = Counter(item.cell for item in instances if not item.cell.startswith(TILE_PREFIXES))
    assert cells == Counter(dict(drawn.STAGE_CELLS))
