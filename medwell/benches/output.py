"""Figures that an ngspice run prints as name = number, read strictly."""

from __future__ import annotations

import math
import re

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|timestep too small"
                        r"|simulation\(s\) aborted|no such vector|is not available", re.IGNORECASE)


class OutputError(Exception):
    pass


def read_figures(text: str, names) -> dict[str, float]:
    """Each named figure exactly once, finite; any error line anywhere spoils the run."""
    lines = [(number, raw.strip()) for number, raw in enumerate(text.splitlines(), start=1)]

    # errors first, since ngspice prints them on stderr after the figures they spoil
    for number, line in lines:
        if ERROR_LINE.search(line):
            raise OutputError(f"ngspice output line {number} reports an error: {line}")

    figures: dict[str, float] = {}
    for number, line in lines:
        if not any(name in line for name in names):
            continue

        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            raise OutputError(f"ngspice output line {number} cannot be read: {line}")
        name = match.group(1)
        if name in figures:
            raise OutputError(f"ngspice output line {number} repeats {name}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise OutputError(f"ngspice output line {number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise OutputError(f"ngspice output line {number}: {match.group(2)} is not finite")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise OutputError(f"ngspice printed no {', '.join(missing)}")
    return figures
