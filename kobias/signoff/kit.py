"""Where the IHP SG13G2 kit and its tools are, and the environment they need.

Every sign-off step runs a kit script or tool in a subprocess. The machine's
default PDK is sky130A, and with the wrong PDK the kit scripts half-run and still
exit 0, so the environment is always built here, never inherited as is.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from ..kit import NoKit as KitMissing  # noqa: F401  (one kit lookup for the project)
from ..kit import PDK as PDK_NAME  # noqa: F401
from ..kit import kit_dir, klayout_tech, load_sg13_dev, magicrc, python_exe, require_kit  # noqa: F401


class SignoffError(RuntimeError):
    """A sign-off tool ran but produced no usable result (not the same as a fail)."""


def env() -> dict[str, str]:
    """Environment for every kit subprocess: PDK and KLAYOUT_PATH forced to SG13G2."""
    return require_kit()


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
