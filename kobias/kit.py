"""The IHP SG13G2 kit: find it and give the environment every kit tool needs.

The machine's default is PDK=sky130A; with it, xschem and ngspice run half-way and
still exit 0 (shared/notes/sg13g2-toolchain.md). So nothing calls a kit tool with the
inherited environment: callers use `require_kit()`'s dict, which forces
PDK=ihp-sg13g2 and sets KLAYOUT_PATH (without it SG13_dev PCells come back None).

`python -m kobias.kit` prints the kit environment, or 'nokit: ...' and exits 1.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import Mapping

PDK = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
# Files the project's steps read; a kit without one of them is not one we can use.
NEEDED = (
    "libs.tech/klayout/tech/drc/run_drc.py",
    "libs.tech/klayout/tech/lvs/run_lvs.py",
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/ngspice/models/cornerHBT.lib",
    "libs.tech/ngspice/models/cornerMOShv.lib",
    "libs.tech/ngspice/models/cornerRES.lib",
    "libs.tech/ngspice/models/cornerCAP.lib",
    "libs.tech/xschem/xschemrc",
    "libs.tech/magic/ihp-sg13g2.magicrc",
)


class NoKit(RuntimeError):
    """The kit is not where PDK_ROOT says; the message starts with 'nokit:'."""

    def __init__(self, what: str):
        super().__init__(f"nokit: {what}")


def kit_dir(environ: Mapping[str, str] | None = None) -> Path:
    """$PDK_ROOT/ihp-sg13g2, or NoKit saying what is missing."""
    env = os.environ if environ is None else environ
    root = env.get("PDK_ROOT", "")
    if not root:
        raise NoKit(f"PDK_ROOT is not set (expected e.g. PDK_ROOT={DEFAULT_PDK_ROOT} "
                    f"holding {PDK}/)")
    kit = Path(root) / PDK
    if not kit.is_dir():
        raise NoKit(f"no {PDK} kit in PDK_ROOT={root} (missing folder {kit})")
    missing = [rel for rel in NEEDED if not (kit / rel).is_file()]
    if missing:
        raise NoKit(f"the {PDK} kit in {kit} is incomplete; missing: {', '.join(missing)}")
    return kit


def require_kit(environ: Mapping[str, str] | None = None) -> dict[str, str]:
    """A full environment for kit tools (copy of environ with the kit's variables)."""
    env = dict(os.environ if environ is None else environ)
    kit = kit_dir(env)
    env["PDK"] = PDK  # never the machine's sky130A default
    env["PDK_ROOT"] = str(kit.parent)
    env["KLAYOUT_PATH"] = str(kit / "libs.tech" / "klayout")
    # run_drc.py / run_lvs.py need a Python with the klayout module.
    env["PYTHON_EXE"] = env.get("PYTHON_EXE") or sys.executable
    return env


def main() -> int:
    try:
        env = require_kit()
    except NoKit as e:
        print(e, file=sys.stderr)
        return 1
    for key in ("PDK", "PDK_ROOT", "KLAYOUT_PATH", "PYTHON_EXE"):
        print(f"{key}={env[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
