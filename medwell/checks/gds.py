"""Reading a built GDS for our layout checks."""

import os

import klayout.db as kdb

from medwell.tech.layers import GDS

# every GDSII stream starts with a HEADER record: length 6, record type 0x0002
HEADER = b"\x00\x06\x00\x02"


def layers(*names):
    """GDS (layer, datatype) of our layer names, from the technology's layer map."""
    return {name: GDS[name] for name in names}


def read_top(path, error):
    """(layout, its single top cell) of a GDS file; anything else raises error(reason)."""
    path = str(path)
    if not os.path.exists(path):
        raise error("no such file")
    if not os.path.isfile(path):
        raise error("not a regular file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(HEADER))
    except OSError as failure:
        raise error(f"cannot open: {failure.strerror or failure}") from None
    if not head:
        raise error("empty file")
    if head != HEADER:
        raise error("not a GDS file (no GDSII header record)")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as failure:  # klayout raises RuntimeError on a bad stream
        raise error(f"unreadable GDS: {failure}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise error("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise error(f"several top cells ({names})")
    return layout, tops[0]
