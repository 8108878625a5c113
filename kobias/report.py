"""Sign-off report of one build: what passed and what did not, in build/nN/report.md.

It reads what the steps left (layout/layout.json, drc/drc.json, lvs/lvs.json, pex/pex.json,
pex/reduce.json, figures.json, the Touchstone files and NF over the band) and the spec check; it runs
nothing itself. It draws K, mu, |S21| and NF over 0.1-5 GHz of every corner and view
(small_signal.png) and lists NF's five largest contributions. Where the package bench ran
(issue 24: a lead at each pin and at the ground, the spec's package sweep) it tabulates
per corner and view the worst K and mu over the sweep, at which inductances and
frequency, with the second measure's reading, every sweep point's K and mu minima, and
draws K and mu over the band at the worst points (package.png). Where the figures step left
the .tran Pin sweep (pinsweep_<view>_<corner>_<T>C.json) it tabulates OP1dB, PAE, AM-PM and
the V_BE shift per corner and view, and draws the full form's curves (kobias.report_largesignal).
Each verdict names the sha256 of the files it judged (kobias.provenance): one made
from other files than those now in the build folder, or missing, reads NOT RUN.
Exit status: 0 when DRC, LVS and the extraction check passed and every figure was
measured (the spec rows not met are listed, they gate only a release); 1 otherwise,
2 on a bad spec. The report is written whole or not at all.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import report_largesignal
from .provenance import changed
from .sizing import units_arg
from .spec import DEFAULT_SPEC, FiguresError, SpecError, check, load_spec


def save_plot(fig, out: Path) -> Path:
    """Write a report figure (72 dpi, tight) to out and free it."""
    import matplotlib.pyplot as plt

    fig.tight_layout()
    fig.savefig(out, dpi=72)
    plt.close(fig)
    return out


def _read(path: Path) -> dict | None:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


NOT_RUN = "NOT RUN"


def verdict(path: Path, inputs: dict[str, Path]) -> tuple[dict | None, str]:
    """(the verdict, '') when `path` holds one made from exactly the files `inputs`
    names (by sha256), else (None, why it does not stand)."""
    v = _read(path)
    if v is None:
        return None, f"no {path.parent.name}/{path.name}: the step did not run or did not finish"
    why = changed(v.get("inputs"), inputs)
    if why:
        return None, "not this build's: " + "; ".join(why)
    return v, ""


def step_lines(build: Path, n: int) -> tuple[list[str], bool]:
    """One table row per sign-off step: PASS, FAIL, or NOT RUN (no verdict, or a
    verdict of other inputs than the files now in the build folder)."""
    top = f"driver_n{n}"
    gds, cdl = build / f"{top}.gds", build / f"{top}.cdl"
    ok = True
    rows = []

    def row(what: str, v: dict | None, why: str, good, detail) -> None:
        nonlocal ok
        if v is None:
            rows.append(f"| {what} | {NOT_RUN} | {why} |")
            ok = False
            return
        g = bool(good(v))
        ok &= g
        rows.append(f"| {what} | {'PASS' if g else 'FAIL'} | {detail(v)} |")

    v, why = verdict(build / "layout" / "layout.json", {"gds": gds})
    row("Layout check (guard ring, units common-centroid about the reference, dummies)", v, why,
        lambda d: d.get("ok") is True,
        lambda d: "; ".join(d.get("problems", [])[:5]) or
        f"units' centroid {d['centroid_dx_um']:+.3f} / {d['centroid_dy_um']:+.3f} um from the reference "
        f"(limit {d['centroid_tol_x_um']:.3f} um across the row); pitch {d['pitch_um']:.2f} um; "
        f"{d['width_um']:.1f} x {d['height_um']:.1f} um = {d['area_um2']:.0f} um2, aspect {d['aspect']:.2f}")
    v, why = verdict(build / "drc" / "drc.json", {"gds": gds})
    row("DRC (KLayout, full deck, density off)", v, why, lambda d: d.get("count") == 0,
        lambda d: f"{d.get('count')} violations ("
                  + (", ".join(f"{k}: {x}" for k, x in sorted(d.get("by_rule", {}).items())) or "-") + ")")
    v, why = verdict(build / "lvs" / "lvs.json", {"gds": gds, "cdl": cdl})
    row("LVS (KLayout, pins and device sizes)", v, why, lambda d: d.get("match") is True,
        lambda d: "; ".join(d.get("problems", [])[:5]) or "every circuit, net, device and pin matched")
    v, why = verdict(build / "pex" / "pex.json", {"gds": gds, "cdl": cdl})
    if v is not None:
        out = changed(v.get("outputs"), {"spice": build / "pex" / f"{top}.pex.spice"})
        if out:
            v, why = None, "extracted netlist not the one checked: " + "; ".join(out)
    # Only an R-C extraction signs off: a C-only one (extresist's fallback) has no
    # series R, so its empty problem list says nothing about the wiring.
    row("Extraction (Magic R-C, HBTs repaired, sizes checked)", v, why,
        lambda d: not d.get("problems") and d.get("mode") == "RC",
        lambda d: "; ".join(([] if d.get("mode") == "RC" else
                             [f"mode {d.get('mode')!r}: sign-off needs an R-C extraction"])
                            + d.get("problems", [])[:5])
        or d.get("summary", "checked against the schematic"))
    v, why = verdict(build / "pex" / "reduce.json", {"full": build / "pex" / f"{top}.pex.spice"})
    if v is not None:
        out = changed(v.get("outputs"), {"reduced": build / "pex" / f"{top}.red.spice"})
        if out and v.get("ok"):
            v, why = None, "reduced netlist not the one held against the full network: " + "; ".join(out)
    row("Reduction (extracted network reduced, held against the full one)", v, why,
        lambda d: d.get("ok") is True and not d.get("problems"),
        lambda d: "; ".join(d.get("problems", [])[:5]) or
        f"nodes {d['nodes'][0]} -> {d['nodes'][1]}, R {d['res'][0]} -> {d['res'][1]}, C {d['caps'][0]} -> "
        f"{d['caps'][1]}; agrees at {', '.join(x['corner'] for x in d['corners'])}")
    return rows, ok


def reduction_lines(build: Path) -> list[str]:
    """The reduced network against the full one, per corner, and one .tran point's time
    on the schematic and on the reduced network (pex/reduce.json)."""
    d = _read(build / "pex" / "reduce.json")
    if not d or "corners" not in d:
        return []
    tol = d["corners"][0]["tol"] if d["corners"] else {}
    lines = [f"Every device terminal and pin kept; internal nodes eliminated (exact for R-only and C-only nodes, "
             f"TICER for RC nodes below w tau {d['wtau_max']:g} at {d['f_max_hz'] / 1e9:g} GHz); terminals "
             f"joined by less than {d['r_short_ohm']:g} ohm merged ({d['merged']}). Nodes {d['nodes'][0]} -> "
             f"{d['nodes'][1]}, R {d['res'][0]} -> {d['res'][1]}, C {d['caps'][0]} -> {d['caps'][1]}.", "",
             "| corner | Icq % | gain at 900 MHz dB | Kmin | mu_min | NF dB | verdict |",
             "| --- | --- | --- | --- | --- | --- | --- |",
             f"| limit | {tol.get('icq_pct', '-')} | {tol.get('gain_db', '-')} | {tol.get('kmin', '-')} | "
             f"{tol.get('mu_min', '-')} | {tol.get('nf_db', '-')} | |"]
    for x in d["corners"]:
        e = x["delta"]
        lines.append(f"| {x['corner']} {x['temp_c']:g} C | {e['icq_pct']:.4f} | {e['gain_db']:.4f} | "
                     f"{e['kmin']:.4f} | {e['mu_min']:.4f} | {e['nf_db']:.4f} | "
                     f"{'PASS' if not x['problems'] else 'FAIL'} |")
    t = d.get("tran_point")
    if t:
        lines += ["", f"One .tran point ({t['cycles']} cycles at {t['points_per_cycle']} points per cycle, typ, "
                      f"one core, one after the other, fastest of {t.get('repeats', 1)}): schematic "
                      f"{t['schematic_s']:.2f} s, reduced extracted {t['reduced_s']:.2f} s, {t['ratio']:.2f}x."]
    return lines


def feed_lines(build: Path, n: int) -> list[str]:
    """The extracted per-unit base-feed resistance (pex.json's base_feed): from the
    bias cell's output (RFB's base head) to each unit's base, left to right."""
    pex = _read(build / "pex" / "pex.json") or {}
    bf = pex.get("base_feed")
    if not bf or not bf.get("units"):
        return []
    mean = bf["mean_ohm"]
    out = [f"Extracted, every other node floating; mean {mean:.2f} ohm, worst {100 * bf['worst']:.1f} % "
           f"from it (limit {100 * bf['tol']:.0f} %).", "",
           "| unit | x (um) | R (ohm) | from the mean |", "| --- | --- | --- | --- |"]
    for k, u in enumerate(bf["units"], 1):
        x = "-" if u["x_um"] is None else f"{u['x_um']:.1f}"
        out.append(f"| {k} | {x} | {u['r_ohm']:.2f} | {100 * (u['r_ohm'] - mean) / mean:+.1f} % |")
    return out


def dc_lines(figs: dict) -> list[str]:
    """The quiescent point per corner and view: Icq (whole 1.5 V supply), its choke
    share, the bias feed's current and the total DC power."""
    def at(measure: str) -> dict:
        return {(m["conditions"].get("corner"), m["conditions"].get("temp_c"), m["conditions"].get("view")): m
                for m in figs.get(measure, [])}
    icq, ib, pdc = at("icq_ma"), at("ibias_ma"), at("pdc_mw")
    if not icq:
        return []
    out = ["| corner | T (C) | view | Icq (mA, 1.5 V supply) | of it, output (mA) | bias feed (mA) "
           "| DC power (mW) |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for key in sorted(icq, key=lambda k: (k[0] != "typ", str(k))):
        m = icq[key]
        out.append(f"| {key[0]} | {key[1]:g} | {key[2]} | {m['value']:.4f} | "
                   f"{m['conditions'].get('ichoke_ma', float('nan')):.4f} | "
                   f"{ib[key]['value'] if key in ib else float('nan'):.4f} | "
                   f"{pdc[key]['value'] if key in pdc else float('nan'):.4f} |")
    return out


def read_touchstone(path: Path):
    """(f, S[f,2,2]) of a Touchstone v1 .s2p in RI format (benches.write_touchstone's)."""
    import numpy as np

    a = np.loadtxt([l for l in path.read_text().splitlines() if l and l[0] not in "!#"], ndmin=2)
    s = np.empty((len(a), 2, 2), complex)
    for k, (i, j) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        s[:, i, j] = a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k]
    return a[:, 0], s


CORNER_COLOURS = {"typ": "C0", "wcs": "C3", "bcs": "C2"}
PLOT_NAME = "small_signal.png"


def plot_small_signal(build: Path, n: int) -> Path | None:
    """K, mu (the lower of Edwards-Sinsky's mu and mu'), |S21| and NF over the band of
    every view and corner the benches left (sp_<view>_<corner>_27C.s2p, and
    nf_<view>_<corner>_27C.csv where NF was measured: through the match designed at
    900 MHz, 290 K source): one colour per corner, solid schematic, dashed extracted.
    A small PNG (under 100 kB) beside the report."""
    files = sorted(build.glob("sp_*_*_27C.s2p"))
    if not files:
        return None
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from .benches import edwards_sinsky_mu, rollett_k

    fig, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    (ak, am), (a21, anf) = axes
    nf_seen = False
    for p in files:
        _, view, corner, _ = p.stem.split("_")
        f, s = read_touchstone(p)
        style = dict(color=CORNER_COLOURS.get(corner, "C7"), ls="-" if view == "schematic" else "--", lw=1)
        label = f"{corner} {view}"
        ak.semilogy(f / 1e9, rollett_k(s), label=label, **style)
        am.plot(f / 1e9, np.minimum(*edwards_sinsky_mu(s)), label=label, **style)
        a21.plot(f / 1e9, 20 * np.log10(abs(s[:, 1, 0])), label=label, **style)
        nf_csv = build / f"nf_{view}_{corner}_27C.csv"
        if nf_csv.exists():
            a = np.loadtxt(nf_csv, delimiter=",", comments=("#", "f_hz"), ndmin=2)
            anf.plot(a[:, 0] / 1e9, a[:, 1], label=label, **style)
            nf_seen = True
    for ax, limit in ((ak, 1.0), (am, 1.0)):
        ax.axhline(limit, color="k", lw=0.6)
    ak.set(ylabel="Rollett K", title=f"driver_n{n}: K (> 1)")
    am.set(ylabel="min(mu, mu')", title="Edwards-Sinsky mu, lower side (> 1)")
    am.set_ylim(0.5, 2.0)
    a21.set(ylabel="|S21| (dB)", xlabel="f (GHz)", title="|S21|, 50 ohm ports, ideal choke")
    anf.set(ylabel="NF (dB)", xlabel="f (GHz)", title="NF, match designed at 0.9 GHz, 290 K source")
    if nf_seen:
        anf.plot([0.9], [6.0], "kv", ms=5)
        anf.set_ylim(0, 20)
    else:
        anf.text(0.5, 0.5, f"no NF row for N={n}", ha="center", transform=anf.transAxes)
    for ax in (ak, am, a21, anf):
        ax.axvline(0.9, color="grey", lw=0.5)
        ax.grid(True, lw=0.3)
        ax.set_xlim(0.1, 5)
    ak.legend(fontsize=6, ncol=2)
    out = build / PLOT_NAME
    return save_plot(fig, out)


def noise_lines(figs: dict) -> list[str]:
    """NF per corner and view (290 K source), its second measure, NFmin, the source's
    share of the output noise and the block's five largest contributions."""
    ms = figs.get("nf_db", [])
    if not ms:
        return []
    out = ["F = output noise over the source's share, .noise through the ideal L-C match, referred to "
           "a 290 K source (ngspice counts the source at the circuit temperature, 300.15 K at 27 C: "
           "F = 1 + (F_c - 1) T_c / 290 K); second measure: ngspice's S-parameter noise parameters "
           "at crosscheck's own source impedance.", "",
           "| corner | view | NF (dB) | second measure (dB) | NFmin (dB) | source | five largest contributions "
           "(% of the output noise power) |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for m in sorted(ms, key=lambda m: (m["conditions"]["corner"] != "typ", m["conditions"]["corner"],
                                      m["conditions"]["view"] != "schematic")):
        c = m["conditions"]
        top = ", ".join(f"{k} {p:.1f}" for k, p in c.get("top_noise_pct", []))
        out.append(f"| {c['corner']} | {c['view']} | {m['value']:.3f} | "
                   f"{c['check']['sp_noise_parameters_db']:.3f} | {c.get('nfmin_db', float('nan')):.3f} | "
                   f"{c.get('source_noise_pct', float('nan')):.1f} % | {top} |")
    return out


def stability_lines(figs: dict) -> list[str]:
    """K and mu (load side mu, source side mu') minima over the band per corner and view."""
    ks = {(m["conditions"]["corner"], m["conditions"]["view"]): m for m in figs.get("kmin", [])}
    mus = {(m["conditions"]["corner"], m["conditions"]["view"]): m for m in figs.get("mu_min", [])}
    if not mus:
        return []
    out = ["| corner | view | K min (GHz) | mu min, load side (GHz) | mu' min, source side (GHz) |",
           "| --- | --- | --- | --- | --- |"]
    for key in sorted(mus, key=lambda k: (k[0] != "typ", k[0], k[1] != "schematic")):
        c = mus[key]["conditions"]
        k = ks.get(key)
        kk = f"{k['value']:.3f} ({k['conditions']['f_min_hz'] / 1e9:.3f})" if k else "-"
        out.append(f"| {key[0]} | {key[1]} | {kk} | {c['mu_load_min']:.3f} ({c['mu_load_f_hz'] / 1e9:.3f}) | "
                   f"{c['mu_source_min']:.3f} ({c['mu_source_f_hz'] / 1e9:.3f}) |")
    return out


def _pkg_key(m: dict) -> tuple:
    c = m["conditions"]
    return (c["corner"] != "typ", c["corner"], c.get("temp_c", 27.0), c["view"] != "schematic", c["view"])


def package_lines(figs: dict) -> list[str]:
    """The package sweep per corner and view: the worst K and mu over 0.1-5 GHz and over
    the sweep, at which point (each lead's inductance) and frequency, the second
    measure's worst (the block's Y with the package embedded), the points run; then the
    sweep's values as run and every point's K and mu minima (one column per corner and view)."""
    ks = sorted(figs.get("pkg_kmin", []), key=_pkg_key)
    mus = {(m["conditions"]["corner"], m["conditions"].get("temp_c"), m["conditions"]["view"]): m
           for m in figs.get("pkg_mu_min", [])}
    if not ks:
        return []
    sw = ks[0]["conditions"].get("sweep", {})
    ground = sw.get("ground", "vss")
    order = [*sw.get("pins", []), ground]  # figures.json's keys are sorted: the sweep's own order
    out = [f"A series lead between each pin and its board node and one between {ground} and the board's ground; "
           f"pins {', '.join(sw.get('pins', []))} at {', '.join(f'{v:g}' for v in sw.get('pin_nh', []))} nH "
           f"(alone, then together), {ground} at {', '.join(f'{v:g}' for v in sw.get('ground_nh', []))} nH "
           f"(alone, and under all pins together), and the ideal point (every lead 0). Leads in nH in the order "
           f"{'/'.join(order)}. Second measure: the block's "
           "admittance matrix from .ac drives with the package embedded in numpy.", "",
           "| corner | view | points | worst K | at (point; leads nH) | GHz | second measure | worst mu | at | GHz "
           "| second measure |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for m in ks:
        c = m["conditions"]
        mu = mus.get((c["corner"], c.get("temp_c"), c["view"]))
        leads = "/".join(f"{c.get('worst_leads_nh', {}).get(p, float('nan')):g}" for p in order)
        row = (f"| {c['corner']} | {c['view']} | {c.get('sweep_points_run', '-')} | {m['value']:.4f} | "
               f"{c.get('worst_point', '-')}; {leads} | {c['f_min_hz'] / 1e9:.3f} | {c['check']['y_embedding']:.4f} |")
        if mu is not None:
            cm = mu["conditions"]
            row += (f" {mu['value']:.4f} | {cm.get('worst_point', '-')} | {cm['f_min_hz'] / 1e9:.3f} | "
                    f"{cm['check']['y_embedding']:.4f} |")
        else:
            row += " - | - | - | - |"
        out.append(row)
    cols = [(m["conditions"]["corner"], m["conditions"]["view"], m) for m in ks]
    names = [p[0] for p in ks[0]["conditions"].get("per_point", [])]
    if names and all([p[0] for p in m["conditions"].get("per_point", [])] == names for _, _, m in cols):
        out += ["", "K min over 0.1-5 GHz at each sweep point (mu min in brackets):", "",
                "| point | " + " | ".join(f"{c} {v}" for c, v, _ in cols) + " |",
                "| --- |" + " --- |" * len(cols)]
        for i, name in enumerate(names):
            cells = []
            for c, v, m in cols:
                k = m["conditions"]["per_point"][i][1]
                mu = mus.get((c, m["conditions"].get("temp_c"), v))
                u = f" ({mu['conditions']['per_point'][i][1]:.3f})" if mu and len(
                    mu["conditions"].get("per_point", [])) == len(names) else ""
                cells.append(f"{k:.3f}{u}")
            out.append(f"| {name} | " + " | ".join(cells) + " |")
    return out


PACKAGE_PLOT = "package.png"


def plot_package(build: Path, n: int) -> Path | None:
    """K and min(mu, mu') over 0.1-5 GHz at the package sweep's worst points, every corner
    and view the package bench ran (pkg_<view>_<corner>_27C.csv): a small PNG."""
    files = sorted(build.glob("pkg_*_*_27C.csv"))
    if not files:
        return None
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    fig, (ak, am) = plt.subplots(1, 2, figsize=(9, 3.2), sharex=True)
    mu_seen = [1.0]
    for p in files:
        _, view, corner, _ = p.stem.split("_")
        a = np.loadtxt(p, delimiter=",", comments=("#", "f_hz"), ndmin=2)
        style = dict(color=CORNER_COLOURS.get(corner, "C7"), ls="-" if view == "schematic" else "--", lw=1)
        ak.plot(a[:, 0] / 1e9, a[:, 1], label=f"{corner} {view}", **style)
        am.plot(a[:, 0] / 1e9, a[:, 2], label=f"{corner} {view}", **style)
        mu_seen += [float(np.min(a[:, 2])), float(np.max(a[:, 2]))]
    for ax, name in ((ak, "Rollett K"), (am, "min(mu, mu')")):
        ax.axhline(1.0, color="k", lw=0.6)
        ax.grid(True, lw=0.3)
        ax.set(xlabel="f (GHz)", ylabel=name, xlim=(0.1, 5))
    ak.set_title(f"driver_n{n} in the package: K at the worst point (> 1)", fontsize=9)
    am.set_title("mu at the worst point (> 1)", fontsize=9)
    ak.set_yscale("symlog", linthresh=1.0)  # linear from -1 to 1, logarithmic beyond
    ak.set_ylim(-2, 100)
    am.set_ylim(max(-2.0, min(mu_seen) - 0.05), min(2.0, max(mu_seen) + 0.05))
    ak.legend(fontsize=6, ncol=2)
    out = build / PACKAGE_PLOT
    return save_plot(fig, out)


def plot_layout(build: Path, n: int) -> Path | None:
    """A small picture of the block's layout (the kit's layer colours, full
    hierarchy), as wide as it is long: 1200 px across."""
    gds = build / f"driver_n{n}.gds"
    if not gds.exists():
        return None
    import os

    import klayout.db as kdb
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    lyp = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.top_cells()[0].dbbox()
    out = build / "layout.png"
    view.save_image(str(out), 1200, max(200, int(1200 * b.height() / b.width()) + 40))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.report", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=units_arg)
    ap.add_argument("--spec", default=str(DEFAULT_SPEC))
    ap.add_argument("--build", required=True)
    a = ap.parse_args(argv)
    n = a.units
    build = Path(a.build)
    report = build / "report.md"
    if report.exists():
        report.unlink()  # a report step that fails leaves no report of an earlier build
    try:
        spec = load_spec(a.spec)
    except SpecError as e:
        print(f"kobias.report: bad spec: {e}", file=sys.stderr)
        return 2
    steps, ok = step_lines(build, n)
    top = f"driver_n{n}"
    nets = {"schematic": build / f"{top}.spice", "extracted": build / "pex" / f"{top}.red.spice",
            "gds": build / f"{top}.gds"}
    figs = _read(build / "figures.json")
    why = "no figures.json: the benches did not run or did not finish"
    if figs is not None:
        rec = figs.get("_inputs")
        why = "; ".join(changed(rec, {v: nets[v] for v in (rec or nets)})) if isinstance(rec, dict) else \
            "figures.json names no netlists (_inputs)"
        if why:
            figs, why = None, "not this build's figures: " + why
    dc, noise, stab, pkg = [], [], [], []
    if figs is None:
        ok = False
        spec_lines = [f"{NOT_RUN}: {why}"]
        nym = [r.id for r in spec.rows_for(n) if r.gates]
        steps.append(f"| Benches (ngspice, spec corners and views) | {NOT_RUN} | {why} |")
    else:
        try:
            rep = check(spec, figs, n)
        except FiguresError as e:
            print(f"kobias.report: bad figures: {e}", file=sys.stderr)
            return 2
        spec_lines = rep.lines()
        nym = rep.not_yet_met
        dc = dc_lines(figs)
        noise, stab = noise_lines(figs), stability_lines(figs)
        pkg = package_lines(figs)
        steps.append("| Benches (ngspice, spec corners and views) | PASS | every figure agreed with its "
                     "second measure (kobias.crosscheck) |")
    png = plot_small_signal(build, n)
    md = [f"# driver_n{n}: sign-off report", "",
          "| step | result | detail |", "| --- | --- | --- |", *steps, ""]
    if dc:
        md += ["## Quiescent point (no RF input)", "", *dc, ""]
    feed = feed_lines(build, n)
    if feed:
        md += ["## Base feed: the bias cell's output to each unit's base", "", *feed, ""]
    md += ["## Figures against the specification", "", "```", *spec_lines, "```", ""]
    red = reduction_lines(build)
    if red:
        md += ["## Extracted network: reduced against full", "", *red, ""]
    if noise:
        md += ["## Noise figure at 900 MHz", "", *noise, ""]
    if stab:
        md += ["## Stability over 0.1-5 GHz (minima and where)", "", *stab, ""]
    if png:
        md += [f"![K, mu, |S21| and NF over 0.1-5 GHz, every corner and view]({png.name})", ""]
    if pkg:
        md += ["## Stability in a package: worst over the lead sweep and 0.1-5 GHz", "", *pkg, ""]
        pkg_png = plot_package(build, n)
        if pkg_png:
            md += [f"![K and mu over 0.1-5 GHz at the package sweep's worst points]({pkg_png.name})", ""]
    md += report_largesignal.section(build, n)
    lay_png = plot_layout(build, n)
    if lay_png:
        md += [f"![layout of driver_n{n}]({lay_png.name})", ""]
    md += ["NOT-YET-MET: " + (", ".join(nym) if nym else "none"), ""]
    text = "\n".join(md)
    tmp = report.with_suffix(".md.tmp")
    tmp.write_text(text)
    tmp.replace(report)
    print(text)
    print(f"[kobias] report: {report}  sign-off steps {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
