"""Figures that an ngspice run prints as name = number, read strictly."""

from __future__ import annotations

import math
import re

from medwell.spice import error_lines

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class OutputError(Exception):
    pass


def read_figures(text: str, names) -> dict[str, float]:
    """Each named figure exactly once, finite; any error line anywhere spoils the run."""
    lines = [(number, raw.strip()) for number, raw in enumerate(text.splitlines(), start=1)]

    # errors first, since ngspice prints them on stderr after the figures they spoil
    errors = error_lines(text)
    if errors:
        number, line = errors[0]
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
