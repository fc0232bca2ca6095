"""The sky130A kit under $PDK_ROOT and the model files that the hand calculations and the sizing read."""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
COMBINED_LIB = "libs.tech/combined/sky130.lib.spice"

RESCAP = ("low", "high")
LIB_SECTION = re.compile(r"^\.lib\s+(\w+)\s*$(.*?)^\.endl\s+\1\s*$", re.MULTILINE | re.DOTALL)


class KitError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's model files cannot be read")
    return Path(root)


def kit_root() -> Path:
    return pdk_root() / KIT


def read_text(path: Path) -> str:
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path} cannot be read: {error}") from None


# cap_mim_m3_1 at tt, under the kit root; each parameter's file is under libs.tech/combined
MIM_PARAMETER_FILES = {
    "camimc": "rescap/res_typical__cap_typical__lin.spice",
    "cpmimc": "rescap/res_typical__cap_typical__lin.spice",
    "tol_m3": "rescap/res_typical__cap_typical.spice",
    "m3_dw": "continuous/models_resistors.spice",
}
MIM_MODEL_FILE = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"

# the model's lines that the unit capacitance follows
MIM_MODEL_LINES = (
    ".param wc = 'w+m3_dw*1e6+tol_m3*1e6'",
    ".param lc = 'l+m3_dw*1e6+tol_m3*1e6'",
    ".param carea = 'camimc*(wc)*(lc)'",
    ".param cperim = 'cpmimc*((wc)+(lc))*2'",
)

SUFFIXES = {"": 1.0, "u": 1e-6}


@dataclass(frozen=True)
class MimModel:
    area_f_per_um2: float
    perimeter_f_per_um: float
    shrink_um: float          # m3_dw + tol_m3, added to w and l

    def unit_farad(self, width_um, length_um):
        width, length = width_um + self.shrink_um, length_um + self.shrink_um
        return self.area_f_per_um2 * width * length + self.perimeter_f_per_um * 2 * (width + length)


def parameter(text: str, name: str, path) -> float:
    """One '+ name = value' assignment, with an optional u suffix."""
    found = re.findall(rf"^\+\s*{name}\s*=\s*(\S+?)\s*(?:;.*)?$", text, re.MULTILINE)
    if len(found) != 1:
        raise KitError(f"{path} assigns {name} {len(found)} times, not once")
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)", found[0])
    if not match:
        raise KitError(f"{path}: {name} = {found[0]!r} is not a number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def read_mim_model(root: Path) -> MimModel:
    """cap_mim_m3_1's coefficients at tt from the kit under root."""
    model_path = root / MIM_MODEL_FILE
    model_text = read_text(model_path)
    for line in MIM_MODEL_LINES:
        if line not in model_text:
            raise KitError(f"{model_path} no longer holds {line}, which the unit capacitance follows")
    values = {}
    for name, relative in MIM_PARAMETER_FILES.items():
        path = root / "libs.tech" / "combined" / relative
        values[name] = parameter(read_text(path), name, path)
    return MimModel(values["camimc"], values["cpmimc"], (values["m3_dw"] + values["tol_m3"]) * 1e6)


# corner sections of the combined library

def locked_rescap(path: Path) -> dict[str, tuple[str, str]]:
    """(res, cap) of each corner of a limits file that sets them."""
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path} cannot be read: {error}") from None
    rescap = {}
    for entry in entries:
        if "name" not in entry:
            raise KitError(f"{path}: a [[corner]] has no name")
        res, cap = entry.get("res"), entry.get("cap")
        if res is None and cap is None:
            continue
        if res not in RESCAP or cap not in RESCAP:
            raise KitError(f"{path}: corner {entry.get('name')} has res {res!r} and cap {cap!r}")
        rescap[entry["name"]] = (res, cap)
    return rescap


def kit_header(process: str, rescap: tuple[str, str] | None, library: Path) -> str:
    """The library's section for the process, with its resistors and capacitors at rescap if given."""
    try:
        text = library.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"the kit's library cannot be read: {error}") from None
    sections = {match.group(1): match.group(2) for match in LIB_SECTION.finditer(text)}
    if process not in sections:
        raise KitError(f"{library} has no section {process}")
    body = sections[process]
    if rescap is not None:
        res, cap = rescap
        for nominal in ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical"):
            if nominal not in body:
                raise KitError(f"{library}: section {process} does not name {nominal}")
        body = body.replace("parameters_res_nom", f"parameters_res_{res}")
        body = body.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        body = body.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    lines = []
    for line in body.strip().splitlines():
        if line.startswith(".include "):
            line = f".include {library.parent / line.split(maxsplit=1)[1]}"
        lines.append(line)
    return "\n".join(lines)
