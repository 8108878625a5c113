"""The circuit data model: one Cell per leaf cell, devices with kit models.

Every view (xschem schematic, SPICE, CDL, layout) is written from these objects,
so a device size lives in exactly one place: the Cell built by kobias/cells/*.py
from the sizes in kobias/sizing.py.

Terminal order follows the kit's SPICE subcircuits:
  npn13G2      (c, b, e, sub)     params nx, le, we
  rppd         (a, b, sub)        params w, l       (sub is the body terminal)
  cap_cmim     (plus, minus)      params w, l       (plus = top plate, MIM)
  sg13_hv_nmos (d, g, s, b)       params w, l, ng   (w is the total width)
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .interface import SPICE_GLOBAL_GROUND

# kind -> (terminal names, required params, SPICE element letter for CDL)
KINDS: dict[str, tuple[tuple[str, ...], tuple[str, ...], str]] = {
    "npn13G2": (("c", "b", "e", "sub"), ("nx",), "Q"),
    "rppd": (("a", "b", "sub"), ("w", "l"), "R"),
    "cap_cmim": (("plus", "minus"), ("w", "l"), "C"),
    "sg13_hv_nmos": (("d", "g", "s", "b"), ("w", "l", "ng"), "M"),
}

# Drawn emitter of npn13G2 as the kit's PCell and LVS deck know it.
NPN_LE = 0.9e-6
NPN_WE = 0.07e-6


class NetlistError(ValueError):
    """A cell description that cannot be a circuit."""


def um(x: float) -> str:
    """SI metres -> SPICE micro string, exact to 1 nm (the kit's grid is 5 nm)."""
    v = round(x * 1e9)  # nm
    if v % 1000 == 0:
        return f"{v // 1000}u"
    return f"{v / 1000:.3f}".rstrip("0") + "u"


@dataclass(frozen=True)
class Device:
    name: str  # unique within the cell, starts with the element letter (Q, R, C, M)
    kind: str
    nets: tuple[str, ...]
    params: dict = field(default_factory=dict, hash=False, compare=True)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise NetlistError(f"{self.name}: unknown device kind {self.kind!r}")
        terms, req, letter = KINDS[self.kind]
        if len(self.nets) != len(terms):
            raise NetlistError(f"{self.name}: {self.kind} needs {len(terms)} nets {terms}, got {self.nets}")
        missing = [p for p in req if p not in self.params]
        if missing:
            raise NetlistError(f"{self.name}: {self.kind} lacks {missing}")
        if not self.name.upper().startswith(letter):
            raise NetlistError(f"{self.name}: a {self.kind} name must start with {letter}")
        if self.kind == "npn13G2" and not (1 <= int(self.params["nx"]) <= 10):
            raise NetlistError(f"{self.name}: npn13G2 Nx must be 1..10 (model card range)")

    def term(self, t: str) -> str:
        return self.nets[KINDS[self.kind][0].index(t)]


@dataclass(frozen=True)
class Instance:
    name: str  # starts with X
    cell: "Cell"
    nets: tuple[str, ...]  # in the order of cell.pins

    def __post_init__(self):
        if len(self.nets) != len(self.cell.pins):
            raise NetlistError(f"{self.name}: {self.cell.name} has pins {self.cell.pins}, got {self.nets}")


@dataclass
class Cell:
    name: str
    pins: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    doc: str = ""
    # pins a bench-only top may leave open (the resistor-biased reference has no use
    # for vcc but keeps the driver's pins, so every bench drives it unchanged)
    open_pins: tuple[str, ...] = ()

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(f"{self.name} has no device {name}")

    def subcells(self) -> list["Cell"]:
        """Every distinct cell below this one, leaves first."""
        seen: dict[str, Cell] = {}
        for inst in self.instances:
            for c in inst.cell.subcells() + [inst.cell]:
                seen.setdefault(c.name, c)
        return list(seen.values())

    def check(self) -> None:
        names = [d.name for d in self.devices] + [i.name for i in self.instances]
        dup = {n for n in names if names.count(n) > 1}
        if dup:
            raise NetlistError(f"{self.name}: duplicate names {sorted(dup)}")
        used = {n for d in self.devices for n in d.nets} | {n for i in self.instances for n in i.nets}
        # ngspice makes a node of these names its global ground inside any subcircuit,
        # so such a net (a pin above all) could never be lifted off node 0 by a bench
        # (kobias.interface: the block's ground is GROUND)
        grounded = sorted(n for n in set(self.pins) | used if n.lower() in SPICE_GLOBAL_GROUND)
        if grounded:
            raise NetlistError(f"{self.name}: nets {grounded} are ngspice's global ground in any "
                               f"subcircuit ({' '.join(SPICE_GLOBAL_GROUND)}, any case); name the "
                               "ground as kobias.interface.GROUND")
        unused = [p for p in self.pins if p not in used and p not in self.open_pins]
        if unused:
            raise NetlistError(f"{self.name}: pins not connected inside: {unused}")


# ---------------------------------------------------------------- SPICE writers
def _sim_line(d: Device) -> str:
    """Simulation form: X calls of the kit's subcircuits (ngspice, kit models)."""
    p = d.params
    n = " ".join(d.nets)
    if d.kind == "npn13G2":
        return f"X{d.name} {n} npn13G2 Nx={int(p['nx'])} le={um(NPN_LE)} we={um(NPN_WE)}"
    if d.kind == "rppd":
        a, b, sub = d.nets
        return f"X{d.name} {a} {b} {sub} rppd w={um(p['w'])} l={um(p['l'])} m=1 b=0"
    if d.kind == "cap_cmim":
        return f"X{d.name} {n} cap_cmim w={um(p['w'])} l={um(p['l'])} m=1"
    if d.kind == "sg13_hv_nmos":
        return f"X{d.name} {n} sg13_hv_nmos w={um(p['w'])} l={um(p['l'])} ng={int(p['ng'])} m=1"
    raise NetlistError(d.kind)


def _cdl_line(d: Device) -> str:
    """LVS form the KLayout SG13G2 deck accepts (element letters, sizes compared)."""
    p = d.params
    n = " ".join(d.nets)
    if d.kind == "npn13G2":
        return f"{d.name} {n} npn13G2 le={um(NPN_LE)} we={um(NPN_WE)} Nx={int(p['nx'])} m=1"
    if d.kind == "rppd":
        return f"{d.name} {n} rppd w={um(p['w'])} l={um(p['l'])} m=1"
    if d.kind == "cap_cmim":
        return f"{d.name} {n} cap_cmim w={um(p['w'])} l={um(p['l'])} m=1"
    if d.kind == "sg13_hv_nmos":
        return f"{d.name} {n} sg13_hv_nmos w={um(p['w'])} l={um(p['l'])} ng={int(p['ng'])} m=1"
    raise NetlistError(d.kind)


def subckt(cell: Cell, form: str = "sim") -> str:
    line = _sim_line if form == "sim" else _cdl_line
    out = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    out += [line(d) for d in cell.devices]
    out += [f"{i.name} {' '.join(i.nets)} {i.cell.name}" for i in cell.instances]
    out.append(f".ends {cell.name}")
    return "\n".join(out) + "\n"


def write_hierarchy(top: Cell, form: str = "sim") -> str:
    """All subcircuits, leaves first, then the top."""
    top.check()
    parts = [f"* {top.name} ({form}) written by kobias\n"]
    for c in top.subcells():
        c.check()
        parts.append(subckt(c, form))
    parts.append(subckt(top, form))
    return "\n".join(parts)
