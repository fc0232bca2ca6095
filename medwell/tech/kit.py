"""The sky130A kit under $PDK_ROOT and the model files that the hand calculations and the sizing read."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"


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
