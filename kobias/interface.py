"""The driver block's interface, declared once.

Every view of a driver_nN block reads its ports from here, in this order: the tiler
gives them to the block's Cell (so the SPICE and CDL writers and the xschem schematic
and symbol write them in this order), the layout pins them, the benches instantiate
the block by position from instance_line(), and the LVS verdict fails when the CDL's
top `.subckt` line or the layout's set of pins differs from PORTS (port_problems).
Every instance of the block connects by position, so this order is part of the block.

  rfin    RF input (to the units' bases through C2, and the stability network's input)
  rfout   RF output (the cascodes' drains; the choke to VCC is off chip)
  vcc     1.5 V collector supply of the bias follower T2 and the stability network
  vcas    cascode gate bias
  vbias   bias feed of the active bias cell
  vss     ground (GROUND)

The ground port is vss, not gnd: ngspice takes a node named gnd (or 0) for its global
ground wherever it appears, a subcircuit's port or a net inside a cell included, so a
block whose ground was gnd sat on a perfect ground in every bench and every user's
tile: an inductor between its ground pin and the board's ground changed nothing. Named
vss, in every cell and view (netlists, CDL, the GDS pin label, the extraction), the
block's ground is a node of its own that a package bench can lift
(kobias.package).
"""
from __future__ import annotations

import re
from typing import Mapping, Sequence

# The block's ground: a name ngspice does not take for its global ground (above).
GROUND = "vss"
# Names ngspice makes its global ground, whatever the subcircuit (none may be a net of a cell).
SPICE_GLOBAL_GROUND = ("0", "gnd")

PORTS: tuple[str, ...] = ("rfin", "rfout", "vcc", "vcas", "vbias", GROUND)

BLOCK_NAME = re.compile(r"driver_n([1-9]|1[0-6])")


def block_name(n: int) -> str:
    return f"driver_n{n}"


def is_block(name: str) -> bool:
    """A driver_nN name (N = 1..16), the cells whose interface is PORTS."""
    return BLOCK_NAME.fullmatch(name) is not None


def instance_line(name: str, top: str, nets: Mapping[str, str] | None = None) -> str:
    """An instance of the block by position: `name` then each port's net in PORTS order
    (the port's own name unless `nets` maps it), then the block's name."""
    nets = dict(nets or {})
    unknown = sorted(set(nets) - set(PORTS))
    if unknown:
        raise ValueError(f"{top}: no port {unknown}; its ports are {' '.join(PORTS)}")
    return f"{name} {' '.join(nets.get(p, p) for p in PORTS)} {top}"


def port_problems(where: str, got: Sequence[str], ordered: bool = True) -> list[str]:
    """What is wrong with `got` against PORTS, naming the ports (case-blind: the CDL
    reader upper-cases names). ordered: the order counts too (a .subckt line); else only
    the set (a layout's pin labels)."""
    want = [p.lower() for p in PORTS]
    have = [p.lower() for p in got]
    problems = []
    missing = [p for p in want if p not in have]
    extra = [p for p in have if p not in want]
    dup = sorted({p for p in have if have.count(p) > 1})
    if missing:
        problems.append(f"{where}: ports {' '.join(missing)} missing (interface: {' '.join(PORTS)})")
    if extra:
        problems.append(f"{where}: ports {' '.join(extra)} not in the interface ({' '.join(PORTS)})")
    if dup:
        problems.append(f"{where}: ports {' '.join(dup)} given more than once")
    if ordered and not problems and have != want:
        moved = [p for p, q in zip(have, want) if p != q]
        problems.append(f"{where}: ports in the order {' '.join(got)}, the interface's is {' '.join(PORTS)}: "
                        f"{' '.join(moved)} out of place")
    return problems
