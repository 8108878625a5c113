# DELIBERATE TEST BUG: swaps two ports in the top .subckt line of a copy of a CDL (the nets inside stay as they are)
"""Damage script: in the `.subckt TOP ...` line of a CDL copy, ports A and B change
places; nothing else changes, so every device still sits on the nets of its names and
an LVS that pairs the top pins by name alone still matches. Every instance of the block
connects by position: LVS must fail it against the block's interface.

python tests/faults/cdl_swap_ports.py SRC.cdl DST.cdl TOP A B
"""
from __future__ import annotations

import sys
from pathlib import Path


def damage(src: Path, dst: Path, top: str, a: str, b: str) -> list[str]:
    """Write the copy; return its new top ports."""
    lines = Path(src).read_text().splitlines()
    heads = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", top]]
    if len(heads) != 1:
        raise ValueError(f"{src}: {len(heads)} '.subckt {top}' lines, expected one")
    i = heads[0]
    toks = lines[i].split()
    ports = toks[2:]
    if a not in ports or b not in ports or a == b:
        raise ValueError(f"{src}: cannot swap {a} and {b} among the ports {ports}")
    ja, jb = ports.index(a), ports.index(b)
    ports[ja], ports[jb] = ports[jb], ports[ja]
    lines[i] = " ".join(toks[:2] + ports)
    Path(dst).write_text("\n".join(lines) + "\n")
    return ports


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    print(" ".join(damage(Path(sys.argv[1]), Path(sys.argv[2]), *sys.argv[3:6])))
