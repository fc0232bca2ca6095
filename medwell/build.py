"""Build every primitive cell: GDS through Magic, SPICE from the netlist writer."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from medwell.cells import CELLS
from medwell.export import ExportError, write_gds
from medwell.primitives.params import ParameterError


def build_cell(key, out):
    layout, netlist = CELLS[key]
    cellname, objects, ports = layout()
    name, text = netlist()
    if name != cellname:
        raise ExportError(f"{key}: layout names {cellname} but the netlist names {name}")
    started = time.monotonic()
    write_gds(cellname, objects, out / "gds" / f"{cellname}.gds")
    spice = out / "netlists" / f"{cellname}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(text)
    return cellname, ports, len(objects), time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(CELLS)} (default: all)")
    args = parser.parse_args(argv)
    keys = args.cells or list(CELLS)
    unknown = [key for key in keys if key not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")

    started = time.monotonic()
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(build_cell, key, args.out) for key in keys}
        print(f"{'cell':<28} {'ports':<10} {'shapes':>7} {'magic_s':>8}")
        for key, future in futures.items():
            try:
                cellname, ports, shapes, seconds = future.result()
            except (ExportError, ParameterError) as error:
                print(f"{key}: FAILED {error}", file=sys.stderr)
                failed += 1
                continue
            print(f"{cellname:<28} {' '.join(ports):<10} {shapes:>7} {seconds:>8.1f}")
    print(f"layout generation: {len(keys) - failed} of {len(keys)} cells in {time.monotonic() - started:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
