# DELIBERATE TEST BUG: draws R2 and/or R3 of the bias cell a factor times their resistance in a copy of a simulation netlist: moves Icq (at N=8, R2 x4 above the icq_ma row, R2 / 4 below icq_floor_ma)
"""Damage script: R2 and R3 of the bias cell off their sized values, in a COPY of a
simulation netlist as kobias.netlist writes it (e.g. driver_n8.spice, from
write_hierarchy(driver(8), "sim")). The source netlist is never written.

damage(src, dst, r2=4.0, r3=1.0) rewrites the two rppd lines of `.subckt bias_cell`,

    XR2 va vref vss rppd w=<w>u l=<l>u m=1 b=0
    XR3 e2 e3 vss rppd w=<w>u l=<l>u m=1 b=0

so that each resistor's resistance is its factor times its own, by the rppd relation
kobias.sizing uses to size it (sizing.rppd_ohm: R = R_sh l / (w + 6 nm) + 2 R_end / w,
the kit's symbol formula at b=0, typical sheet resistance):

  - the length l is changed, at the same width, to l' = (k R - 2 R_end / w) (w + 6 nm) / R_sh;
  - only when l' would fall under the kit's minimum rppd length (sizing.RPPD_L_MIN, 0.5 um),
    which happens for a division of a short, wide resistor (R3 / 4 at every N: a quarter
    of its resistance, less its two contact heads 2 R_end / w, leaves less than 0.5 um of
    body), the length is kept and the width is changed instead, to the w' whose R is k R
    at that length (R falls as w grows: solved by bisection).

The new sizes are written to 1 pm (not rounded to the kit's 5 nm drawing grid: the copy
is only simulated), so the resistance is the factor times the old within 1e-6 of it.
Every other line is copied byte for byte. It raises DamageError if the netlist does not
hold exactly one bias_cell subcircuit with exactly one rppd line XR2 and one XR3 of that
form, or if a factor is not positive, or if both factors are 1 (nothing to damage).

Command line: python tests/faults/netlist_r2r3.py SRC DST [--r2 K] [--r3 K], the factors'
defaults those of damage() (R2 x4, R3 as drawn): R3 alone is --r2 1 --r3 K.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from kobias.sizing import RPPD_L_MIN, RPPD_REND, RPPD_RSH, rppd_ohm

SUBCKT = "bias_cell"
# an rppd line of the simulation form (kobias.netlist._sim_line), sizes in um
LINE = re.compile(r"^(?P<head>X(?P<name>R2|R3) \S+ \S+ \S+ rppd) w=(?P<w>[0-9.]+)u l=(?P<l>[0-9.]+)u"
                  r"(?P<tail> m=1 b=0)$")


class DamageError(ValueError):
    """The netlist is not one this script can damage (or the factors are not a fault)."""


def _um(x: float) -> str:
    """metres -> a SPICE micro string to 1 pm"""
    return f"{x * 1e6:.6f}".rstrip("0").rstrip(".") + "u"


def scaled(w: float, l: float, k: float) -> tuple[float, float]:
    """(w', l') of an rppd whose resistance is k times that of (w, l) (sizing.rppd_ohm):
    l changed at the same w; w changed at the same l if l' would be under RPPD_L_MIN."""
    target = k * rppd_ohm(w, l)
    l_new = (target - 2 * RPPD_REND / w) * (w + 6e-9) / RPPD_RSH
    if l_new >= RPPD_L_MIN:
        return w, l_new
    # a division: widen at the same length. rppd_ohm(., l) falls monotonically with w
    lo, hi = w, w
    while rppd_ohm(hi, l) > target:
        hi *= 2
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if rppd_ohm(mid, l) > target else (lo, mid)
    return hi, l


def damage_text(text: str, r2: float = 4.0, r3: float = 1.0) -> str:
    """The netlist text with R2 drawn r2 times and R3 r3 times their resistance."""
    factors = {"R2": float(r2), "R3": float(r3)}
    for name, k in factors.items():
        if not k > 0:
            raise DamageError(f"{name} factor must be positive, got {k!r}")
    if factors == {"R2": 1.0, "R3": 1.0}:
        raise DamageError("r2 = r3 = 1: nothing to damage")
    lines = text.split("\n")
    starts = [i for i, s in enumerate(lines) if s.split()[:2] == [".subckt", SUBCKT]]
    if len(starts) != 1:
        raise DamageError(f"expected one '.subckt {SUBCKT}', found {len(starts)}")
    end = next((i for i in range(starts[0] + 1, len(lines)) if lines[i].split()[:1] == [".ends"]), None)
    if end is None:
        raise DamageError(f"'.subckt {SUBCKT}' has no .ends")
    found: dict[str, list[int]] = {"R2": [], "R3": []}
    for i in range(starts[0] + 1, end):
        if re.match(r"^XR[23] ", lines[i]):
            m = LINE.match(lines[i])
            if not m:
                raise DamageError(f"line {i + 1} is not an rppd line of the expected form: {lines[i]!r}")
            found[m.group("name")].append(i)
    for name, at in found.items():
        if len(at) != 1:
            raise DamageError(f"expected one rppd line X{name} in {SUBCKT}, found {len(at)}")
    for name, k in factors.items():
        if k == 1.0:
            continue
        i = found[name][0]
        m = LINE.match(lines[i])
        w, l = float(m.group("w")) * 1e-6, float(m.group("l")) * 1e-6
        w2, l2 = scaled(w, l, k)
        lines[i] = f"{m.group('head')} w={_um(w2)} l={_um(l2)}{m.group('tail')}"
    return "\n".join(lines)


def damage(src: str | Path, dst: str | Path, r2: float = 4.0, r3: float = 1.0) -> Path:
    """Write to dst a copy of the netlist src with R2 and R3 of the bias cell drawn r2
    and r3 times their resistance. src is only read; dst must be another file."""
    src, dst = Path(src), Path(dst)
    if dst.resolve() == src.resolve():
        raise DamageError(f"{dst}: the damaged copy must not overwrite its source")
    text = damage_text(src.read_text(), r2, r3)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    return dst


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("src", help="simulation netlist (kobias.netlist's form)")
    ap.add_argument("dst", help="the damaged copy")
    ap.add_argument("--r2", type=float, default=4.0, help="R2's factor (default 4; 1 keeps R2)")
    ap.add_argument("--r3", type=float, default=1.0, help="R3's factor (default 1)")
    a = ap.parse_args(argv)
    try:
        damage(a.src, a.dst, a.r2, a.r3)
    except (DamageError, OSError) as e:
        print(f"netlist_r2r3: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
