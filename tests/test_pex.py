"""Extraction of the geometry that was checked, device sizes against the schematic,
the verdict's provenance, and reproducibility (kobias.signoff.pex and its modules).

Layouts are built at test time into tmp folders (no GDS, netlist or extraction
output is committed). Faults are planted with klayout.db in a child process that
never loads the SG13_dev library, so they stay inside the device cells as drawn.
Without the kit the run stops with 'nokit' (conftest).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kobias.signoff import kit
from tests import samples

CASES = Path(__file__).parent / "cases"
PINS_N1 = ["rfin", "rfout", "vcc", "vcas", "vbias", "vss"]


# Run as `python -c _PLANT SRC DST WHAT ...` (a fresh process: no SG13_dev in it).
#   shorter PARENT W L CUT: the rppd device cell placed in PARENT whose PolyRes body
#     is one W x L box (dbu, L along y) gets its body CUT shorter: the far head's
#     poly, Cont, implant and block layers move in by CUT, the body layers end there,
#     the Metal1 heads stay (the routing lands on them; Cont stays inside). Other
#     cells that place the same variant get a copy of it as drawn. Prints the cell name.
#   label OLD NEW: the one text OLD on TEXT 63/0 becomes NEW.
#   mirror TOP: TOP's shapes and instances mirrored about the x axis (its device cells
#     placed m0, as the bias cell's T2 is in driver_n8).
_PLANT = r'''
import sys
import klayout.db as kdb

assert kdb.Library.library_by_name("SG13_dev") is None  # the plant must stay as drawn
src, dst, what = sys.argv[1:4]
ly = kdb.Layout()
ly.read(src)
if what == "shorter":
    parent = ly.cell(sys.argv[4])
    w, l, cut = (int(x) for x in sys.argv[5:8])
    pr = ly.find_layer(128, 0)
    kids = [ly.cell(k) for k in {i.cell_index for i in parent.each_inst()}]
    hits = [c for c in kids if [(s.box.width(), s.box.height()) for s in c.shapes(pr).each()] == [(w, l)]]
    assert len(hits) == 1, [c.name for c in hits]
    rc = hits[0]
    assert rc.is_proxy(), rc.name  # a PCell variant: the edit is inside a device cell
    others = [(c, i) for c in ly.each_cell() if c.cell_index() != parent.cell_index()
              for i in c.each_inst() if i.cell_index == rc.cell_index()]
    if others:
        keep = ly.create_cell(rc.name + "_drawn")
        keep.copy_shapes(rc)
        for c, i in others:
            i.cell_index = keep.cell_index()
    for li in ly.layer_indexes():
        if ly.get_info(li).layer == 8:
            continue
        for s in list(rc.shapes(li).each()):
            if s.is_box() and s.box.bottom >= l:
                s.box = s.box.moved(0, -cut)
            elif s.is_box() and s.box.top == l:
                s.box = kdb.Box(s.box.left, s.box.bottom, s.box.right, l - cut)
    print(rc.name)
elif what == "label":
    tl = ly.find_layer(63, 0)
    hits = [s for c in ly.each_cell() for s in c.shapes(tl).each() if s.is_text() and s.text_string == sys.argv[4]]
    assert len(hits) == 1, len(hits)
    hits[0].text_string = sys.argv[5]
elif what == "mirror":
    ly.cell(sys.argv[4]).transform(kdb.Trans(kdb.Trans.M0))
ly.write(dst)
'''


def _plant(src: Path, dst: Path, *args) -> str:
    """Deliberate test bug: _PLANT's edit of a copy of the GDS src, written to dst."""
    env = {k: v for k, v in os.environ.items() if k != "KLAYOUT_PATH"}
    p = subprocess.run([sys.executable, "-c", _PLANT, str(src), str(dst), *map(str, args)], env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout.strip()


def _polyres_boxes(gds: Path) -> list[tuple[int, int]]:
    """(w, l) in dbu of the PolyRes boxes of a flat GDS (no device cell to rebuild)."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    assert len(list(ly.each_cell())) == 1, "not a flat copy"
    reg = kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(128, 0)))
    return sorted((p.bbox().width(), p.bbox().height()) for p in reg.each())


# ------------------------------------------------------------------ the flat copy: as drawn
def test_flat_copy_keeps_an_edit_inside_a_device_cell(tmp_path):
    """hbt_cell's rppd body (0.5 x 2 um) drawn 0.2 um shorter inside its PCell
    variant. Read with SG13_dev registered, KLayout rebuilds the variant and the
    edit is gone (re-checked: the reason for the flat copy's own process); the
    flat copy for Magic keeps it, and the npn13G2's drawn Nx=2."""
    import klayout.db as kdb

    from kobias.signoff.pex_flat import flatten_gds

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    planted = tmp_path / "hbt_short.gds"
    name = _plant(gds, planted, "shorter", "hbt_cell", 500, 2000, 200)
    kit.load_sg13_dev()  # (samples loaded it already: this process holds the library)
    ly = kdb.Layout()
    ly.read(str(planted))
    assert ly.cell(name).is_pcell_variant()
    rebuilt = [(s.box.width(), s.box.height()) for s in ly.cell(name).shapes(ly.find_layer(128, 0)).each()]
    assert rebuilt == [(500, 2000)], "KLayout no longer rebuilds PCells on read: revisit pex_flat"
    marks = flatten_gds(planted, "hbt_cell", tmp_path / "flat.gds")
    assert _polyres_boxes(tmp_path / "flat.gds") == [(500, 1800)]
    assert [(m.nx, m.le_um, m.we_um) for m in marks] == [(2, 0.9, 0.07)]


def test_flat_copy_refuses_a_process_with_the_library():
    """The guard of the flat copy's process: with SG13_dev registered it stops."""
    from kobias.signoff.pex_flat import _no_library
    from kobias.signoff.pex_geom import PexError

    kit.load_sg13_dev()
    with pytest.raises(PexError, match="SG13_dev is registered"):
        _no_library()


@pytest.mark.parametrize("new, ok", [
    ("Ae=2*1*0.07*0.9", True),  # the same numbers written otherwise
    ("Ae=3*1*0.07*0.90", False),  # Nx one more than the emitter windows
    ("Ae=2*1*0.07*0.91", False),  # le one label digit (0.01 um) off: past the label's 0.005 rounding
])
def test_flat_copy_checks_the_drawn_label_against_the_windows(tmp_path, new, ok):
    from kobias.signoff.pex_flat import flatten_gds
    from kobias.signoff.pex_geom import PexError

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    _plant(gds, tmp_path / "lab.gds", "label", "Ae=2*1*0.07*0.90", new)
    if ok:
        assert [m.nx for m in flatten_gds(tmp_path / "lab.gds", "hbt_cell", tmp_path / "flat.gds")] == [2]
    else:
        with pytest.raises(PexError, match="label says"):
            flatten_gds(tmp_path / "lab.gds", "hbt_cell", tmp_path / "flat.gds")


# ------------------------------------------------------------------ sizes against the schematic
_REF = """* schematic of the size cases: two devices of each kind, alike in size
.subckt blk A B C D G GND
R1 A B GND rppd w=1u l=2u m=1
R2 B GND GND rppd w=1u l=2u m=1
C1 B GND cap_cmim w=5u l=5u m=1
C2 A GND cap_cmim w=5u l=5u m=1
M1 C G A GND sg13_hv_nmos w=2u l=0.45u ng=2 m=1
M2 D G B GND sg13_hv_nmos w=2u l=0.45u ng=2 m=1
Q1 D B A GND npn13G2 le=0.9u we=0.07u Nx=2 m=1
Q2 C A B GND npn13G2 le=0.9u we=0.07u Nx=2 m=1
.ends blk
"""
# Magic's form: X calls, one MOS per finger, parasitic R between network nodes
_EXT = """* extracted form of the size cases
.subckt blk A B C D G GND
X0 A.t0 B.t0 GND rppd l=2u w=1u m=1 b=0 postsim=1
X1 B.t3 GND GND rppd l=2u w=1u m=1 b=0
X2 B.t1 GND cap_cmim l=5u w=5u m=1
X3 A.t3 GND cap_cmim l=5u w=5u m=1
X4 C G A.t1 GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
X5 A.t1 G C GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
X6 D G B.t4 GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
X7 B.t4 G D GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
X8 D B.t2 A.t2 GND npn13G2 Nx=2 le=0.9u we=0.07u
X9 C A.t4 B.t5 GND npn13G2 Nx=2 le=0.9u we=0.07u
R1 A A.t0 1.5
R2 A.t0 A.t1 0.7
R3 A.t1 A.t2 0.2
R4 A.t2 A.t3 0.3
R5 A.t3 A.t4 0.3
R6 B B.t0 0.3
R7 B.t0 B.t1 0.4
R8 B.t1 B.t2 0.6
R9 B.t2 B.t3 0.2
R10 B.t3 B.t4 0.2
R11 B.t4 B.t5 0.2
.ends blk
"""


def _sizes(tmp_path: Path, ext: str) -> list[str]:
    from kobias.signoff.pex_check import check_extracted

    (tmp_path / "ref.cdl").write_text(_REF)
    (tmp_path / "ext.spice").write_text(ext)
    return check_extracted(tmp_path / "ext.spice", tmp_path / "ref.cdl")


def _one(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"case changed: {old!r}"
    return text.replace(old, new)


def test_sizes_equal_pass(tmp_path):
    assert _sizes(tmp_path, _EXT) == []


def test_sizes_under_a_nanometre_pass(tmp_path):
    """Float noise of a unit conversion (0.4 nm) is not a size difference."""
    assert _sizes(tmp_path, _one(_EXT, "X0 A.t0 B.t0 GND rppd l=2u", "X0 A.t0 B.t0 GND rppd l=2.0000004u")) == []


_R0, _C2, _X4, _X5, _X8 = ("X0 A.t0 B.t0 GND rppd l=2u w=1u", "X2 B.t1 GND cap_cmim l=5u w=5u",
                           "X4 C G A.t1 GND sg13_hv_nmos w=1u l=0.45u ng=1",
                           "X5 A.t1 G C GND sg13_hv_nmos w=1u l=0.45u ng=1", "X8 D B.t2 A.t2 GND npn13G2 Nx=2 le=0.9u")


def _edits(*pairs: tuple[str, str]) -> str:
    text = _EXT
    for old, new in pairs:
        text = _one(text, old, new)
    return text


# (kind, the edit of one device, the schematic's size of the kind, the edited device's
# size and name): every size LVS compares, one grid step (5 nm) or one count larger and
# smaller, on one device of two alike. A MOS is its fingers merged (X4 and X5 are M1).
_ONE_STEP = [
    ("rppd", [(_R0, "X0 A.t0 B.t0 GND rppd l=2u w=1.005u")], "w=1u l=2u", "w=1.005u l=2u", "X0"),
    ("rppd", [(_R0, "X0 A.t0 B.t0 GND rppd l=2u w=0.995u")], "w=1u l=2u", "w=0.995u l=2u", "X0"),
    ("rppd", [(_R0, "X0 A.t0 B.t0 GND rppd l=2.005u w=1u")], "w=1u l=2u", "w=1u l=2.005u", "X0"),
    ("rppd", [(_R0, "X0 A.t0 B.t0 GND rppd l=1.995u w=1u")], "w=1u l=2u", "w=1u l=1.995u", "X0"),
    ("cap_cmim", [(_C2, "X2 B.t1 GND cap_cmim l=5u w=5.005u")], "w=5u l=5u", "w=5.005u l=5u", "X2"),
    ("cap_cmim", [(_C2, "X2 B.t1 GND cap_cmim l=5u w=4.995u")], "w=5u l=5u", "w=4.995u l=5u", "X2"),
    ("cap_cmim", [(_C2, "X2 B.t1 GND cap_cmim l=5.005u w=5u")], "w=5u l=5u", "w=5u l=5.005u", "X2"),
    ("cap_cmim", [(_C2, "X2 B.t1 GND cap_cmim l=4.995u w=5u")], "w=5u l=5u", "w=5u l=4.995u", "X2"),
    # one finger 5 nm wider or narrower: the merged device is 2.005 or 1.995 um wide
    ("sg13_hv_nmos", [(_X4, _X4.replace("w=1u", "w=1.005u"))], "w=2u l=0.45u ng=2", "w=2.005u l=0.45u ng=2",
     "X4"),
    ("sg13_hv_nmos", [(_X4, _X4.replace("w=1u", "w=0.995u"))], "w=2u l=0.45u ng=2", "w=1.995u l=0.45u ng=2",
     "X4"),
    # both fingers of the one device 5 nm longer or shorter
    ("sg13_hv_nmos", [(_X4, _X4.replace("l=0.45u", "l=0.455u")), (_X5, _X5.replace("l=0.45u", "l=0.455u"))],
     "w=2u l=0.45u ng=2", "w=2u l=0.455u ng=2", "X4"),
    ("sg13_hv_nmos", [(_X4, _X4.replace("l=0.45u", "l=0.445u")), (_X5, _X5.replace("l=0.45u", "l=0.445u"))],
     "w=2u l=0.45u ng=2", "w=2u l=0.445u ng=2", "X4"),
    # one finger more (X5 drawn as two of half its width) or one fewer (X4 alone, 2 um)
    ("sg13_hv_nmos", [(_X5, _X5.replace("ng=1", "ng=2"))], "w=2u l=0.45u ng=2", "w=2u l=0.45u ng=3", "X4"),
    ("sg13_hv_nmos", [(_X4, _X4.replace("w=1u", "w=2u")), (_X5 + " m=1\n", "")], "w=2u l=0.45u ng=2",
     "w=2u l=0.45u ng=1", "X4"),
    ("npn13G2", [(_X8, _X8.replace("Nx=2", "Nx=3"))], "Nx=2 le=0.9u", "Nx=3 le=0.9u", "X8"),
    ("npn13G2", [(_X8, _X8.replace("Nx=2", "Nx=1"))], "Nx=2 le=0.9u", "Nx=1 le=0.9u", "X8"),
    ("npn13G2", [(_X8, _X8.replace("le=0.9u", "le=0.905u"))], "Nx=2 le=0.9u", "Nx=2 le=0.905u", "X8"),
    ("npn13G2", [(_X8, _X8.replace("le=0.9u", "le=0.895u"))], "Nx=2 le=0.9u", "Nx=2 le=0.895u", "X8"),
]


@pytest.mark.parametrize("kind, edits, sch, ext, name", _ONE_STEP,
                         ids=[f"{k}-{e}".replace(" ", "-") for k, _, _, e, _ in _ONE_STEP])
def test_size_one_step_off_fails(tmp_path, kind, edits, sch, ext, name):
    """One grid step (or one count) off, larger or smaller, on one device of two
    alike: its kind's size check fails, naming that device at its size and the
    other one still at the schematic's; every size but Nx fails on nothing else
    (a wrong Nx also unpairs the HBT: the connectivity check names it too)."""
    probs = _sizes(tmp_path, _edits(*edits))
    size = [p for p in probs if p.startswith(f"{kind} size differs")]
    assert len(size) == 1, probs
    entries = {e.split(":")[0]: e for e in size[0].split(" them): ", 1)[1].split("; ")}
    assert entries.keys() == {sch, ext}, size
    assert entries[ext] == f"{ext}: 0 in the schematic, 1 extracted ({name})", size
    assert entries[sch].startswith(f"{sch}: 2 in the schematic (") and ", 1 extracted (X" in entries[sch], size
    assert f"({name})" not in entries[sch], size  # the device alike keeps the schematic's size
    rest = [p for p in probs if p not in size]
    if kind == "npn13G2" and "Nx=2" not in ext:
        assert any(p.startswith(f"extracted HBT {name} (Nx=") for p in rest), probs
    else:
        assert rest == [], probs


# ------------------------------------------------------------------ driver_n1: the planted ballast
@pytest.fixture(scope="module")
def n1(tmp_path_factory) -> tuple[Path, Path]:
    """driver_n1: GDS and schematic CDL."""
    from kobias.layout import build_gds
    from kobias.netlist import write_hierarchy
    from kobias.tiler import driver

    d = tmp_path_factory.mktemp("n1")
    top = driver(1)
    assert top.name == "driver_n1" and list(top.pins) == PINS_N1
    build_gds(top, str(d / "driver_n1.gds"))
    (d / "driver_n1.cdl").write_text(write_hierarchy(top, "cdl"))
    return d / "driver_n1.gds", d / "driver_n1.cdl"


def test_shorter_ballast_fails_lvs_and_the_extraction_check(n1, tmp_path):
    """The unit's ballast rppd (w 6 um, l 0.6 um) drawn 10 % shorter inside its
    device cell: KLayout LVS says its size differs, and so does check_extracted on
    Magic's extraction, naming the rppd sizes; nothing else fails."""
    from kobias.signoff.lvs import run_lvs
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted

    gds, cdl = n1
    planted = tmp_path / "driver_n1.gds"
    _plant(gds, planted, "shorter", "unit_cell", 6000, 600, 60)
    lvs = run_lvs(str(planted), str(cdl), str(tmp_path / "lvs"))
    size = [p for p in lvs.problems if "size differs" in p]
    assert len(size) == 1 and "rppd" in size[0] and "l=0.54 " in size[0] and "l=0.6 " in size[0], lvs.summary()
    rep = run_pex_report(str(planted), str(tmp_path / "pex"), "driver_n1", PINS_N1)
    assert (6000, 540) in _polyres_boxes(rep.spice.parent / "driver_n1.magic" / "driver_n1.flat.gds")
    probs = check_extracted(rep.spice, cdl)
    assert len(probs) == 1 and probs[0].startswith("rppd size differs"), probs
    assert "w=6u l=0.54u: 0 in the schematic, 1 extracted" in probs[0], probs
    assert "w=6u l=0.6u: 3 in the schematic" in probs[0] and "2 extracted" in probs[0], probs


# ------------------------------------------------------------------ driver_n1: every device on its nets
@pytest.fixture(scope="module")
def n1_pex(n1, tmp_path_factory):
    """Magic's R-C extraction of the intact driver_n1 (kobias.signoff.pex), made here."""
    from kobias.signoff.pex import run_pex_report

    gds, _ = n1
    rep = run_pex_report(str(gds), str(tmp_path_factory.mktemp("n1_pex")), "driver_n1", PINS_N1)
    assert rep.mode == "RC", rep.mode_reason
    return rep


def _roles(text: str) -> dict:
    """The extraction's unit HBT (Nx=2, base off vss), the bias follower T2 (collector
    on vcc), the unit's ballast RE and R3, each as its device; net(node) the node's
    net (R-joined, pin names kept), nodes(net) its network nodes that carry no device
    terminal and no pin."""
    from kobias.signoff.pex_check import _merge_nets
    from kobias.signoff.spice import flatten, number

    flat = flatten(text)
    joined = _merge_nets(flat)

    def net(n: str) -> str:
        return joined.get(n, n)

    npn = [d for d in flat.devices if d.kind == "npn13G2"]
    unit = [d for d in npn if number(d.params["nx"]) == 2 and net(d.nets["b"]) != "vss"]
    follower = [d for d in npn if net(d.nets["c"]) == "vcc"]
    assert len(unit) == 1 and len(follower) == 1, (unit, follower)
    rppd = [d for d in flat.devices if d.kind == "rppd"]
    ballast = [d for d in rppd if net(unit[0].nets["e"]) in (net(d.nets["a"]), net(d.nets["b"]))]
    r3 = [d for d in rppd if net(follower[0].nets["e"]) in (net(d.nets["a"]), net(d.nets["b"]))]
    assert len(ballast) == 1 and len(r3) == 1, (ballast, r3)
    used = {n for d in flat.devices for n in d.nets.values()} | set(flat.pins)

    def nodes(of: str) -> list[str]:
        return sorted({n for a, b, _ in flat.res for n in (a, b) if net(n) == of and n not in used})

    return {"unit": unit[0], "follower": follower[0], "ballast": ballast[0], "r3": r3[0], "net": net,
            "nodes": nodes}


def _moved(text: str, device: str, term: int, node: str) -> str:
    """The line of `device` with its term-th node (1 = the first) put on `node`."""
    lines = text.splitlines()
    at = [i for i, ln in enumerate(lines) if ln.split()[:1] == [device]]
    assert len(at) == 1, device
    toks = lines[at[0]].split()
    toks[term] = node
    lines[at[0]] = " ".join(toks)
    return "\n".join(lines) + "\n"


def test_n1_extraction_passes_the_connectivity_check(n1, n1_pex):
    from kobias.signoff.pex_check import check_extracted

    assert check_extracted(n1_pex.spice, n1[1]) == []


def test_n1_input_wiring_capacitance(n1_pex):
    """The input's wiring capacitance, extracted (issue 16: the input is high-impedance,
    each fF detunes the schematic's match): at most 40 fF on rfin and 56 fF on the base
    line at N=1 (31.5 and 46.6 fF as laid out; 91.9 and 83.5 fF before the input's
    wiring was narrowed, shortened and set apart)."""
    from kobias.signoff.netcap import input_caps

    c = input_caps(n1_pex.spice)
    assert c["rfin"]["total"] <= 40.0 and c["base"]["total"] <= 56.0, c
    assert c["rfin"]["to_gnd"] <= c["rfin"]["total"] and c["base"]["to_gnd"] <= c["base"]["total"], c


_NETCAP = """* an extraction of a sort
X1 rfin.t2 w_10_20.t0 cap_cmim l=16u w=16u m=1
X2 rfin.t0 w_10_20.t1 vss rppd l=3u w=1u m=1 b=0 postsim=1
X3 hs.t0 vss cap_cmim l=3u w=3u m=1
C1 rfin vss 10.5f
C2 rfin.n3 vss 0.5f
C3 w_10_20# rfin 2f
C4 w_10_20.t1 vss 3000a
C5 w_10_20# vcc 0.001p
C6 vcc vss 99f
"""


def test_netcap_sums_each_input_net():
    """Every C with a terminal on the net, by Magic's node names (net.t0, net#), a
    coupling in both nets; the base line is C2's other plate; values with their suffix."""
    from kobias.signoff.netcap import read

    nc = read(_NETCAP)
    assert nc.base == "w_10_20"
    assert nc.total["rfin"] == pytest.approx(13.0, abs=1e-9) and nc.to_gnd["rfin"] == pytest.approx(11.0, abs=1e-9)
    assert nc.total["w_10_20"] == pytest.approx(6.0, abs=1e-9) and nc.to_gnd["w_10_20"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("edit", ["none", "two"])
def test_netcap_needs_one_c2(edit):
    """No cap_cmim on rfin, or two: the base line cannot be told, and netcap says so."""
    from kobias.signoff.netcap import read
    from kobias.signoff.spice import SpiceError

    text = _NETCAP.replace("X1 rfin.t2", "X1 hs.t2") if edit == "none" else \
        _NETCAP + "X9 w_30_40.t0 rfin.t5 cap_cmim l=3u w=3u m=1\n"
    with pytest.raises(SpiceError, match=f"{0 if edit == 'none' else 2} cap_cmim on rfin"):
        read(text)


@pytest.mark.parametrize("to", ["follower_emitter", "unit_collector", "unit_base", "vss"])
def test_hbt_emitter_on_another_live_net_fails(n1, n1_pex, tmp_path, to):
    """driver_n1's extraction with the unit HBT's emitter moved onto a network node of
    another live net (no node of a device terminal or pin: the metal checks do not
    see it): T2's emitter net (e2, R3's), the unit's own collector (col), its base
    line (base), or the vss pin's network. The check names that HBT and does not call
    its emitter floating: the connectivity check alone sees the fault."""
    from kobias.signoff.pex_check import check_extracted

    text = n1_pex.spice.read_text()
    r = _roles(text)
    unit, follower = r["unit"], r["follower"]
    target = {"follower_emitter": r["net"](follower.nets["e"]), "unit_collector": r["net"](unit.nets["c"]),
              "unit_base": r["net"](unit.nets["b"]), "vss": "vss"}[to]
    assert target != r["net"](unit.nets["e"])
    node = r["nodes"](target)[0]
    bad = tmp_path / "moved.pex.spice"
    bad.write_text(_moved(text, unit.name, 3, node))
    probs = check_extracted(bad, n1[1])
    hbt = [p for p in probs if p.startswith(f"extracted HBT {unit.name} (Nx=2;")]
    assert len(hbt) == 1 and hbt[0].endswith("has no schematic counterpart on the same nets"), probs
    assert not any(f"{unit.name}: npn13G2 emitter on floating node" in p for p in probs), probs
    assert not any(unit.name in p for p in probs if p not in hbt and " HBT " not in p), probs


def test_two_resistors_trading_sizes_fail(n1, n1_pex, tmp_path):
    """The unit's ballast RE (6 x 0.6 um) and the bias cell's R3 (4 x 0.56 um) trade
    sizes in the extraction: the kinds' size lists agree, the nets do not; the
    connectivity check names both and nothing else fails."""
    from kobias.signoff.pex_check import check_extracted

    text = n1_pex.spice.read_text()
    r = _roles(text)
    lines = text.splitlines()
    at = {d.name: next(i for i, ln in enumerate(lines) if ln.split()[:1] == [d.name]) for d in (r["ballast"], r["r3"])}
    (i, a), (j, b) = ((k, lines[k].split()) for k in at.values())
    assert a[4] == b[4] == "rppd" and a[5:] != b[5:], (a, b)
    lines[i], lines[j] = " ".join(a[:5] + b[5:]), " ".join(b[:5] + a[5:])
    bad = tmp_path / "traded.pex.spice"
    bad.write_text("\n".join(lines) + "\n")
    probs = check_extracted(bad, n1[1])
    assert not any("size differs" in p for p in probs), probs
    named = {p.split()[2] for p in probs if p.startswith("extracted rppd ")}
    assert named == set(at) and all("has no" in p and "counterpart on the same nets" in p for p in probs), probs


# ------------------------------------------------------------------ driver_n1: the fast paths give the same
def test_metal_nets_are_metal_net_s(n1_pex):
    """pex_ext.MetalNets (KLayout's net extraction, once) gives, at every npn13G2
    terminal mark and emitter window of driver_n1's flat copy, the regions that
    pex_geom.metal_net's layer-by-layer growth gives, starting on Metal1 or Metal2 as
    pex_attach does; a point on no metal is the same error."""
    from kobias.signoff.pex_ext import MetalNets
    from kobias.signoff.pex_geom import PexError, metal_net, stack_regions

    flat = n1_pex.spice.parent / "driver_n1.magic" / "driver_n1.flat.gds"
    nets = MetalNets.of_gds(flat, "driver_n1")
    regs = stack_regions(nets.cell, nets.ly)
    points = []
    for m in n1_pex.repairs:
        points += [(getattr(m.mark, t), (0, 2)) for t in ("c", "b", "e")]
        b = m.mark.ports["e"][0]  # an emitter window's centre: repair_npn starts on Metal1 there
        points.append((((b[0] + b[2]) / 2 * m.mark.dbu, (b[1] + b[3]) / 2 * m.mark.dbu), (0,)))
    assert len(points) == 4 * 6, len(points)
    for (x, y), start in points:
        want = metal_net(nets.cell, nets.ly, x, y, regs, start=start)
        got = nets.net(x, y, start=start)
        assert [r.count() for r in got] == [r.count() for r in want], (x, y)
        assert all((a ^ b).is_empty() for a, b in zip(got, want)), (x, y)
    assert sum(r.count() for r in nets.net(*points[0][0], start=(0, 2))) > 0
    box = nets.cell.dbbox()
    with pytest.raises(PexError, match="no .* metal at"):
        nets.net(box.left - 5.0, box.bottom - 5.0, start=(0, 2))


def test_probe_names_and_ext_the_same_without_the_pins(n1_pex, tmp_path):
    """pex.tcl's two uses of the pins in stage extract change nothing: without them
    (every probe's search runs to its end, and the stage's own extresist pass takes
    every net) the probes name the same nodes and the .ext has the same lines as in
    n1_pex's run (after pex_ext.place_npn, as there)."""
    import shutil

    from kobias.signoff import pex_magic
    from kobias.signoff.pex_ext import place_npn

    work = n1_pex.spice.parent / "driver_n1.magic"
    marks = [r.mark for r in n1_pex.repairs]
    for name in ("driver_n1.flat.gds", "probes.txt"):
        shutil.copy(work / name, tmp_path / name)
    probes = tmp_path / "probes.txt"
    rc = pex_magic.run_magic(tmp_path, tmp_path / "driver_n1.flat.gds", "driver_n1", "extract", True, None,
                             tmp_path / "magic_extract_rc.log", probes, pins=())
    assert rc == 0
    assert "getnode abort" not in (tmp_path / "run_extract.tcl").read_text()
    assert (tmp_path / "probes.txt.out").read_text() == (work / "probes.txt.out").read_text()
    place_npn(tmp_path / "driver_n1.ext", marks)
    lines = sorted((tmp_path / "driver_n1.ext").read_text().splitlines())
    assert lines == sorted((work / "driver_n1.ext.orig").read_text().splitlines())
    assert any(ln.startswith("node ") for ln in lines) and any(ln.startswith("cap ") for ln in lines)


def test_pins_reach_pex_tcl_as_a_tcl_list(tmp_path, monkeypatch):
    """The pins go to pex.tcl as one braced Tcl list; a name Tcl would read otherwise
    is left out (it only costs time: that net's probes search to their end)."""
    from kobias.signoff import kit, pex_magic

    monkeypatch.setattr(kit, "need_tool", lambda name: "/bin/true")
    monkeypatch.setattr(kit, "magicrc", lambda: tmp_path / "rc")
    monkeypatch.setattr(kit, "run", lambda *a, **k: 0)
    pex_magic.run_magic(tmp_path, tmp_path / "x.gds", "x", "extract", True, None, tmp_path / "log",
                        tmp_path / "probes.txt", pins=["vss", "vcc", "vss", "a b", "x}", "$y", "rf_out2"])
    text = (tmp_path / "run_extract.tcl").read_text()
    assert "set pins {vss vcc rf_out2}\n" in text, text


def test_rpath_needs_scipy(monkeypatch):
    """No silent dense fallback: without scipy the solve is an error naming it."""
    from kobias.signoff import rpath

    net = rpath.RNet([0, 1], 2, [(0, 1, 2.0)])
    assert rpath.effective_r(net, 0) == [0.0, 2.0]
    monkeypatch.setitem(sys.modules, "scipy.sparse", None)  # import scipy.sparse: ImportError
    monkeypatch.setitem(sys.modules, "scipy.sparse.linalg", None)
    with pytest.raises(rpath.RPathError, match="scipy"):
        rpath.effective_r(net, 0)


# ------------------------------------------------------------------ hbt_cell: Magic's extraction, made here
@pytest.fixture(scope="module")
def hbt_pex(tmp_path_factory):
    """Magic's R-C extraction of samples.hbt_cell (Nx=2) by the project's pex."""
    from kobias.signoff.pex import run_pex_report

    d = tmp_path_factory.mktemp("hbt_pex")
    gds = samples.hbt_cell(d / "hbt.gds", nx=2)
    rep = run_pex_report(str(gds), str(d / "pex"), "hbt_cell", ["C", "B", "GND"])
    assert rep.mode == "RC" and rep.problems == [], rep
    return rep


# ------------------------------------------------------------------ a gate's input missing or cut
def _work_copy(hbt_pex, tmp_path: Path) -> Path:
    """A copy of hbt_cell's Magic folder with Magic's own .ext and .res.ext back (as
    before the npn repair and the attachment)."""
    work = tmp_path / "hbt_cell.magic"
    shutil.copytree(hbt_pex.spice.parent / "hbt_cell.magic", work)
    for name in ("hbt_cell.ext", "hbt_cell.res.ext"):
        (work / f"{name}.orig").replace(work / name)
    return work


def _repairs(hbt_pex, work: Path):
    """The npn13G2 repair of the copy (pex_ext.repair_npn, as run_pex_report runs it):
    (repairs, the flat GDS)."""
    from kobias.signoff import pex_magic
    from kobias.signoff.pex_ext import repair_npn
    from kobias.signoff.pex_flat import flatten_gds

    flat = work / "hbt_cell.flat.gds"
    marks = flatten_gds(hbt_pex.spice.parent.parent / "hbt.gds", "hbt_cell", flat)
    return repair_npn(work, flat, marks, pex_magic.read_probes(work)), flat


@pytest.mark.parametrize("how", ["missing", "cut before the statistics", "cut inside a line", "empty"])
def test_extresist_log_missing_or_cut_is_an_error(hbt_pex, tmp_path, how):
    """pex_magic.resist_problems reads what extresist said about the devices: its log
    whole gives no problem here; missing, empty or cut it is an error, never "no
    problems"."""
    from kobias.signoff import pex_magic
    from kobias.signoff.pex_geom import PexError

    work = _work_copy(hbt_pex, tmp_path)
    log = work / "magic_resist.log"
    text = log.read_text()
    assert pex_magic.resist_problems(work) == []  # the whole log: read, nothing wrong
    if how == "missing":
        log.unlink()
    elif how == "empty":
        log.write_text("")
    elif how == "cut before the statistics":
        log.write_text(text[:text.index("Total Nets:")])
    else:
        log.write_text(text[:text.index("Nets output:") + 6])
    with pytest.raises(PexError, match="magic_resist.log"):
        pex_magic.resist_problems(work)


@pytest.mark.parametrize("how", ["deleted", "cut"])
def test_pex_main_fails_without_a_whole_extresist_log(tmp_path, monkeypatch, capsys, how):
    """The command, its extresist log deleted or cut right after Magic's resist stage:
    exit 2 with one line, no verdict and no netlist."""
    from kobias.signoff import pex, pex_magic

    real = pex_magic.run_magic

    def then_garble(work, gds, top, stage, rc, out, log, *a, **k):
        code = real(work, gds, top, stage, rc, out, log, *a, **k)
        if stage == "resist":
            if how == "deleted":
                log.unlink()
            else:
                log.write_text(log.read_text().split("Total Nets:")[0])
        return code

    monkeypatch.setattr(pex_magic, "run_magic", then_garble)
    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    out = tmp_path / "out"
    assert pex.main([str(gds), str(out), "--top", "hbt_cell", "--ref", str(CASES / "hbt_cell.cdl")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "magic_resist.log" in err[0], err
    assert not (out / "pex.json").exists() and not (out / "hbt_cell.pex.spice").exists()


@pytest.mark.parametrize("which, how", [
    ("res.ext", "missing"), ("res.ext", "empty"), ("res.ext", "cut inside a line"),
    ("res.ext", "unparsed line"), ("res.ext", "field not a number"), ("res.ext", "no header"),
    ("ext", "missing"), ("ext", "cut inside a line"), ("ext", "unparsed line"),
    ("ext", "node line short"), ("ext", "no header")])
def test_attach_refuses_a_missing_or_garbled_magic_file(hbt_pex, tmp_path, which, how):
    """pex_attach on Magic's own files joins every npn13G2 terminal (3 here); a missing
    .res.ext, or a .res.ext / .ext that is empty, cut inside a line, without its
    header or with a line that does not parse is an error, never "no attaches"."""
    from kobias.signoff.pex_attach import attach_npn
    from kobias.signoff.pex_geom import PexError

    work = _work_copy(hbt_pex, tmp_path)
    repairs, flat = _repairs(hbt_pex, work)
    path = work / f"hbt_cell.{which}"
    text = path.read_text()
    whole = tmp_path / "whole"
    shutil.copytree(work, whole)
    assert len(attach_npn(whole, "hbt_cell", repairs, flat)) == 3  # the whole files: every terminal
    lines = text.splitlines(keepends=True)
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "cut inside a line":
        path.write_text(text[:len(text) - len(lines[-1]) // 2 - 1])
    elif how == "unparsed line":
        path.write_text("".join(lines[:3] + ["garbage that Magic never writes\n"] + lines[3:]))
    elif how == "field not a number":
        k = next(i for i, ln in enumerate(lines) if ln.startswith("resist "))
        path.write_text("".join(lines[:k] + [lines[k].rsplit(" ", 1)[0] + " 1.2.3\n"] + lines[k + 1:]))
    elif how == "node line short":
        k = next(i for i, ln in enumerate(lines) if ln.startswith("node "))
        path.write_text("".join(lines[:k] + [" ".join(lines[k].split()[:-2]) + "\n"] + lines[k + 1:]))
    else:  # the header lines gone, the rest whole
        path.write_text("".join(ln for ln in lines if ln.split()[0] not in ("scale", "tech")))
    with pytest.raises(PexError, match=rf"hbt_cell\.{re.escape(which)}"):
        attach_npn(work, "hbt_cell", repairs, flat)


def _hierarchical(text: str) -> str:
    """The extraction in the shape of the project's first, faulty R+C extraction
    (Magic's hierarchical extresist): every device terminal on its bare net name
    ('B.h0' -> 'B'), the other nets' networks lumped into their names, and GND's
    network left hanging off GND."""
    def bare(n: str) -> str:
        return re.sub(r"\.[a-z]\d+$", "", n)

    out = []
    for ln in text.splitlines():
        t = ln.split()
        if ln.startswith("X"):
            k = 5 if " npn13G2 " in ln else 4
            ln = " ".join([t[0], *map(bare, t[1:k]), *t[k:]])
        elif ln.startswith("R") and not all(n.split(".")[0] == "GND" for n in t[1:3]):
            continue
        elif ln.startswith("C"):
            ln = " ".join([t[0], bare(t[1]), bare(t[2]), *t[3:]])
        out.append(ln)
    return "\n".join(out) + "\n"


def _hbt_case(hbt_pex, tmp_path: Path, *edits: tuple[str, str]) -> list[str]:
    """check_extracted on the hierarchical form of hbt_cell's extraction, edited."""
    from kobias.signoff.pex_check import check_extracted

    text = _hierarchical(hbt_pex.spice.read_text())
    for old, new in edits:
        text = _one(text, old, new)
    case = tmp_path / "case.pex.spice"
    case.write_text(text)
    return check_extracted(case, CASES / "hbt_cell.cdl")


def _npn_line(hbt_pex) -> str:
    text = _hierarchical(hbt_pex.spice.read_text())
    line = [ln for ln in text.splitlines() if ln.startswith("X") and " npn13G2 " in ln]
    assert len(line) == 1 and line[0].endswith(" GND npn13G2 we=0.07u le=0.9u Nx=2"), line
    return line[0]


def test_check_extracted_on_the_hierarchical_form(hbt_pex, tmp_path):
    """Both devices on the bare names with GND's resistor network hanging off GND:
    everything passes but the R-network check, which rejects it."""
    probs = _hbt_case(hbt_pex, tmp_path)
    assert probs and all("in series" in p for p in probs), probs
    assert any(p.startswith("resistor network of GND ") for p in probs), probs


def test_check_extracted_rejects_floating_emitter(hbt_pex, tmp_path):
    """The emitter on Magic's own emitter-contact node (the raw extraction's, named
    in the header), alone."""
    contact = re.search(r"^\*\s+hbt_cell: emitter (\S+) -> ", hbt_pex.spice.read_text(), re.M)
    assert contact, "header changed"
    line = _npn_line(hbt_pex)
    toks = line.split()
    probs = _hbt_case(hbt_pex, tmp_path, (line, " ".join(toks[:3] + [contact.group(1)] + toks[4:])))
    assert any(f"emitter on floating node {contact.group(1)}" in p for p in probs), probs


def test_check_extracted_rejects_missing_nx(hbt_pex, tmp_path):
    probs = _hbt_case(hbt_pex, tmp_path, ("le=0.9u Nx=2", "le=0.9u"))
    assert any("without Nx" in p for p in probs), probs


def test_check_extracted_rejects_wrong_nx(hbt_pex, tmp_path):
    probs = _hbt_case(hbt_pex, tmp_path, ("le=0.9u Nx=2", "le=0.9u Nx=1"))
    assert any("no extracted counterpart" in p for p in probs), probs


def _npn_name(text: str) -> str:
    names = [ln.split()[0] for ln in text.splitlines() if ln.startswith("X") and " npn13G2 " in ln]
    assert len(names) == 1, names
    return names[0]


@pytest.mark.parametrize("to", ["C", "B", "GND"])
def test_hbt_cell_emitter_on_a_pin_net_fails(hbt_pex, tmp_path, to):
    """hbt_cell's extraction as made, with the emitter moved from its ballast's net onto
    a pin's net (live: it holds the other terminals): the HBT is named."""
    from kobias.signoff.pex_check import check_extracted

    text = hbt_pex.spice.read_text()
    name = _npn_name(text)
    bad = tmp_path / "moved.pex.spice"
    bad.write_text(_moved(text, name, 3, to))
    probs = check_extracted(bad, CASES / "hbt_cell.cdl")
    assert any(p.startswith(f"extracted HBT {name} (Nx=2;") for p in probs), probs


def test_pex_netlist_simulates_like_the_schematic(hbt_pex, tmp_path):
    """ngspice with the kit models: the repaired extraction carries the schematic's
    collector current within 2 % (Magic's raw form gave pA, per the tool-chain notes)."""
    import shutil

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("nokit: ngspice not on PATH")
    shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(hbt_pex.spice, tmp_path / "pex.spice")
    (tmp_path / "tb.sp").write_text("""* hbt_cell: extracted vs schematic
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include pex.spice
.subckt hbt_sch C B GND
XQ1 C B E GND npn13G2 Nx=2 le=0.9u we=0.07u
XR1 E GND GND rppd w=0.5u l=2u m=1 b=0
.ends
VC1 c1 0 1.2
VC2 c2 0 1.2
VB b 0 0.9
X1 c1 b 0 hbt_cell
X2 c2 b 0 hbt_sch
.control
set num_threads=1
op
echo "IC1 $&i(vc1)"
echo "IC2 $&i(vc2)"
.endc
.end
""")
    out = subprocess.run([ngspice, "-b", "tb.sp"], cwd=tmp_path, env=kit.env(), capture_output=True,
                         text=True).stdout
    vals = {ln.split()[0]: -float(ln.split()[1]) for ln in out.splitlines() if ln.startswith(("IC1 ", "IC2 "))}
    assert set(vals) == {"IC1", "IC2"}, out[-2000:]
    assert vals["IC2"] > 50e-6, vals  # the schematic HBT conducts (bench sanity)
    assert abs(vals["IC1"] / vals["IC2"] - 1) < 0.02, vals


# ------------------------------------------------------------------ reproducibility
def _agree(a: tuple[float, float], b: tuple[float, float]) -> list[str]:
    """(Icq in A, gain in dB) of two extractions of one layout: within 0.1 % and 0.01 dB."""
    out = []
    if not abs(b[0] - a[0]) <= 1e-3 * abs(a[0]):
        out.append(f"Icq {a[0]:.6g} / {b[0]:.6g} A")
    if not abs(b[1] - a[1]) <= 0.01:
        out.append(f"gain {a[1]:.6f} / {b[1]:.6f} dB")
    return out


def test_agree_limits():
    assert _agree((1e-3, 16.0), (1.0009e-3, 16.009)) == []
    assert _agree((1e-3, 16.0), (1.0011e-3, 16.0)) != []  # just past 0.1 %
    assert _agree((1e-3, 16.0), (1e-3, 15.989)) != []  # just past 0.01 dB


def _nodes(spice: Path) -> set[str]:
    from kobias.signoff.spice import flatten

    flat = flatten(spice.read_text())
    return ({n for d in flat.devices for n in d.nets.values()}
            | {n for a, b, _ in flat.res for n in (a, b)} | {n for a, b, _ in flat.caps for n in (a, b)})


def test_extraction_is_reproducible_under_translation(n1, n1_pex, tmp_path):
    """driver_n1 extracted twice, the second time from a copy moved by (13.37,
    7.105) um: Magic names its nodes after their positions, so the names differ;
    both pass check_extracted, and the typical-corner Icq and matched gain of the
    two netlists agree within 0.1 % and 0.01 dB."""
    from kobias import benches
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted
    from kobias.signoff.pex_flat import translate_gds

    gds, cdl = n1
    moved = tmp_path / "moved" / "driver_n1.gds"
    moved.parent.mkdir()
    translate_gds(gds, moved, "driver_n1", 13.37, 7.105)
    figs = []
    names = []
    for tag, g in (("here", None), ("moved", moved)):
        rep = n1_pex if g is None else run_pex_report(str(g), str(tmp_path / tag), "driver_n1", PINS_N1)
        assert rep.mode == "RC", rep.mode_reason
        assert check_extracted(rep.spice, cdl) == [], tag
        names.append(_nodes(rep.spice))
        icq = benches.icq(tmp_path / f"icq_{tag}", rep.spice, "driver_n1")["icq_a"]
        f, s = benches.sparams(tmp_path / f"sp_{tag}", rep.spice, "driver_n1")
        gt = benches.design_match(benches.interp_s(f, s, 900e6), 900e6, icq).gt_db
        figs.append((icq, gt))
    # nodes Magic names by position ('a_485_1202#', 'w_7949_512.n3')
    placed = [{n for n in ns if re.match(r"^[a-z]+_n?\d+_n?\d+[#.]", n)} for ns in names]
    assert len(placed[0]) > 100 and len(placed[0] & placed[1]) < 0.1 * len(placed[0]), (
        len(placed[0]), len(placed[0] & placed[1]))
    assert _agree(*figs) == [], figs
    print(f"Icq {figs[0][0]:.6g} / {figs[1][0]:.6g} A, gain {figs[0][1]:.6f} / {figs[1][1]:.6f} dB")


# ------------------------------------------------------------------ the command's verdict
def test_pex_main_names_inputs_and_output(tmp_path):
    """pex.json: the sha256 of the GDS and CDL it was made from and of the netlist
    it wrote (kobias.provenance); an earlier verdict and netlist are replaced."""
    from kobias import provenance
    from kobias.signoff import pex

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    cdl = CASES / "hbt_cell.cdl"
    out = tmp_path / "out"
    out.mkdir()
    (out / "pex.json").write_text('{"problems": [], "stale": true}\n')
    assert pex.main([str(gds), str(out), "--top", "hbt_cell", "--ref", str(cdl)]) == 0
    v = json.loads((out / "pex.json").read_text())
    assert "stale" not in v and v["problems"] == []
    assert v["inputs"] == provenance.record(gds=gds, cdl=cdl)
    assert v["outputs"] == provenance.record(spice=out / "hbt_cell.pex.spice")
    assert provenance.changed(v["inputs"], {"gds": gds, "cdl": cdl}) == []
    # the run's wall time and peak memory (MB; this process or its largest child)
    assert v["seconds"] > 0 and isinstance(v["peak_mb"], float) and 10.0 < v["peak_mb"] < 2048.0


@pytest.mark.parametrize("check", ["check_network_nodes", "resist_problems"])
def test_pex_main_fails_on_a_network_that_is_not_the_wiring(tmp_path, monkeypatch, check):
    """Both checks of Magic's networks are in the pipeline: each, made to report a
    planted problem, is called by the extraction and fails its verdict (exit 1)."""
    from kobias.signoff import pex, pex_magic

    calls = []

    def planted(*a, **k):
        calls.append(check)
        return [f"planted by the test through {check}"]

    monkeypatch.setattr(pex if check == "check_network_nodes" else pex_magic, check, planted)
    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    out = tmp_path / "out"
    assert pex.main([str(gds), str(out), "--top", "hbt_cell", "--ref", str(CASES / "hbt_cell.cdl")]) == 1
    assert calls == [check]
    assert f"planted by the test through {check}" in json.loads((out / "pex.json").read_text())["problems"]


def test_pex_main_bad_input_one_line_exit_2_and_no_old_verdict(tmp_path, capsys):
    from kobias.signoff import pex

    out = tmp_path / "out"
    out.mkdir()
    for stale in ("pex.json", "hbt_cell.pex.spice"):
        (out / stale).write_text("from an earlier run\n")
    ref = ["--ref", str(CASES / "hbt_cell.cdl")]
    assert pex.main([str(tmp_path / "none.gds"), str(out), "--top", "hbt_cell", *ref]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("PEX ERROR:") and "none.gds" in err[0], err
    assert not (out / "pex.json").exists() and not (out / "hbt_cell.pex.spice").exists()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    assert pex.main([str(bad), str(out), "--top", "hbt_cell", *ref]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("PEX ERROR:"), err
    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    # --ref is required: without the schematic no check against it and no base-feed
    # verdict could run, so there is no run without it (one line, exit 2)
    with pytest.raises(SystemExit) as e:
        pex.main([str(gds), str(out), "--top", "hbt_cell"])
    err = capsys.readouterr().err.strip().splitlines()
    assert e.value.code == 2 and len(err) == 1 and "--ref" in err[0], err
    with pytest.raises(SystemExit) as e:  # the pin order comes from --ref alone
        pex.main([str(gds), str(out), "--top", "hbt_cell", "--pins", "C,B,GND"])
    assert e.value.code == 2 and len(capsys.readouterr().err.strip().splitlines()) == 1
    assert pex.main([str(gds), str(out), "--top", "hbt_cell", "--ref", str(tmp_path / "none.cdl")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "none.cdl" in err[0], err
    assert not (out / "pex.json").exists()


def test_pex_main_without_kit_one_line_exit_2(tmp_path, capsys, monkeypatch):
    from kobias.signoff import pex

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert pex.main([str(gds), str(tmp_path / "out"), "--top", "hbt_cell", "--ref", str(CASES / "hbt_cell.cdl")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "nokit" in err[0], err
    assert not (tmp_path / "out" / "pex.json").exists()


def test_pex_main_input_changed_during_run_is_an_error(tmp_path, monkeypatch):
    """A GDS rewritten while it was extracted: exit 2, no verdict and no netlist."""
    from kobias.signoff import pex

    gds = tmp_path / "x.gds"
    gds.write_bytes(b"first")

    def rewrites(g, out_dir, top, pins):
        Path(g).write_bytes(b"second")
        spice = Path(out_dir) / f"{top}.pex.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text("* netlist\n")
        return pex.PexReport(spice=spice, mode="RC", mode_reason="stand-in")

    monkeypatch.setattr(pex, "run_pex_report", rewrites)
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt x A\n.ends x\n")
    assert pex.main([str(gds), str(tmp_path / "out"), "--top", "x", "--ref", str(cdl)]) == 2
    assert not (tmp_path / "out" / "pex.json").exists() and not (tmp_path / "out" / "x.pex.spice").exists()


# ------------------------------------------------------------------ networks are the nets' wiring
# Magic's networks (<top>.res.ext as extresist wrote it, kept by pex_attach as .orig)
def _magic_networks(rep) -> dict[str, list[float]]:
    work = rep.spice.parent / f"{rep.spice.name.split('.')[0]}.magic"
    nets: dict[str, list[float]] = {}
    for ln in (work / f"{rep.spice.name.split('.')[0]}.res.ext.orig").read_text().splitlines():
        t = re.findall(r'"[^"]*"|\S+', ln)
        if t and t[0] == "resist":
            nets.setdefault(t[1].strip('"').split(".")[0].rstrip("#"), []).append(float(t[3]))
    return nets


# The most a resistor of hbt_cell's wiring can be: one Cont cut onto an rppd head
# (Magic's 'contact pc', 15 ohm) and a few squares of Metal1 (0.11 ohm/sq). Magic's
# well/substrate class is 3 kohm/sq: before the fix GND had 1617 ohm (mirrored) and
# 10 kohm (as drawn) of it.
WIRING_MAX_OHM = 30.0


def test_networks_are_wiring_for_a_mirrored_hbt(tmp_path):
    """hbt_cell as drawn and mirrored about x (its npn13G2 placed m0, like the bias
    cell's T2 in driver_n8). Mirrored, Magic records the device at the corner of a
    45-degree tile that lies off it, extresist took the substrate there for the device
    ('Bad Device Location') and put it into the networks of the device's nets; as
    drawn too, GND's network ran through the substrate ties' pwell (3 kohm/sq). Now:
    no resistor of Magic's networks is above what the cell's wiring can give, the
    network check passes, both pass check_extracted and give the same networks."""
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    _plant(gds, tmp_path / "hbt_m0.gds", "mirror", "hbt_cell")
    nets = []
    for tag in ("hbt", "hbt_m0"):
        rep = run_pex_report(str(tmp_path / f"{tag}.gds"), str(tmp_path / tag), "hbt_cell", ["C", "B", "GND"])
        assert rep.mode == "RC", rep.mode_reason
        assert check_extracted(rep.spice, CASES / "hbt_cell.cdl") == [], tag
        magic = _magic_networks(rep)
        assert "GND" in magic and all(r <= WIRING_MAX_OHM for rs in magic.values() for r in rs), (tag, magic)
        assert rep.problems == [], (tag, rep.problems)
        nets.append(sorted(len(rs) for rs in magic.values()))
    assert nets[0] == nets[1], nets


def _cell_box(gds: Path) -> tuple[float, float, float, float]:
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.top_cell().dbbox()
    return b.left, b.bottom, b.right, b.top


def test_network_check_refuses_a_node_off_the_wiring(tmp_path):
    """check_network_nodes on Magic's networks of hbt_cell: they pass; one node planted
    on the empty substrate 3 um left of the cell, joined to GND's network, is refused
    (as 28 of va's and 51 of vss's nodes were in driver_n8 before the fix)."""
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_network_nodes

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    rep = run_pex_report(str(gds), str(tmp_path / "pex"), "hbt_cell", ["C", "B", "GND"])
    work = tmp_path / "pex" / "hbt_cell.magic"
    res, flat = work / "hbt_cell.res.ext.orig", work / "hbt_cell.flat.gds"
    assert check_network_nodes(res, flat) == []
    text = res.read_text()
    vss = re.search(r'^rnode "(GND[^"]*)" \S+ \S+ (-?\d+) (-?\d+)', text, re.M)
    assert vss, text
    um = float(text.split()[3]) / 100  # scale line: Magic units in centimicrons
    x = round((_cell_box(flat)[0] - 3.0) / um)
    planted = tmp_path / "planted.res.ext"
    planted.write_text(text + f'rnode "GND.n99" 0 0 {x} {vss.group(3)} 0\nresist "{vss.group(1)}" "GND.n99" 2812.5\n')
    probs = check_network_nodes(planted, flat)
    assert len(probs) == 1 and probs[0].startswith("resistor network of GND: 1 of its"), probs
    assert "well or substrate" in probs[0], probs


def _clamp_cell(path: Path, strap_um: float) -> Path:
    """hbt_cell made a clamp: its npn13G2 diode-connected (the base bar tied to the
    collector bar by a Metal1 loop left of the device, pin B gone) and its collector
    strap (strap_um x 0.3 um Metal1) ending on the bottom head of a second rppd (0.5 x
    2 um, one Cont cut per head) whose top head is pin C. That net holds a base, a
    collector and an rppd head and no pin, as the clamp's va in driver_n8 (QT1's
    collector, T2's base, the R1 and R2 heads). Drawn in this process, with SG13_dev
    (the PCells are the kit's)."""
    import klayout.db as kdb

    from tests.samples import M1, M1_PIN, M1_TXT, _box, _pcell, _pin, _write

    samples.hbt_cell(path, nx=2, c_strap=(strap_um, 0.3))
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell("hbt_cell")

    def pin_box(name: str):
        at = [s.text.position() for s in top.shapes(ly.layer(*M1_PIN)).each() if s.is_text() and s.text_string == name]
        boxes = [s.box for s in top.shapes(ly.layer(*M1_PIN)).each() if s.is_box() and at and s.box.contains(at[0])]
        assert len(at) == 1 and len(boxes) == 1, name
        for layer in (M1_PIN, M1_TXT):
            shapes = top.shapes(ly.layer(*layer))
            for s in [s for s in shapes.each() if (s.is_text() and s.text_string == name)
                      or (s.is_box() and s.box == boxes[0])]:
                shapes.erase(s)
        return boxes[0]

    c, b = pin_box("C"), pin_box("B")
    strap_top, xc = c.top / 1000, c.center().x / 1000
    # the loop: the PCell's base bar (y -1.26..-1.02) and collector bar (1.02..1.46) both
    # start at x -0.975 / -0.925; joined at x -1.6..-1.3 over the device's own Activ ring
    _box(top, ly, M1, -1.6, b.bottom / 1000, -0.9, b.top / 1000)
    _box(top, ly, M1, -1.6, 1.02, -0.9, 1.46)
    _box(top, ly, M1, -1.6, b.bottom / 1000, -1.3, 1.46)
    r = _pcell(ly, "rppd", {"w": "0.5u", "l": "2u"})
    rx, ry = xc - 0.25, strap_top + 0.33  # its bottom head's Metal1 (y -0.43..-0.13) laps the strap by 0.1 um
    top.insert(kdb.CellInstArray(r.cell_index(), kdb.Trans(round(rx * 1000), round(ry * 1000))))
    _box(top, ly, M1, xc - 0.15, strap_top - 0.2, xc + 0.15, ry - 0.13)
    _pin(top, ly, "C", (rx + 0.02, ry + 2.13, rx + 0.48, ry + 2.43))
    return _write(ly, path)


_CLAMP_CDL = """* clamp case: hbt_cell diode-connected, its collector through an rppd to pin C (test_pex._clamp_cell)
.subckt hbt_cell C GND
Q1 VA VA E GND npn13G2 le=0.9u we=0.07u Nx=2 m=1
R1 E GND GND rppd w=0.5u l=2u m=1
R2 VA C GND rppd w=0.5u l=2u m=1
.ends hbt_cell
"""


def _two_point(res_lines: list[str], a: str, b: str) -> float:
    """Two-point R between nodes a and b of the resist lines of a .res.ext (others floating)."""
    from kobias.signoff import rpath

    els = []
    for ln in res_lines:
        t = re.findall(r'"[^"]*"|\S+', ln)
        if t and t[0] == "resist":
            els.append((t[1].strip('"'), t[2].strip('"'), float(t[3])))
    idx: dict[str, int] = {}
    for x, y, _ in els:
        idx.setdefault(x, len(idx))
        idx.setdefault(y, len(idx))
    parent = list(range(len(idx)))  # zero-ohm joins merge their nodes

    def root(k: int) -> int:
        while parent[k] != k:
            k = parent[k]
        return k

    for x, y, r in els:
        if r == 0:
            parent[root(idx[x])] = root(idx[y])
    net = rpath.RNet([root(idx[a]), root(idx[b])], len(idx),
                     [(root(idx[x]), root(idx[y]), r) for x, y, r in els if r > 0 and root(idx[x]) != root(idx[y])])
    return rpath.effective_r(net, 0)[1]


def test_rppd_head_on_a_net_without_a_magic_network(tmp_path):
    """The clamp case: Magic gives its net (base, collector, rppd head) a network of one
    node at the head, and the collector's branch reaches it through the head's Cont:
    the 20 um x 0.3 um strap (0.11 ohm/sq, 7.3 ohm) and one Cont cut (15 ohm), within
    5 %. driver_n8's va got no Magic network at all (extresist: 'Error in extracting
    node'); the same here, with the net's network taken out of Magic's .res.ext and
    its rppd head put back on the bare net: pex_attach's klayout.pex network of the
    net then holds the head, by its Cont cut, and gives the same collector-to-head R
    within 2 % (before, the head stayed on the bare net, 0 ohm from the first terminal)."""
    from kobias.signoff import pex_magic, rpath
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_attach import attach_npn
    from kobias.signoff.pex_check import check_extracted
    from kobias.signoff.pex_ext import repair_npn
    from kobias.signoff.pex_flat import flatten_gds

    gds = _clamp_cell(tmp_path / "clamp.gds", 20.0)
    cdl = tmp_path / "clamp.cdl"
    cdl.write_text(_CLAMP_CDL)
    rep = run_pex_report(str(gds), str(tmp_path / "pex"), "hbt_cell", ["C", "GND"])
    assert rep.mode == "RC" and rep.problems == [], rep
    assert check_extracted(rep.spice, cdl) == []
    c = [a for a in rep.attaches if a.term == "c"]
    assert len(c) == 1 and c[0].how == "branch via Cont" and not rep.heads, rep.attaches
    mt = rpath.magic_tech()
    formula = mt.sheet[0] * 20.0 / 0.3 + mt.cont_poly
    assert abs(c[0].r_ohm / formula - 1) < 0.05, (c[0].r_ohm, formula)

    work = tmp_path / "pex" / "hbt_cell.magic"
    net = c[0].net.rstrip("#")
    magic = (work / "hbt_cell.res.ext.orig").read_text().splitlines()
    drop = [ln for ln in magic if re.match(rf'^(rnode|resist) "{re.escape(net)}[.#]', ln)]
    assert drop, magic
    (work / "hbt_cell.res.ext").write_text("\n".join(
        re.sub(rf'"{re.escape(net)}\.\w+"', f'"{net}#"', ln) for ln in magic if ln not in drop) + "\n")
    (work / "hbt_cell.ext").write_text((work / "hbt_cell.ext.orig").read_text())
    for old in (work / "hbt_cell.res.ext.orig", work / "hbt_cell.ext.orig"):
        old.unlink()
    flat = work / "hbt_cell.flat.gds"
    marks = flatten_gds(gds, "hbt_cell", flat)
    repairs = repair_npn(work, flat, marks, pex_magic.read_probes(work))
    heads = []
    attaches = attach_npn(work, "hbt_cell", repairs, flat, heads=heads)
    c2 = [a for a in attaches if a.term == "c"]
    assert len(c2) == 1 and c2[0].how == "klayout network", attaches
    assert len(heads) == 1 and heads[0].net == c[0].net, heads
    res = (work / "hbt_cell.res.ext").read_text().splitlines()
    assert any(ln.startswith("device rsubckt rppd") and f'"{heads[0].node}"' in ln for ln in res), res
    two = _two_point(res, c2[0].term_node, heads[0].node)
    assert abs(two / c[0].r_ohm - 1) < 0.02, (two, c[0].r_ohm)
