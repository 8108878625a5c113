"""Per-unit base-feed resistance (kobias.signoff.base_feed) on extraction netlists
written for these tests (tests/cases/base_feed_*.spice), whose two-point resistances
the tests compute from the series/parallel formulas; its balance verdict just either
side of its limit (kobias.limits.BASE_FEED_BALANCE_MAX, 10 %, on each side of the
mean), a unit base cut from the network (refused, never dropped), and a netlist that
is missing or cut (refused)."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from kobias import limits
from kobias.signoff.base_feed import BaseFeedError, balanced, base_feed, main

CASES = Path(__file__).parent / "cases"

# The balance limit, typed here apart from kobias/limits.py (the one place the code
# reads it), so that moving it there turns this file red. A limit never changes.
BALANCE_LIMIT = 0.10


def test_the_balance_limit_is_the_frozen_one_and_no_option_moves_it(capsys):
    """One place: kobias/limits.py. balanced(), off_units() and report() take no limit
    argument, and the command has no --tol (argparse refuses it: exit 2)."""
    import inspect

    from kobias.signoff import base_feed as bfm

    assert limits.BASE_FEED_BALANCE_MAX == BALANCE_LIMIT
    for f in (bfm.balanced, bfm.off_units, bfm.report):
        assert list(inspect.signature(f).parameters) in (["rs"], ["bf"]), f
    with pytest.raises(SystemExit) as e:
        main([str(CASES / "base_feed_past.spice"), "--units", "3", "--tol", "0.2"])
    assert e.value.code == 2 and "--tol" in capsys.readouterr().err


def test_ladder_two_point_resistances_from_the_formulas():
    # base_feed_ladder.spice: ring t0 -2- n0 -4- n1 -4- n2 -20- t0 (30 ohm round), a
    # 10 ohm branch from each ring node to a unit base. Two-point R across a ring of
    # total 30 ohm, a ohm one way round: a (30 - a) / 30.
    #   h0: 2 * 28 / 30 + 10 = 11.8666...   h1: 6 * 24 / 30 + 10 = 14.8
    #   h2: 10 * 20 / 30 + 10 = 16.6666...
    # Header x: h2 at 10 um, h1 at 20, h0 at 30: listed h2, h1, h0.
    bf = base_feed(CASES / "base_feed_ladder.spice")
    assert bf.out_node == "base.t0" and bf.rfb == "X6"
    assert bf.order == "x"
    assert [u.node for u in bf.units] == ["base.h2", "base.h1", "base.h0"]
    assert [u.device for u in bf.units] == ["X14", "X12", "X10"]
    assert [u.x_um for u in bf.units] == [10.0, 20.0, 30.0]
    want = [16.666666667, 14.8, 11.866666667]
    for u, w in zip(bf.units, want):
        assert u.r_ohm == pytest.approx(w, rel=1e-6)
    # only the base network: 9 R on 9 nodes (vss's, e2's, e3's and va's left out)
    assert (bf.n_res, bf.n_nodes) == (9, 9)
    worst, ok = balanced(bf.rs)
    # mean 14.4444..., worst (14.4444 - 11.8667) / 14.4444 = 0.178462
    assert worst == pytest.approx(0.178462, rel=1e-5) and not ok


def test_given_output_node_and_unit_count():
    bf = base_feed(CASES / "base_feed_ladder.spice", n_units=3, out_node="base.n1")
    # from n1: to n0 the ring's 4 ohm one way, 26 the other: 4 * 26 / 30; n2 the same
    assert [round(u.r_ohm, 6) for u in bf.units] == [pytest.approx(4 * 26 / 30 + 10, rel=1e-6),
                                                     pytest.approx(10.0, rel=1e-6),
                                                     pytest.approx(4 * 26 / 30 + 10, rel=1e-6)]
    with pytest.raises(BaseFeedError, match="expected 4 units"):
        base_feed(CASES / "base_feed_ladder.spice", n_units=4)
    with pytest.raises(BaseFeedError, match="on no parasitic resistor"):
        base_feed(CASES / "base_feed_ladder.spice", out_node="col0")


def test_just_inside_ten_percent_passes():
    # R = 9.01, 10, 10.99 ohm (common 1 ohm + 8.01, 9, 9.99): worst 0.099
    bf = base_feed(CASES / "base_feed_inside.spice", n_units=3)
    assert bf.order == "name"  # no header positions: listed by device name
    for u, w in zip(bf.units, [9.01, 10.0, 10.99]):
        assert u.r_ohm == pytest.approx(w, rel=1e-6)
    worst, ok = balanced(bf.rs)
    assert worst == pytest.approx(0.099, rel=1e-6)
    assert ok
    assert main([str(CASES / "base_feed_inside.spice"), "--units", "3"]) == 0


def test_just_past_ten_percent_is_refused():
    # R = 8.99, 10, 11.01 ohm: worst 0.101
    bf = base_feed(CASES / "base_feed_past.spice", n_units=3)
    worst, ok = balanced(bf.rs)
    assert worst == pytest.approx(0.101, rel=1e-6)
    assert not ok
    assert main([str(CASES / "base_feed_past.spice"), "--units", "3"]) == 1


def test_balanced_edges():
    # at the limit on both sides of the mean (9 and 11 about 10): inside
    assert balanced([9.0, 10.0, 11.0]) == (pytest.approx(0.1, rel=1e-9), True)
    # just past it, one unit high, then one unit low (the mean 10 held by the third)
    assert balanced([9.0, 9.99, 11.01]) == (pytest.approx(0.101, rel=1e-9), False)
    assert balanced([8.99, 10.01, 11.0]) == (pytest.approx(0.101, rel=1e-9), False)
    # worst of unequal deviations is the largest, not the first or the mean one
    assert balanced([9.5, 10.0, 10.5, 10.95, 9.05]) == (pytest.approx(0.095, rel=1e-9), True)
    assert balanced([10.0, math.inf]) == (math.inf, False)
    assert balanced([10.0, math.nan]) == (math.inf, False)
    assert balanced([]) == (math.inf, False)
    assert balanced([5.0, 5.0, 5.0]) == (0.0, True)


def test_a_missing_netlist_is_refused(tmp_path, capsys):
    missing = tmp_path / "driver_n3.pex.spice"
    with pytest.raises(OSError):
        base_feed(missing)
    assert main([str(missing), "--units", "3"]) == 1
    assert "base_feed:" in capsys.readouterr().err
    from kobias.signoff.pex import base_feed_verdict

    v = base_feed_verdict(missing, "driver_n3")
    assert v["problems"] and v["units"] == [], v


@pytest.mark.parametrize("cut", ["before the ends", "inside the base network", "half"])
def test_a_cut_netlist_is_refused(tmp_path, cut):
    """The intact ladder reads as three units; cut, it is refused (no subcircuit, no
    parasitic R, or no RFB between a base network and its feed node), never read as
    the units of another network."""
    text = (CASES / "base_feed_ladder.spice").read_text()
    assert len(base_feed(text, n_units=3).units) == 3
    if cut == "before the ends":
        bad = text[:text.index(".subckt")]
    elif cut == "inside the base network":
        bad = text[:text.index("R6 base.n2 base.h2")]
    else:
        bad = text[:len(text) // 2]
    p = tmp_path / "driver_n3.pex.spice"
    p.write_text(bad)
    with pytest.raises(BaseFeedError):
        base_feed(p, n_units=3)
    assert main([str(p), "--units", "3"]) == 1


def test_cut_unit_base_is_refused():
    # base.h2 (unit X14) is on no parasitic R: refused with its name, with or without
    # the unit count, never reported as a two-unit array
    with pytest.raises(BaseFeedError, match=r"cut from the base network.*X14"):
        base_feed(CASES / "base_feed_cut.spice")
    with pytest.raises(BaseFeedError, match="X14"):
        base_feed(CASES / "base_feed_cut.spice", n_units=3)
    assert main([str(CASES / "base_feed_cut.spice"), "--units", "3"]) == 1


def test_cut_unit_base_on_another_node_is_refused():
    # the same cut with the lone base on a node of another name (no '<base net>.'
    # prefix): the HBT still looks like a unit (ballast to vss), so it is refused
    text = (CASES / "base_feed_ladder.spice").read_text()
    text = text.replace("R6 base.n2 base.h2 10\n", "").replace("X14 col2 base.h2", "X14 col2 w_444_10#")
    assert "base.h2" not in text.split(".subckt", 1)[1]
    with pytest.raises(BaseFeedError, match=r"X14 \(base w_444_10#\)"):
        base_feed(text)


def test_two_rfb_candidates_are_refused():
    # a second rppd from the base line to the feed node e3: RFB is ambiguous
    text = (CASES / "base_feed_ladder.spice").read_text().replace(
        ".ends driver_t", "X31 e3.t1 base.n1 vss rppd l=9.46u w=0.5u m=1 b=0\n.ends driver_t")
    with pytest.raises(BaseFeedError, match="expected one"):
        base_feed(text)


def test_the_feed_is_rfb_from_e3_not_an_rppd_from_the_emitter():
    """The output resistor is RFB, from the feed node e3 (an rppd, R3, away from T2's
    emitter e2) to the base line. An rppd straight from T2's emitter net onto the base
    line (the bias cell before issue 16: R3 on the base line) is no feed resistor, and
    RFB with R3 gone (e3 then reaches no emitter) is none either."""
    text = (CASES / "base_feed_ladder.spice").read_text()
    old = text.replace("X1 e2.t0 e3.t0 vss", "X1 e2.t0 base.t0 vss").replace(
        "X6 e3.t2 base.t0 vss rppd l=9.46u w=0.5u m=1 b=0 postsim=1\n", "")
    with pytest.raises(BaseFeedError, match=r"0 rppd .*expected one \(RFB\)"):
        base_feed(old)
    no_r3 = text.replace("X1 e2.t0 e3.t0 vss rppd l=0.56u w=32u m=1 b=0 postsim=1\n", "")
    with pytest.raises(BaseFeedError, match=r"0 rppd .*expected one \(RFB\)"):
        base_feed(no_r3)
    # RFB found with its base head, whichever way round it is written
    flipped = text.replace("X6 e3.t2 base.t0 vss", "X6 base.t0 e3.t2 vss")
    bf = base_feed(flipped)
    assert (bf.rfb, bf.out_node) == ("X6", "base.t0")


@pytest.mark.parametrize("case, ok", [("inside", True), ("past", False), ("cut", False)])
def test_the_extraction_verdict_holds_the_balance(tmp_path, case, ok):
    """pex's verdict on a driver block (kobias.signoff.pex.base_feed_verdict, which
    `make N=k` runs after the extraction): the three-unit cases as driver_n3, 10 %."""
    from kobias.signoff.pex import base_feed_verdict

    p = tmp_path / "driver_n3.pex.spice"
    p.write_text((CASES / f"base_feed_{case}.spice").read_text().replace("driver_t", "driver_n3"))
    v = base_feed_verdict(p, "driver_n3")
    assert (v["problems"] == []) is ok, v["problems"]
    if case != "cut":
        assert len(v["units"]) == 3 and v["mean_ohm"] == pytest.approx(10.0, abs=1e-6)
    assert base_feed_verdict(p, "hbt_cell") is None  # not a driver block: no verdict


# ------------------------------------------------------------------ one unit alone, at N=8
def _star8(rs: list[float]) -> str:
    """An eight-unit driver_n8 extraction (Magic's node names) whose base network is
    a star: RFB's head base.t0, a common 1 ohm to base.n0, and one branch per unit of
    rs[k] - 1 ohm to its base base.h<k>: unit k's two-point R is rs[k] exactly.
    Header lines put unit k at x = 10 + 44 k um (the report lists them by x)."""
    assert len(rs) == 8 and all(r > 1 for r in rs)
    head = [f"*   npn13G2 at ({10 + 44 * k:.2f}, 3.89) um b: base.h{k} -> base.n0 {r - 1!r} ohm (branch)"
            for k, r in enumerate(rs)]
    units = [f"X{10 + 2 * k} col{k} base.h{k} emit{k} vss npn13G2 we=0.07u le=0.9u Nx=2\n"
             f"X{11 + 2 * k} emit{k} vss vss rppd l=0.6u w=6u m=1 b=0\n"
             f"R{10 + k} base.n0 base.h{k} {r - 1!r}" for k, r in enumerate(rs)]
    return "\n".join(["* base_feed at N=8: a star network made by tests/test_base_feed.py", *head,
                      ".subckt driver_n8 rfin rfout vcc vcas vbias vss",
                      "X0 vcc va e2.h0 vss npn13G2 we=0.07u le=0.9u Nx=2",
                      "X1 e2.t0 e3 vss rppd l=0.56u w=32u m=1 b=0 postsim=1",
                      "X2 rfin base.t1 vss rppd l=3u w=1u m=1 b=0 postsim=1",
                      "X3 e3 vss vss rppd l=8.985u w=2u m=1 b=0 postsim=1",
                      "X6 e3 base.t0 vss rppd l=1.2u w=0.5u m=1 b=0 postsim=1",
                      "X5 vbias va vss rppd l=3.555u w=1u m=1 b=0",
                      *units,
                      "X40 dcol vss demit vss npn13G2 we=0.07u le=0.9u Nx=2",
                      "X41 demit vss vss rppd l=0.6u w=6u m=1 b=0",
                      "R0 e2.h0 e2.t0 0.5", "R1 base.t0 base.n0 1", "R2 base.n0 base.t1 3",
                      ".ends driver_n8", ""])


def _one_off(unit: int, dev: float) -> list[float]:
    """Seven units at 10 ohm and `unit` alone at the R whose (R - mean) / mean is dev
    (the mean holds it too: dev = 7 (R - 10) / (70 + R))."""
    rs = [10.0] * 8
    rs[unit] = 10.0 * (7 + 7 * dev) / (7 - dev)
    return rs


@pytest.mark.parametrize("unit, dev, ok", [
    (0, +0.101, False), (0, +0.099, True),   # an end unit alone just past and just inside, high
    (4, +0.101, False), (4, +0.099, True),   # an inner unit, high
    (7, -0.101, False), (7, -0.099, True),   # the other end unit alone, low
    (3, -0.101, False), (3, -0.099, True),   # an inner unit, low
])
def test_n8_one_unit_alone_past_or_inside(tmp_path, unit, dev, ok):
    """N=8, one unit's base-feed R alone 10.1 % (past) or 9.9 % (inside) from the
    units' mean, above or below it, the other seven equal (1.4 % the other way): the
    balance fails just past and holds just inside; the report names the unit off,
    and pex's verdict on the block says the same."""
    from kobias.signoff.base_feed import off_units, report
    from kobias.signoff.pex import base_feed_verdict

    p = tmp_path / "driver_n8.pex.spice"
    p.write_text(_star8(_one_off(unit, dev)))
    bf = base_feed(p, n_units=8)
    assert bf.order == "x" and [u.device for u in bf.units] == [f"X{10 + 2 * k}" for k in range(8)]
    assert bf.units[unit].r_ohm == pytest.approx(_one_off(unit, dev)[unit], rel=1e-9)
    worst, balanced_ok = balanced(bf.rs)
    assert worst == pytest.approx(abs(dev), rel=1e-9) and balanced_ok is ok
    off = off_units(bf)
    text = report(bf)
    if ok:
        assert off == [] and text.endswith("BALANCED") and "NOT" not in text
    else:
        assert [(k, u.device) for k, u, _ in off] == [(unit + 1, f"X{10 + 2 * unit}")], off
        assert off[0][2] == pytest.approx(dev, rel=1e-9)
        assert text.endswith(f"NOT BALANCED: unit {unit + 1} (X{10 + 2 * unit}) {100 * dev:+.2f} %"), text
    assert main([str(p), "--units", "8"]) == (0 if ok else 1)
    v = base_feed_verdict(p, "driver_n8")
    assert (v["problems"] == []) is ok and len(v["units"]) == 8, v["problems"]


def test_n8_equal_units_are_balanced(tmp_path):
    from kobias.signoff.base_feed import off_units

    p = tmp_path / "driver_n8.pex.spice"
    p.write_text(_star8([10.0] * 8))
    bf = base_feed(p, n_units=8)
    assert [u.r_ohm for u in bf.units] == [pytest.approx(10.0, rel=1e-9)] * 8
    assert balanced(bf.rs) == (pytest.approx(0.0, abs=1e-12), True) and off_units(bf) == []
