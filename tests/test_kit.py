import os
import shutil
from pathlib import Path

import pytest

from medwell.tech import kit
from medwell.tech.kit import MIM_MODEL_FILE, MIM_PARAMETER_FILES, KitError, read_mim_model

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

LINEAR = "libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
TYPICAL = "libs.tech/combined/rescap/res_typical__cap_typical.spice"


# the kit's root
def test_kit_root_is_sky130a_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.pdk_root() == tmp_path
    assert kit.kit_root() == tmp_path / "sky130A"


@pytest.mark.parametrize("value", [None, ""])
def test_missing_pdk_root_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_read_text_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        kit.read_text(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"+ camimc = 2e-15\n\xff\xfe\n")
    with pytest.raises(KitError, match="cannot be read"):
        kit.read_text(garbled)


# cap_mim_m3_1 at tt
def test_mim_model_at_tt():
    model = read_mim_model(KIT)
    assert model.area_f_per_um2 == pytest.approx(2.0e-15)
    assert model.perimeter_f_per_um == pytest.approx(0.19e-15)
    assert model.shrink_um == pytest.approx(-0.025)

    # hand calculation: 2 fF/um2 * 9.975^2 + 0.19 fF/um * 4 * 9.975
    assert model.unit_farad(10, 10) == pytest.approx(206.58225e-15, rel=1e-9)


@pytest.fixture
def kit_copy(tmp_path):
    """The files the MiM reader reads, copied into a kit tree of our own."""
    root = tmp_path / "sky130A"
    for relative in [MIM_MODEL_FILE, *(f"libs.tech/combined/{path}" for path in MIM_PARAMETER_FILES.values())]:
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(KIT / relative, target)
    return root


def spoil(root, relative, old, new):
    path = root / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_kit_copy_reads(kit_copy):
    assert read_mim_model(kit_copy) == read_mim_model(KIT)


@pytest.mark.parametrize("relative, old, new, message", [
    (LINEAR, "+ camimc=", "+ camimx=", "camimc 0 times"),
    (LINEAR, "+ cpmimc = 0.19e-15", "+ cpmimc = 0.19e-15\n+ cpmimc = 0.19e-15", "cpmimc 2 times"),
    (LINEAR, "cpmimc = 0.19e-15", "cpmimc = 0.19f-15", "is not a number"),
    (TYPICAL, "+ tol_m3 = 0.0", "+ tol_m3 = zero", "is not a number"),
    (MIM_MODEL_FILE, "cpmimc*((wc)+(lc))*2", "cpmimc*((wc)+(lc))", "no longer holds"),
])
def test_spoiled_kit_fails(kit_copy, relative, old, new, message):
    spoil(kit_copy, relative, old, new)
    with pytest.raises(KitError, match=message):
        read_mim_model(kit_copy)


def test_missing_model_file_fails(kit_copy):
    (kit_copy / MIM_MODEL_FILE).unlink()
    with pytest.raises(KitError, match="does not exist"):
        read_mim_model(kit_copy)
