"""kobias command line: `kobias build --units N` builds and signs off an N-unit driver.

The build itself is the Makefile (one file target per step); this command checks
its input before anything is written, then runs make and passes its progress
lines through.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .sizing import SizingError
from .units_input import RULE, units_from_text

REPO = Path(__file__).resolve().parent.parent


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="kobias", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build and sign off an N-unit driver (build/nN)")
    # checked in main, so a bad N is one line (argparse would add its usage)
    b.add_argument("--units", required=True, help=f"number of units: {RULE}")
    b.add_argument("--build-dir", help="output folder (default build/nN in the repository)")
    b.add_argument("--target", default="all",
                   help="make target: all (default: every step, then the report), schematic, gds, drc, lvs, pex, "
                        "reduce, figures, check")
    a = sub.add_parser("analysis", help="the hand analysis: the paper beside its Table 2, the kit's "
                       "numbers for N = 1..16, the first milestone (make analysis)")
    a.add_argument("--write", help="also write the report here (docs/hand_analysis.md)")
    a.add_argument("--run-dir", help="folder for the .op runs (default: a temporary one)")
    return ap


def main(argv: list[str] | None = None) -> int:
    ap = _parser()
    a = ap.parse_args(argv)
    if a.cmd == "analysis":
        from . import hand_report

        return hand_report.main((["--write", a.write] if a.write else [])
                                + (["--run-dir", a.run_dir] if a.run_dir else []))
    try:  # before anything is written: one line, exit 2
        n = units_from_text(a.units)
    except SizingError as e:
        print(f"kobias: {e}", file=sys.stderr)
        return 2
    from .kit import NoKit, require_kit

    try:
        env = dict(os.environ, **require_kit())
    except NoKit as e:
        print(f"kobias: {e}", file=sys.stderr)
        return 3
    build = Path(a.build_dir).resolve() if a.build_dir else REPO / "build" / f"n{n}"
    cmd = ["make", "-C", str(REPO), f"N={n}", f"BUILD={build}", a.target]
    print(f"[kobias] {' '.join(cmd)}", flush=True)
    return subprocess.call(cmd, env=env, stdin=subprocess.DEVNULL)


if __name__ == "__main__":
    sys.exit(main())
