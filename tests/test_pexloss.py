"""Where the extracted gain goes (kobias.pexloss), on a stand-in 'extraction' of the N=1
driver that this file writes: the schematic's devices with a few known parasitics
planted on named nets. Taking everything out must give back the schematic's gain; the
planted emitter resistance must be found on the unit's emitter net and weigh more than
the smaller base resistance; a capacitor across the ballast (which raises the gain)
must show as a negative recovery on the emitter net. N=1 runs take a second or two each."""
from __future__ import annotations


import pytest

from kobias import pexloss as pl
from kobias.netlist import write_hierarchy
from kobias.signoff.spice import flatten
from kobias.tiler import driver

TOP = "driver_n1"


def _node(net: str) -> str:
    return net.replace("/", "_").lower()


def _planted_extraction(sch_text: str) -> str:
    """Deliberate test bug in a planted extraction: the N=1 schematic flattened into one
    subckt, Magic-style node names, with:
    15 ohm from the unit's emitter to its ballast head (emit), 5 ohm from the unit's
    base to the base line (base), 0.5 ohm in the ballast's ground return (vss),
    2 pF across the ballast (emit to vss), 0.3 pF on the collector node (col)."""
    ref = flatten(sch_text, TOP)
    lines = [f"* stand-in extraction of {TOP} written by tests/test_pexloss.py",
             "*   npn13G2 at (10.00, 3.89) um b: base.h0 -> base 5 ohm (planted)",
             f".subckt {TOP} {' '.join(ref.pins)}"]
    for k, d in enumerate(ref.devices):
        nets = {t: _node(n) for t, n in d.nets.items()}
        if d.name == "XU0/XQ1":
            nets["e"] = "xu0_emit.h0"
            nets["b"] = "base.h0"
        if d.name == "XU0/XRE":
            nets["b"] = "vss.t1"
        params = " ".join(f"{p}={v}" for p, v in d.params.items())
        lines.append(f"X{k} {' '.join(nets.values())} {d.kind} {params}")
    lines += ["R0 xu0_emit.h0 xu0_emit 15",
              "R1 base.h0 base 5",
              "R2 vss.t1 vss 0.5",
              "C0 xu0_emit vss 2p",
              "C1 xu0_col vss 0.3p",
              f".ends {TOP}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    d = tmp_path_factory.mktemp("pexloss")
    sch_text = write_hierarchy(driver(1), "sim")
    sch = d / f"{TOP}.spice"
    sch.write_text(sch_text)
    pex = d / f"{TOP}.pex.spice"
    pex.write_text(_planted_extraction(sch_text))
    ex = pl.load(pex, sch, TOP)
    return ex, sch, d


def test_nets_are_named_from_the_schematic(case):
    ex, _, _ = case
    labels = {n.label: n for n in ex.nets.values()}
    assert "unit_cell/emit" in labels and "base" in labels and "vss" in labels
    assert not [n.label for n in ex.nets.values() if n.label.startswith("?")]
    emit = labels["unit_cell/emit"]
    assert [ex.elements[i].value for i in emit.res] == [15.0]
    assert [ex.elements[i].value for i in labels["base"].res] == [5.0]
    assert labels["base"].x_um == 10.0
    # the 2 pF across the ballast touches emit and vss: in both nets' C groups
    assert [ex.elements[i].value for i in emit.caps] == [pytest.approx(2e-12)]
    assert any(ex.elements[i].value == pytest.approx(2e-12) for i in labels["vss"].caps)


def test_variant_text(case):
    ex, _, _ = case
    r = next(i for i, e in enumerate(ex.elements) if e.name == "R0")
    c = next(i for i, e in enumerate(ex.elements) if e.name == "C0")
    text = ex.variant({r}, {c})
    assert "R0 xu0_emit.h0 xu0_emit 0.001\n" in text
    assert "\nC0 " not in text and "* removed: C0 xu0_emit vss 2p" in text
    assert "R1 base.h0 base 5\n" in text


def test_continuation_of_a_parasitic_is_refused():
    with pytest.raises(pl.PexLossError, match="continuation"):
        pl._elements([".subckt t a b", "R0 a b 1", "+ tc1=0", ".ends"], "t")


def test_attribution_on_the_planted_extraction(case):
    ex, sch, d = case
    out = pl.run_all(ex, sch, d / "runs", jobs=2)
    sch_db, ext_db = out["schematic"].gain_db, out["extracted"].gain_db
    rec = {g.name: r.gain_db - ext_db for g, r in out["groups"]}
    gain = {g.name: r.gain_db for g, r in out["groups"]}
    # everything out (and postsim off): the schematic's gain
    assert abs(gain["R+C: all, postsim off"] - sch_db) < 0.05
    # the planted 15 ohm emitter resistance costs gain and is the largest R row of a net
    per_net_r = {k: v for k, v in rec.items() if k.startswith("R: ") and "all" not in k}
    assert max(per_net_r, key=per_net_r.get) == "R: unit_cell/emit"
    assert rec["R: unit_cell/emit"] > 0.3
    assert rec["R: unit_cell/emit"] > rec["R: base"] + 0.2
    assert rec["R: base"] >= -0.01
    # 2 pF across the ballast bypasses it at 900 MHz: taking it out lowers the gain;
    # 0.3 pF on the cascode's source node costs gain: taking it out raises it
    assert rec["C: unit_cell/emit"] < -0.1
    assert rec["C: unit_cell/col"] > 0.1
    assert "C: base" not in rec  # no capacitor planted there: no row
    # both capacitors end on vss: vss's C row is the same variant as 'C: all'
    assert rec["C: vss"] == pytest.approx(rec["C: all"], abs=1e-6)
    table = pl.table(out)
    assert "| R: unit_cell/emit |" in table and "| schematic |" in table
