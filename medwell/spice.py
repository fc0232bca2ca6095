"""One ngspice batch run of a deck in its own folder."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

# one thread a run, and the KLU solver, which is about four times faster on extracted netlists
BASE_INIT = ("set num_threads=1", "option klu")

# the kit's models need HSPICE compatibility, as signoff's own runs have
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|timestep too small"
                        r"|simulation\(s\) aborted|no such vector|is not available", re.IGNORECASE)

TAIL_LINES = 10


class SpiceError(Exception):
    pass


def logical_lines(text: str, comment=None) -> list[tuple[int, str]]:
    """(number of the first line, line) of a netlist, comments dropped and continuation lines joined.

    comment, a pattern, removes inline comments. A continuation with nothing before it raises
    ValueError naming its line number.
    """
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if comment is not None:
            line = comment.sub("", line).strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(number)
            first, previous = lines[-1]
            lines[-1] = (first, f"{previous} {line[1:].strip()}")
            continue
        if line:
            lines.append((number, line))
    return lines


def log_path(deck: Path) -> Path:
    return deck.with_suffix(".log")


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-TAIL_LINES:])


def _fail(deck: Path, reason: str, text: str | None = None) -> SpiceError:
    if text is None:
        return SpiceError(f"{deck}: {reason}")
    return SpiceError(f"{deck}: {reason} (log {log_path(deck)}); its last lines:\n{_tail(text)}")


def error_lines(text: str) -> list[tuple[int, str]]:
    """(line number, line) of every line where ngspice reports an error."""
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
            if ERROR_LINE.search(line)]


def _wait(process: subprocess.Popen, timeout_s: float) -> tuple[int | None, float]:
    """(exit status or None after the hang guard, the child's CPU seconds, user and system)."""
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, usage.ru_utime + usage.ru_stime
        time.sleep(0.05)


def run(run_dir: Path | str, deck_name: str, timeout_s: float, init=KIT_INIT, usage: dict | None = None) -> str:
    """Output of ngspice -b on run_dir/deck_name, also left in the log beside the deck.

    init holds the .spiceinit lines after the thread count and the solver. A dict given as usage
    receives the run's CPU time as cpu_s, also when the run fails.
    """
    run_dir = Path(run_dir)
    deck = run_dir / deck_name
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise _fail(deck, "ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise _fail(deck, "PDK_ROOT is not set, so the deck cannot load the kit's models")
    if not deck.is_file():
        raise _fail(deck, "the deck does not exist")

    log = log_path(deck)
    log.unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text("\n".join((*BASE_INIT, *init)) + "\n")

    # stdout and stderr go to files, so a run stopped by the hang guard still leaves its output
    with tempfile.TemporaryFile(dir=run_dir) as stdout, tempfile.TemporaryFile(dir=run_dir) as stderr:
        try:
            process = subprocess.Popen([ngspice, "-b", deck_name], cwd=run_dir, stdin=subprocess.DEVNULL,
                                       stdout=stdout, stderr=stderr)
        except OSError as error:
            raise _fail(deck, f"ngspice cannot be started: {error}") from None
        status, cpu_s = _wait(process, timeout_s)
        if usage is not None:
            usage["cpu_s"] = cpu_s
        stdout.seek(0)
        stderr.seek(0)
        text = (stdout.read() + stderr.read()).decode(errors="replace")
    log.write_text(text)

    if status is None:
        raise _fail(deck, f"ngspice ran longer than the hang guard of {timeout_s:g} s", text)
    if status != 0:
        raise _fail(deck, f"ngspice exited with status {status}", text)
    errors = error_lines(text)
    if errors:
        number, line = errors[0]
        raise _fail(deck, f"ngspice output line {number} reports an error: {line}", text)
    return text
