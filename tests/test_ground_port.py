"""The block's ground port is a node of its own (kobias.interface.GROUND): an impedance
between it and the board's ground changes the block's S-parameters.

ngspice takes a node named gnd (or 0) for its global ground even where it is a
subcircuit's port, so with the ground port named gnd a package inductance between it
and node 0 changed nothing. Here the N=1 schematic netlist runs the same S-parameter
deck (tests/cases/ground_path_sp.sp) with its ground port tied to node 0 directly and
through 0.3 nH: S must change. The same deck on a copy of the netlist with the port
renamed back to gnd shows the defect that the rename removed: the inductor changes
nothing there.

Every cell of the block is held to that: a cell with a net or pin named as ngspice's
global ground (interface.SPICE_GLOBAL_GROUND, any case) is refused by Cell.check, so by
the netlist writers and the xschem writer (planted cells below, built in the test)."""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kobias import benches as b
from kobias.interface import GROUND, SPICE_GLOBAL_GROUND, instance_line
from kobias.netlist import Cell, Device, Instance, NetlistError, write_hierarchy
from kobias.tiler import driver, driver_resbias
from kobias.xschem import schematic_text

DECK = Path(__file__).resolve().parent / "cases" / "ground_path_sp.sp"
TOP = "driver_n1"
L_GROUND = "0.3n"
F_CHECK = 5e9  # 0.3 nH is 9.4 ohm here
TIED = "VGQ gq 0 0"
LIFTED = f"LGQ gq 0 {L_GROUND}"
# Measured (N=1, typ, 27 C): 0.3 nH moved S21 by 0.0875 and S11 by 0.0229 at 5 GHz
# (S21 0.014, S11 0.0015 at 0.9 GHz); the copy named gnd moved by 1.4e-9, the last
# digit wrdata writes. The limits sit at about half the measured change and seven
# decades above that floor.
MIN_DS21, MIN_DS11 = 0.04, 0.01
NAME_BLIND = dict(rtol=0.0, atol=1e-7)  # wrdata writes 9 significant digits


def _s(netlist: Path, ground_path: str, run_dir: Path) -> tuple[np.ndarray, np.ndarray]:
    """(f, [S11, S21] per f) of the deck with the block's ground port on gq and gq to
    node 0 through ground_path; ngspice on one thread with the kit's .spiceinit."""
    env = b.kit_env()
    run_dir.mkdir(parents=True)
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    dut = instance_line("XDUT", TOP, {"rfout": "out", GROUND: "gq"})
    deck = b._Deck(DECK.read_text()).substitute(netlist=netlist.resolve(), vcc=b.VCC, vcas=b.VCAS,
                                                 vbias=b.VBIAS, dut=dut, ground_path=ground_path,
                                                 out="result.txt")
    (run_dir / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    bad = b.FAIL_PATTERNS.search(log)
    assert p.returncode == 0 and not bad, (run_dir, bad.group(0) if bad else p.returncode, log[-2000:])
    a = np.loadtxt(run_dir / "result.txt", ndmin=2)
    assert a.shape == (3, 6), a.shape  # 0.9, 2.95 and 5 GHz (lin 2 gives ngspice one point)
    s = np.stack([a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5]], axis=1)
    assert np.all(np.isfinite(s)), s
    return a[:, 0], s


@pytest.fixture(scope="module")
def netlists(tmp_path_factory) -> dict[str, Path]:
    """The N=1 schematic netlist as written, and a copy with the ground renamed back to
    gnd in every subcircuit (the defect, planted in the copy only)."""
    d = tmp_path_factory.mktemp("ground")
    text = write_hierarchy(driver(1), "sim")
    assert re.search(rf"^\.subckt {TOP} .* {GROUND}$", text, re.M), text[:400]
    net = d / f"{TOP}.spice"
    net.write_text(text)
    as_gnd = re.sub(rf"\b{GROUND}\b", "gnd", text)
    assert as_gnd != text and not re.search(rf"\b{GROUND}\b", as_gnd)
    old = d / f"{TOP}_gnd.spice"
    old.write_text(as_gnd)
    return {"vss": net, "gnd": old}


@pytest.fixture(scope="module")
def runs(netlists, tmp_path_factory) -> dict[tuple[str, str], tuple[np.ndarray, np.ndarray]]:
    d = tmp_path_factory.mktemp("runs")
    return {(k, how): _s(netlists[k], path, d / f"{k}_{how}")
            for k in ("vss", "gnd") for how, path in (("tied", TIED), ("lifted", LIFTED))}


def _at(f: np.ndarray, s: np.ndarray, f0: float) -> np.ndarray:
    (i,) = np.flatnonzero(np.isclose(f, f0, rtol=1e-9))
    return s[i]


def test_ground_port_is_not_a_global_ground_name():
    assert GROUND.lower() not in [g.lower() for g in SPICE_GLOBAL_GROUND]
    assert "gnd" in SPICE_GLOBAL_GROUND and "0" in SPICE_GLOBAL_GROUND


def test_tied_ground_is_the_same_under_either_name(runs):
    """With the port on node 0 the name does not matter (the ideal benches' case: the
    figures built before the rename stand)."""
    f, s_vss = runs[("vss", "tied")]
    _, s_gnd = runs[("gnd", "tied")]
    assert np.allclose(s_vss, s_gnd, **NAME_BLIND), (s_vss, s_gnd)


def test_ground_inductance_changes_s(runs):
    """vss lifted by 0.3 nH: at 5 GHz S21 moves by more than MIN_DS21 and S11 by more
    than MIN_DS11 (complex differences)."""
    f, tied = runs[("vss", "tied")]
    _, lifted = runs[("vss", "lifted")]
    t, li = _at(f, tied, F_CHECK), _at(f, lifted, F_CHECK)
    d11, d21 = abs(li[0] - t[0]), abs(li[1] - t[1])
    assert d21 > MIN_DS21 and d11 > MIN_DS11, (d21, d11, t, li)


def test_gnd_named_port_hides_the_inductance(runs):
    """The defect, shown on the copy named gnd: the inductor changes nothing (ngspice
    grounded the port inside the subcircuit)."""
    f, tied = runs[("gnd", "tied")]
    _, lifted = runs[("gnd", "lifted")]
    assert np.allclose(tied, lifted, **NAME_BLIND), (tied, lifted)
    _, vss_lifted = runs[("vss", "lifted")]
    assert abs(_at(f, lifted, F_CHECK)[1] - _at(f, vss_lifted, F_CHECK)[1]) > MIN_DS21


# ------------------------------------------------ no cell of the block on a global-ground name
@pytest.mark.parametrize("n", range(1, 17))
def test_no_cell_of_the_block_uses_a_global_ground_name(n):
    """driver and driver_resbias and every cell below them: no net or pin is named as
    ngspice's global ground, and the block's ground port is GROUND."""
    for top in (driver(n), driver_resbias(n)):
        assert top.pins[-1] == GROUND
        for c in top.subcells() + [top]:
            nets = set(c.pins) | {x for d in c.devices for x in d.nets} | {x for i in c.instances for x in i.nets}
            assert not [x for x in nets if x.lower() in SPICE_GLOBAL_GROUND], (c.name, sorted(nets))
        write_hierarchy(top, "sim")  # Cell.check passes on each


def _renamed(c: Cell, old: str, new: str) -> Cell:
    """A copy of leaf cell c with net old renamed new in its pins and devices."""
    m = lambda nets: tuple(new if x == old else x for x in nets)  # noqa: E731
    return dataclasses.replace(c, pins=m(c.pins), devices=[dataclasses.replace(d, nets=m(d.nets))
                                                          for d in c.devices])


def _leaf(name: str) -> Cell:
    """driver(1)'s leaf cell of that name."""
    (c,) = [c for c in driver(1).subcells() if c.name == name]
    return c


def _planted_top(leaf: Cell) -> Cell:
    """driver(1) with its unit cell instance XU0 swapped for the planted leaf, wired to
    the top's nets as before (the top itself stays clean)."""
    top = driver(1)
    insts = [Instance(i.name, leaf, i.nets) if i.name == "XU0" else i for i in top.instances]
    return dataclasses.replace(top, instances=insts)


@pytest.mark.parametrize("name", ["gnd", "GND", "Gnd"])
def test_planted_ground_pin_is_refused(name):
    """A copy of unit_cell whose ground pin is gnd (in any case): the netlist writers
    (sim and CDL) and the xschem writer refuse it with one error naming the cell and
    the net; the unplanted cell passes."""
    unit = _leaf("unit_cell")
    assert GROUND in unit.pins
    schematic_text(unit)
    planted = _renamed(unit, GROUND, name)
    for write in (lambda: write_hierarchy(_planted_top(planted), "sim"),
                  lambda: write_hierarchy(_planted_top(planted), "cdl"),
                  lambda: schematic_text(planted)):
        with pytest.raises(NetlistError, match=rf"^unit_cell: nets \['{name}'\] are ngspice's global ground"):
            write()


def test_planted_internal_ground_net_is_refused():
    """A cell whose internal net (no pin) is named gnd: refused as well, in a leaf and
    in a top whose instance wires a pin to a net gnd."""
    stab = _leaf("stab_cell")
    assert "hs" not in stab.pins and "hs" in {x for d in stab.devices for x in d.nets}
    with pytest.raises(NetlistError, match=r"^stab_cell: nets \['gnd'\]"):
        schematic_text(_renamed(stab, "hs", "gnd"))
    top = driver(1)
    assert any("rfin" in i.nets for i in top.instances)
    planted = dataclasses.replace(top, instances=[
        Instance(i.name, i.cell, tuple("gnd" if x == "rfin" else x for x in i.nets)) for i in top.instances])
    with pytest.raises(NetlistError, match=r"^driver_n1: nets \['gnd'\]"):
        write_hierarchy(planted, "sim")
    node0 = Cell(name="leaf0", pins=("a",), devices=[Device("R1", "rppd", ("a", "0", "a"), {"w": 1e-6, "l": 2e-6})])
    with pytest.raises(NetlistError, match=r"^leaf0: nets \['0'\]"):
        node0.check()
