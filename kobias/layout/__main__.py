"""python -m kobias.layout --units N --out build/nN/driver_nN.gds"""
from __future__ import annotations

import argparse
import sys

from ..sizing import SizingError, check_units
from ..tiler import driver
from . import KitMissing, LayoutError, build_gds


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.layout", description=__doc__)
    ap.add_argument("--units", required=True, help="number of units N (1..16)")
    ap.add_argument("--out", required=True, help="GDS path to write")
    a = ap.parse_args(argv)
    try:
        n = check_units(a.units)
        build_gds(driver(n), a.out)
    except (SizingError, LayoutError, KitMissing) as e:
        print(f"kobias.layout: error: {e}", file=sys.stderr)
        return 2
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
