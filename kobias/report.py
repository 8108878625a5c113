"""Sign-off report of one build: what passed and what did not, in build/nN/report.md.

It reads what the steps left (drc/drc.json, lvs/lvs.json, pex/pex.json,
figures.json, the Touchstone files) and the spec check; it runs nothing itself.
Exit status: 0 when DRC, LVS and the extraction check passed and every figure was
measured (the spec rows not met are listed, they gate only a release); 1 otherwise.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .sizing import units_arg
from .spec import DEFAULT_SPEC, check, load_figures, load_spec


def _read(path: Path) -> dict | None:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


def step_lines(build: Path) -> tuple[list[str], bool]:
    ok = True
    rows = []
    drc = _read(build / "drc" / "drc.json")
    if drc is None:
        rows.append("| DRC (KLayout, full deck, density off) | MISSING | no drc/drc.json |")
        ok = False
    else:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(drc.get("by_rule", {}).items())) or "-"
        good = drc.get("count") == 0
        ok &= good
        rows.append(f"| DRC (KLayout, full deck, density off) | {'PASS' if good else 'FAIL'} | "
                    f"{drc.get('count')} violations ({rules}) |")
    lvs = _read(build / "lvs" / "lvs.json")
    if lvs is None:
        rows.append("| LVS (KLayout, pins and device sizes) | MISSING | no lvs/lvs.json |")
        ok = False
    else:
        good = bool(lvs.get("match"))
        ok &= good
        probs = "; ".join(lvs.get("problems", [])[:5]) or "every circuit, net, device and pin matched"
        rows.append(f"| LVS (KLayout, pins and device sizes) | {'PASS' if good else 'FAIL'} | {probs} |")
    pex = _read(build / "pex" / "pex.json")
    if pex is None:
        rows.append("| Extraction (Magic R-C, HBTs repaired) | MISSING | no pex/pex.json |")
        ok = False
    else:
        good = not pex.get("problems")
        ok &= good
        detail = "; ".join(pex.get("problems", [])[:5]) or pex.get("summary", "checked against the schematic")
        rows.append(f"| Extraction (Magic R-C, HBTs repaired) | {'PASS' if good else 'FAIL'} | {detail} |")
    return rows, ok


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
    """A picture of the block's layout (all layers, full hierarchy)."""
    gds = build / f"driver_n{n}.gds"
    if not gds.exists():
        return None
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    out = build / "layout.png"
    view.save_image(str(out), 1800, 700)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.report", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=units_arg)
    ap.add_argument("--build", required=True)
    ap.add_argument("--spec", default=str(DEFAULT_SPEC))
    a = ap.parse_args(argv)
    n = a.units
    build = Path(a.build)
    steps, ok = step_lines(build)
    spec = load_spec(a.spec)
    fig_path = build / "figures.json"
    inputs = [build / f"driver_n{n}.spice", build / "pex" / f"driver_n{n}.pex.spice"]
    stale = fig_path.exists() and any(
        not p.exists() or p.stat().st_mtime > fig_path.stat().st_mtime for p in inputs)
    if stale:
        # figures of an earlier build are not this build's: read as not measured
        ok = False
        spec_lines = [f"{fig_path.name} is older than its netlists (or one is missing): not this build's figures"]
        nym = [r.id for r in spec.rows_for(n) if r.gates]
    elif fig_path.exists():
        rep = check(spec, load_figures(fig_path, n), n)
        spec_lines = rep.lines()
        nym = rep.not_yet_met
    else:
        ok = False
        spec_lines = ["no figures.json: the benches did not run"]
        nym = [r.id for r in spec.rows_for(n) if r.gates]
    png = plot_sparams(build, n)
    md = [f"# driver_n{n}: sign-off report", "",
          "| step | result | detail |", "| --- | --- | --- |", *steps, "",
          "## Figures against the specification", "", "```", *spec_lines, "```", ""]
    if png:
        md += [f"![S-parameters and K]({png.name})", ""]
    lay_png = plot_layout(build, n)
    if lay_png:
        md += [f"![layout of driver_n{n}]({lay_png.name})", ""]
    md += ["NOT-YET-MET: " + (", ".join(nym) if nym else "none"), ""]
    text = "\n".join(md)
    (build / "report.md").write_text(text)
    print(text)
    print(f"[kobias] report: {build / 'report.md'}  sign-off steps {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
