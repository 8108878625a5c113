"""The report's large-signal section (kobias.report_largesignal): the .tran Pin sweep's
tables per corner and view, every cell the file's number or "-", and the plots drawn
for the full form of the sweep only.

EXAMPLE holds three N=8 schematic sweeps of the short form (typ, wcs, bcs), as
kobias.largesignal.sweep returned them, cut to the keys the report reads (each point
to its Pin, count, cycles, gain, Pout, phase, V_BE and DC power). The V_BE-shift dicts
are made here."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from kobias import report
from kobias import report_largesignal as rl

EXAMPLE = json.loads("""
{
 "typ": {
  "form": "short",
  "ppc": [64, 256],
  "op1db": {"op1db_dbm": 6.758730102137495, "worst_ppc": 256, "spread_db": 0.0011941099599876992, "finest_ppc": [64, 256], "by_ppc": {"64": 6.7599242120974825, "256": 6.758730102137495}},
  "by_ppc": {
   "64": {"op1db_dbm": 6.7599242120974825, "pin_1db_dbm": -15.4851713156306, "pae_pct": 24.90657376807949, "pdc_w": 0.01892695845134331, "ampm_deg": -4.977731885090695, "i_vcc_a": 0.011950775137463662, "bracket_dbm": [-16.0, -15.0], "gain_ref_db": 23.245095527728083},
   "256": {"op1db_dbm": 6.758730102137495, "pin_1db_dbm": -15.492282910354326, "pae_pct": 24.901515209712116, "pdc_w": 0.018925753533297833, "ampm_deg": -4.972355456273938, "i_vcc_a": 0.011952140600021189, "bracket_dbm": [-16.0, -15.0], "gain_ref_db": 23.25101301249182}
  },
  "pae_p1db_pct": 24.901515209712116,
  "ampm_p1db_deg": -4.972355456273938,
  "at_ppc": 256,
  "gain_m30_tran_db": 23.245095527728083,
  "gain_ac_db": 23.27739898429747,
  "vbe_pins": [-30.0, -10.0],
  "points": {
   "64": [
    {"pin_dbm": -30.0, "ppc": 64, "cycles": 30, "gain_db": 23.245095527728083, "pout_dbm": -6.7549044722719165, "phase_deg": -10.123891964600691, "vbe_v": 0.8530579145043306, "pdc_w": 0.016872155651594445},
    {"pin_dbm": -19.0, "ppc": 64, "cycles": 30, "gain_db": 22.871371107942796, "pout_dbm": 3.8713711079427964, "phase_deg": -12.610084450633696, "vbe_v": 0.8504534271259727, "pdc_w": 0.01773117636653925},
    {"pin_dbm": -17.0, "ppc": 64, "cycles": 30, "gain_db": 22.60992791228614, "pout_dbm": 5.609927912286141, "phase_deg": -13.977275553413074, "vbe_v": 0.8486893224406195, "pdc_w": 0.01831864405212679},
    {"pin_dbm": -16.0, "ppc": 64, "cycles": 30, "gain_db": 22.41795093415343, "pout_dbm": 6.417950934153431, "phase_deg": -14.725234506835653, "vbe_v": 0.8474313598994851, "pdc_w": 0.01872951348401848},
    {"pin_dbm": -15.0, "ppc": 64, "cycles": 30, "gain_db": 22.082197679384663, "pout_dbm": 7.082197679384661, "phase_deg": -15.456330800191497, "vbe_v": 0.8459790172969758, "pdc_w": 0.01911302934729381},
    {"pin_dbm": -10.0, "ppc": 64, "cycles": 60, "gain_db": 18.692906567211736, "pout_dbm": 8.692906567211738, "phase_deg": -20.74404393174319, "vbe_v": 0.8272770412021487, "pdc_w": 0.020560501106452588}
   ],
   "256": [
    {"pin_dbm": -30.0, "ppc": 256, "cycles": 30, "gain_db": 23.25101301249182, "pout_dbm": -6.748986987508178, "phase_deg": -9.947186589323813, "vbe_v": 0.8530568643623336, "pdc_w": 0.016872799995893424},
    {"pin_dbm": -16.0, "ppc": 256, "cycles": 30, "gain_db": 22.424598721625184, "pout_dbm": 6.424598721625183, "phase_deg": -14.561254658543294, "vbe_v": 0.8474923726243385, "pdc_w": 0.018738968898264333},
    {"pin_dbm": -15.0, "ppc": 256, "cycles": 30, "gain_db": 22.082704165240436, "pout_dbm": 7.082704165240436, "phase_deg": -15.266937792637709, "vbe_v": 0.8459822977864969, "pdc_w": 0.019106860070026647},
    {"pin_dbm": -10.0, "ppc": 256, "cycles": 60, "gain_db": 18.576966352456594, "pout_dbm": 8.576966352456592, "phase_deg": -19.676233473737145, "vbe_v": 0.8249834408398345, "pdc_w": 0.020169467030113693}
   ]
  }
 },
 "wcs": {
  "form": "short",
  "ppc": [64, 256],
  "op1db": {"op1db_dbm": 6.607248105999259, "worst_ppc": 256, "spread_db": 0.018889964299058093, "finest_ppc": [64, 256], "by_ppc": {"64": 6.6261380702983175, "256": 6.607248105999259}},
  "by_ppc": {
   "64": {"op1db_dbm": 6.6261380702983175, "pin_1db_dbm": -15.181408315186374, "pae_pct": 24.601173959491113, "pdc_w": 0.018568811763738355, "ampm_deg": -4.232931562768857, "i_vcc_a": 0.011791684170015537, "bracket_dbm": [-16.0, -15.0], "gain_ref_db": 22.80754638548469},
   "256": {"op1db_dbm": 6.607248105999259, "pin_1db_dbm": -15.206139230750397, "pae_pct": 24.51364888116185, "pdc_w": 0.018554397794271354, "ampm_deg": -4.192167667847006, "i_vcc_a": 0.011784229618865667, "bracket_dbm": [-16.0, -15.0], "gain_ref_db": 22.813387336749656}
  },
  "pae_p1db_pct": 24.51364888116185,
  "ampm_p1db_deg": -4.192167667847006,
  "at_ppc": 256,
  "gain_m30_tran_db": 22.80754638548469,
  "gain_ac_db": 22.834851456864588,
  "vbe_pins": [-30.0, -10.0],
  "points": {
   "64": [
    {"pin_dbm": -30.0, "ppc": 64, "cycles": 30, "gain_db": 22.80754638548469, "pout_dbm": -7.192453614515307, "phase_deg": -10.665515827395712, "vbe_v": 0.8674559503387289, "pdc_w": 0.016978783832969524},
    {"pin_dbm": -18.0, "ppc": 64, "cycles": 30, "gain_db": 22.413954932859674, "pout_dbm": 4.413954932859674, "phase_deg": -12.925623724346401, "vbe_v": 0.8643725078894837, "pdc_w": 0.017821208593579003},
    {"pin_dbm": -16.0, "ppc": 64, "cycles": 30, "gain_db": 22.097174502096234, "pout_dbm": 6.097174502096233, "phase_deg": -14.292677227927555, "vbe_v": 0.8622605149751655, "pdc_w": 0.01837957583009336},
    {"pin_dbm": -15.0, "ppc": 64, "cycles": 30, "gain_db": 21.743361823584255, "pout_dbm": 6.743361823584254, "phase_deg": -15.032692272638082, "vbe_v": 0.8607407820457534, "pdc_w": 0.018610748387982313},
    {"pin_dbm": -14.0, "ppc": 64, "cycles": 60, "gain_db": 21.21377643519382, "pout_dbm": 7.213776435193823, "phase_deg": -15.857747779548301, "vbe_v": 0.8585330340622589, "pdc_w": 0.018731867038379976},
    {"pin_dbm": -10.0, "ppc": 64, "cycles": 60, "gain_db": 18.215325362663734, "pout_dbm": 8.215325362663732, "phase_deg": -19.442268268652093, "vbe_v": 0.8380085438355911, "pdc_w": 0.019112701242188387}
   ],
   "256": [
    {"pin_dbm": -30.0, "ppc": 256, "cycles": 30, "gain_db": 22.813387336749656, "pout_dbm": -7.186612663250342, "phase_deg": -10.491337974920297, "vbe_v": 0.8674515812635807, "pdc_w": 0.01697912290164276},
    {"pin_dbm": -16.0, "ppc": 256, "cycles": 30, "gain_db": 22.10251655684373, "pout_dbm": 6.102516556843732, "phase_deg": -14.118657913201918, "vbe_v": 0.8623119633258893, "pdc_w": 0.01838788188211522},
    {"pin_dbm": -15.0, "ppc": 256, "cycles": 30, "gain_db": 21.738310097356667, "pout_dbm": 6.738310097356668, "phase_deg": -14.830177806166668, "vbe_v": 0.860702899641338, "pdc_w": 0.01859763643682578},
    {"pin_dbm": -10.0, "ppc": 256, "cycles": 60, "gain_db": 18.104050953628118, "pout_dbm": 8.10405095362812, "phase_deg": -18.544131233016316, "vbe_v": 0.8357905197900832, "pdc_w": 0.018783108759676453}
   ]
  }
 },
 "bcs": {
  "form": "short",
  "ppc": [64, 256],
  "op1db": {"op1db_dbm": 6.847137275749439, "worst_ppc": 64, "spread_db": 0.006734229436368366, "finest_ppc": [64, 256], "by_ppc": {"64": 6.847137275749439, "256": 6.853871505185808}},
  "by_ppc": {
   "64": {"op1db_dbm": 6.847137275749439, "pin_1db_dbm": -15.732416807035314, "pae_pct": 24.592348152857724, "pdc_w": 0.019566322019122367, "ampm_deg": -5.468952768797236, "i_vcc_a": 0.01228954264374758, "bracket_dbm": [-16.0, -15.0], "gain_ref_db": 23.579554082784753},
   "256": {"op1db_dbm": 6.853871505185808, "pin_1db_dbm": -15.731595106413053, "pae_pct": 24.622637183755895, "pdc_w": 0.019572726739506534, "ampm_deg": -5.483761719481695, "i_vcc_a": 0.012296392804829071, "bracket_dbm": [-16.0, -15.0], "gain_ref_db": 23.58546661159886}
  },
  "pae_p1db_pct": 24.622637183755895,
  "ampm_p1db_deg": -5.483761719481695,
  "at_ppc": 256,
  "gain_m30_tran_db": 23.579554082784753,
  "gain_ac_db": 23.616809497006304,
  "vbe_pins": [-30.0, -10.0],
  "points": {
   "64": [
    {"pin_dbm": -30.0, "ppc": 64, "cycles": 30, "gain_db": 23.579554082784753, "pout_dbm": -6.420445917215245, "phase_deg": -8.102346892425036, "vbe_v": 0.8417652059938514, "pdc_w": 0.017160883592674776},
    {"pin_dbm": -19.0, "ppc": 64, "cycles": 30, "gain_db": 23.13614320177055, "pout_dbm": 4.136143201770551, "phase_deg": -11.310806769910862, "vbe_v": 0.8389472517467678, "pdc_w": 0.01822155370671216},
    {"pin_dbm": -17.0, "ppc": 64, "cycles": 30, "gain_db": 22.853489038741518, "pout_dbm": 5.853489038741517, "phase_deg": -12.679707750488676, "vbe_v": 0.8370753343373685, "pdc_w": 0.018929364858909503},
    {"pin_dbm": -16.0, "ppc": 64, "cycles": 30, "gain_db": 22.66230395502957, "pout_dbm": 6.662303955029573, "phase_deg": -13.387658450931324, "vbe_v": 0.8357525823690624, "pdc_w": 0.019428258615136806},
    {"pin_dbm": -15.0, "ppc": 64, "cycles": 60, "gain_db": 22.353054815246196, "pout_dbm": 7.353054815246194, "phase_deg": -14.073954209107654, "vbe_v": 0.8343290815608059, "pdc_w": 0.019944223024021712},
    {"pin_dbm": -10.0, "ppc": 64, "cycles": 60, "gain_db": 19.14016697771082, "pout_dbm": 9.140166977710821, "phase_deg": -20.100434002105093, "vbe_v": 0.8191052399259735, "pdc_w": 0.0223326818909063}
   ],
   "256": [
    {"pin_dbm": -30.0, "ppc": 256, "cycles": 30, "gain_db": 23.58546661159886, "pout_dbm": -6.4145333884011375, "phase_deg": -7.928479412133859, "vbe_v": 0.8417646464336336, "pdc_w": 0.0171619692952296},
    {"pin_dbm": -16.0, "ppc": 256, "cycles": 30, "gain_db": 22.66934337272898, "pout_dbm": 6.669343372728981, "phase_deg": -13.23316715928175, "vbe_v": 0.8358152054437515, "pdc_w": 0.01943720098026096},
    {"pin_dbm": -15.0, "ppc": 256, "cycles": 60, "gain_db": 22.35684250879466, "pout_dbm": 7.356842508794661, "phase_deg": -13.900345651971206, "vbe_v": 0.8343610441586601, "pdc_w": 0.019942131264632512},
    {"pin_dbm": -10.0, "ppc": 256, "cycles": 60, "gain_db": 19.02582975908329, "pout_dbm": 9.02582975908329, "phase_deg": -18.96663559386618, "vbe_v": 0.8169000238091724, "pdc_w": 0.021896632793068485}
   ]
  }
 }
}
""")

CORNERS = ("typ", "wcs", "bcs")


def vbe_dict() -> dict:
    """A V_BE-shift dict with the keys kobias/vbe_shift.py writes (values made here)."""
    return {"vbe_shift_reduction_pct": 78.4, "worst_ppc": 256,
            "by_ppc": {"64": {"reduction_pct": 78.6, "dvbe_active_mv": -5.1, "dvbe_resistor_mv": -23.9,
                              "dline_active_mv": -1.2, "dline_resistor_mv": -20.0},
                       "256": {"reduction_pct": 78.4, "dvbe_active_mv": -5.2, "dvbe_resistor_mv": -24.1,
                               "dline_active_mv": -1.3, "dline_resistor_mv": -20.2}},
            "reference": {"vbias_v": 1.2345, "icq_a": 0.01046, "icq_target_a": 0.01044, "kmin": 1.8,
                          "mu_min": 1.2, "points": {}}}


def write(build: Path, corner: str, sweep, vbe, view: str = "schematic", temp: float = 27.0) -> Path:
    p = build / f"pinsweep_{view}_{corner}_{temp:g}C.json"
    p.write_text(json.dumps({"top": "driver_n8", "view": view, "corner": corner, "temp_c": temp,
                             "sweep": sweep, "vbe": vbe}))
    return p


def examples(build: Path) -> dict[str, dict]:
    """The three example sweeps as the figures step writes them; bcs without a V_BE dict."""
    files = {c: {"sweep": copy.deepcopy(EXAMPLE[c]), "vbe": None if c == "bcs" else vbe_dict()} for c in CORNERS}
    for c, f in files.items():
        write(build, c, f["sweep"], f["vbe"])
    return files


def table(md: list[str], first: str) -> tuple[list[str], dict[tuple[str, str], list[str]]]:
    """The header cells of the table whose first column after T (C) starts with `first`,
    and its rows' cells by (corner, view)."""
    i = next(k for k, l in enumerate(md) if l.startswith(f"| corner | view | T (C) | {first}"))
    cells = lambda l: [c.strip() for c in l.strip().strip("|").split("|")]  # noqa: E731
    head = cells(md[i])
    assert md[i + 1] == "|" + " --- |" * len(head), md[i + 1]
    rows = {}
    for l in md[i + 2:]:
        if not l.startswith("|"):
            break
        r = cells(l)
        assert len(r) == len(head), (head, r)
        rows[(r[0], r[1])] = r
    return head, rows


def cell(md: list[str], first: str, corner: str, column: str) -> str:
    head, rows = table(md, first)
    return rows[(corner, "schematic")][head.index(column)]


OP = "OP1dB at"  # the sweep table
RED = "reduction at"  # the V_BE table


def test_the_tables_from_the_example_files(tmp_path):
    examples(tmp_path)
    md = rl.section(tmp_path, 8)
    assert md[0] == "## Large signal: the .tran Pin sweep"
    assert "| typ | schematic | 27 | 6.760 | 6.759 | 6.759 (256) | 0.0012 (64/256) | 256 | -15.492 | 23.245 | " \
           "23.277 | 24.90 | -4.97 (lag) | 10 (64: 6, 256: 4) | 60 |" in md, md
    assert "| wcs | schematic | 27 | 6.626 | 6.607 | 6.607 (256) | 0.0189 (64/256) | 256 | -15.206 | 22.808 | " \
           "22.835 | 24.51 | -4.19 (lag) | 10 (64: 6, 256: 4) | 60 |" in md, md
    assert "| bcs | schematic | 27 | 6.847 | 6.854 | 6.847 (64) | 0.0067 (64/256) | 256 | -15.732 | 23.580 | " \
           "23.617 | 24.62 | -5.48 (lag) | 10 (64: 6, 256: 4) | 60 |" in md, md
    head, rows = table(md, OP)
    assert list(rows) == [("typ", "schematic"), ("bcs", "schematic"), ("wcs", "schematic")]
    for c in CORNERS:  # each cell against the file's own number
        s, r = EXAMPLE[c], rows[(c, "schematic")]
        assert r[head.index("OP1dB at 64 ppc (dBm)")] == f"{s['op1db']['by_ppc']['64']:.3f}"
        assert r[head.index("OP1dB at 256 ppc (dBm)")] == f"{s['op1db']['by_ppc']['256']:.3f}"
        assert r[head.index("Pin at 1 dB (dBm)")] == f"{s['by_ppc']['256']['pin_1db_dbm']:.3f}"
        assert r[head.index("PAE at P1dB (%)")] == f"{s['pae_p1db_pct']:.2f}"
        assert r[head.index("most cycles")] == str(max(p["cycles"] for v in s["points"].values() for p in v))
    assert "| typ | schematic | 27 | 78.6 | 78.4 | 78.4 (256) | -5.20 | -1.30 | -24.10 | -20.20 | 1.2345 | " \
           "10.460 / 10.440 (+0.19 %) | 1.800 | 1.200 |" in md, md
    # bcs has no V_BE dict: a row of dashes, not a made-up shift
    _, vrows = table(md, RED)
    assert set(vrows[("bcs", "schematic")][3:]) <= {"-", "- / -"}, vrows
    assert "Read from pinsweep_schematic_typ_27C.json, pinsweep_schematic_bcs_27C.json, " \
           "pinsweep_schematic_wcs_27C.json." in md[2]


def _set(d: dict, path: tuple, value) -> None:
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value


@pytest.mark.parametrize("path,value,column,shown", [
    (("op1db", "by_ppc", "64"), 5.4321, "OP1dB at 64 ppc (dBm)", "5.432"),
    (("op1db", "by_ppc", "256"), 7.0004, "OP1dB at 256 ppc (dBm)", "7.000"),
    (("op1db", "op1db_dbm"), 5.4321, "OP1dB, lowest (dBm; at ppc)", "5.432 (256)"),
    (("op1db", "worst_ppc"), 64, "OP1dB, lowest (dBm; at ppc)", "6.759 (64)"),
    (("op1db", "spread_db"), 0.0987, "spread, two finest (dB; ppc)", "0.0987 (64/256)"),
    (("at_ppc",), 64, "Pin at 1 dB (dBm)", "-15.485"),
    (("by_ppc", "256", "pin_1db_dbm"), -14.25, "Pin at 1 dB (dBm)", "-14.250"),
    (("gain_m30_tran_db",), 21.5, "-30 dBm gain, .tran (dB)", "21.500"),
    (("gain_ac_db",), 21.25, "-30 dBm gain, .ac (dB)", "21.250"),
    (("pae_p1db_pct",), 31.234, "PAE at P1dB (%)", "31.23"),
    (("ampm_p1db_deg",), -12.5, "AM-PM at P1dB (deg)", "-12.50 (lag)"),
    (("points", "256", 2, "cycles"), 120, "most cycles", "120"),
])
def test_a_changed_value_changes_its_cell(tmp_path, path, value, column, shown):
    files = examples(tmp_path)
    before = rl.section(tmp_path, 8)
    _set(files["typ"]["sweep"], path, value)
    write(tmp_path, "typ", files["typ"]["sweep"], files["typ"]["vbe"])
    after = rl.section(tmp_path, 8)
    assert cell(after, OP, "typ", column) == shown
    assert cell(before, OP, "typ", column) != shown
    _, b, = table(before, OP)
    _, a = table(after, OP)
    assert a[("wcs", "schematic")] == b[("wcs", "schematic")] and a[("bcs", "schematic")] == b[("bcs", "schematic")]


def test_a_point_more_is_counted(tmp_path):
    files = examples(tmp_path)
    s = files["wcs"]["sweep"]
    s["points"]["64"].append({**s["points"]["64"][-1], "pin_dbm": -9.0, "cycles": 120})
    write(tmp_path, "wcs", s, files["wcs"]["vbe"])
    md = rl.section(tmp_path, 8)
    assert cell(md, OP, "wcs", "points run") == "11 (64: 7, 256: 4)"
    assert cell(md, OP, "wcs", "most cycles") == "120"
    assert cell(md, OP, "typ", "points run") == "10 (64: 6, 256: 4)"


@pytest.mark.parametrize("path,value,column,shown", [
    (("by_ppc", "64", "reduction_pct"), 55.3, "reduction at 64 ppc (%)", "55.3"),
    (("vbe_shift_reduction_pct",), 44.4, "reduction, reported (%; at ppc)", "44.4 (256)"),
    (("worst_ppc",), 64, "dV_BE driver (mV)", "-5.10"),
    (("by_ppc", "256", "dvbe_active_mv"), -7.89, "dV_BE driver (mV)", "-7.89"),
    (("by_ppc", "256", "dline_active_mv"), 0.75, "d(base line) driver (mV)", "+0.75"),
    (("by_ppc", "256", "dvbe_resistor_mv"), -31.5, "dV_BE reference (mV)", "-31.50"),
    (("by_ppc", "256", "dline_resistor_mv"), -27.25, "d(base line) reference (mV)", "-27.25"),
    (("reference", "vbias_v"), 1.1111, "reference feed (V)", "1.1111"),
    (("reference", "icq_a"), 0.0115, "reference Icq / target (mA)", "11.500 / 10.440 (+10.15 %)"),
    (("reference", "icq_target_a"), 0.0105, "reference Icq / target (mA)", "10.460 / 10.500 (-0.38 %)"),
    (("reference", "kmin"), 0.95, "reference Kmin", "0.950"),
    (("reference", "mu_min"), 1.05, "reference mu_min", "1.050"),
])
def test_a_changed_vbe_value_changes_its_cell(tmp_path, path, value, column, shown):
    files = examples(tmp_path)
    before = rl.section(tmp_path, 8)
    _set(files["wcs"]["vbe"], path, value)
    write(tmp_path, "wcs", files["wcs"]["sweep"], files["wcs"]["vbe"])
    after = rl.section(tmp_path, 8)
    assert cell(after, RED, "wcs", column) == shown
    assert cell(before, RED, "wcs", column) != shown
    assert table(after, RED)[1][("typ", "schematic")] == table(before, RED)[1][("typ", "schematic")]


@pytest.mark.parametrize("path,column,shown", [
    (("op1db", "by_ppc", "64"), "OP1dB at 64 ppc (dBm)", "-"),
    (("op1db", "op1db_dbm"), "OP1dB, lowest (dBm; at ppc)", "- (256)"),
    (("op1db", "worst_ppc"), "OP1dB, lowest (dBm; at ppc)", "6.759"),
    (("op1db", "spread_db"), "spread, two finest (dB; ppc)", "- (64/256)"),
    (("op1db",), "spread, two finest (dB; ppc)", "-"),
    (("at_ppc",), "Pin at 1 dB (dBm)", "-"),
    (("by_ppc", "256", "pin_1db_dbm"), "Pin at 1 dB (dBm)", "-"),
    (("by_ppc",), "Pin at 1 dB (dBm)", "-"),
    (("gain_m30_tran_db",), "-30 dBm gain, .tran (dB)", "-"),
    (("gain_ac_db",), "-30 dBm gain, .ac (dB)", "-"),
    (("pae_p1db_pct",), "PAE at P1dB (%)", "-"),
    (("ampm_p1db_deg",), "AM-PM at P1dB (deg)", "-"),
    (("points",), "points run", "-"),
])
def test_a_missing_key_is_a_dash(tmp_path, path, column, shown):
    files = examples(tmp_path)
    d = files["typ"]["sweep"]
    for k in path[:-1]:
        d = d[k]
    del d[path[-1]]
    write(tmp_path, "typ", files["typ"]["sweep"], files["typ"]["vbe"])
    md = rl.section(tmp_path, 8)
    assert cell(md, OP, "typ", column) == shown
    # the rest of the line still holds the file's numbers
    other = "PAE at P1dB (%)" if column != "PAE at P1dB (%)" else "-30 dBm gain, .ac (dB)"
    assert cell(md, OP, "typ", other) == {"PAE at P1dB (%)": "24.90", "-30 dBm gain, .ac (dB)": "23.277"}[other]
    assert cell(md, OP, "wcs", column) != shown


@pytest.mark.parametrize("path,column,shown", [
    (("by_ppc", "64", "reduction_pct"), "reduction at 64 ppc (%)", "-"),
    (("vbe_shift_reduction_pct",), "reduction, reported (%; at ppc)", "- (256)"),
    (("worst_ppc",), "dV_BE driver (mV)", "-"),
    (("by_ppc", "256", "dline_resistor_mv"), "d(base line) reference (mV)", "-"),
    (("reference", "icq_target_a"), "reference Icq / target (mA)", "10.460 / -"),
    (("reference", "kmin"), "reference Kmin", "-"),
    (("reference",), "reference feed (V)", "-"),
])
def test_a_missing_vbe_key_is_a_dash(tmp_path, path, column, shown):
    files = examples(tmp_path)
    d = files["typ"]["vbe"]
    for k in path[:-1]:
        d = d[k]
    del d[path[-1]]
    write(tmp_path, "typ", files["typ"]["sweep"], files["typ"]["vbe"])
    md = rl.section(tmp_path, 8)
    assert cell(md, RED, "typ", column) == shown
    assert cell(md, RED, "typ", "reduction at 256 ppc (%)") == "78.4"


def test_the_base_line_shift_under_either_name(tmp_path):
    """kobias.vbe_shift writes dline_*_mv; a dict naming them dvline_*_mv reads the same."""
    v = vbe_dict()
    for d in v["by_ppc"].values():
        d["dvline_active_mv"], d["dvline_resistor_mv"] = d.pop("dline_active_mv"), d.pop("dline_resistor_mv")
    write(tmp_path, "typ", EXAMPLE["typ"], v)
    md = rl.section(tmp_path, 8)
    assert cell(md, RED, "typ", "d(base line) driver (mV)") == "-1.30"
    assert cell(md, RED, "typ", "d(base line) reference (mV)") == "-20.20"


def test_a_file_without_sweep_or_unreadable(tmp_path):
    files = examples(tmp_path)
    write(tmp_path, "wcs", None, files["wcs"]["vbe"])
    (tmp_path / "pinsweep_extracted_typ_27C.json").write_text("{not json")
    md = rl.section(tmp_path, 8)
    _, rows = table(md, OP)
    assert set(rows[("wcs", "schematic")][3:]) == {"-"}, rows
    assert rows[("typ", "schematic")][3] == "6.760"
    assert "Not read (not a JSON object): pinsweep_extracted_typ_27C.json." in md
    # the V_BE row of wcs still reads its dict
    assert cell(md, RED, "wcs", "reduction, reported (%; at ppc)") == "78.4 (256)"


def test_no_vbe_dict_anywhere_leaves_out_the_vbe_table(tmp_path):
    for c in CORNERS:
        write(tmp_path, c, EXAMPLE[c], None)
    md = rl.section(tmp_path, 8)
    assert not any(l.startswith("| corner | view | T (C) | reduction") for l in md)
    assert not any("V_BE shift" in l for l in md)
    assert table(md, OP)[1][("typ", "schematic")][3] == "6.760"


@pytest.mark.parametrize("value,shown", [(3.21, "+3.21 (lead)"), (-0.5, "-0.50 (lag)"), (-4.972355456273938,
                                                                                          "-4.97 (lag)")])
def test_ampm_sign_as_in_the_file(tmp_path, value, shown):
    s = copy.deepcopy(EXAMPLE["typ"])
    s["ampm_p1db_deg"] = value
    write(tmp_path, "typ", s, None)
    assert cell(rl.section(tmp_path, 8), OP, "typ", "AM-PM at P1dB (deg)") == shown


# ------------------------------------------------------------------ plots
FULL_PINS = [-30.0, -28.0, -26.0, -24.0, -22.0, -20.0, -19.0, -18.0, -17.0, -16.0, -15.0, -14.0, -13.0]


def full_sweep(corner_shift: float = 0.0, pins=FULL_PINS) -> tuple[dict, dict]:
    """A full-form sweep and its V_BE dict, made here: gain compressing above -20 dBm,
    the phase lagging, the DC power and V_BE moving with Pin; the reference's V_BE
    moving more."""
    pts, ref = [], []
    for p in pins:
        c = max(0.0, p + 20.0) * 0.25
        g = 23.0 + corner_shift - c
        pts.append({"pin_dbm": p, "ppc": 64, "cycles": 30, "gain_db": g, "pout_dbm": p + g,
                    "phase_deg": 170.0 - 3.0 * c, "vbe_v": 0.853 - 0.0008 * (p + 30), "pdc_w": 0.017 + 2e-4 * (p + 30)})
        ref.append({"pin_dbm": p, "ppc": 64, "cycles": 30, "vbe_v": 0.84 - 0.003 * (p + 30)})
    at = {"op1db_dbm": 6.0 + corner_shift, "pin_1db_dbm": -16.0, "pae_pct": 20.0, "pdc_w": 0.0198,
          "ampm_deg": -3.0, "gain_ref_db": 23.0 + corner_shift}
    s = {"form": "full", "ppc": [64, 256, 1024],
         "op1db": {"op1db_dbm": 6.0 + corner_shift, "worst_ppc": 64, "spread_db": 0.01, "finest_ppc": [256, 1024],
                   "by_ppc": {"64": 6.0 + corner_shift, "256": 6.01 + corner_shift, "1024": 6.02 + corner_shift}},
         "by_ppc": {"64": at, "256": at, "1024": at}, "pae_p1db_pct": 20.0, "ampm_p1db_deg": -3.0,
         "at_ppc": 1024, "gain_m30_tran_db": 23.0 + corner_shift, "gain_ac_db": 23.01 + corner_shift,
         "points": {"64": pts, "256": pts[:1], "1024": pts[:1]}}
    v = {**vbe_dict(), "reference": {**vbe_dict()["reference"], "points": {"64": ref}}}
    return s, v


@pytest.fixture
def figures(monkeypatch) -> list:
    """Every figure the section saves, kept open for the test to read its lines."""
    seen = []
    real = report.save_plot

    def keep(fig, out):
        seen.append((Path(out).name, [[(l.get_xdata(), l.get_ydata()) for l in ax.get_lines()]
                                      for ax in fig.axes]))
        return real(fig, out)
    monkeypatch.setattr(report, "save_plot", keep)
    return seen


def test_the_full_form_is_plotted(tmp_path, figures):
    import numpy as np

    s, v = full_sweep()
    write(tmp_path, "typ", s, v)
    s2, v2 = full_sweep(-0.5)
    write(tmp_path, "wcs", s2, v2, view="extracted")
    md = rl.section(tmp_path, 8)
    for name in ("pinsweep.png", "vbe.png"):
        png = tmp_path / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 100_000
        link = next(l for l in md if l.endswith(f"]({name})"))
        assert "pinsweep_schematic_typ_27C.json" in link and "pinsweep_extracted_wcs_27C.json" in link, link
    assert not any(l.startswith("No plots") for l in md)
    assert [f[0] for f in figures] == ["pinsweep.png", "vbe.png"]
    (pout, gain, pae, ampm), (drv, ref) = figures[0][1], figures[1][1]
    pts = s["points"]["64"]
    w = lambda dbm: 1e-3 * 10 ** (np.asarray(dbm) / 10)  # noqa: E731
    pin = np.array([p["pin_dbm"] for p in pts])
    # the first line of each panel is typ's at the coarsest count, then its P1dB mark
    np.testing.assert_allclose(pout[0][0], pin)
    np.testing.assert_allclose(pout[0][1], [p["pout_dbm"] for p in pts])
    np.testing.assert_allclose(gain[0][1], [p["gain_db"] for p in pts])
    np.testing.assert_allclose(pae[0][1], [100 * (w(p["pout_dbm"]) - w(p["pin_dbm"])) / p["pdc_w"] for p in pts])
    np.testing.assert_allclose(ampm[0][1], [p["phase_deg"] - 170.0 for p in pts], atol=1e-9)
    assert min(ampm[0][1]) < -1.0  # a growing lag stays negative
    at = s["by_ppc"]["64"]
    assert (list(pout[1][0]), list(pout[1][1])) == ([at["pin_1db_dbm"]], [at["op1db_dbm"]])
    assert (list(gain[1][0]), list(gain[1][1])) == ([at["pin_1db_dbm"]], [at["gain_ref_db"] - 1.0])
    assert len(pout) == 4  # two lines and two marks: typ and wcs
    np.testing.assert_allclose(drv[0][1], [p["vbe_v"] for p in pts])
    np.testing.assert_allclose(ref[0][1], [p["vbe_v"] for p in v["reference"]["points"]["64"]])
    assert len(drv) == len(ref) == 2


def test_the_short_form_is_not_plotted(tmp_path, figures):
    """The example sweeps are the short form: six points at 64 ppc, still tables only."""
    examples(tmp_path)
    assert all(len(EXAMPLE[c]["points"]["64"]) >= rl.PLOT_MIN_POINTS for c in CORNERS)
    md = rl.section(tmp_path, 8)
    assert figures == [] and not (tmp_path / "pinsweep.png").exists() and not (tmp_path / "vbe.png").exists()
    assert not any(l.startswith("![") for l in md)
    assert any(l.startswith("No plots") for l in md)


def test_a_full_form_of_too_few_points_is_not_plotted(tmp_path, figures):
    s, v = full_sweep(pins=FULL_PINS[:rl.PLOT_MIN_POINTS - 1])
    write(tmp_path, "typ", s, v)
    md = rl.section(tmp_path, 8)
    assert figures == [] and not (tmp_path / "pinsweep.png").exists()
    assert table(md, OP)[1][("typ", "schematic")][3] == "6.000"


def test_a_full_form_without_reference_points_draws_the_driver_only(tmp_path, figures):
    s, v = full_sweep()
    v["reference"]["points"] = {}
    write(tmp_path, "typ", s, v)
    rl.section(tmp_path, 8)
    drv, ref = figures[1][1]
    assert len(drv) == 1 and ref == []


# ------------------------------------------------------------ in the report
from tests.test_report import _report, build  # noqa: E402,F401  (the report's build folder fixture)


def test_the_report_holds_the_section(build, capsys):
    rc, text = _report(build, capsys)
    assert rc == 0 and "Large signal" not in text
    for c in CORNERS:
        write(build, c, EXAMPLE[c], vbe_dict())
    rc, text = _report(build, capsys)
    assert rc == 0, text
    sec = text.split("## Large signal: the .tran Pin sweep")[1].split("\n## ")[0]
    assert "| typ | schematic | 27 | 6.760 | 6.759 | 6.759 (256) |" in sec, sec
    assert "### V_BE shift" in sec
    assert "Files of another block than driver_n1: top driver_n8." in sec  # the examples are N=8's
    assert not (build / "pinsweep.png").exists()
