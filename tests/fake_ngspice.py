"""A stand-in ngspice on PATH that prints a stored log, so a run path is tested without a simulation."""

import shutil
from pathlib import Path

SCRIPT = Path(__file__).parent / "cases" / "fake_ngspice.sh"


def install(tmp_path, monkeypatch, log):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    shutil.copy(SCRIPT, bin_dir / "ngspice")
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))
    monkeypatch.delenv("FAKE_NGSPICE_SLEEP", raising=False)
    monkeypatch.delenv("FAKE_NGSPICE_STATUS", raising=False)
