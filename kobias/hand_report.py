"""`make analysis` / `kobias analysis`: the hand analysis, printed and written to docs/.

1. Eq. (1), (18), (20), (21) at the linearization-bias paper's values beside its Table 2
   (cut from the paper into tests/fixtures/linearization_bias_paper_table2.tsv by `make
   fixtures`), with one line on where each difference comes from. A comparison, not a
   pass mark.
2. The same analysis with the kit's numbers for N = 1..16 (sizes from kobias/sizing.py).
3. The scaling checked by .op: Icq per unit at N = 1, 4, 8, 16 (typ), and the
   resistor-biased reference's units at the same current.
4. The DC check of the V_BE shift at N=8 (kobias/vbe_check.py).
5. Gain and NF of the N=8 network as sized (issue 16): the input network's elements at
   900 MHz, where the input power goes, and each noise generator's share.
6. The first milestone: each N=8 row's hand estimate beside the brief's figure, the
   survey simulation (docs/survey_n8.json, `make survey`) and the decision in the spec.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import analysis as an
from . import estimates as est
from .sizing import N_MAX, N_MIN, sizes_for

REPO = Path(__file__).resolve().parent.parent
TABLE2 = REPO / "tests" / "fixtures" / "linearization_bias_paper_table2.tsv"
SURVEY = REPO / "docs" / "survey_n8.json"
SPEC = REPO / "spec" / "driver.yaml"
OP_UNITS = (1, 4, 8, 16)


def read_table2(path: Path = TABLE2) -> dict[str, tuple[float, float]]:
    """Table 2 as cut from the linearization-bias paper: row -> (simulated, calculated),
    in V or 1."""
    rows = {}
    keys = {"resistor biased": "dvbe_resistor_v", "adopted bias": "dvbe_active_v",
            "stability improvement": "improvement"}
    for line in path.read_text().splitlines():
        cells = line.split("\t")
        if len(cells) != 3 or not cells[0].strip():
            continue
        key = next((v for k, v in keys.items() if k in cells[0]), None)
        if key is None:
            raise ValueError(f"{path}: unknown Table 2 row {cells[0]!r}")
        vals = []
        for c in cells[1:]:
            m = re.fullmatch(r"\s*([+-]?\d+(?:\.\d+)?)\s*(mV|%)\s*", c)
            if not m:
                raise ValueError(f"{path}: cannot read {c!r}")
            vals.append(float(m.group(1)) * (1e-3 if m.group(2) == "mV" else 1e-2))
        rows[key] = (vals[0], vals[1])
    if set(rows) != set(keys.values()):
        raise ValueError(f"{path}: Table 2 rows {sorted(rows)} are not the three expected")
    return rows


# Where each difference from Table 2's calculated column comes from (one line each).
WHY = {
    "dvbe_resistor_v": "43.87 uA x 100 ohm = 4.387 mV: the paper's 4.378 mV swaps two digits.",
    "dvbe_active_v": ("3/2 di_be1 R2 = 7.766 mV with di_be1 = di_be2/(h_FE+1) = 0.395 uA (its Sec. 3); "
                      "the paper's 2.896 mV needs 7.274 mV, i.e. di_be1 = di_be2/118.5. It does not "
                      "say which di_be1 it used."),
    "improvement": "follows from the two rows above (1 - 3.379/4.387).",
}
WHY_SIM = ("a large-signal run of the whole PA, where T4's rectification "
           "meets the bias network's full impedance, and T2 rectifies too; Eq. (20)-(21) "
           "keep R3 alone.")


def paper_section() -> list[str]:
    ev, t2 = an.paper_evaluation(), read_table2()
    fmt = {"dvbe_resistor_v": lambda v: f"{v * 1e3:+.3f} mV", "dvbe_active_v": lambda v: f"{v * 1e3:+.3f} mV",
           "improvement": lambda v: f"{v * 100:.1f} %"}
    names = {"dvbe_resistor_v": "dV_BE, resistor biased (Eq. 20)", "dvbe_active_v":
             "dV_BE, active bias (Eq. 21)", "improvement": "V_BE stability improvement"}
    out = ["## 1. The paper's values beside its Table 2", "",
           "h_FE 110, R2 13.1 kOhm, R3 100 ohm, di_be2 43.87 uA, di_be1 = di_be2/(h_FE+1) "
           f"= {ev['di_be1_a'] * 1e6:.4f} uA. Eq. (1): A_E(T2)/A_E(T1) = {ev['area_ratio_eq1']:.3f}; "
           f"Eq. (18): dV_be2 = -3/2 di_be1 R2 = {ev['dvbe2_eq18_v'] * 1e3:+.3f} mV.", "",
           "| figure | Table 2 simulated | Table 2 calculated | Eq. here | here - calculated |",
           "|---|---|---|---|---|"]
    for k in ("dvbe_resistor_v", "dvbe_active_v", "improvement"):
        sim, calc = t2[k]
        d = ev[k] - calc
        dtxt = f"{d * 1e3:+.3f} mV" if k != "improvement" else f"{d * 100:+.1f} points"
        out.append(f"| {names[k]} | {fmt[k](sim)} | {fmt[k](calc)} | {fmt[k](ev[k])} | {dtxt} |")
    out += [""] + [f"- {names[k]}: {WHY[k]}" for k in WHY] + [f"- Table 2's simulated column: {WHY_SIM}", ""]
    return out


def kit_section() -> list[str]:
    out = ["## 2. The kit's numbers, N = 1..16 (hand analysis, typical card, 27 C)", "",
           "h_FE from the npn13G2 card at T2's density; R3 from Eq. (1) with A_E(T2)/A_E(T1) = N; "
           "R_FB, the feed resistor from e3 to the base line, 1/N; I_C1 and R1 from the mirror loop "
           "(with the units' base current on R_FB) and Eq. (8) for I_u = 1.2 mA; di_be2 scaled from the "
           "paper's ratio to the array's base current. dV: Eq. (20) with the reference's "
           "R_S + R_T || R_D (R_S = R3 + R_FB), Eq. (21) with the paper's R3 read as R3 + R_FB (what "
           "lies between T2's emitter and the base line), and the active network's DC source "
           "resistance (R_FB + R3 + r_e2 + R_va/(h+1)).", "",
           "| N | T2 Nx | h_FE | R2 kOhm | R3 ohm | R_FB ohm | R1 ohm | RB ohm | I_C1 uA | Icq mA | di_be2 uA "
           "| dV res mV | dV Eq.21 mV | impr. Eq.21 | dV DC mV | impr. DC |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in range(N_MIN, N_MAX + 1):
        s = sizes_for(n)
        p = s.bias_point
        di2 = an.rectified_base_current(n * p.i_b4)
        dres = an.dvbe_resistor_eq20(di2, s.ref_source_ohm)
        d21 = est.eq21_feed_v(s, di2)
        ddc = an.dvbe_resistor_eq20(di2, s.active_source_ohm)
        out.append(
            f"| {n} | {'+'.join(map(str, s.t2_parts))} | {s.hfe_t2:.0f} | {s.r2_ohm / 1e3:.0f} | "
            f"{s.r3_ohm:.2f} | {s.r_feed_ohm:.0f} | {s.r1_ohm:.0f} | {s.rb_ohm:.0f} | {p.i_c1 * 1e6:.1f} | "
            f"{est.icq_ma(s)[0]:.2f} | {di2 * 1e6:.2f} | {dres * 1e3:+.3f} | {d21 * 1e3:+.3f} | "
            f"{100 * an.vbe_stability_improvement(dres, d21):.0f} % | {ddc * 1e3:+.3f} | "
            f"{100 * an.vbe_stability_improvement(dres, ddc):.0f} % |")
    return out + [""]


def dc_op(netlist: Path, top: str, run_dir: Path, corner: str = "typ") -> dict:
    """One .op (dc_op.sp, benches.dc_supplies) of the block `top` of a simulation netlist
    already written, at a spec corner and 27 C, in run_dir."""
    from . import benches as b
    from .figures import corner_of
    from .spec import load_spec
    return b.dc_supplies(Path(run_dir), Path(netlist), top, corner_of(load_spec(SPEC), corner, 27.0))


def dc_point(n: int, kind: str, root: Path, corner: str = "typ") -> dict:
    """One .op (dc_op.sp) of the N-unit driver, kind active or resistor, at a spec corner
    and 27 C, in its own run folder under root."""
    from .netlist import write_hierarchy
    from .tiler import driver, driver_resbias
    cell = driver(n) if kind == "active" else driver_resbias(n)
    d = Path(root) / f"{kind}_n{n}_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    net = d / f"{cell.name}.spice"
    net.write_text(write_hierarchy(cell, "sim"))
    return dc_op(net, cell.name, d / "op", corner)


def _op(args: tuple[int, str, str]) -> tuple[int, str, dict]:
    n, kind, root = args
    return n, kind, dc_point(n, kind, Path(root))


def op_section(root: Path, jobs: int) -> tuple[list[str], dict]:
    work = [(n, k, str(root)) for n in OP_UNITS for k in ("active", "resistor")]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        res = {(n, k): v for n, k, v in ex.map(_op, work)}
    out = ["## 3. Icq per unit by .op (schematic, typ, 27 C)", "",
           "Icq is the whole 1.5 V supply current over N; the units' current is the choke path "
           "(T2's collector is on the supply too). The reference has no T2: its units are held "
           "against the active version's units.", "",
           "| N | Icq mA | Icq/N mA | vs N=1 | hand I_u mA | units mA (active) | units mA (reference) | reference vs active |",
           "|---|---|---|---|---|---|---|---|"]
    per = {}
    for n in OP_UNITS:
        a, r = res[(n, "active")], res[(n, "resistor")]
        per[n] = a["icq_a"] / n
        out.append(f"| {n} | {a['icq_a'] * 1e3:.3f} | {per[n] * 1e3:.4f} | {100 * (per[n] / per[1] - 1):+.2f} % | "
                   f"{sizes_for(n).bias_point.i_u * 1e3:.3f} | {a['ichoke_a'] * 1e3:.3f} | "
                   f"{r['ichoke_a'] * 1e3:.3f} | {100 * (r['ichoke_a'] / a['ichoke_a'] - 1):+.1f} % |")
    return out + [""], {"icq_per_unit_a": {str(n): per[n] for n in OP_UNITS},
                        "choke_a": {f"{k}_{n}": v["ichoke_a"] for (n, k), v in res.items()}}


def vbe_section(root: Path) -> list[str]:
    from . import vbe_check as vc
    from .netlist import write_hierarchy
    from .tiler import driver, driver_resbias
    n = 8
    root.mkdir(parents=True, exist_ok=True)
    na, nr = root / f"driver_n{n}.spice", root / f"driver_res_n{n}.spice"
    na.write_text(write_hierarchy(driver(n), "sim"))
    nr.write_text(write_hierarchy(driver_resbias(n), "sim"))
    out = ["## 4. The V_BE shift checked by a DC bench (N=8)", "",
           "A DC source in the bench draws di_be2 from the array's base (benches/dc_shift.sp); "
           "the base line's shift is held against the hand value within 25 % (it rejects a "
           "factor of 2 and a sign). The resistor-biased reference against Eq. (20); the active "
           "bias against its DC source resistance (R_FB + R3 + r_e2 + R_va/(h+1)). Eq. (21)'s "
           "+3/2 di_be1 R2 term is T2's own RF rectification, which no DC source produces: Eq. (21) "
           "with R3 + R_FB is printed, not checked.", "",
           "| kind | corner | di_be2 uA | hand mV | bench mV | ratio | verdict | Eq. 21 with R3 + R_FB mV |",
           "|---|---|---|---|---|---|---|---|"]
    for c in ("typ", "wcs", "bcs"):
        for r in vc.check(n, c, root, na, nr):
            e21 = "" if r.eq21_v is None else f"{r.eq21_v * 1e3:+.4f}"
            out.append(f"| {r.kind} | {c} | {r.di_a * 1e6:.3f} | {r.predicted * 1e3:+.4f} | "
                       f"{r.measured * 1e3:+.4f} | {r.ratio:.3f} | {'ok' if r.ok else 'FAIL'} | {e21} |")
    return out + [""]


def _ohm(z: complex) -> str:
    return f"{z.real:.0f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.0f} ohm"


def _survey() -> dict:
    return json.loads(SURVEY.read_text()) if SURVEY.exists() else {}


def network_section() -> list[str]:
    """Gain and NF of the N=8 network as sized, term by term (kobias/estimates.py)."""
    s = sizes_for(8)
    net = est.input_network(s)
    u = est.unit_model(s, s.bias_point.i_u)
    r_l, r_os = est.load_line(s), est.r_os(s)
    g, g_f = est.gain_db(s)
    nf, nf_f = est.nf_db(s)
    terms = est.noise_terms(s)
    f = 1 + sum(terms.values())
    y_u = net.y_units
    out = ["## 5. Gain and NF of the N=8 network as sized (hand, typical card, 27 C, 900 MHz)", "",
           "The units (hybrid-pi from the card: gm with the card's high injection, c_pi = gm tau_F + "
           f"C_je + C_beo, C_bc = cbco + cjc + cjep with the cascode's Miller swing {u.miller:.2f}); at the "
           "base line the feed R_FB to e3 (RF-low through R3 and T2's emitter, CA on va), C1 to e2; R4 || C2 "
           "in series; at rfin the stability branch RHS + CHS; at the output ROS beside the load line "
           "R_L = (VCC - V_knee)/I_out. A conjugate input match.", "",
           "| element | value at 900 MHz |", "|---|---|",
           f"| units, N = 8 in parallel | 1/Y = {_ohm(1 / y_u)} (R_p {1 / y_u.real:.0f} ohm) |",
           f"| R_FB + Z_e3 (e3: {_ohm(net.z_e3)}) | {_ohm(1 / net.y_fb)} |",
           f"| C1 to e2 | {_ohm(1 / net.y_c1)} |",
           f"| R4 \\|\\| C2 in series | {_ohm(net.z_ser)} |",
           f"| RHS + CHS at rfin | {_ohm(1 / net.y_hs)} |",
           f"| Z_in at rfin | {_ohm(1 / net.y_in)} |",
           f"| R_L, ROS | {r_l:.0f} ohm, {r_os:.0f} ohm |", "",
           "Where the input power goes: " + ", ".join(f"{k} {100 * v:.1f} %" for k, v in net.shares().items())
           + ".", "",
           f"- Gain: {g:.2f} dB = {g_f}. The units alone on the load line: "
           f"{est.gain_units_alone_db(s):.1f} dB; ROS takes 20 log(1 + R_L/R_OS) = "
           f"{20 * math.log10(1 + r_l / r_os):.2f} dB (its share of the collector current).",
           f"- NF: {nf:.2f} dB, {nf_f}.", "",
           "| noise generator | share of the output noise |", "|---|---|",
           f"| source (290 K) | {100 / f:.1f} % |"]
    out += [f"| {k} | {100 * v / f:.1f} % |" for k, v in sorted(terms.items(), key=lambda kv: -kv[1])]
    shares = _survey().get("noise_share_pct")
    if shares:
        out += ["", "The survey's five largest (docs/survey_n8.json, .noise, 27 C source): "
                + ", ".join(f"{k} {v:.1f} %" for k, v in shares.items()) + "."]
    return out + [""]


def op1db_section() -> list[str]:
    """OP1dB of N=8 as sized, term by term (estimates.op1db_terms), beside the figures
    pipeline's .tran where build/n8/figures.json holds it."""
    s = sizes_for(8)
    t = est.op1db_terms(s)
    out = ["## 5b. OP1dB of N=8 as sized, term by term", "",
           "Class A on the bench's load line, ROS beside it, the stack's knee at the drain's lowest "
           "swing (kobias/estimates.py op1db_terms; VCC 1.5 V, VCAS "
           f"{est.VCAS:g} V):", "",
           "| term | value |", "|---|---|",
           f"| output current I_out = N I_u | {1e3 * t['i_out_a']:.2f} mA |",
           f"| load line R_L = (VCC - V_KNEE) / I_out | {t['r_load_ohm']:.1f} ohm |",
           f"| ROS, and the load's share R_OS / (R_OS + R_L) | {t['r_os_ohm']:.0f} ohm, {t['share']:.3f} |",
           f"| swing the class-A current drives, I_out (R_L \\|\\| R_OS) | {t['v_swing_current_v']:.3f} V |",
           f"| peak current per unit, I_pk = 2 I_u | {1e3 * t['i_pk_unit_a']:.2f} mA |",
           f"| knee: HBT at its edge of saturation, V_CE,sat | {t['v_ce_sat_v']:.3f} V |",
           f"| knee: the ballast, I_pk R_E | {t['v_ballast_v']:.3f} V |",
           f"| knee: the cascode in triode, I_pk R_on (R_on {t['r_on_ohm']:.1f} ohm) | {t['v_cascode_v']:.3f} V |",
           f"| swing the stack allows, VCC - V_knee | {t['v_swing_knee_v']:.3f} V |",
           f"| P, current-limited / knee-limited | {t['p_current_dbm']:.2f} / {t['p_knee_dbm']:.2f} dBm |",
           f"| OP1dB (the smaller; {t['limited_by']}-limited) | {t['op1db_dbm']:.2f} dBm |", "",
           "The class-AB lift, the units' DC current rising under drive where the active bias holds "
           "the base, is not in the hand value: the .tran's OP1dB above it is that lift, up to the "
           "knee-limited power.", ""]
    return out


def milestone_section() -> list[str]:
    from .spec import load_spec
    s = sizes_for(8)
    spec = load_spec(SPEC)
    survey = _survey()
    fig = survey.get("figures", survey)
    k_rp, k_cost, _ = est.k_output_shunt(s)
    vbe21, vbedc, _ = est.vbe_shift_reduction_pct(s)
    terms = est.noise_terms(s)
    top = max(terms, key=terms.get)
    f = 1 + sum(terms.values())
    shares = est.input_network(s).shares()
    rows = [
        ("gain_db", est.gain_db(s), f"units alone {est.gain_units_alone_db(s):.1f} dB; R_FB takes "
                                    f"{100 * shares['R_FB']:.0f} % of the input power, the units "
                                    f"{100 * shares['units']:.0f} %"),
        ("op1db_dbm", est.op1db_dbm(s), ""),
        ("nf_db", est.nf_db(s), f"largest after the source: {top} {100 * terms[top] / f:.0f} %"),
        ("icq_ma", est.icq_ma(s), ""),
        ("kmin", est.kmin_with_shunt(s), f"at 900 MHz with ROS = {est.r_os(s):.0f} ohm; K > 1 needs "
                                         f"R_p <= {k_rp:.0f} ohm ({k_cost:.1f} dB)"),
        ("vbe_shift_reduction_pct", (vbe21, "Eq. (21) with R3 + R_FB vs Eq. (20)"),
         f"{vbedc:.0f} % from the DC source resistances"),
        ("pae_p1db_pct", est.pae_p1db_pct(s), ""),
        ("ampm_p1db_deg", est.ampm_p1db_deg(s), ""),
        ("icq_drift_pct", est.icq_drift_pct(s), ""),
        ("area_um2", est.area_um2(s), ""),
    ]
    out = ["## 6. First milestone: N=8 rows", "",
           f"Survey: {SURVEY.relative_to(REPO)} (schematic, typ, 27 C; `make survey`)"
           + ("" if survey else " - not run"), "",
           "| row | brief | hand estimate | formula | note | survey | limit | decision |",
           "|---|---|---|---|---|---|---|---|"]
    for rid, (value, formula), note in rows:
        r = spec.row(rid)
        brief = "-" if r.brief is None else f"{r.relation} {r.brief:g}"
        sv = fig.get(rid)
        sv = "-" if sv is None else f"{sv:.4g}"
        dec = r.milestone.decision if r.milestone else "open"
        formula, note = formula.replace("|", "\\|"), note.replace("|", "\\|")
        out.append(f"| {rid} | {brief} | {value:.4g} {r.unit} | {formula} | {note} | {sv} | "
                   f"{r.relation} {r.limit:g} | {dec} |")
    return out + ["", "Reasons: spec/driver.yaml, each row's milestone.reason.", ""]


def build(run_dir: Path, jobs: int) -> str:
    lines = ["# Hand analysis of the kobias driver", "",
             "Generated by `make analysis` (kobias/hand_report.py); do not edit. Reference: "
             "the linearization-bias paper, \"Design of 900 MHz SiGe Power Amplifier with "
             "Linearization Bias Circuit\", Sec. 2-3.", ""]
    lines += paper_section() + kit_section()
    op, _ = op_section(run_dir / "op", jobs)
    lines += op + vbe_section(run_dir / "vbe") + network_section() + op1db_section() + milestone_section()
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kobias analysis", description=__doc__.split("\n")[0])
    ap.add_argument("--write", help="also write the report here (docs/hand_analysis.md)")
    ap.add_argument("--run-dir", help="folder for the .op runs (default: a temporary one)")
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    a = ap.parse_args(argv)
    from .kit import NoKit, require_kit
    try:
        require_kit()
    except NoKit as e:
        print(f"kobias: {e}", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as tmp:
        text = build(Path(a.run_dir or tmp), a.jobs)
    print(text)
    if a.write:
        out = Path(a.write)
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp_out = out.with_suffix(out.suffix + ".tmp")
        tmp_out.write_text(text + "\n")
        os.replace(tmp_out, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
