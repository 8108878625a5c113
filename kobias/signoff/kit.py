"""Where the IHP SG13G2 kit and its tools are, and the environment they need.

Every sign-off step runs a kit script or tool in a subprocess. The machine's
default PDK is sky130A, and with the wrong PDK the kit scripts half-run and still
exit 0, so the environment is always built here, never inherited as is.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitMissing(RuntimeError):
    """The kit or a tool is not installed. The message always contains 'nokit'
    so a test log shows at once that nothing was checked (tests fail, never skip)."""


class SignoffError(RuntimeError):
    """A sign-off tool ran but produced no usable result (not the same as a fail)."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    d = pdk_root() / PDK_NAME
    if not (d / "libs.tech").is_dir():
        raise KitMissing(f"nokit: no SG13G2 kit at {d} (set PDK_ROOT)")
    return d


def klayout_tech() -> Path:
    return kit_dir() / "libs.tech" / "klayout"


def magicrc() -> Path:
    p = kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not p.is_file():
        raise KitMissing(f"nokit: no Magic rc file {p}")
    return p


def python_exe() -> str:
    """The Python the kit's run_drc.py / run_lvs.py run under: $PYTHON_EXE (the
    image's Python with klayout) if set, else this interpreter (it has klayout.db)."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def env() -> dict[str, str]:
    """Environment for every kit subprocess: PDK and KLAYOUT_PATH forced to SG13G2."""
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = PDK_NAME
    e["KLAYOUT_PATH"] = str(klayout_tech())
    return e


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise KitMissing(f"nokit: tool {name!r} not on PATH")
    return path


def run(cmd: list[str], cwd: Path, log: Path, stdin: str | None = None) -> int:
    """Run cmd with the kit environment, all output into log; returns the exit code.

    No timeout in seconds (limits are counts): the tools here end on their own."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, cwd=cwd, env=env(), stdout=fh, stderr=subprocess.STDOUT,
                              input=stdin, text=True)
    return proc.returncode


def load_sg13_dev() -> None:
    """Register the kit's SG13_dev PCell library in this process.

    Plain klayout.db does not run the kit's autorun macro, so the library is not
    there until its Python package is imported (create_cell then returns None
    silently, which is why this checks)."""
    import klayout.db as kdb

    if kdb.Library.library_by_name("SG13_dev") is not None:
        return
    tech = klayout_tech()
    os.environ["KLAYOUT_PATH"] = str(tech)
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        p = str(tech / sub)
        if p not in sys.path:
            sys.path.append(p)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev on import)

    if kdb.Library.library_by_name("SG13_dev") is None:
        raise KitMissing("nokit: SG13_dev PCell library did not register")
