"""The wiring capacitance of the input nets of an extracted driver (issue 16).

The block's input is high-impedance (the schematic's Zin at 900 MHz, typ: 568 - j900
ohm at N=1, 218 - j189 ohm at N=8), so every fF of wiring on rfin and on the units'
base line detunes the match designed for the schematic (pex_gain_delta_db). This reads
Magic's R-C extraction (pex/driver_nN.pex.spice) and sums, per net, the C elements with
a terminal on it: a node '<net>.<t|n|h><k>' or '<net>#' belongs to <net>; a coupling
capacitor between two nets counts in both.

  rfin   the pin
  base   the units' base line: the net of C2's other plate, C2 being the one cap_cmim
         with a terminal on rfin (Magic names the net after a point of its metal,
         'w_3922_512')

total(...) is every C on the net, to_gnd(...) those whose other terminal is vss (the
substrate is vss's).

CLI: python -m kobias.signoff.netcap PEX.spice [PEX.spice ...]
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..interface import GROUND
from .spice import SpiceError, number


def net_of(node: str) -> str:
    """Magic's node name -> its net: 'rfin.t2' -> 'rfin', 'w_3922_512#' -> 'w_3922_512'."""
    return node.split(".")[0].rstrip("#")


@dataclass
class NetCaps:
    """Capacitance per net of an extracted netlist (fF)."""
    total: dict[str, float] = field(default_factory=lambda: defaultdict(float))
    to_gnd: dict[str, float] = field(default_factory=lambda: defaultdict(float))
    pair: dict[tuple[str, str], float] = field(default_factory=lambda: defaultdict(float))
    base: str = ""  # the base line's net name in the extraction

    def row(self, net: str) -> str:
        top = sorted(((v, o) for (m, o), v in self.pair.items() if m == net), reverse=True)[:4]
        return (f"{net:>6s}: {self.total[net]:7.2f} fF, to vss {self.to_gnd[net]:7.2f} fF (largest: "
                + ", ".join(f"{o} {v:.2f}" for v, o in top) + ")")


def read(text: str) -> NetCaps:
    """The C elements of a flat extracted netlist, summed per net; the base line found."""
    nc = NetCaps()
    c2 = []
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0][0] in "*.+":
            continue
        head = t[0][0].upper()
        if head == "C" and len(t) >= 4:
            a, b = net_of(t[1]), net_of(t[2])
            try:
                v = number(t[3]) * 1e15
            except (ValueError, SpiceError):
                raise SpiceError(f"capacitor {t[0]}: value {t[3]!r} is not a number") from None
            for n, o in ((a, b), (b, a)):
                nc.total[n] += v
                nc.pair[(n, o)] += v
                if o == GROUND:
                    nc.to_gnd[n] += v
        elif head == "X" and "cap_cmim" in t and "rfin" in (net_of(t[1]), net_of(t[2])):
            c2.append(net_of(t[2]) if net_of(t[1]) == "rfin" else net_of(t[1]))
    if len(c2) != 1:
        raise SpiceError(f"{len(c2)} cap_cmim on rfin in the extraction: the base line is C2's other plate, "
                         "and there must be one C2")
    nc.base = c2[0]
    return nc


def input_caps(spice: str | Path) -> dict[str, dict[str, float]]:
    """{'rfin': {'total', 'to_gnd'}, 'base': {...}} in fF, of an extracted netlist file."""
    nc = read(Path(spice).read_text())
    return {name: {"total": nc.total[net], "to_gnd": nc.to_gnd[net]}
            for name, net in (("rfin", "rfin"), ("base", nc.base))}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.netcap", description=__doc__.splitlines()[0])
    ap.add_argument("spice", nargs="+", help="extracted netlist(s), pex/driver_nN.pex.spice")
    a = ap.parse_args(argv)
    for p in a.spice:
        try:
            nc = read(Path(p).read_text())
        except (OSError, SpiceError) as e:
            print(f"kobias.signoff.netcap: {p}: {e}", file=sys.stderr)
            return 2
        print(p)
        print("  " + nc.row("rfin"))
        print("  " + nc.row(nc.base).replace(f"{nc.base:>6s}:", f"  base ({nc.base}):", 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
