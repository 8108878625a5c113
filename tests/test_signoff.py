"""Sign-off wrappers against planted faults: each checker must fail on its fault.

Layouts are built at test time from the kit's PCells into tmp folders (no GDS is
committed); their schematics are small CDL files in tests/cases/. Without the kit
the tests fail with 'nokit' (a skipped sign-off test would read as a pass).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from kobias.signoff import kit
from tests import samples

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------ DRC
def test_drc_sees_spacing_one_grid_step_under_m1b(tmp_path):
    """Metal1 0.175 um apart, one 5 nm step under M1.b (0.18 um): exactly one error."""
    from kobias.signoff.drc import run_drc

    gds = samples.spacing_violation(tmp_path / "m1_space.gds", 0.175)
    res = run_drc(str(gds), str(tmp_path / "drc"))
    assert res.count == 1 and not res.clean, res.summary()
    assert res.by_rule == {"M1.b": 1}, res.summary()


def test_drc_spacing_at_m1b_is_clean(tmp_path):
    """The same cell at 0.18 um, the rule itself: no error (the gate's other side)."""
    from kobias.signoff.drc import run_drc

    gds = samples.spacing_violation(tmp_path / "m1_space.gds", 0.18)
    res = run_drc(str(gds), str(tmp_path / "drc"))
    assert res.count == 0 and res.clean, res.summary()


def test_drc_clean_cell_is_clean(tmp_path):
    from kobias.signoff.drc import run_drc

    gds = samples.rchain(tmp_path / "rchain.gds")
    res = run_drc(str(gds), str(tmp_path / "drc"))
    assert res.clean, res.summary()
    assert res.report is not None and res.report.is_file()


def test_drc_missing_report_is_an_error(tmp_path):
    """A GDS that is not a GDS: the deck writes no report, which must not be a pass."""
    from kobias.signoff.drc import run_drc

    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    with pytest.raises(kit.SignoffError):
        run_drc(str(bad), str(tmp_path / "drc"))


def test_drc_counts_items():
    from kobias.signoff.drc import count_items

    # .xml: report databases (.lyrdb) stay out of git by their extension
    per_rule = count_items(CASES / "two_items.lyrdb.xml")
    assert dict(per_rule) == {"M1.b": 1, "M2.a": 1}


# Wide-line spacing: the kit's deck misses a gap between two WIDE lines (IHP-Open-PDK
# #1222, re-checked here through the deck's own report); kobias.signoff.drc completes it.
def test_drc_two_wide_lines_one_step_under_m4e(tmp_path):
    """Two 0.6 um Metal4 lines 0.235 um apart over 10 um: M4.e (0.24) is violated,
    M4.b (0.21) is not. The deck's report is empty (its blind spot; if the kit fixes
    it this fails, and the completion would count the error twice), the completion
    has the one error."""
    from kobias.signoff.drc import count_items, run_drc

    gds = samples.wide_lines(tmp_path / "ww.gds", 0.235)
    res = run_drc(str(gds), str(tmp_path / "drc"))
    assert res.count == 1 and not res.clean, res.summary()
    assert res.by_rule == {"M4.e": 1}, res.summary()
    assert dict(count_items(res.report)) == {}, "the kit's deck now sees wide-to-wide M4.e"
    assert dict(count_items(res.wide_report)) == {"M4.e": 1}


def test_drc_two_wide_lines_at_m4e_are_clean(tmp_path):
    from kobias.signoff.drc import run_drc

    gds = samples.wide_lines(tmp_path / "ww.gds", 0.24)
    res = run_drc(str(gds), str(tmp_path / "drc"))
    assert res.clean, res.summary()


def test_drc_narrow_to_wide_m4e_counted_once(tmp_path):
    """0.3 um line beside a 0.6 um one at 0.235 um: the deck's own M4.e sees this
    one; the completion (wide to wide only) must not add a second."""
    from kobias.signoff.drc import count_items, run_drc

    gds = samples.wide_lines(tmp_path / "nw.gds", 0.235, width=0.3, width2=0.6)
    res = run_drc(str(gds), str(tmp_path / "drc"))
    assert res.count == 1 and not res.clean, res.summary()
    assert res.by_rule == {"M4.e": 1}, res.summary()
    assert dict(count_items(res.report)) == {"M4.e": 1}


@pytest.mark.parametrize("metal, gap, width, length, want", [
    # each limit of the rule, just inside (no error) and one 5 nm step past it
    (4, 0.24, 0.6, 10.0, {}),           # M4.e space 0.24
    (4, 0.235, 0.395, 10.0, {"M4.e": 1}),  # width: wider than 0.39 ...
    (4, 0.235, 0.39, 10.0, {}),         # ... and not at 0.39
    (4, 0.235, 0.6, 1.005, {"M4.e": 1}),  # parallel run: more than 1 um ...
    (4, 0.235, 0.6, 1.0, {}),           # ... and not at 1 um
    (1, 0.215, 0.35, 10.0, {"M1.e": 1}),  # M1.e space 0.22, width > 0.3
    (1, 0.22, 0.35, 10.0, {}),
    (2, 0.235, 0.6, 10.0, {"M2.e": 1}),
    (3, 0.235, 0.6, 10.0, {"M3.e": 1}),
    (5, 0.235, 0.6, 10.0, {"M5.e": 1}),
    (4, 0.595, 10.005, 10.005, {"M4.f": 1}),  # M4.f space 0.6, width and run > 10
    (4, 0.6, 10.005, 10.005, {}),
])
def test_wide_space_completion_limits(tmp_path, metal, gap, width, length, want):
    from kobias.signoff.drc import run_wide_space

    gds = samples.wide_lines(tmp_path / "lines.gds", gap, width=width, length=length, metal=metal)
    got, _ = run_wide_space(gds, tmp_path / "wide")
    assert dict(got) == want


def test_samples_write_the_same_bytes(tmp_path):
    """No timestamps in the sample GDS: two writes, seconds apart, hash alike."""
    import time

    from kobias.provenance import sha256_file

    a = samples.rchain(tmp_path / "a.gds")
    time.sleep(1.1)  # the GDS timestamps count seconds
    b = samples.rchain(tmp_path / "b.gds")
    assert sha256_file(a) == sha256_file(b)


def test_drc_main_verdict_names_its_gds_and_an_error_leaves_none(tmp_path):
    """drc.json names the sha256 of the GDS it judged; a later run that ends in an
    error (exit 2) in the same folder leaves no drc.json behind."""
    import hashlib
    import json

    from kobias.signoff import drc

    gds = samples.rchain(tmp_path / "rchain.gds")
    rd = tmp_path / "drc"
    assert drc.main([str(gds), str(rd)]) == 0
    verdict = json.loads((rd / "drc.json").read_text())
    assert verdict["clean"] is True
    assert verdict["inputs"] == {"gds": {"path": str(gds.resolve()),
                                         "sha256": hashlib.sha256(gds.read_bytes()).hexdigest()}}
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    assert drc.main([str(bad), str(rd)]) == 2
    assert not (rd / "drc.json").exists()


def test_drc_main_input_changed_during_run_is_an_error(tmp_path, monkeypatch):
    """A GDS rewritten while it was judged: exit 2 and no verdict (the deck is
    replaced by one that rewrites its input)."""
    from kobias.signoff import drc

    gds = tmp_path / "x.gds"
    gds.write_bytes(b"first")

    def rewrites(path, run_dir, topcell=None):
        Path(path).write_bytes(b"second")
        return drc.DrcResult(count=0)

    monkeypatch.setattr(drc, "run_drc", rewrites)
    assert drc.main([str(gds), str(tmp_path / "drc")]) == 2
    assert not (tmp_path / "drc" / "drc.json").exists()


# A DRC run that breaks part-way is never clean. The real deck runs in each case;
# where the fault is in the deck's run (a table killed, its exit code, its report),
# it is planted in that run's result, and run_drc's verdict code reads it as it is.
def test_drc_truncated_gds_is_an_error(tmp_path):
    """The clean rchain GDS cut to its first half: the deck stops on reading it."""
    from kobias.signoff.drc import run_drc

    whole = samples.rchain(tmp_path / "rchain.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(kit.SignoffError, match=r"left 0 \*_full.lyrdb .*\(exit 1\)"):
        run_drc(str(cut), str(tmp_path / "drc"))


def test_drc_one_table_killed_is_an_error(tmp_path, monkeypatch):
    """The deck's second table (sg13g2_maximal) killed by SIGKILL while the first
    ran to its end: 'klayout' on PATH is a wrapper around the real one."""
    import os
    import shutil

    from kobias.signoff.drc import run_drc

    real = shutil.which("klayout")
    wrap = tmp_path / "bin" / "klayout"
    wrap.parent.mkdir()
    wrap.write_text('#!/bin/sh\ncase "$*" in *sg13g2_maximal.drc*) kill -9 $$ ;; esac\n'
                    f'exec "{real}" "$@"\n')
    wrap.chmod(0o755)
    monkeypatch.setenv("PATH", f"{wrap.parent}{os.pathsep}{os.environ['PATH']}")
    gds = samples.rchain(tmp_path / "rchain.gds")
    with pytest.raises(kit.SignoffError, match=r"left 0 \*_full.lyrdb"):
        run_drc(str(gds), str(tmp_path / "drc"))
    assert list((tmp_path / "drc").glob("*_main.lyrdb")), "the first table did not run to its end"


def _drc_deck_then(edit):
    """kit.run for the deck's run_drc.py: the real run, then `edit(rc, run_dir)`;
    KLayout's own runs (the wide-line completion) pass through."""
    real = kit.run

    def run(cmd, cwd, log, stdin=None):
        rc = real(cmd, cwd, log, stdin)
        return edit(rc, Path(cwd)) if any(str(c).endswith("run_drc.py") for c in cmd) else rc
    return run


def test_drc_exit_1_with_an_empty_report_is_an_error(tmp_path, monkeypatch):
    """The clean cell's run, its exit made 1: an empty report with a failing exit
    is a run that broke, not a clean one (the other sides: exit 0 with an empty
    report is clean, exit 1 with items counts them; see the M1.b cases)."""
    from kobias.signoff import drc

    gds = samples.rchain(tmp_path / "rchain.gds")
    monkeypatch.setattr(kit, "run", _drc_deck_then(lambda rc, rd: 1 if rc == 0 else rc))
    with pytest.raises(kit.SignoffError, match="exited 1 but its report is empty"):
        drc.run_drc(str(gds), str(tmp_path / "drc"))
    assert drc.main([str(gds), str(tmp_path / "drc2")]) == 2
    assert not (tmp_path / "drc2" / "drc.json").exists()


def test_drc_killed_after_its_report_is_an_error(tmp_path, monkeypatch):
    """The M1.b cell's run (one item in its report), its exit a SIGKILL's: an error,
    not a count of one."""
    from kobias.signoff.drc import run_drc

    gds = samples.spacing_violation(tmp_path / "m1_space.gds", 0.175)
    monkeypatch.setattr(kit, "run", _drc_deck_then(lambda rc, rd: -9 if rc == 1 else rc))
    with pytest.raises(kit.SignoffError, match="exited -9"):
        run_drc(str(gds), str(tmp_path / "drc"))


def test_drc_truncated_report_is_an_error(tmp_path, monkeypatch):
    """The clean cell's report cut to its first half (a write that stopped)."""
    from kobias.signoff.drc import run_drc

    def cut_report(rc, rd):
        (rep,) = rd.glob("*_full.lyrdb")
        text = rep.read_bytes()
        rep.write_bytes(text[:len(text) // 2])
        return rc

    gds = samples.rchain(tmp_path / "rchain.gds")
    monkeypatch.setattr(kit, "run", _drc_deck_then(cut_report))
    with pytest.raises(kit.SignoffError, match="not readable XML"):
        run_drc(str(gds), str(tmp_path / "drc"))


def test_drc_wide_line_completion_failing_is_an_error(tmp_path, monkeypatch):
    """The deck clean, the completion's KLayout run exiting 1: an error."""
    from kobias.signoff.drc import run_drc

    real = kit.run

    def run(cmd, cwd, log, stdin=None):
        rc = real(cmd, cwd, log, stdin)
        return 1 if any(str(c).endswith("kobias_wide_space.drc") for c in cmd) else rc

    gds = samples.rchain(tmp_path / "rchain.gds")
    monkeypatch.setattr(kit, "run", run)
    with pytest.raises(kit.SignoffError, match="wide-line spacing check of rchain.gds exited 1"):
        run_drc(str(gds), str(tmp_path / "drc"))


def test_drc_deck_exit_terms():
    from kobias.signoff.drc import deck_exit_problem

    assert deck_exit_problem(0, 0) == "" and deck_exit_problem(1, 3) == ""
    assert deck_exit_problem(1, 0) and deck_exit_problem(-9, 0) and deck_exit_problem(-9, 3)
    assert deck_exit_problem(2, 3) and deck_exit_problem(137, 0)



# ------------------------------------------------------------------ LVS
def test_lvs_matching_case_matches(tmp_path):
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds")
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"))
    assert res.match, res.summary()
    assert res.problems == []


def test_lvs_device_size_mismatch_fails(tmp_path):
    """R2 drawn 3u long, schematic says 2u. Series merging off, so the two
    resistors pair up and the size difference shows on the device itself."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", l2="3u")
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"), extra=["--no_series_res"])
    assert not res.match
    assert any("size differs" in p for p in res.problems), res.summary()


def test_lvs_device_size_mismatch_fails_with_kit_defaults(tmp_path):
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", l2="3u")
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"))
    assert not res.match, res.summary()


def test_lvs_net_open_fails(tmp_path):
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", cut=True)
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"))
    assert not res.match
    assert any("layout only" in p for p in res.problems), res.summary()


def test_lvs_hbt_nx_mismatch_fails(tmp_path):
    """npn13G2 drawn Nx=2: matches the Nx=2 schematic and fails an Nx=1 one."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    ok = run_lvs(str(gds), str(CASES / "hbt_cell.cdl"), str(tmp_path / "lvs_ok"))
    assert ok.match, ok.summary()
    cdl1 = tmp_path / "hbt_nx1.cdl"
    cdl1.write_text((CASES / "hbt_cell.cdl").read_text().replace("Nx=2", "Nx=1"))
    bad = run_lvs(str(gds), str(cdl1), str(tmp_path / "lvs_bad"))
    assert not bad.match, bad.summary()


def test_lvs_rppd_one_grid_step_longer_fails(tmp_path):
    """R2 drawn 2.005u, one 5 nm step longer than the schematic's 2u: size differs."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", l2="2.005u")
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"), extra=["--no_series_res"])
    assert not res.match
    bad = [p for p in res.problems if "size differs" in p]
    assert len(bad) == 1 and "l=2.005 " in bad[0] and "l=2 " in bad[0], res.summary()


def test_lvs_rppd_one_grid_step_shorter_fails(tmp_path):
    """The other side: R2 drawn 2u against a schematic of 2.005u."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds")
    cdl = tmp_path / "rchain_long.cdl"
    text = (CASES / "rchain.cdl").read_text()
    assert "R2 M B SUB rppd w=0.5u l=2u" in text
    cdl.write_text(text.replace("R2 M B SUB rppd w=0.5u l=2u", "R2 M B SUB rppd w=0.5u l=2.005u"))
    res = run_lvs(str(gds), str(cdl), str(tmp_path / "lvs"), extra=["--no_series_res"])
    assert not res.match
    bad = [p for p in res.problems if "size differs" in p]
    assert len(bad) == 1 and "l=2 " in bad[0] and "l=2.005 " in bad[0], res.summary()


def test_lvs_rppd_one_grid_step_longer_fails_with_kit_defaults(tmp_path):
    """With the deck's series merging the 5 nm shows on the merged resistor."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", l2="2.005u")
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"))
    assert not res.match, res.summary()


def test_lvs_main_verdict_names_its_inputs_and_an_error_leaves_none(tmp_path):
    """lvs.json names the sha256 of the GDS and the CDL it judged; a later run that
    ends in an error (exit 2) in the same folder leaves no lvs.json behind."""
    import hashlib
    import json

    from kobias.signoff import lvs

    gds = samples.rchain(tmp_path / "rchain.gds")
    cdl = CASES / "rchain.cdl"
    rd = tmp_path / "lvs"
    assert lvs.main([str(gds), str(cdl), str(rd)]) == 0
    verdict = json.loads((rd / "lvs.json").read_text())
    assert verdict["match"] is True
    assert verdict["inputs"] == {
        "gds": {"path": str(gds.resolve()), "sha256": hashlib.sha256(gds.read_bytes()).hexdigest()},
        "cdl": {"path": str(cdl.resolve()), "sha256": hashlib.sha256(cdl.read_bytes()).hexdigest()}}
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    assert lvs.main([str(bad), str(cdl), str(rd)]) == 2
    assert not (rd / "lvs.json").exists()


def test_lvs_main_input_changed_during_run_is_an_error(tmp_path, monkeypatch):
    """A netlist rewritten while it was judged: exit 2 and no verdict."""
    from kobias.signoff import lvs

    gds, cdl = tmp_path / "x.gds", tmp_path / "x.cdl"
    gds.write_bytes(b"layout")
    cdl.write_text("* first\n")

    def rewrites(g, c, run_dir, topcell=None, run_mode="deep", extra=()):
        Path(c).write_text("* second\n")
        return lvs.LvsResult(match=True)

    monkeypatch.setattr(lvs, "run_lvs", rewrites)
    assert lvs.main([str(gds), str(cdl), str(tmp_path / "lvs")]) == 2
    assert not (tmp_path / "lvs" / "lvs.json").exists()


# The deck's own verdict is one term of LVS, the cross-reference the other: a deck
# that fails while the cross-reference is clean fails LVS. The deck really runs on
# the matching rchain; only its exit code or its log is changed afterwards, as a
# deck that broke or said otherwise would leave them (lvs.py's verdict code runs).
def _lvs_deck_then(edit):
    real = kit.run

    def run(cmd, cwd, log, stdin=None):
        rc = real(cmd, cwd, log, stdin)
        return edit(rc, Path(log))
    return run


def _log_says_no_match(rc, log):
    text = log.read_text()
    assert "INFO : Congratulations! Netlists match." in text
    log.write_text(text.replace("INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match"))
    return rc


def _log_cut_before_compare(rc, log):
    text = log.read_text()
    cut = text.index("Starting SG13G2 LVS Comparison")
    log.write_text(text[:cut])
    return rc


@pytest.mark.parametrize("edit, want", [
    (_log_says_no_match, "the deck says the netlists don't match"),
    (_log_cut_before_compare, "the deck did not report a match"),
    (lambda rc, log: 1, "run_lvs.py exited 1"),
    (lambda rc, log: -9, "run_lvs.py exited -9"),
])
def test_lvs_deck_failing_with_a_clean_cross_reference_fails(tmp_path, monkeypatch, edit, want):
    from kobias.signoff import lvs

    gds = samples.rchain(tmp_path / "rchain.gds")
    monkeypatch.setattr(kit, "run", _lvs_deck_then(edit))
    res = lvs.run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"))
    assert lvs.xref_problems(res.report) == []  # the cross-reference alone would pass
    assert not res.match, res.summary()
    assert len(res.problems) == 1 and res.problems[0].startswith(want), res.summary()


def test_lvs_deck_problems_terms():
    """Each term of the deck's verdict alone, and the one good combination."""
    from kobias.signoff.lvs import deck_problems

    log = Path("x.log")
    ok = "... INFO : Congratulations! Netlists match.\n"
    assert deck_problems(0, ok, log) == []
    assert len(deck_problems(1, ok, log)) == 1
    assert len(deck_problems(0, "... ERROR : Netlists don't match\n", log)) == 1
    assert len(deck_problems(0, ok + "ERROR : Netlists don't match\n", log)) == 1
    assert len(deck_problems(0, "", log)) == 1
    assert len(deck_problems(2, "", log)) == 2


# Unpaired pins. Series merging off (--no_series_res): with it, a pin on rchain's
# inner net M keeps the deck from merging R1 and R2 on one side only, and the whole
# circuit differs; without it the pin is the only difference.
def test_lvs_layout_pin_the_schematic_lacks_fails(tmp_path):
    """A pin M drawn in the layout, not in the schematic. The deck passes it (its
    flag_missing_ports looks for schematic pins in the layout, not the reverse):
    the pin pairing fails it, and so does the verdict's check of the layout's pins
    against the CDL's ports (a cell that is not a driver block: the same set)."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", pin_m=True)
    res = run_lvs(str(gds), str(CASES / "rchain.cdl"), str(tmp_path / "lvs"), extra=["--no_series_res"])
    assert "Congratulations! Netlists match." in (tmp_path / "lvs" / "kobias_lvs.log").read_text()
    assert not res.match
    assert res.problems == ["RCHAIN: pin M / -: unpaired", "rchain: layout pins m are not CDL ports"], \
        res.summary()


def test_lvs_schematic_pin_the_layout_lacks_fails(tmp_path):
    """The other side: the schematic exposes M as a pin, the layout has no pin M."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds")
    cdl = tmp_path / "rchain_pin_m.cdl"
    cdl.write_text(_plant((CASES / "rchain.cdl").read_text(), ".subckt rchain A B SUB\n",
                          ".subckt rchain A B SUB M\n"))
    res = run_lvs(str(gds), str(cdl), str(tmp_path / "lvs"), extra=["--no_series_res"])
    assert not res.match
    assert "RCHAIN: pin - / M: unpaired" in res.problems, res.summary()
    assert [p for p in res.problems if not p.startswith("the deck ")] == \
        ["RCHAIN: pin - / M: unpaired", "rchain: CDL ports m have no layout pin"], res.summary()


def test_lvs_layout_and_schematic_with_pin_m_match(tmp_path):
    """Both sides with pin M: the pin pairs, the run matches (the cases above fail
    on the pin alone)."""
    from kobias.signoff.lvs import run_lvs

    gds = samples.rchain(tmp_path / "rchain.gds", pin_m=True)
    cdl = tmp_path / "rchain_pin_m.cdl"
    cdl.write_text(_plant((CASES / "rchain.cdl").read_text(), ".subckt rchain A B SUB\n",
                          ".subckt rchain A B SUB M\n"))
    res = run_lvs(str(gds), str(cdl), str(tmp_path / "lvs"), extra=["--no_series_res"])
    assert res.match and res.problems == [], res.summary()


# One item off in the real N=1 block (GDS from kobias.layout, CDL from the
# project's netlist writer, both made here); the fault is planted by editing the CDL
# or the GDS's labels, so the generator's code is not involved. The grid is 5 nm.
@pytest.fixture(scope="module")
def block(tmp_path_factory):
    from kobias.layout import build_gds
    from kobias.netlist import write_hierarchy
    from kobias.tiler import driver

    d = tmp_path_factory.mktemp("block_n1")
    top = driver(1)
    build_gds(top, str(d / "driver_n1.gds"))
    (d / "driver_n1.cdl").write_text(write_hierarchy(top, "cdl"))
    return d


def _block_lvs(block: Path, tmp_path: Path, cdl_text: str | None = None, gds: Path | None = None):
    from kobias.signoff.lvs import run_lvs

    cdl = block / "driver_n1.cdl"
    if cdl_text is not None:
        cdl = tmp_path / "driver_n1.cdl"
        cdl.write_text(cdl_text)
    return run_lvs(str(gds or block / "driver_n1.gds"), str(cdl), str(tmp_path / "lvs"))


def _device_lines(problems: list[str]) -> list[str]:
    return [p for p in problems if ": device " in p]


def test_lvs_block_intact_matches(block, tmp_path):
    res = _block_lvs(block, tmp_path)
    assert res.match and res.problems == [], res.summary()


C1 = "C1 base e2 cap_cmim w=10u l=10u m=1"  # the bias cell's C1, 10 um x 10 um


@pytest.mark.parametrize("planted, area, perim", [
    ("w=10.005u l=10u", "A=100.05", "P=40.01"),
    ("w=9.995u l=10u", "A=99.95", "P=39.99"),
    ("w=10u l=10.005u", "A=100.05", "P=40.01"),
    ("w=10u l=9.995u", "A=99.95", "P=39.99"),
])
def test_lvs_block_cap_cmim_one_grid_step_off_fails(block, tmp_path, planted, area, perim):
    """C1 one grid step larger or smaller than drawn, in w or in l: that device alone
    differs in size (the layout's is 100 um2, 40 um around)."""
    text = (block / "driver_n1.cdl").read_text()
    res = _block_lvs(block, tmp_path, _plant(text, C1, C1.replace("w=10u l=10u", planted)))
    assert not res.match
    devs = _device_lines(res.problems)
    assert len(devs) == 1 and devs[0].endswith(": size differs"), res.summary()
    assert devs[0].startswith("BIAS_CELL: device layout cap_cmim ") and "(A=100 P=40 m=1)" in devs[0], devs
    assert f"({area} {perim} m=1)" in devs[0], devs
    assert sum("size differs" in p for p in res.problems) == 1, res.summary()


M1_UNIT = "M1 out vcas col vss sg13_hv_nmos w=60u l=0.45u ng=12 m=1"  # the unit's cascode


@pytest.mark.parametrize("planted, shown", [
    ("w=60.005u l=0.45u", "L=0.45 W=60.005"),
    ("w=59.995u l=0.45u", "L=0.45 W=59.995"),
    ("w=60u l=0.455u", "L=0.455 W=60"),
    ("w=60u l=0.445u", "L=0.445 W=60"),
])
def test_lvs_block_mos_one_grid_step_off_fails(block, tmp_path, planted, shown):
    """The unit's sg13_hv_nmos one grid step off in w (of 60 um) or l, each side: the
    deck does not pair devices of other sizes, so the drawn one is left on the
    layout side and the planted one on the schematic side; no other device differs."""
    text = (block / "driver_n1.cdl").read_text()
    res = _block_lvs(block, tmp_path, _plant(text, M1_UNIT, M1_UNIT.replace("w=60u l=0.45u", planted)))
    assert not res.match
    devs = _device_lines(res.problems)
    assert len(devs) == 2 and all(d.startswith("UNIT_CELL: device ") for d in devs), res.summary()
    sch = [d for d in devs if "/ schematic sg13_hv_nmos" in d]
    lay = [d for d in devs if "device layout sg13_hv_nmos" in d]
    assert len(sch) == 1 and f"({shown} rfmode=0)" in sch[0], devs
    assert len(lay) == 1 and "(L=0.45 W=60 rfmode=0)" in lay[0], devs


def test_lvs_block_two_pins_swapped_fails(block, tmp_path):
    """The labels vcas and vbias exchanged in the layout. KLayout pairs the top
    pins by their nets and calls both pairs Match; their names differ."""
    gds = samples.relabel_pins(block / "driver_n1.gds", tmp_path / "driver_n1.gds",
                               {"vcas": "vbias", "vbias": "vcas"})
    res = _block_lvs(block, tmp_path, gds=gds)
    assert not res.match
    named = [p for p in res.problems if p.endswith(": names differ")]
    assert sorted(named) == ["DRIVER_N1: pin vbias / VCAS: names differ",
                             "DRIVER_N1: pin vcas / VBIAS: names differ"], res.summary()


def test_lvs_block_pin_label_removed_fails(block, tmp_path):
    """The layout's vcas label removed: the schematic's pin VCAS has no partner."""
    gds = samples.relabel_pins(block / "driver_n1.gds", tmp_path / "driver_n1.gds", {"vcas": None})
    res = _block_lvs(block, tmp_path, gds=gds)
    assert not res.match
    assert "DRIVER_N1: pin - / VCAS: unpaired" in res.problems, res.summary()



# ------------------------------------------------------------------ PEX
def _plant(text: str, old: str, new: str) -> str:
    """Deliberate test bug, on a copy of a netlist's text: the first `old` made `new`."""
    assert old in text, f"fixture changed: {old!r} not in it"
    return text.replace(old, new, 1)


def test_pex_repairs_npn_from_geometry(tmp_path):
    """Magic's raw npn13G2 has a floating emitter and no Nx (re-checked here: the
    repair finds a 'gec' emitter-contact node); after repair the netlist passes."""
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    rep = run_pex_report(str(gds), str(tmp_path / "pex"), "hbt_cell", ["C", "B", "GND"])
    assert len(rep.repairs) == 1
    r = rep.repairs[0]
    # flat extraction: Magic names the emitter net after any of its tiles (here the
    # resistor's head); it must be the resistor's net, not the contact node
    assert r.emitter_from.startswith("a_") and r.emitter_to != r.emitter_from, r
    assert (r.nx, r.pcell_nx, round(r.le_um, 3), round(r.we_um, 3)) == (2, 2, 0.9, 0.07)
    text = rep.spice.read_text()
    assert ".subckt hbt_cell C B GND" in text
    npn = [ln for ln in text.splitlines() if ln.startswith("X") and " npn13G2 " in ln]
    assert len(npn) == 1 and "Nx=2" in npn[0] and "le=0.9u" in npn[0] and "we=0.07u" in npn[0]
    assert check_extracted(rep.spice, CASES / "hbt_cell.cdl") == []
    assert rep.mode == "RC" and rep.n_res > 0 and rep.n_cap > 0, rep
    # the emitter is on a node of its own, joined by its metal's resistance to the
    # ballast resistor's network node (not on the contact node, not on the bare net)
    x_r = [ln.split() for ln in text.splitlines() if ln.startswith("X") and " rppd " in ln]
    e_node = npn[0].split()[3]
    joins = [ln.split() for ln in text.splitlines() if ln.startswith("R") and e_node in ln.split()[1:3]]
    assert len(x_r) == 1 and len(joins) == 1, (npn, x_r, joins)
    assert ({n for n in joins[0][1:3]} - {e_node}) <= set(x_r[0][1:3]) and float(joins[0][3]) > 0.1, joins
    assert "postsim=1" in x_r[0], x_r


def test_check_extracted_on_the_driver_netlist(tmp_path):
    """The project's own driver_n1 in simulation form passes against its CDL; one
    unit HBT with a floating emitter, or one bias HBT without Nx, does not."""
    from kobias.netlist import write_hierarchy
    from kobias.signoff.pex_check import check_extracted
    from kobias.tiler import driver

    top = driver(1)
    cdl, sim = tmp_path / "d.cdl", tmp_path / "d.spice"
    cdl.write_text(write_hierarchy(top, "cdl"))
    good = write_hierarchy(top, "sim")
    sim.write_text(good)
    assert check_extracted(sim, cdl) == []
    sim.write_text(_plant(good, "XQ1 col base emit vss npn13G2", "XQ1 col base efloat vss npn13G2"))
    probs = check_extracted(sim, cdl)
    assert any("XU0/XQ1: npn13G2 emitter on floating node" in p for p in probs), probs
    sim.write_text(_plant(good, "XQT2 vcc va e2 vss npn13G2 Nx=1", "XQT2 vcc va e2 vss npn13G2"))
    probs = check_extracted(sim, cdl)
    assert any("XB/XQT2: npn13G2 without Nx" in p for p in probs), probs


def test_missing_kit_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(kit.KitMissing, match="nokit"):
        kit.kit_dir()


def test_pex_on_driver_n1(tmp_path):
    """The project's own layout: Magic R+C extraction, every HBT repaired, its
    terminals joined to their nets by their metal, and the result checked against
    the project's CDL (pin order from it). Then the faults: one HBT terminal put
    back on the node its branch led to (where that node holds another device or a
    pin), all of them put back, and the terminals moved to the bare net names."""
    from kobias.layout import build_gds
    from kobias.netlist import write_hierarchy
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted
    from kobias.signoff.spice import flatten
    from kobias.tiler import driver

    top = driver(1)
    gds = tmp_path / "driver_n1.gds"
    build_gds(top, str(gds))
    cdl = tmp_path / "driver_n1.cdl"
    cdl.write_text(write_hierarchy(top, "cdl"))
    rep = run_pex_report(str(gds), str(tmp_path / "pex"), top.name, list(top.pins))
    n_hbt = sum(d.kind == "npn13G2" for d in flatten(cdl.read_text()).devices)
    assert rep.devices["npn13G2"] == n_hbt, rep.devices
    assert rep.n_res > 0 and rep.n_cap > 0
    probs = check_extracted(rep.spice, cdl)
    assert probs == [], "\n".join(probs)
    # every HBT terminal has its branch: a node of its own and a resistance (0 where a
    # Magic node lies on its contacts)
    assert len(rep.attaches) == 3 * n_hbt, rep.attaches
    assert all(a.r_ohm is not None and a.r_ohm >= 0 for a in rep.attaches), rep.attaches
    text = rep.spice.read_text()
    assert "postsim=1" in text

    def unbranched(text: str, attaches) -> str:
        """The netlist with the given terminals' branch resistors removed and the
        terminals put on the node the branch led to."""
        out = []
        drop = {a.term_node: a.node for a in attaches}
        for ln in text.splitlines():
            t = ln.split()
            if ln.startswith("R") and len(t) == 4 and (t[1] in drop and t[2] == drop[t[1]]):
                continue
            if ln.startswith("X") and " npn13G2 " in ln:
                ln = " ".join(drop.get(x, x) for x in t)
            out.append(ln)
        return "\n".join(out) + "\n"

    flat = flatten(text)
    # a branch whose node also holds another device (or a pin) and stays on the net's
    # resistor network without the branch (other R at it): what the check can see
    shared = [a for a in rep.attaches if a.how.startswith("branch")
              and (a.node in flat.pins
                   or any(a.node in d.nets.values() for d in flat.devices if d.kind != "npn13G2"))
              and sum(a.node in (x, y) for x, y, _ in flat.res) >= 2]
    assert shared, rep.attaches
    bad = tmp_path / "one_branch_removed.spice"
    bad.write_text(unbranched(text, shared[:1]))
    probs = check_extracted(bad, cdl)
    assert any("the metal from the terminal to its net's network is missing" in p for p in probs), probs
    bad.write_text(unbranched(text, [a for a in rep.attaches if a.how.startswith("branch")]))
    assert check_extracted(bad, cdl), "all branches removed, and the check passes"
    bad.write_text(_bare(text))
    probs = check_extracted(bad, cdl)
    assert any("in series" in p for p in probs), probs


def test_pex_falls_back_to_c_only_when_extresist_crashes(tmp_path):
    """extresist segfaults on dantenna (re-checked here); extraction must then go
    on capacitance-only and say why, not stop and not pretend it has R."""
    from kobias.signoff import pex_magic

    gds = samples.antenna_cell(tmp_path / "ant.gds")
    work = tmp_path / "work"
    work.mkdir()
    mode, reason = pex_magic.extract(gds, work, "ant")
    assert mode == "C-only", (mode, reason)
    assert "R+C extraction failed" in reason and (work / "ant.ext").is_file()


def test_pex_cli_refuses_c_only_for_signoff(tmp_path, monkeypatch, capsys):
    """The sign-off command fails when extraction fell back to C only (no series R),
    and no option makes it accept that: the R+C stage is made to fail here as extresist
    does on dantenna. The python API says the same in the report's own problems."""
    import json

    from kobias.signoff import pex, pex_magic

    real = pex_magic.run_magic

    def rc_stage_crashes(work, gds, top, stage, rc, *args, **kw):
        if stage == "extract" and rc:
            return 139  # what extresist's segfault gave
        return real(work, gds, top, stage, rc, *args, **kw)

    monkeypatch.setattr(pex_magic, "run_magic", rc_stage_crashes)
    gds = samples.hbt_cell(tmp_path / "hbt.gds")
    args = [str(gds), str(tmp_path / "out"), "--top", "hbt_cell", "--ref", str(CASES / "hbt_cell.cdl")]
    rc = pex.main(args)
    verdict = json.loads((tmp_path / "out" / "pex.json").read_text())
    assert verdict["mode"] == "C-only"
    assert rc == 1 and any("sign-off needs R+C" in p for p in verdict["problems"]), verdict
    capsys.readouterr()
    args[1] = str(tmp_path / "out2")
    with pytest.raises(SystemExit) as e:  # no option accepts a C-only extraction
        pex.main(args + ["--allow-c-only"])
    assert e.value.code == 2 and "--allow-c-only" in capsys.readouterr().err
    assert not (tmp_path / "out2" / "pex.json").exists()
    rep = pex.run_pex_report(str(gds), str(tmp_path / "api"), "hbt_cell", ["C", "B", "GND"])
    assert rep.mode == "C-only" and any("sign-off needs R+C" in p for p in rep.problems), rep.problems


# ------------------------------------------------------------------ R networks in series
_GOOD_RC = """* R+C netlist written for this test: every device terminal on its node of the network
.subckt blk A B GND
XR1 A.t0 B.t0 GND.t1 rppd w=1u l=2u m=1 b=0
XQ1 C B.t1 E.t0 GND.t2 npn13G2 Nx=1 le=0.9u we=0.07u
XR2 E.t1 GND.t3 GND.t2 rppd w=1u l=2u m=1 b=0
R1 A A.t0 1.5
R8 B B.t0 0.3
R2 B.t0 B.n0 0.7
R3 B.n0 B.t1 0.9
R4 E.t0 E.t1 2.1
R5 GND GND.t3 0.4
R6 GND.t3 GND.t2 0.2
R7 GND.t2 GND.t1 3.0
C1 B.n0 GND 1f
.ends blk
"""


def _bare(text: str) -> str:
    """The fault: device terminals moved back to the bare net names (what Magic's
    hierarchical extresist gave), the resistor networks left hanging as they are."""
    import re

    return "\n".join(re.sub(r"(\S+)\.[tn]\d+", r"\1", ln) if ln.startswith("X") else ln
                     for ln in text.splitlines()) + "\n"


def test_check_r_networks_accepts_terminals_on_networks():
    from kobias.signoff.pex_check import check_r_networks, r_networks
    from kobias.signoff.spice import flatten

    flat = flatten(_GOOD_RC)
    assert check_r_networks(flat) == []
    assert r_networks(flat) == {"A": 1, "B": 3, "E": 1, "GND": 3}


def test_check_r_networks_rejects_bare_terminals():
    from kobias.signoff.pex_check import check_r_networks
    from kobias.signoff.spice import flatten

    probs = check_r_networks(flatten(_bare(_GOOD_RC)))
    assert any("none in series with any device" in p for p in probs), probs
    for net in ("B", "GND", "E"):
        assert any(p.startswith(f"resistor network of {net} ") for p in probs), probs


def test_check_r_networks_rejects_one_bare_net():
    """Only the ballast's ground moved back onto the bare pin: that network alone fails."""
    from kobias.signoff.pex_check import check_r_networks
    from kobias.signoff.spice import flatten

    bad = _plant(_plant(_plant(_GOOD_RC, "GND.t1 rppd", "GND rppd"), "E.t0 GND.t2", "E.t0 GND"),
                 "GND.t3 GND.t2 rppd", "GND GND rppd")
    probs = check_r_networks(flatten(bad))
    assert len(probs) == 1 and probs[0].startswith("resistor network of GND "), probs


def test_check_r_networks_ignores_c_only():
    from kobias.signoff.pex_check import check_r_networks
    from kobias.signoff.spice import flatten

    c_only = "\n".join(ln for ln in _bare(_GOOD_RC).splitlines() if not ln.startswith("R")) + "\n"
    assert check_r_networks(flatten(c_only)) == []


def test_pex_terminals_on_networks_and_bare_fault_fails(tmp_path):
    """A real Magic R+C extraction (flat) has its device terminals on the resistor
    networks; the same netlist with the terminals moved back to the bare net names
    fails check_extracted."""
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted, check_r_networks
    from kobias.signoff.spice import flatten

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2)
    rep = run_pex_report(str(gds), str(tmp_path / "pex"), "hbt_cell", ["C", "B", "GND"])
    assert rep.mode == "RC" and rep.r_nets, rep
    text = rep.spice.read_text()
    assert check_r_networks(flatten(text)) == []
    dev_nodes = [n for ln in text.splitlines() if ln.startswith("X") for n in ln.split()[1:4]]
    assert any("." in n for n in dev_nodes), dev_nodes  # some terminal on a network node
    bad = tmp_path / "bare.spice"
    bad.write_text(_bare(text))
    assert bad.read_text() != text
    probs = check_extracted(bad, CASES / "hbt_cell.cdl")
    assert any("no resistor is in series" in p or "none in series" in p for p in probs), probs


# ------------------------------------------------------------------ HBT terminal branches, rppd postsim
def test_magic_tech_values_as_cited():
    """The sheet and per-cut values rpath reads from the kit's Magic extract rules
    (cited in kobias/signoff/rpath.py; a changed kit must be re-cited)."""
    from kobias.signoff import rpath

    mt = rpath.magic_tech()
    assert mt.sheet == {0: 0.110, 2: 0.088, 4: 0.088, 6: 0.088, 8: 0.088, 10: 0.018, 12: 0.011}, mt
    assert mt.via == {1: 9.0, 3: 9.0, 5: 9.0, 7: 9.0, 9: 2.2, 11: 1.1}, mt
    assert (mt.cont_poly, mt.cont_diff) == (15.0, 17.0), mt
    # the rppd PCell's Cont bar (w - 0.14 um long): Magic's cut count measured 17, 3, 1
    assert [rpath.cont_cuts(w - 0.14, 0.16) for w in (6.0, 1.0, 0.5)] == [17, 3, 1]


def test_rpath_strap_and_vias_match_the_sheet_formula():
    """klayout.pex with Magic's numbers against R = Rsheet * L / W for straight
    straps on Metal1 and TopMetal1, and R_cut / n for a via array (metal spreading
    in the via landing adds a little: within 3 %)."""
    import klayout.db as kdb

    from kobias.signoff import rpath

    mt = rpath.magic_tech()
    for k, (length, width) in ((0, (40.0, 0.5)), (0, (12.0, 2.0)), (10, (100.0, 1.8))):
        L, W = round(length * 1000), round(width * 1000)
        end = 100
        geo = {k: kdb.Region(kdb.Box(0, 0, L, W))}
        ports = [rpath.Port([(k, kdb.Polygon(kdb.Box(0, 0, end, W)))], []),
                 rpath.Port([(k, kdb.Polygon(kdb.Box(L - end, 0, L, W)))], [])]
        r = rpath.effective_r(rpath.extract(geo, ports, 0.001, mt))[1]
        formula = mt.sheet[k] * (length - end / 1000) / width  # between the ports' centres
        assert abs(r / formula - 1) < 0.01, (k, length, width, r, formula)
    # 3 x 3 Via1 array between Metal1 and Metal2 plates
    plate = kdb.Box(0, 0, 1600, 1600)
    cuts = kdb.Region([kdb.Box(200 + i * 480, 200 + j * 480, 390 + i * 480, 390 + j * 480)
                       for i in range(3) for j in range(3)])
    geo = {0: kdb.Region(plate), 1: cuts, 2: kdb.Region(plate)}
    ports = [rpath.Port([(0, kdb.Polygon(plate))], []), rpath.Port([(2, kdb.Polygon(plate))], [])]
    r = rpath.effective_r(rpath.extract(geo, ports, 0.001, mt))[1]
    assert abs(r / (9.0 / 9) - 1) < 0.03, r
    # a cut of another size than the kit's would get another R than Magic's: refused
    geo[1] = kdb.Region(kdb.Box(200, 200, 500, 500))
    with pytest.raises(rpath.RPathError, match="not a 0.19 um square"):
        rpath.extract(geo, ports, 0.001, mt)


def test_pex_hbt_branch_matches_the_sheet_formula(tmp_path):
    """npn13G2 whose collector reaches pin C through a straight 30 um x 0.3 um Metal1
    strap: the collector branch in the extracted netlist is Rsheet * L / W = 11.0 ohm
    (within 3 %: the PCell's collector bar and the pin's own length)."""
    from kobias.signoff import rpath
    from kobias.signoff.pex import run_pex_report
    from kobias.signoff.pex_check import check_extracted

    gds = samples.hbt_cell(tmp_path / "hbt.gds", nx=2, c_strap=(30.0, 0.3))
    rep = run_pex_report(str(gds), str(tmp_path / "pex"), "hbt_cell", ["C", "B", "GND"])
    assert check_extracted(rep.spice, CASES / "hbt_cell.cdl") == []
    c = [a for a in rep.attaches if a.term == "c"]
    assert len(c) == 1 and c[0].node == "C", rep.attaches
    formula = rpath.magic_tech().sheet[0] * 30.0 / 0.3
    assert abs(c[0].r_ohm / formula - 1) < 0.03, (c[0].r_ohm, formula)
    text = rep.spice.read_text()
    line = [ln for ln in text.splitlines() if ln.startswith("R") and ln.split()[1:3] == [c[0].term_node, "C"]]
    assert len(line) == 1 and abs(float(line[0].split()[3]) / c[0].r_ohm - 1) < 1e-3, line


def test_check_hbt_branches_and_rppd_postsim():
    from kobias.signoff.pex_check import check_hbt_branches, check_rppd_postsim
    from kobias.signoff.spice import flatten

    assert check_hbt_branches(flatten(_GOOD_RC)) == []
    probs = check_hbt_branches(flatten(_bare(_GOOD_RC)))
    assert any(p.startswith("XQ1: npn13G2 b on node B together with") for p in probs), probs
    # rppd between network nodes: postsim=1 or the head contact R counts twice
    probs = check_rppd_postsim(flatten(_GOOD_RC))
    assert sorted(p.split(":")[0] for p in probs) == ["XR1", "XR2"], probs
    good = _GOOD_RC.replace("m=1 b=0", "m=1 b=0 postsim=1")
    assert check_rppd_postsim(flatten(good)) == []
    c_only = "\n".join(ln for ln in _GOOD_RC.splitlines() if not ln.startswith("R")) + "\n"
    assert check_rppd_postsim(flatten(c_only)) == [] and check_hbt_branches(flatten(c_only)) == []
