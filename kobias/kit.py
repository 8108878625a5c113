"""The IHP SG13G2 kit: find it and give the environment every kit tool needs.

The machine's default is PDK=sky130A; with it, xschem and ngspice run half-way and
still exit 0 (shared/notes/sg13g2-toolchain.md). So nothing calls a kit tool with the
inherited environment: callers use `require_kit()`'s dict, which forces
PDK=ihp-sg13g2 and sets KLAYOUT_PATH (without it SG13_dev PCells come back None).

`python -m kobias.kit` prints the kit environment, or 'nokit: ...' and exits 1.
"""
from __future__ import annotations

import os
import shutil
import sys
import tempfile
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
    """The kit (or a tool of it) is not there; the message starts with 'nokit:' so a
    test log shows at once that nothing was checked (tests fail, never skip)."""

    def __init__(self, what: str):
        super().__init__(what if what.startswith("nokit") else f"nokit: {what}")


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


def klayout_tech() -> Path:
    """$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (KLAYOUT_PATH of every KLayout step)."""
    return kit_dir() / "libs.tech" / "klayout"


def magicrc() -> Path:
    return kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def python_exe() -> str:
    """The Python the kit's run_drc.py / run_lvs.py run under: $PYTHON_EXE (the
    image's Python with klayout) if set, else this interpreter (it has klayout.db)."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def load_sg13_dev():
    """Register the kit's SG13_dev PCell library in this process and return it.

    Plain klayout.db does not run the kit's autorun macro, so the library exists
    only once its Python package is imported; without KLAYOUT_PATH create_cell
    silently returns None, so both are set here and the result is checked."""
    import klayout.db as kdb

    lib = kdb.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    tech = klayout_tech()
    os.environ["KLAYOUT_PATH"] = str(tech)
    os.environ["PDK"] = PDK
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        p = str(tech / sub)
        if p not in sys.path:
            sys.path.append(p)
    # The library preprocesses its modules into tempfile.gettempdir()/<name>_pre.py,
    # a fixed path: parallel processes importing it at once overwrite each other's
    # files (seen as missing via_stack_code_pre.py under pytest -n). Each process
    # imports with a temp folder of its own.
    old_tmp = tempfile.tempdir
    own_tmp = tempfile.mkdtemp(prefix="kobias_pycells_")
    tempfile.tempdir = own_tmp
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev on import)
    except Exception as e:  # the kit's own import error is a missing kit to us
        raise NoKit(f"cannot import the SG13G2 PCell library: {e}") from e
    finally:
        tempfile.tempdir = old_tmp
        shutil.rmtree(own_tmp, ignore_errors=True)
    lib = kdb.Library.library_by_name("SG13_dev")
    if lib is None:
        raise NoKit("library SG13_dev not registered by sg13g2_pycell_lib")
    return lib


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
