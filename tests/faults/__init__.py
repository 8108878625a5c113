"""Planted faults: deliberate test bugs, each a patch or damage script that a test applies
to a COPY (of the source, a netlist or a GDS), never a switch in the product.

Every file in this folder but this one is a fault. Its first line says it is a
deliberate test bug and what it breaks (tests/test_faults.py holds every file to that,
and the list below to the files). Kinds:

  *.patch   a patch to the source (kobias/ or benches/), applied by source_copy() to a
            copy of kobias/ and benches/ in a temporary folder; the copy runs with run_module() (PYTHONPATH puts it before
            the installed package). A patch that no longer applies fails its test.
  *.py      a damage script with damage(src, dst, ...) that writes a damaged copy of a
            GDS, CDL or SPICE netlist (also `python tests/faults/X.py SRC DST`).

FAULTS is the fixed list CI runs on every design: fault -> (file, the gate it must fail,
the test that applies it). Nothing in it is drawn at random or chosen by a commit.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
HEADER = "DELIBERATE TEST BUG"


def header_line(path: Path) -> str:
    """The first line of a fault file, less its comment marks."""
    first = Path(path).read_text().splitlines()[0] if Path(path).read_text() else ""
    return first.lstrip("#*; ").strip()


def source_copy(dest: Path, patch: Path) -> Path:
    """A copy of the package kobias/ and of benches/ in dest, with `patch` applied
    (git apply: every hunk or none). Returns dest, for run_module()."""
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(REPO / "kobias", dest / "kobias", ignore=ignore)
    shutil.copytree(REPO / "benches", dest / "benches", ignore=ignore)
    p = subprocess.run(["git", "apply", "--verbose", str(Path(patch).resolve())], cwd=dest,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise RuntimeError(f"{Path(patch).name} does not apply to the source: {p.stderr.strip()}")
    return dest


def run_module(copy: Path, module: str, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    """`python -m module args` on the source copy (its kobias before the installed one)."""
    from kobias.kit import require_kit

    e = dict(os.environ if env is None else env)
    e.update(require_kit())
    e["PYTHONPATH"] = os.pathsep.join([str(copy)] + ([e["PYTHONPATH"]] if e.get("PYTHONPATH") else []))
    return subprocess.run([sys.executable, "-m", module, *args], cwd=copy, env=e, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def gds_layers(path: Path) -> dict:
    """(layer, datatype) -> the top cell's merged shapes on it (flattened), of a GDS."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cells()[0]
    return {(i.layer, i.datatype): kdb.Region(top.begin_shapes_rec(li)).merged()
            for li, i in zip(ly.layer_indexes(), ly.layer_infos())}


def changed_layers(a: Path, b: Path) -> set[tuple[int, int]]:
    """The (layer, datatype) pairs on which two GDS files' merged shapes differ: what a
    damage script changed."""
    import klayout.db as kdb

    la, lb = gds_layers(a), gds_layers(b)
    return {k for k in set(la) | set(lb) if not (la.get(k, kdb.Region()) ^ lb.get(k, kdb.Region())).is_empty()}


# ---------------------------------------------------------------- shared by the damage scripts
class DamageError(ValueError):
    """The input holds no target the damage script can damage (nothing is written)."""


def read_gds(src: Path):
    """(layout, its one top cell) of a GDS; DamageError when it is not that."""
    import klayout.db as kdb

    ly = kdb.Layout()
    try:
        ly.read(str(src))
    except Exception as e:  # noqa: BLE001 (klayout raises RuntimeError or its own)
        raise DamageError(f"{src}: not a readable GDS: {e}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DamageError(f"{src}: expected one top cell, found {[c.name for c in tops]}")
    return ly, tops[0]


def write_gds(ly, dst: Path) -> Path:
    """Write without timestamps (the same damage gives the same bytes)."""
    import klayout.db as kdb

    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opt)
    return Path(dst)


def not_onto_source(src: Path, dst: Path) -> None:
    if Path(dst).resolve() == Path(src).resolve():
        raise DamageError(f"{dst}: the damaged copy must not overwrite its source")


M4, M4_PIN, M4_TEXT = (50, 0), (50, 2), (50, 25)


def own_boxes(ly, top, ld: tuple[int, int]) -> list:
    """The top cell's own shapes on layer ld that are boxes (as the GDS holds them)."""
    li = ly.find_layer(*ld)
    if li is None:
        return []
    return [s.box for s in top.shapes(li).each() if s.is_box()]


def pin_box(ly, top, net: str):
    """The Metal4 pin box (50/2) of the top cell under its Metal4 text `net` (50/25)."""
    import klayout.db as kdb

    li_t = ly.find_layer(*M4_TEXT)
    texts = [] if li_t is None else [s.text for s in top.shapes(li_t).each() if s.is_text() and s.text.string == net]
    if len(texts) != 1:
        raise DamageError(f"expected one Metal4 label {net!r} in {top.name}, found {len(texts)}")
    at = texts[0].trans.disp
    boxes = [b for b in own_boxes(ly, top, M4_PIN) if b.contains(kdb.Point(at.x, at.y))]
    if len(boxes) != 1:
        raise DamageError(f"expected one Metal4 pin box under the label {net!r}, found {len(boxes)}")
    return boxes[0]


def track_box(ly, top, net: str):
    """The top cell's one Metal4 box that holds the pin box of `net`: its track."""
    pin = pin_box(ly, top, net)
    boxes = [b for b in own_boxes(ly, top, M4) if b.contains(pin.p1) and b.contains(pin.p2)]
    if len(boxes) != 1:
        raise DamageError(f"expected one Metal4 track under the pin {net!r}, found {len(boxes)}")
    return boxes[0]


def damage_cli(name: str, doc: str, damage, argv: list[str] | None = None) -> int:
    """`python tests/faults/<name>.py SRC DST`: damage(SRC, DST); exit 2 with one line
    when it cannot (nothing written)."""
    import argparse

    ap = argparse.ArgumentParser(prog=name, description=doc.split("\n")[0])
    ap.add_argument("src", help="the input (only read)")
    ap.add_argument("dst", help="the damaged copy")
    a = ap.parse_args(argv)
    try:
        damage(a.src, a.dst)
    except (DamageError, OSError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        return 2
    return 0


# fault -> (file in this folder, the gate it must fail, the tests that apply it)
FAULTS: dict[str, tuple[str, str, tuple[str, ...]]] = {
    "spacing cut": ("gds_spacing.py", "DRC: M4.e alone",
                    ("tests/test_layout.py::test_spacing_fault_fails_drc_on_m4e_alone",)),
    "net opened (one unit's base feed cut)": ("gds_open.py", "LVS; at N=8 also both extracted agreement rows",
                                              ("tests/test_layout.py::test_fault_fails_lvs",
                                               "tests/test_fault_n8.py::test_base_feed_cut_to_one_unit_fails_lvs_and_the_agreement_rows")),
    "net shorted (rfout to vcas)": ("gds_short.py", "LVS", ("tests/test_layout.py::test_fault_fails_lvs",)),
    "guard ring missing": ("gds_noguard.py", "the layout check's guard ring (LVS still matches)",
                           ("tests/test_layout.py::test_noguard_fails_guard_check",
                            "tests/test_floorplan.py::test_n8_without_guard_ring_fails_the_layout_check")),
    "key device mis-sized (ballast x2)": ("src_missize.patch", "LVS: size differs",
                                          ("tests/test_layout.py::test_fault_fails_lvs",)),
    "ballast one grid step longer": ("src_missize_5nm.patch", "LVS: size differs on RE alone",
                                     ("tests/test_layout.py::test_missize_5nm_is_the_ballast_one_grid_step_longer",)),
    "compiler emits two units more (10 against 8)": ("src_ten_units.patch", "LVS",
                                                     ("tests/test_flow_n8.py::test_ten_units_against_the_eight_unit_schematic_fails_lvs",
                                                      "tests/test_flow.py::test_extra_unit_in_layout_fails_lvs")),
    "R2/R3 off by 4x": ("netlist_r2r3.py",
                        "the spec check's Icq rows (icq_ma, icq_floor_ma); R3 off by 4x alone stays inside "
                        "both (fault_r3_off_by_4x stands in NOT-YET-MET)",
                        ("tests/test_analysis.py::test_r2_off_by_4x_moves_icq_past_its_row",
                         "tests/test_analysis.py::test_fault_moves_only_the_drawn_resistor")),
    "one device's W or L just past the LVS tolerance": ("cdl_size.py", "LVS alone (DRC of the GDS clean)",
                                                       ("tests/test_flow.py::test_lvs_alone_fails_each_size_just_past_the_setups_tolerance",
                                                        "tests/test_flow_n8.py::test_lvs_alone_fails_each_size_just_past_the_setups_tolerance")),
    "two ports swapped in the .subckt line": ("cdl_swap_ports.py", "LVS alone (DRC of the GDS clean)",
                                              ("tests/test_flow.py::test_lvs_alone_fails_two_ports_swapped_in_the_subckt_line",
                                               "tests/test_flow_n8.py::test_lvs_alone_fails_two_ports_swapped_in_the_subckt_line")),
    "decoupling capacitor cut (the gates' CD)": ("gds_decap_cut.py",
                                                 "LVS; the package rows on its extraction do not catch it (a cut "
                                                 "CD raises K with a ground lead): fault_decap_cut_package_row "
                                                 "stands in NOT-YET-MET",
                                                 ("tests/test_decap_fault.py::test_decap_cut_fails_lvs_on_the_capacitor",)),
    "Pin sweep's source never settles (a growing sine)": ("deck_pin_unsettled.patch",
                                                          "the Pin sweep's settling check: SettleError, no figure",
                                                          ("tests/test_largesignal.py::test_unsettled_output_is_a_settle_error_never_a_figure",)),
    "Pin sweep's source amplitude x2": ("deck_pin_amplitude_x2.patch",
                                        "the sweep's -30 dBm .tran gain against the .ac gain of the same networks "
                                        "(largesignal.GAIN_AC_TOL_DB)",
                                        ("tests/test_largesignal.py::test_doubled_source_amplitude_fails_the_sweeps_gain_agreement",)),
    "measured V_BE shift's sign flipped": ("src_vbe_sign.patch",
                                           "the hand hold of the V_BE-shift reduction (kobias.vbe_shift.HoldError; "
                                           "`python -m kobias.vbe_shift --hold` exits 1)",
                                           ("tests/test_vbe_shift.py::test_flipped_sign_of_dvbe_fails_the_hold",)),
}
