"""What a verdict judged: the sha256 of each input file, kept in the verdict itself.

Every verdict file (drc/drc.json, lvs/lvs.json, pex/pex.json, figures.json) and every
bench run folder names the files it was made from, by path and sha256. The report
recomputes the hashes and reads a verdict whose inputs have changed since as NOT RUN:
a PASS can only stand for the very files on disk.
"""
from __future__ import annotations

import hashlib
from pathlib import Path
from typing import Callable, TypeVar

T = TypeVar("T")


class InputsChanged(RuntimeError):
    """A file a step was judging changed while it ran: its verdict stands for nothing."""


def sha256_file(path: str | Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def record(**paths: str | Path) -> dict[str, dict[str, str]]:
    """{name: {"path": absolute path, "sha256": hash}} of each named file."""
    return {name: {"path": str(Path(p).resolve()), "sha256": sha256_file(p)} for name, p in paths.items()}


def changed(recorded: dict | None, current: dict[str, str | Path]) -> list[str]:
    """Why a verdict does not stand for the `current` files (name -> path): [] when
    every one was recorded with the hash it has now."""
    if not isinstance(recorded, dict):
        return ["the verdict names no inputs"]
    why = []
    for name, path in current.items():
        rec = recorded.get(name)
        if not isinstance(rec, dict) or "sha256" not in rec:
            why.append(f"{name}: not recorded in the verdict")
        elif not Path(path).is_file():
            why.append(f"{name}: {path} is missing")
        elif sha256_file(path) != rec["sha256"]:
            why.append(f"{name}: {Path(path).name} changed since it was judged")
    return why


def judged(run: Callable[[], T], **paths: str | Path) -> tuple[T, dict[str, dict[str, str]]]:
    """(run(), the record of `paths`): the files are hashed before the run and checked
    after it, so the verdict names exactly what it judged; InputsChanged otherwise."""
    inputs = record(**paths)
    result = run()
    moved = changed(inputs, paths)
    if moved:
        raise InputsChanged(f"input changed during the run: {'; '.join(moved)}")
    return result, inputs
