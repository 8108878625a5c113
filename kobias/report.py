"""Sign-off report of one build: what passed and what did not, in build/nN/report.md.

It reads what the steps left (layout/layout.json, drc/drc.json, lvs/lvs.json, pex/pex.json,
figures.json, the Touchstone files) and the spec check; it runs nothing itself.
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

from .provenance import changed
from .sizing import units_arg
from .spec import DEFAULT_SPEC, FiguresError, SpecError, check, load_spec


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
    return rows, ok


def feed_lines(build: Path, n: int) -> list[str]:
    """The extracted per-unit base-feed resistance (pex.json's base_feed): from the
    bias cell's output (R3's base head) to each unit's base, left to right."""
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


def plot_sparams(build: Path, n: int) -> Path | None:
    """|S11|, |S21|, |S22| and K of the schematic and the extracted block (typical)."""
    files = {v: build / f"sp_{v}_typ_27C.s2p" for v in ("schematic", "extracted")}
    files = {v: p for v, p in files.items() if p.exists()}
    if not files:
        return None
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from .benches import rollett_k

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(11, 4))
    for view, p in files.items():
        a = np.loadtxt([l for l in p.read_text().splitlines() if l and l[0] not in "!#"], ndmin=2)
        f = a[:, 0]
        s = np.empty((len(f), 2, 2), complex)
        for k, (i, j) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
            s[:, i, j] = a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k]
        ls = "-" if view == "schematic" else "--"
        # one colour per quantity, solid schematic, dashed extracted
        for (i, j), name, col in (((0, 0), "S11", "C0"), ((1, 0), "S21", "C1"), ((1, 1), "S22", "C2")):
            ax1.semilogx(f / 1e9, 20 * np.log10(abs(s[:, i, j])), ls, color=col, label=f"{name} {view}")
        ax2.semilogx(f / 1e9, rollett_k(s), ls, color="C3", label=f"K {view}")
    ax1.axvline(0.9, color="grey", lw=0.5)
    ax1.set(xlabel="f (GHz)", ylabel="dB", title=f"driver_n{n}: 50 ohm S-parameters, ideal choke")
    ax2.axhline(1, color="red", lw=0.5)
    ax2.set(xlabel="f (GHz)", ylabel="K", title="Rollett K (must exceed 1 for N=8)")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    out = build / "sparams.png"
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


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
    nets = {"schematic": build / f"{top}.spice", "extracted": build / "pex" / f"{top}.pex.spice",
            "gds": build / f"{top}.gds"}
    figs = _read(build / "figures.json")
    why = "no figures.json: the benches did not run or did not finish"
    if figs is not None:
        rec = figs.get("_inputs")
        why = "; ".join(changed(rec, {v: nets[v] for v in (rec or nets)})) if isinstance(rec, dict) else \
            "figures.json names no netlists (_inputs)"
        if why:
            figs, why = None, "not this build's figures: " + why
    dc = []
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
        steps.append("| Benches (ngspice, spec corners and views) | PASS | every figure agreed with its "
                     "second measure (kobias.crosscheck) |")
    png = plot_sparams(build, n)
    md = [f"# driver_n{n}: sign-off report", "",
          "| step | result | detail |", "| --- | --- | --- |", *steps, ""]
    if dc:
        md += ["## Quiescent point (no RF input)", "", *dc, ""]
    feed = feed_lines(build, n)
    if feed:
        md += ["## Base feed: the bias cell's output to each unit's base", "", *feed, ""]
    md += ["## Figures against the specification", "", "```", *spec_lines, "```", ""]
    if png:
        md += [f"![S-parameters and K]({png.name})", ""]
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
