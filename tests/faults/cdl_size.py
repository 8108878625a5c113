# DELIBERATE TEST BUG: moves one device's W or L in a copy of a CDL just past (or just inside) the LVS set-up's size tolerance
"""Damage script: one device of a kind (the first of that kind in the named cell's .subckt)
gets its W or L
moved by k times the tolerance the LVS set-up applies to the parameter it compares
(kobias.signoff.lvs_setup.size_tolerance): k = 1.1 just past it (LVS must fail), k = 0.9
just inside it (LVS must still match). The layout is not touched.

  kind           CDL parameter edited   compared by the deck as
  npn13G2        le                     le (um)
  rppd           l                      l (um)
  cap_cmim       l                      A = w l (um2); P = 2 (w + l) moves by less
  sg13_hv_nmos   l                      L (um)

For a compared value v with tolerance (a, r), the comparer matches v' while
|v' - v| <= a + r (|v| + |v'|) / 2; the edit solves v' - v = k (a + r (v + v') / 2).

python tests/faults/cdl_size.py SRC.cdl DST.cdl CELL KIND past|inside
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

# kind -> (CDL parameter edited, parameter the deck compares, compared value from (w, l) in um)
EDITS = {
    "npn13G2": ("le", "le", None),
    "rppd": ("l", "l", None),
    "cap_cmim": ("l", "A", lambda w, l: w * l),
    "sg13_hv_nmos": ("l", "L", None),
}
STEP = {"past": 1.1, "inside": 0.9}
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _um(text: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"cannot read the size {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0) * 1e6


def moved(v: float, tol: tuple[float, float], k: float) -> float:
    """v' with v' - v = k (a + r (v + v') / 2)."""
    a, r = tol
    return (v * (1 + k * r / 2) + k * a) / (1 - k * r / 2)


def damage(src: Path, dst: Path, cell: str, kind: str, side: str) -> dict:
    """Write the damaged copy; return what was edited (device, parameter, old and new
    value in um, the compared parameter and its tolerance)."""
    from kobias.signoff.lvs_setup import size_tolerance

    if kind not in EDITS or side not in STEP:
        raise ValueError(f"kind must be one of {sorted(EDITS)} and side past or inside, got {kind!r} {side!r}")
    param, compared, value_of = EDITS[kind]
    tol = size_tolerance(kind)
    if compared not in tol:
        raise ValueError(f"the LVS set-up does not compare {compared} of {kind}: {sorted(tol)}")
    lines = Path(src).read_text().splitlines()
    heads = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise ValueError(f"{src}: {len(heads)} '.subckt {cell}' lines, expected one")
    body = range(heads[0] + 1, next(i for i in range(heads[0], len(lines)) if lines[i].startswith(".ends")))
    hits = [i for i in body if not lines[i].startswith(("*", ".")) and kind in lines[i].split()]
    if not hits:
        raise ValueError(f"{src}: no {kind} device line in {cell}")
    i = hits[0]
    toks = lines[i].split()
    kv = {t.split("=", 1)[0]: j for j, t in enumerate(toks) if "=" in t}
    if param not in kv:
        raise ValueError(f"{src}: line {i + 1} has no {param}=: {lines[i]}")
    old = _um(toks[kv[param]].split("=", 1)[1])
    k = STEP[side]
    if value_of is None:
        new = moved(old, tol[compared], k)
    else:  # the compared value is w l: move it, then solve for l
        w = _um(toks[kv["w"]].split("=", 1)[1])
        new = moved(value_of(w, old), tol[compared], k) / w
    toks[kv[param]] = f"{param}={new:.12g}u"
    lines[i] = " ".join(toks)
    Path(dst).write_text("\n".join(lines) + "\n")
    return {"device": toks[0], "line": i + 1, "param": param, "old_um": old, "new_um": new,
            "compared": compared, "tolerance": tol[compared], "k": k}


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    print(damage(Path(sys.argv[1]), Path(sys.argv[2]), *sys.argv[3:6]))
