"""Layout export: laygo2's Magic interface writes the Tcl, and Magic writes the GDS."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import laygo2.interface.magic
from laygo2.object.database import Design, Library

LIBNAME = "medwell"
MAGIC_TIMEOUT_S = 600


class ExportError(RuntimeError):
    pass


def magic_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExportError("PDK_ROOT is not set, so the sky130A Magic technology cannot be found")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise ExportError(f"{rcfile} is missing")
    return rcfile


def magic_script(cellname, objects, workdir, gds_path):
    """The Tcl that paints one cell and writes its GDS."""
    design = Design(name=cellname, libname=LIBNAME)
    for index, item in enumerate(objects):
        if getattr(item, "name", None) is None:
            item.name = f"shape_{index}"
        design.append(item)
    library = Library(name=LIBNAME)
    library.append(design)
    body = laygo2.interface.magic.export(
        library, cellname=cellname, libpath=str(workdir), scale=0.001, tech_library="sky130A")

    # laygo2 writes microns at four decimals; Magic must read them as microns on the internal grid
    lines = ["units microns", "snap internal", body,
             f"cellname rename {LIBNAME}_{cellname} {cellname}",
             f"load {cellname}",
             f"gds write {gds_path}",
             "quit -noprompt", ""]
    return "\n".join(lines)


def write_gds(cellname, objects, gds_path):
    """Run Magic on the exported script; the GDS appears only if Magic wrote it in full."""
    gds_path = Path(gds_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    rcfile = magic_rcfile()
    magic = shutil.which("magic")
    if magic is None:
        raise ExportError("magic is not on PATH")

    with tempfile.TemporaryDirectory(prefix=f"export_{cellname}_") as scratch:
        scratch = Path(scratch)
        staged = scratch / f"{cellname}.gds"
        script = scratch / "export.tcl"
        script.write_text(magic_script(cellname, objects, scratch, staged))
        try:
            result = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                cwd=scratch, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S,
                env={**os.environ, "HOME": str(scratch)})
        except subprocess.TimeoutExpired:
            raise ExportError(f"Magic did not finish {cellname} in {MAGIC_TIMEOUT_S} s") from None
        (scratch / "magic.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not staged.is_file() or staged.stat().st_size == 0:
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
            raise ExportError(f"Magic failed on {cellname} (exit {result.returncode}):\n{tail}")
        shutil.move(staged, gds_path)
    return gds_path
