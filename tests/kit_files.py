"""Copies of the kit's model files that a test may spoil, under a PDK_ROOT of its own."""

import os
import shutil
from pathlib import Path

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def copy(tmp_path, monkeypatch, names):
    for name in names:
        target = tmp_path / "kit" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(KIT_ROOT / name, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path / "kit"


def spoil(root, name, old, new):
    path = root / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
