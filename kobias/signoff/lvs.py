"""KLayout LVS of a GDS against a CDL netlist with the kit's SG13G2 deck.

The deck's run_lvs.py exits 0 even when the netlists differ, so the verdict is
taken from the cross-reference in run_dir/*.lvsdb: every circuit, net, device,
pin and subcircuit pair must have status Match and both sides present.
  - MatchWithWarning on a device means the topology agrees but a size differs:
    a fail here (the deck compares w, l, Nx, le exactly).
  - KLayout marks a pin present on one side only as 'Match'; an unpaired
    object is a fail whatever its status says. The deck passes a layout pin the
    schematic lacks (measured: a pin label on rchain's inner net, the deck logs
    "Netlists match"); only this pairing sees it.
  - KLayout pairs top-level pins by their nets, not their names: two pin labels
    swapped in the layout give a clean cross-reference with every pair 'Match'.
    A pair of two named pins whose names differ is a fail here.
  - The deck pairs top-level pins by name, so it matches a CDL whose top `.subckt`
    line lists the block's ports in another order (measured: vcas and vbias, or rfin
    and rfout, swapped). Every instance of the block connects by position, so the
    verdict also holds the CDL's top `.subckt` line against the block's interface
    (kobias.interface.PORTS, in order) and the layout's set of pins against it
    (interface_problems); a cell that is not a driver block is held to its own CDL
    ports (the layout's pins must be the same set).
The deck's own verdict must agree too: it must exit 0 and log its match line.
A deck that exits non-zero or does not say the netlists match (it says they do
not, or stopped before it said anything) fails the run whatever the
cross-reference says.
"""
from __future__ import annotations

import argparse
import json
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .. import provenance
from ..interface import is_block, port_problems
from . import kit, lvs_setup

MATCH_LINE = "Congratulations! Netlists match."  # the deck's lines (sg13g2.lvs)
NO_MATCH_LINE = "Netlists don't match"


@dataclass
class LvsResult:
    match: bool
    problems: list[str] = field(default_factory=list)
    report: Path | None = None
    extracted: Path | None = None  # the layout-side netlist the deck wrote
    seconds: float = 0.0

    def summary(self) -> str:
        head = f"LVS {'MATCH' if self.match else 'FAIL'} ({self.seconds:.1f} s, report {self.report})"
        return "\n".join([head] + [f"  - {p}" for p in self.problems])


# ------------------------------------------------------------------ lvsdb walk
def _status_name(st) -> str:
    return str(st).split(".")[-1]


def _device_text(dev) -> str:
    """'npn13G2 Q$1 (Nx=2 le=0.9 ...)': class, name and the compared parameters."""
    if dev is None:
        return "-"
    cls = dev.device_class()
    params = " ".join(f"{p.name}={dev.parameter(p.name):g}" for p in cls.parameter_definitions()
                      if p.is_primary)
    terms = " ".join(
        f"{t.name}={(dev.net_for_terminal(t.id()).expanded_name() if dev.net_for_terminal(t.id()) else '?')}"
        for t in cls.terminal_definitions())
    return f"{cls.name} {dev.expanded_name()} [{terms}] ({params})"


def _name(obj) -> str:
    if obj is None:
        return "-"
    return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name


def _pin_problems(where: str, pp, match) -> list[str]:
    """A pin pair is good when both pins are there, the pair is a Match and, where
    both pins carry a name (the layout's unnamed cell pins '$n' do not), the names
    agree (the CDL reader upper-cases them)."""
    lay, sch = pp.first(), pp.second()
    what = f"{where}: pin {_name(lay)} / {_name(sch)}"
    if lay is None or sch is None:
        return [f"{what}: unpaired"]
    if pp.status() != match:
        return [f"{what}: {_status_name(pp.status())}"]
    if lay.name() and sch.name() and lay.name().upper() != sch.name().upper():
        return [f"{what}: names differ"]
    return []


def deck_problems(rc: int, log_text: str, log: Path) -> list[str]:
    """What the deck itself says against a match: a non-zero exit, or a log without
    its match line or with its no-match line (flag_missing_ports, for one, fails
    the run outside the cross-reference)."""
    problems = []
    if rc != 0:
        problems.append(f"run_lvs.py exited {rc}; see {log}")
    if NO_MATCH_LINE in log_text:
        problems.append(f"the deck says the netlists don't match; see {log}")
    elif MATCH_LINE not in log_text:
        problems.append(f"the deck did not report a match; see {log}")
    return problems


def xref_problems(lvsdb: Path) -> list[str]:
    """Every pair in the cross-reference that is not a two-sided Match, as text."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise kit.SignoffError(f"cannot read LVS database {lvsdb}: {exc}") from exc
    xref = lvs.xref()
    if xref is None:
        return [f"{lvsdb.name}: no cross-reference (comparison did not run)"]
    match = kdb.NetlistCrossReference.Match

    problems: list[str] = []
    n_circuits = 0
    for cp in xref.each_circuit_pair():
        n_circuits += 1
        lay, sch = cp.first(), cp.second()
        cname = f"circuit {_name(lay)} / {_name(sch)}"
        if lay is None or sch is None:
            problems.append(f"{cname}: present on one side only ({_status_name(cp.status())})")
        elif cp.status() != match:
            problems.append(f"{cname}: {_status_name(cp.status())}")
        if lay is None or sch is None:
            continue
        where = sch.name
        for np_ in xref.each_net_pair(cp):
            if np_.first() is None or np_.second() is None or np_.status() != match:
                side = "layout only" if np_.second() is None else "schematic only" if np_.first() is None else ""
                problems.append(f"{where}: net {_name(np_.first())} / {_name(np_.second())}: "
                                f"{_status_name(np_.status())} {side}".rstrip())
        for dp in xref.each_device_pair(cp):
            if dp.first() is None or dp.second() is None or dp.status() != match:
                why = ("size differs" if dp.status() == kdb.NetlistCrossReference.MatchWithWarning
                       else _status_name(dp.status()))
                problems.append(f"{where}: device layout {_device_text(dp.first())} / schematic "
                                f"{_device_text(dp.second())}: {why}")
        for pp in xref.each_pin_pair(cp):
            problems += _pin_problems(where, pp, match)
        for sp in xref.each_subcircuit_pair(cp):
            if sp.first() is None or sp.second() is None or sp.status() != match:
                problems.append(f"{where}: subcircuit {_name(sp.first())} / {_name(sp.second())}: "
                                f"{_status_name(sp.status())}")
    if n_circuits == 0:
        problems.append(f"{lvsdb.name}: cross-reference holds no circuit")
    return problems


# ------------------------------------------------------------------ the interface
def cdl_ports(cdl: Path, top: str) -> list[str]:
    """The ports of `.subckt top` in a CDL, in order (continuation lines joined). A CDL
    without exactly one such line cannot be judged: SignoffError."""
    lines: list[str] = []
    for raw in Path(cdl).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    heads = [ln.split() for ln in lines if ln.split()[:1] and ln.split()[0].lower() == ".subckt"]
    tops = [h for h in heads if len(h) > 1 and h[1].lower() == top.lower()]
    if len(tops) != 1:
        raise kit.SignoffError(f"{Path(cdl).name}: {len(tops)} '.subckt {top}' lines, expected one")
    return [t for t in tops[0][2:] if "=" not in t]


def layout_pins(lvsdb: Path, top: str) -> list[str] | None:
    """The names of the layout's top-level pins, as the deck extracted them (.lvsdb);
    None when the layout's netlist has no circuit `top` (the deck extracted nothing of
    it and purged it)."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:
        raise kit.SignoffError(f"cannot read LVS database {lvsdb}: {exc}") from exc
    if lvs.netlist() is None:
        raise kit.SignoffError(f"{lvsdb.name}: no layout netlist")
    c = lvs.netlist().circuit_by_name(top)
    if c is None:
        return None
    return [(c.net_for_pin(p).name if c.net_for_pin(p) else "") or p.name() for p in c.each_pin()]


def interface_problems(cdl: Path, lvsdb: Path, top: str) -> list[str]:
    """The CDL's top .subckt line against the block's interface, in order, and the
    layout's set of pins against it; a cell that is not a driver block: the layout's
    pins against its CDL ports, as a set. Each problem names the ports."""
    ports = cdl_ports(cdl, top)
    pins = layout_pins(lvsdb, top)
    if pins is None:
        return [f"{top}: the layout's netlist has no circuit {top}, so no pins (the deck extracted nothing of it)"]
    if is_block(top):
        return (port_problems(f"{top}: CDL .subckt line", ports)
                + port_problems(f"{top}: layout pins", pins, ordered=False))
    problems = []
    want, have = {p.lower() for p in ports}, {p.lower() for p in pins}
    if want - have:
        problems.append(f"{top}: CDL ports {' '.join(sorted(want - have))} have no layout pin")
    if have - want:
        problems.append(f"{top}: layout pins {' '.join(sorted(have - want))} are not CDL ports")
    return problems


def gds_top(gds: Path) -> str:
    """The GDS's one top cell."""
    import klayout.db as kdb

    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise kit.SignoffError(f"cannot read {gds}: {exc}") from exc
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise kit.SignoffError(f"{Path(gds).name}: {len(tops)} top cells {tops}, expected one")
    return tops[0]


# ------------------------------------------------------------------ run
_KLAYOUT_DB = threading.Lock()  # klayout.db in this process: one thread at a time


def run_lvs(gds: str, cdl: str, run_dir: str, topcell: str | None = None,
            run_mode: str = "deep", extra: Sequence[str] = ()) -> LvsResult:
    gds_p, cdl_p = Path(gds).resolve(), Path(cdl).resolve()
    for p in (gds_p, cdl_p):
        if not p.is_file():
            raise FileNotFoundError(f"LVS input {p} does not exist")
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    for old in list(rd.glob("*.lvsdb")) + list(rd.glob("*_extracted.cir")):
        old.unlink()  # never read an earlier run's result as this one's

    script = kit.klayout_tech() / "tech" / "lvs" / "run_lvs.py"
    cmd = [kit.python_exe(), str(script), f"--layout={gds_p}", f"--netlist={cdl_p}",
           f"--run_dir={rd}", f"--run_mode={run_mode}", *extra]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    log = rd / "kobias_lvs.log"
    t0 = time.monotonic()
    rc = kit.run(cmd, cwd=rd, log=log)
    seconds = time.monotonic() - t0

    dbs = sorted(rd.glob("*.lvsdb"))
    if len(dbs) != 1:
        raise kit.SignoffError(f"LVS of {gds_p.name} left {len(dbs)} .lvsdb in {rd} (exit {rc}); see {log}")
    # Three terms: the cross-reference, the block's interface and the deck's own verdict.
    # klayout.db reads the GDS and the .lvsdb in this process: one thread at a time (two
    # LVS runs in threads, tests/lvs_damage.py, crashed in Layout.read on CI's two cores)
    with _KLAYOUT_DB:
        top = topcell or gds_top(gds_p)
        problems = (xref_problems(dbs[0]) + interface_problems(cdl_p, dbs[0], top)
                    + deck_problems(rc, log.read_text(errors="replace"), log))
    extracted = next(iter(sorted(rd.glob("*_extracted.cir"))), None)
    return LvsResult(match=not problems, problems=problems, report=dbs[0],
                     extracted=extracted, seconds=seconds)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.lvs",
                                 description="KLayout SG13G2 LVS, verdict from the lvsdb cross-reference")
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("run_dir")
    ap.add_argument("--topcell")
    ap.add_argument("--run_mode", default="deep", choices=("flat", "deep"),
                    help="deep (default): hierarchical, each own cell compared as a circuit")
    a = ap.parse_args(argv)
    verdict = Path(a.run_dir) / "lvs.json"
    # An earlier run's verdict must not outlive this run: an error leaves none.
    verdict.unlink(missing_ok=True)
    try:
        res, inputs = provenance.judged(lambda: run_lvs(a.gds, a.cdl, a.run_dir, a.topcell, a.run_mode),
                                        gds=a.gds, cdl=a.cdl)
    except (kit.KitMissing, kit.SignoffError, provenance.InputsChanged, OSError) as exc:
        print(f"LVS ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    try:  # the tolerances the deck compared sizes with, as the set-up states them
        tolerance = {k: {p: list(t) for p, t in v.items()} for k, v in lvs_setup.all_size_tolerances().items()}
    except (kit.KitMissing, kit.SignoffError) as exc:
        print(f"LVS ERROR: {exc}", file=sys.stderr)
        return 2
    verdict.write_text(json.dumps(
        {"match": res.match, "problems": res.problems, "run_mode": a.run_mode, "report": str(res.report),
         "seconds": round(res.seconds, 1), "size_tolerance": tolerance, "inputs": inputs}, indent=1) + "\n")
    return 0 if res.match else 1


if __name__ == "__main__":
    sys.exit(main())
