"""Magic R-C extraction of a KLayout-built SG13G2 GDS, with the npn13G2 repaired.

run_pex_report runs the steps, each in a module of its own:
  1. pex_flat: the flat copy of the GDS as drawn (read and flattened in a process
     without the SG13_dev library, so no device cell is regenerated and Magic sees
     what DRC and LVS saw), and each npn13G2's marks, Nx and contacts from its
     drawn shapes;
  2. pex_magic: Magic extracts the flat cell and probes the node under each
     npn13G2 terminal mark; for R+C, pex_ext.place_npn puts each npn13G2 device
     line's position inside its device, then extresist runs (else C only);
  3. pex_ext: the npn13G2 device lines of the .ext are repaired from geometry
     (emitter net, Nx, le, we);
  4. pex_attach: each npn13G2 terminal gets its branch onto its net's resistor
     network in .res.ext (klayout.pex with Magic's numbers, kobias.signoff.rpath);
  5. pex_magic + pex_netlist: ext2spice, then the kobias form of the netlist.
pex_check.check_extracted then holds the result against the schematic (device
counts and sizes as LVS compares them, HBT Nx and neighbours, resistor networks).
run_pex_report's own `problems` say whether Magic's networks are the nets' wiring:
extresist found every device where the .ext puts it (pex_magic.resist_problems),
and every node of its networks lies on the drawn wiring (pex_check.check_network_nodes);
and an extraction that fell back to C only (no series R) is a problem there too:
sign-off needs R+C, and no option accepts less. The command adds them to the
verdict's problems. A check that cannot run is an error (PexError), never a pass: a
missing or cut magic_resist.log (pex_magic.resist_problems), a missing <top>.res.ext
or a .ext / .res.ext with a line that does not parse (pex_attach.check_magic_file).

Time and memory (issue 17; one extraction alone on the 8-core machine): driver_n1 20 s,
driver_n16 134 s, peak 0.2 and 0.35 GB (before: 57 s and 331 s). The part that grows
faster than N is Magic's extresist on vss, 9.2 s at N=1 and 79.4 s at N=16 (profiled:
its copy of the net, its resistor list and breakpoint sorting; no extresist option
changes that without changing the networks), so N=16 takes 6.7 times N=1. What grew
with it before is gone: extresist run twice (pex.tcl, extract stage), each probe
following vss through the whole chip (pex.tcl), each npn13G2 terminal's metal found by
whole-chip region growth (pex_ext.MetalNets), a layout loaded for ext2spice (pex.tcl).
pex.json holds the wall seconds, the seconds per step and the peak memory (peak_mb).

`python -m kobias.signoff.pex GDS OUT_DIR --top T --ref CDL` writes OUT_DIR/<T>.pex.spice
and the verdict OUT_DIR/pex.json, which names the sha256 of its inputs and output
(kobias.provenance). Both are deleted first: a failed run leaves no verdict of an
earlier one. --ref is required: the pin order comes from the schematic's CDL, the
result is checked against it (check_extracted) and, for a driver block, the base feed's
balance is judged (base_feed_verdict); a run without it would skip both. Bad input or
a missing kit: one line on stderr, exit 2. The python API (run_pex_report) takes the
pin order itself and checks nothing against a schematic: its caller holds the result
against what it must (rep.mode == 'RC' and rep.problems == [] at the least).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import provenance
from ..interface import BLOCK_NAME
from ..limits import BASE_FEED_BALANCE_MAX
from . import kit, pex_magic, rpath
from .base_feed import BaseFeedError, balanced, base_feed
from .base_feed import report as feed_report
from .pex_attach import Attach, attach_npn
from .pex_check import check_extracted, check_network_nodes, r_networks
from .pex_ext import MetalNets, NpnRepair, repair_npn
from .pex_flat import flatten_gds
from .pex_geom import PexError, u
from .pex_netlist import finish_netlist
from .spice import SpiceError, flatten


@dataclass
class PexReport:
    spice: Path
    mode: str  # 'RC' or 'C-only'
    mode_reason: str
    repairs: list[NpnRepair] = field(default_factory=list)
    attaches: list[Attach] = field(default_factory=list)
    heads: list[Attach] = field(default_factory=list)  # rppd heads joined on nets without a Magic network
    problems: list[str] = field(default_factory=list)  # Magic's networks that are not the nets' wiring
    r_nets: dict[str, int] = field(default_factory=dict)  # net -> parasitic R in its network
    devices: Counter = field(default_factory=Counter)
    n_res: int = 0
    n_cap: int = 0
    rshunt: bool = False
    seconds: float = 0.0
    notes: list[str] = field(default_factory=list)
    steps: dict[str, float] = field(default_factory=dict)  # seconds per step


def run_pex(gds: str, out_dir: str, top: str, pins: list[str] | tuple[str, ...]) -> Path:
    return run_pex_report(gds, out_dir, top, list(pins)).spice


def _header(top: str, gds_name: str, mode: str, reason: str, repairs: list[NpnRepair],
            attaches: list[Attach], heads: list[Attach] = ()) -> list[str]:
    return [
        f"{top}: Magic {'R+C' if mode == 'RC' else 'C-only'} extraction of {gds_name} as drawn, flattened by "
        "KLayout without the PCell library (kobias.signoff.pex)",
        f"mode: {reason}",
        f"npn13G2 repaired from layout geometry: {len(repairs)} device line(s) in the cells",
    ] + [f"  {r.cell}: emitter {r.emitter_from} -> {r.emitter_to}, Nx={r.nx}, le={u(r.le_um)}, "
         f"we={u(r.we_um)} (drawn label Nx={r.pcell_nx})" for r in repairs] + [
        f"npn13G2 terminals joined to their nets by the metal from their contacts: {len(attaches)} "
        "(klayout.pex, kobias.signoff.rpath; Magic's sheet and per-cut via R: "
        f"{rpath.magic_tech().describe() if attaches else 'none'})",
        "  branch: R to the electrically nearest node of the net's Magic network on that metal; "
        "klayout network: the net has no Magic network there",
    ] + [f"  {a.device} {a.term}: {a.term_node} -> {a.node} "
         + (f"{a.r_ohm:.4g} ohm" if a.r_ohm is not None else "no R")
         + (f" ({a.how}, node {a.dist_um:.2f} um from the mark)" if a.dist_um is not None else f" ({a.how})")
         + ("; next: " + ", ".join(f"{n} {o:.4g}" for n, o in a.next_nodes) if a.next_nodes else "")
         for a in attaches] + ([
        f"rppd heads on nets without a Magic network, joined to the net's klayout network by their Cont cuts: "
        f"{len(heads)}"] if heads else []) + [
        f"  {h.device} head: {h.node}" + (f", {h.r_ohm:.4g} ohm from the net's first npn13G2 terminal"
                                          if h.r_ohm is not None else "")
        for h in heads] + [
        "kit models: .lib cornerHBT.lib hbt_typ, cornerRES.lib res_typ, cornerCAP.lib cap_typ, "
        "cornerMOShv.lib mos_tt",
    ]


def run_pex_report(gds: str, out_dir: str, top: str, pins: list[str]) -> PexReport:
    t0 = time.monotonic()
    steps: dict[str, float] = {}

    def lap(name: str) -> None:
        steps[name] = round(time.monotonic() - t0 - sum(steps.values()), 2)

    gds_p = Path(gds).resolve()
    if not gds_p.is_file():
        raise FileNotFoundError(f"PEX input {gds_p} does not exist")
    out = Path(out_dir).resolve()
    spice_path = out / f"{top}.pex.spice"
    if spice_path.exists():
        spice_path.unlink()  # a failed run must not leave an earlier run's netlist
    work = out / f"{top}.magic"
    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{top}.flat.gds"  # extraction input only; stays in the build folder
    marks = flatten_gds(gds_p, top, flat)
    lap("flat copy")
    mode, reason = pex_magic.extract(flat, work, top, pex_magic.write_probes(work, marks), marks, pins=pins)
    lap("magic extract")
    # C only: no series R, so the figures would read as post-layout while missing the
    # wiring's resistance, and nothing about Magic's networks could be checked
    problems = (pex_magic.resist_problems(work) if mode == "RC"
                else [f"R+C extraction fell back to {mode} ({reason}); sign-off needs R+C"])
    nets = MetalNets.of_gds(flat, top)  # the flat copy's metal nets, for the repair and the attachment
    repairs = repair_npn(work, flat, marks, pex_magic.read_probes(work), nets=nets)
    if len(repairs) != len(marks):
        raise PexError(f"{len(marks)} npn13G2 device cells in {gds_p.name}, {len(repairs)} npn13G2 repaired in "
                       "Magic's extraction")
    lap("npn repair")
    heads: list[Attach] = []
    attaches = attach_npn(work, top, repairs, flat, heads=heads, nets=nets) if mode == "RC" else []
    lap("npn attach")
    if mode == "RC":
        magic_res = work / f"{top}.res.ext.orig"  # Magic's own networks (pex_attach keeps them there)
        problems += check_network_nodes(magic_res if magic_res.is_file() else work / f"{top}.res.ext", flat, top)
        lap("network check")
    raw = work / f"{top}.raw.spice"
    pex_magic.netlist(work, flat, top, mode == "RC", raw)
    lap("magic netlist")
    text, stats = finish_netlist(raw.read_text(), top, list(pins),
                                 _header(top, gds_p.name, mode, reason, repairs, attaches, heads))
    spice_path.write_text(text)
    lap("finish")
    return PexReport(spice=spice_path, mode=mode, mode_reason=reason, repairs=repairs, attaches=attaches,
                     heads=heads, problems=problems, r_nets=r_networks(flatten(text, top)),
                     devices=stats["devices"], n_res=stats["res"], n_cap=stats["cap"],
                     rshunt=stats["cap_only"] > 0, seconds=time.monotonic() - t0, steps=steps)


# Balanced base feed (issue 7): each unit's base within kobias.limits.BASE_FEED_BALANCE_MAX
# (10 %) of the units' mean resistance from the bias cell's output (RFB's base head),
# read from the extraction (kobias.signoff.base_feed).


def base_feed_verdict(spice: Path, top: str) -> dict | None:
    """The per-unit base-feed resistance of a driver's extraction and its balance
    (None for a top that is not a driver block): units, mean, worst deviation,
    problems (a unit off by more than BASE_FEED_BALANCE_MAX, or a base not fed, or
    the netlist unreadable)."""
    m = BLOCK_NAME.fullmatch(top)
    if m is None:
        return None
    try:
        bf = base_feed(spice, top, int(m.group(1)))
    except (BaseFeedError, OSError) as e:
        return {"units": [], "mean_ohm": None, "worst": None, "tol": BASE_FEED_BALANCE_MAX,
                "problems": [f"base feed: {e}"], "text": f"base feed: {e}"}
    worst, ok = balanced(bf.rs)
    mean = sum(bf.rs) / len(bf.rs)
    return {"out_node": bf.out_node,
            "units": [{"device": u.device, "node": u.node, "x_um": u.x_um, "r_ohm": round(u.r_ohm, 4)}
                      for u in bf.units],
            "mean_ohm": round(mean, 4), "worst": round(worst, 5), "tol": BASE_FEED_BALANCE_MAX,
            "problems": [] if ok else [f"base feed not balanced: a unit's base {100 * worst:.1f} % from the mean "
                                       f"{mean:.2f} ohm (limit {100 * BASE_FEED_BALANCE_MAX:.0f} %)"],
            "text": feed_report(bf)}


def peak_mb() -> float:
    """Peak resident memory of the extraction so far, MB: the larger of this process's
    peak and its largest finished child's (Magic, the flat copy's KLayout process;
    ru_maxrss, KiB on Linux). The children run one at a time while this process
    waits, so what was held at once lies between this figure and the sum of the two."""
    import resource

    kib = max(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss,
              resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss)
    return round(kib / 1024, 1)


class _Args(argparse.ArgumentParser):
    def error(self, message: str):  # one line, exit 2 (argparse would add its usage)
        print(f"PEX ERROR: {message} (see --help)", file=sys.stderr)
        sys.exit(2)


def main(argv: list[str] | None = None) -> int:
    ap = _Args(prog="python -m kobias.signoff.pex", description="Magic R-C extraction with npn13G2 repair")
    ap.add_argument("gds")
    ap.add_argument("out_dir")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ref", required=True,
                    help="schematic CDL: the pin order comes from it and the result is checked against it")
    a = ap.parse_args(argv)
    out_dir = Path(a.out_dir)
    verdict = out_dir / "pex.json"
    for old in (verdict, out_dir / f"{a.top}.pex.spice"):
        if old.exists():
            old.unlink()  # whatever happens below, no earlier verdict stands for this run
    try:
        for name, p in (("GDS", a.gds), ("reference CDL", a.ref)):
            if not Path(p).is_file():
                raise FileNotFoundError(f"{name} {p} does not exist")
        named = {"gds": a.gds, "cdl": a.ref}
        pins = list(flatten(Path(a.ref).read_text(), a.top).pins)
        if not pins:
            raise ValueError(f"{a.ref}: subcircuit {a.top} has no pins")
        rep, inputs = provenance.judged(lambda: run_pex_report(a.gds, a.out_dir, a.top, pins), **named)
    except provenance.InputsChanged as exc:
        # the netlist is of an input that is no longer there
        (Path(a.out_dir) / f"{a.top}.pex.spice").unlink(missing_ok=True)
        print(f"PEX ERROR: {exc}", file=sys.stderr)
        return 2
    except (kit.KitMissing, kit.SignoffError, PexError, rpath.RPathError, SpiceError, OSError, ValueError) as exc:
        print(f"PEX ERROR: {exc}".replace("\n", " "), file=sys.stderr)
        return 2
    print(f"PEX {rep.mode} ({rep.mode_reason}): {rep.spice}")
    print(f"  devices {dict(rep.devices)}, R {rep.n_res}, C {rep.n_cap}, rshunt {'yes' if rep.rshunt else 'no'}, "
          f"{len(rep.repairs)} npn13G2 cell repair(s), {rep.seconds:.1f} s, peak {peak_mb():.0f} MB "
          f"({', '.join(f'{k} {v:.1f}' for k, v in rep.steps.items())})")
    print(f"  resistor networks ({len(rep.r_nets)} nets, parasitic R count): "
          + ", ".join(f"{n} {k}" for n, k in rep.r_nets.items()))
    with_r = [x for x in rep.attaches if x.r_ohm is not None]
    if with_r:
        worst = max(with_r, key=lambda x: x.r_ohm)
        print(f"  npn13G2 terminal branches (metal from the contacts, klayout.pex): {len(with_r)} of "
              f"{len(rep.attaches)}; largest {worst.r_ohm:.2f} ohm ({worst.device} {worst.term}, "
              f"{worst.term_node} -> {worst.node})")
    probs = check_extracted(rep.spice, a.ref, a.top)
    for p in rep.problems:
        print(f"  - {p}")
    print("network check (Magic's networks are the nets' wiring): " + ("PASS" if not rep.problems else
                                                                       f"FAIL ({len(rep.problems)})"))
    for p in probs:
        print(f"  - {p}")
    print("check_extracted: " + ("PASS" if not probs else f"FAIL ({len(probs)})"))
    # C only already fails (rep.problems): no series R, no base-feed resistance to judge
    feed = base_feed_verdict(rep.spice, a.top) if rep.mode == "RC" else None
    if feed is not None:
        print(feed["text"])
        probs += feed["problems"]
    probs = rep.problems + probs
    summary = (f"{rep.mode}; devices {dict(rep.devices)}; {rep.n_res} R, {rep.n_cap} C; "
               f"{len(rep.repairs)} npn13G2 cell(s) repaired")
    if feed is not None and feed["worst"] is not None:
        summary += f"; base feed {feed['mean_ohm']:.1f} ohm per unit, within {100 * feed['worst']:.1f} % of it"
    verdict.write_text(json.dumps(
        {"spice": str(rep.spice), "mode": rep.mode, "mode_reason": rep.mode_reason,
         "checked_against": a.ref, "problems": probs, "summary": summary, "r_nets": rep.r_nets,
         "npn_attach": [{"device": x.device, "term": x.term, "net": x.net, "node": x.node,
                         "term_node": x.term_node, "how": x.how,
                         "r_ohm": None if x.r_ohm is None else round(x.r_ohm, 4),
                         "dist_um": None if x.dist_um is None else round(x.dist_um, 2)} for x in rep.attaches],
         "rppd_heads": [{"device": x.device, "net": x.net, "node": x.node, "how": x.how,
                         "r_ohm": None if x.r_ohm is None else round(x.r_ohm, 4)} for x in rep.heads],
         "base_feed": None if feed is None else {k: v for k, v in feed.items() if k != "text"},
         "seconds": round(rep.seconds, 1), "steps": rep.steps, "peak_mb": peak_mb(),
         "inputs": inputs, "outputs": provenance.record(spice=rep.spice)}, indent=1) + "\n")
    return 0 if not probs else 1


if __name__ == "__main__":
    sys.exit(main())
