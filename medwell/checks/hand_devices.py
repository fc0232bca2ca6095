"""Device figures of the sizing model at tt 27 C against signoff, the kit's parameters and an ac run."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from medwell.checks.ron_compare import CompareError, read_values
from medwell.sizing import devices
from medwell.sizing.devices import DeviceError
from medwell.tech.kit import KitError, pdk_root, read_text

DEVICES = Path("medwell/sizing/devices.csv")
VALUES = Path("build/signoff/primitives/spec/values.csv")
RUN_DIR = Path("build/hand_devices")
CORNER = "tt_27"

# figure of ours: (signoff row, tile); benches/ron.sp, iso_ron.sp and ioff.sp bias the tiles as
# devices.py biases the finger, with M1's p-well at 1.05 V
TILE_ROWS = {
    "rsp_mls": ("ron_mls_ohm", "mls"),
    "rsp_mb_vbat4v0": ("ron_mb_ohm", "mb"),
    "rsp_m1_vgs1v8": ("ron_m1_ohm", "m1"),
    "ioff_n": ("ioff_mls_nA", "mls"),
    "ioff_p": ("ioff_mb_nA", "mb"),
}

# Extracted wiring and contacts only add on-resistance, and a factor of two either way must
# fail. The band is ron_compare's, and signoff's tt_27 rows gave 1.091 (M1) to 1.164 (MB).
RON_BAND = (1.0, 1.3)

# The off current scales with width, apart from the junctions of the two end columns in each
# row (2 of 81 fingers in MLS, 2 of 33 in MB), which carry a whole diffusion column. Signoff's
# tt_27 rows came out 0.9999 and 1.0000 of ours, so the junctions add next to nothing, and
# 0.8 to 1.25 still fails a factor of two or a wrong unit prefix.
IOFF_BAND = (0.8, 1.25)

# The hand figure C_ox*(L - 2*DLC) + 2*(CGSO + CGSL) takes the whole swing as inversion and the
# LDD overlap as fully accumulated. From 0 V the channel only depletes until it inverts near
# V_T (about 0.8 V), so the charge-based figure is lower. With no channel charge at all below
# V_T it would be 0.72 of the hand figure, and it can never exceed it (the kit's CF is 0).
# Every ratio here is reference over ours, so the band is 1 to 1/0.7.
GATE_BAND = (1.0, 1 / 0.7)

# A trapezoidal mean over 11 biases sits within 1 % of the swing's charge for these convex
# junction curves, so 10 % catches a missing junction or overlap term, not the method.
DRAIN_BAND = (0.9, 1.1)
AC_BIASES = tuple(round(0.42 * step, 2) for step in range(11))
AC_FREQUENCY_HZ = 1e6

# kit files under $PDK_ROOT
COMBINED = "sky130A/libs.tech/combined/continuous"
MODEL_FILE = f"{COMBINED}/models_fet.spice"
GLOBAL_FILE = f"{COMBINED}/models_global.spice"
FET_PARAMETERS = f"{COMBINED}/parameters_fet_tt.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
TOX_RATIO = "sw_func_tox_hv_ratio"
EPSILON_0 = 8.8541878128e-12

SUBCKT_START = re.compile(rf"^\.subckt\s+{NFET}\s", re.IGNORECASE)
MODEL_START = re.compile(r"^\.model\s+(\S+)\s+nmos\b", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|\S+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALED = re.compile(rf"^\{{({NUMBER})/{TOX_RATIO}\}}$")
CORNER_PARAMETER = re.compile(rf"^\.param\s+sw_tox_hv_corner\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}")
NOMINAL_PARAMETER = re.compile(rf"^\+?\s*sw_tox_hv_nom\s*=\s*({NUMBER})\s*$")


@dataclass(frozen=True)
class Row:
    figure: str
    ours: float
    reference: float
    unit: str
    band: tuple[float, float]
    source: str

    @property
    def ratio(self) -> float:
        return self.reference / self.ours

    @property
    def inside(self) -> bool:
        return self.band[0] <= self.ratio <= self.band[1]


def tile_width_um(name: str) -> float:
    _, nf, wf, _ = devices.tile(name)
    return nf * wf


# tiles against signoff
def tile_rows(table: devices.DeviceTable, values: Path, corner: str = CORNER) -> list[Row]:
    names = tuple(row for row, _ in TILE_ROWS.values())
    extracted = read_values(values, corner, names)
    rows = []
    for figure, (name, tile) in TILE_ROWS.items():
        width = tile_width_um(tile)
        value = table.value(corner, figure)
        if figure.startswith("rsp"):
            rows.append(Row(figure, value / width, extracted[name], "ohm", RON_BAND,
                            f"signoff {name.rsplit('_', 1)[0]}"))
        else:
            rows.append(Row(figure, value * width / 1000, extracted[name], "nA", IOFF_BAND,
                            f"signoff {name.rsplit('_', 1)[0]}"))
    return rows


# gate charge against the kit's parameters
def model_parameters(path: Path, width_um: float, length_um: float) -> dict[str, str]:
    """Parameters of the nfet_g5v0d10v5 bin that holds W and L, as written."""
    text = read_text(path)
    lines, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if SUBCKT_START.match(stripped):
            inside = True
        elif inside and stripped.lower().startswith(".ends"):
            break
        elif inside:
            lines.append(stripped)
    else:
        raise CompareError(f"{path} holds no complete subcircuit {NFET}")

    models, current = [], None
    for line in lines:
        match = MODEL_START.match(line)
        if match:
            current = {}
            models.append((match.group(1), current))
        elif current is not None and line.startswith("+"):
            current.update(ASSIGNMENT.findall(line[1:]))

    width, length = width_um * 1e-6, length_um * 1e-6
    found = []
    for name, parameters in models:
        try:
            bounds = [float(parameters[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise CompareError(f"{path}: model {name} lacks a numeric lmin, lmax, wmin or wmax") from None
        if bounds[0] <= length < bounds[1] and bounds[2] <= width < bounds[3]:
            found.append((name, parameters))
    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} bins of {NFET} hold W {width_um:g} um, L {length_um:g} um, not one")
    name, parameters = found[0]
    return dict(parameters, model=name)


def number(parameters: dict[str, str], key: str, where: str) -> float:
    text = parameters.get(key)
    if text is None:
        raise CompareError(f"{where} sets no {key}")
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{where}: {key} = {text} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {key} = {text} is not finite")
    return value


def tox_ratio(root: Path) -> float:
    """sw_tox_hv_corner at tt over sw_tox_hv_nom; corner_factor is 1 in the tt section."""
    corner = [match for line in read_text(root / FET_PARAMETERS).splitlines()
              if (match := CORNER_PARAMETER.match(line.strip()))]
    nominal = [match for line in read_text(root / GLOBAL_FILE).splitlines()
               if (match := NOMINAL_PARAMETER.match(line.strip()))]
    if len(corner) != 1:
        raise CompareError(f"{root / FET_PARAMETERS} sets sw_tox_hv_corner {len(corner)} times "
                           "as {nominal+corner_factor*shift}, not once")
    if len(nominal) != 1:
        raise CompareError(f"{root / GLOBAL_FILE} sets sw_tox_hv_nom {len(nominal)} times, not once")
    return (float(corner[0].group(1)) + float(corner[0].group(2))) / float(nominal[0].group(1))


def gate_hand(root: Path, width_um: float, length_um: float) -> tuple[float, dict]:
    """C_ox*(L - 2*DLC) + 2*(CGSO + CGSL) in fF/um, and the kit figures it used."""
    path = root / MODEL_FILE
    parameters = model_parameters(path, width_um, length_um)
    where = f"{path} model {parameters['model']}"
    ratio = tox_ratio(root)

    def overlap(key):
        text = parameters.get(key, "")
        match = SCALED.match(text)
        if not match:
            raise CompareError(f"{where}: {key} = {text or 'nothing'} is not {{number/{TOX_RATIO}}}")
        return float(match.group(1)) / ratio

    toxe = number(parameters, "toxe", where)
    epsrox = number(parameters, "epsrox", where)
    dlc = number(parameters, "dlc", where)
    if parameters.get("capmod") != "2":
        raise CompareError(f"{where}: capmod = {parameters.get('capmod')}, not 2, which this figure assumes")
    cgso, cgdo, cgsl, cgdl = (overlap(key) for key in ("cgso", "cgdo", "cgsl", "cgdl"))

    oxide = epsrox * EPSILON_0 / toxe                   # F/m2
    channel = oxide * (length_um * 1e-6 - 2 * dlc)      # F/m of width
    overlaps = cgso + cgdo + cgsl + cgdl
    used = {"model": parameters["model"], "toxe": toxe, "dlc": dlc, "cgso": cgso, "cgsl": cgsl,
            "oxide_ff_um2": oxide * 1e3, "channel_ff_um": channel * 1e9, "overlap_ff_um": overlaps * 1e9}
    return (channel + overlaps) * 1e9, used


# drain charge against a small-signal run
def ac_deck(corner: devices.Corner) -> str:
    width, length, junctions = devices.finger("mls")
    lines = [f"Small-signal drain capacitance of one MLS finger at {corner.name}",
             "",
             f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}",
             f".temp {corner.temp_c}",
             "",
             f"xm d 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width:g} l={length:g} {junctions}",
             "vd d 0 dc 0 ac 1",
             "",
             ".control",
             f"option gmin={devices.GMIN:g}"]
    for index, bias in enumerate(AC_BIASES):
        lines += [f"alter vd dc = {bias:g}",
                  f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
                  f"let cac{index} = abs(imag(i(vd))) / (2 * pi * {AC_FREQUENCY_HZ:g}) / {width:g} * 1e15",
                  f'echo "cac{index} = $&cac{index}"']
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def drain_ac(run_dir: Path, corner_name: str = CORNER, timeout_s: float = devices.TIMEOUT_S) -> float:
    """Mean small-signal drain capacitance over 0 to 4.2 V in fF/um, trapezoidal in the bias."""
    corner = devices.select_corners(corner_name)[0]
    names = [f"cac{index}" for index in range(len(AC_BIASES))]
    try:
        figures = devices.run_deck(ac_deck(corner), run_dir, names, f"small-signal run at {corner.name}", timeout_s)
    except DeviceError as error:
        raise CompareError(str(error)) from None
    values = [figures[name] for name in names]
    area = sum((values[i] + values[i + 1]) / 2 * (AC_BIASES[i + 1] - AC_BIASES[i]) for i in range(len(values) - 1))
    return area / (AC_BIASES[-1] - AC_BIASES[0])


def print_rows(rows: list[Row]) -> None:
    print(f"{'figure':<16}{'ours':>12}{'reference':>12}  {'unit':<6}{'ratio':>8}  {'band':<12}reference from")
    for row in rows:
        verdict = "ok" if row.inside else "OUTSIDE"
        band = f"{row.band[0]:.3g} to {row.band[1]:.3g}"
        print(f"{row.figure:<16}{row.ours:>12.5g}{row.reference:>12.5g}  {row.unit:<6}{row.ratio:>8.4f}  "
              f"{band:<12}{row.source}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", type=Path, default=DEVICES, help=f"device table (default {DEVICES})")
    parser.add_argument("--values", type=Path, default=VALUES,
                        help=f"signoff's spec/values.csv (default {VALUES})")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--timeout", type=float, default=devices.TIMEOUT_S)
    args = parser.parse_args(argv)

    # tables first, so a missing one costs no simulation
    try:
        table = devices.load(args.devices)
        rows = tile_rows(table, args.values)
        root = pdk_root()
        width, length, _ = devices.finger("mls")
        hand, used = gate_hand(root, width, length)
        rows.append(Row("cg_mls", table.value(CORNER, "cg_mls"), hand, "fF/um", GATE_BAND,
                        f"C_ox*(L - 2*DLC) + 2*(CGSO + CGSL), {used['model']}"))
        mean = drain_ac(args.run_dir, CORNER, args.timeout)
        rows.append(Row("cd_mls", table.value(CORNER, "cd_mls"), mean, "fF/um", DRAIN_BAND,
                        f"ac mean over {len(AC_BIASES)} drain biases"))
    except (CompareError, DeviceError, KitError) as error:
        print(f"hand_devices: ERROR {error}", file=sys.stderr)
        return 2

    print(f"kit at tt: toxe {used['toxe']:g} m, DLC {used['dlc']:g} m, CGSO {used['cgso']:g} F/m, "
          f"CGSL {used['cgsl']:g} F/m; channel {used['channel_ff_um']:.4g} fF/um, "
          f"overlap {used['overlap_ff_um']:.4g} fF/um")
    print_rows(rows)
    failed = [row.figure for row in rows if not row.inside]
    if failed:
        print(f"hand_devices: FAIL {', '.join(failed)}")
        return 1
    print("hand_devices: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
