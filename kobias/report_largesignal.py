"""The report's large-signal section: the .tran Pin sweep of every corner and view.

It reads what the figures step left beside the report, one file per corner and view,
pinsweep_<view>_<corner>_<T>C.json = {"top", "view", "corner", "temp_c", "sweep": the
dict of kobias.largesignal.sweep, "vbe": the V_BE-shift dict or null}, and runs nothing.
Tables: OP1dB at each step count (points per cycle) and the figure (the lowest), the
spread between the two finest counts, Pin at 1 dB compression, the -30 dBm gain by .tran
and by .ac, PAE and AM-PM at P1dB, the points run and the most cycles a point needed;
then the V_BE shift of the driver against the resistor-biased reference. Plots
(pinsweep.png, vbe.png) only for the full form of the sweep (`make N=8 large`: form
"full" and at least PLOT_MIN_POINTS points at the coarsest count); the short form gets
the tables only. Every cell is a number of the file or "-" where the file has none.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

PINSWEEP_GLOB = "pinsweep_*.json"
PINSWEEP_PLOT = "pinsweep.png"
VBE_PLOT = "vbe.png"
PLOT_MIN_POINTS = 6  # points at the coarsest count a curve needs to be drawn
CORNER_COLOURS = {"typ": "C0", "wcs": "C3", "bcs": "C2"}  # as report.py's plots
PIN_REF_DBM = -30.0  # largesignal.PIN_REF_DBM: the gain's and the phase's reference
DASH = "-"


def get(d, *keys):
    """d[k0][k1]... or None where a level is missing or not a mapping."""
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            return None
        d = d[k]
    return d


def is_num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def fmt(x, spec: str = ".3f", scale: float = 1.0) -> str:
    """A number of the file, formatted (times scale); "-" for anything else."""
    return format(x * scale, spec) if is_num(x) else DASH


def ampm(x) -> str:
    """AM-PM with its sign as in the file: negative is a growing phase lag."""
    if not is_num(x):
        return DASH
    return f"{x:+.2f}" + (" (lag)" if x < 0 else " (lead)" if x > 0 else "")


def _ppc_sort(keys) -> list[str]:
    def k(s):
        try:
            return (0, float(s), "")
        except (TypeError, ValueError):
            return (1, 0.0, str(s))
    return sorted({str(x) for x in keys}, key=k)


def read_pinsweeps(build: Path) -> tuple[list[tuple[str, dict]], list[str]]:
    """[(file name, its dict)] of every pinsweep file in build, typ first, schematic
    before extracted; and the names of the files that could not be read as an object."""
    got, bad = [], []
    for p in sorted(build.glob(PINSWEEP_GLOB)):
        try:
            d = json.loads(p.read_text())
        except (OSError, ValueError):
            d = None
        if isinstance(d, dict):
            got.append((p.name, d))
        else:
            bad.append(p.name)

    def key(item):
        d = item[1]
        t = d.get("temp_c")
        return (d.get("corner") != "typ", str(d.get("corner")), d.get("view") != "schematic", str(d.get("view")),
                t if is_num(t) else math.inf, item[0])
    return sorted(got, key=key), bad


def _who(d: dict) -> str:
    t = d.get("temp_c")
    return f"| {d.get('corner') or DASH} | {d.get('view') or DASH} | {format(t, 'g') if is_num(t) else DASH} |"


def sweep_lines(files: list[tuple[str, dict]]) -> list[str]:
    """One row per corner and view (module docstring)."""
    counts = _ppc_sort(q for _, d in files for q in (get(d, "sweep", "op1db", "by_ppc") or {}))
    out = ["OP1dB: the output power at 1 dB below the -30 dBm gain, at each step count (points per cycle, ppc); "
           "the figure is the lowest over the counts, the spread between the two finest counts its convergence. "
           "Pin at 1 dB, PAE and AM-PM at P1dB at the count named (the finest). AM-PM: the phase of the "
           "fundamental on the load at P1dB less at -30 dBm; negative is a growing phase lag. The -30 dBm gain "
           "by .tran at the coarsest count against the .ac gain of the same networks. Read from "
           + ", ".join(n for n, _ in files) + ".", "",
           "| corner | view | T (C) | " + "".join(f"OP1dB at {q} ppc (dBm) | " for q in counts)
           + "OP1dB, lowest (dBm; at ppc) | spread, two finest (dB; ppc) | P1dB figures at (ppc) | Pin at 1 dB (dBm) "
           "| -30 dBm gain, .tran (dB) | -30 dBm gain, .ac (dB) | PAE at P1dB (%) | AM-PM at P1dB (deg) "
           "| points run | most cycles |",
           "| --- | --- | --- |" + " --- |" * (len(counts) + 10)]
    for _, d in files:
        s = d.get("sweep")
        s = s if isinstance(s, dict) else {}
        op = s.get("op1db") if isinstance(s.get("op1db"), dict) else {}
        cells = [fmt(get(op, "by_ppc", q)) for q in counts]
        worst = op.get("worst_ppc")
        cells.append(fmt(op.get("op1db_dbm")) + (f" ({worst})" if worst is not None else ""))
        fine = op.get("finest_ppc")
        cells.append(fmt(op.get("spread_db"), ".4f")
                     + (f" ({'/'.join(str(q) for q in fine)})" if isinstance(fine, list) and fine else ""))
        at = s.get("at_ppc")
        cells.append(DASH if at is None else str(at))
        cells.append(DASH if at is None else fmt(get(s, "by_ppc", str(at), "pin_1db_dbm")))
        cells += [fmt(s.get("gain_m30_tran_db")), fmt(s.get("gain_ac_db")), fmt(s.get("pae_p1db_pct"), ".2f"),
                  ampm(s.get("ampm_p1db_deg"))]
        pts = s.get("points")
        if isinstance(pts, dict) and all(isinstance(v, list) for v in pts.values()):
            n = sum(len(v) for v in pts.values())
            cyc = [p.get("cycles") for v in pts.values() for p in v if isinstance(p, dict)]
            cyc = [c for c in cyc if is_num(c)]
            per = ", ".join(f"{q}: {len(pts[q])}" for q in _ppc_sort(pts))
            cells += [f"{n} ({per})", format(max(cyc), "g") if cyc else DASH]
        else:
            cells += [DASH, DASH]
        out.append(_who(d) + " " + " | ".join(cells) + " |")
    return out


def vbe_lines(files: list[tuple[str, dict]]) -> list[str]:
    """The V_BE shift from -30 to -10 dBm of the driver and of the resistor-biased
    reference per corner and view ([] when no file holds a vbe dict)."""
    if not any(isinstance(d.get("vbe"), dict) for _, d in files):
        return []
    counts = _ppc_sort(q for _, d in files for q in (get(d, "vbe", "by_ppc") or {}))
    out = ["The DC shift of the unit HBT's V_BE and of the base line under drive, of the driver (active bias) "
           "and of the resistor-biased reference (schematic, each version on its own match), in mV (sign as in "
           "the file); the reduction (the spec's vbe_shift_reduction_pct) at each step count and as reported, at the count the file names; "
           "the shifts are those at that count. The reference: its bias feed voltage, its Icq against the "
           "target it was set to, its Kmin and mu_min.", "",
           "| corner | view | T (C) | " + "".join(f"reduction at {q} ppc (%) | " for q in counts)
           + "reduction, reported (%; at ppc) | dV_BE driver (mV) | d(base line) driver (mV) | dV_BE reference (mV) "
           "| d(base line) reference (mV) | reference feed (V) | reference Icq / target (mA) | reference Kmin "
           "| reference mu_min |",
           "| --- | --- | --- |" + " --- |" * (len(counts) + 9)]
    for _, d in files:
        v = d.get("vbe")
        v = v if isinstance(v, dict) else {}
        cells = [fmt(get(v, "by_ppc", q, "reduction_pct"), ".1f") for q in counts]
        worst = v.get("worst_ppc")
        cells.append(fmt(v.get("vbe_shift_reduction_pct"), ".1f") + (f" ({worst})" if worst is not None else ""))
        at = get(v, "by_ppc", str(worst)) if worst is not None else None
        at = at if isinstance(at, dict) else {}
        # the base line's shift: dline_* as kobias.vbe_shift writes it, dvline_* read too
        cells += [fmt(next((at[k] for k in keys if k in at), None), "+.2f")
                  for keys in (("dvbe_active_mv",), ("dline_active_mv", "dvline_active_mv"), ("dvbe_resistor_mv",),
                               ("dline_resistor_mv", "dvline_resistor_mv"))]
        ref = v.get("reference")
        ref = ref if isinstance(ref, dict) else {}
        icq, tgt = ref.get("icq_a"), ref.get("icq_target_a")
        off = f" ({100 * (icq - tgt) / tgt:+.2f} %)" if is_num(icq) and is_num(tgt) and tgt else ""
        cells += [fmt(ref.get("vbias_v"), ".4f"), f"{fmt(icq, '.3f', 1e3)} / {fmt(tgt, '.3f', 1e3)}{off}",
                  fmt(ref.get("kmin"), ".3f"), fmt(ref.get("mu_min"), ".3f")]
        out.append(_who(d) + " " + " | ".join(cells) + " |")
    return out


def coarsest(s: dict) -> str | None:
    """The sweep's coarsest step count (its first ppc, else the lowest of its points')."""
    ppc = s.get("ppc")
    if isinstance(ppc, list) and ppc:
        return str(ppc[0])
    pts = s.get("points")
    return _ppc_sort(pts)[0] if isinstance(pts, dict) and pts else None


def _curve(points) -> list[dict]:
    """The points of one count that carry a Pin, sorted by it."""
    if not isinstance(points, list):
        return []
    return sorted((p for p in points if isinstance(p, dict) and is_num(p.get("pin_dbm"))), key=lambda p: p["pin_dbm"])


def plotted(files: list[tuple[str, dict]]) -> list[tuple[str, dict, str, list[dict]]]:
    """(file, dict, coarsest count, its points) of the full-form sweeps that have at least
    PLOT_MIN_POINTS points at the coarsest count."""
    out = []
    for name, d in files:
        s = d.get("sweep")
        if not isinstance(s, dict) or s.get("form") != "full":
            continue
        q = coarsest(s)
        pts = _curve(get(s, "points", q)) if q is not None else []
        if len(pts) >= PLOT_MIN_POINTS:
            out.append((name, d, q, pts))
    return out


def _style(d: dict) -> dict:
    return dict(color=CORNER_COLOURS.get(d.get("corner"), "C7"), ls="--" if d.get("view") == "extracted" else "-",
                lw=1)


def _label(d: dict) -> str:
    t = d.get("temp_c")
    return f"{d.get('corner') or DASH} {d.get('view') or DASH}" + (f" {t:g} C" if is_num(t) else "")


def _wrap(deg: float) -> float:
    return (deg + 180.0) % 360.0 - 180.0


def _xy(pts: list[dict], f) -> tuple[list[float], list[float]]:
    xs, ys = [], []
    for p in pts:
        y = f(p)
        if y is not None:
            xs.append(p["pin_dbm"])
            ys.append(y)
    return xs, ys


def plot_pinsweep(build: Path, n: int, curves) -> Path | None:
    """Pout, gain, PAE ((Pout - Pin) / pdc_w per point) and AM-PM (phase less the -30 dBm
    point's) against Pin, one line per corner and view at the coarsest count, the P1dB
    point of that count marked."""
    if not curves:
        return None
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .report import save_plot

    w = lambda dbm: 1e-3 * 10 ** (dbm / 10)  # noqa: E731
    fig, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    (ao, ag), (ap, aa) = axes
    for name, d, q, pts in curves:
        st, lab = _style(d), f"{_label(d)}, {q} ppc"
        ref = next((p for p in pts if p["pin_dbm"] == PIN_REF_DBM and is_num(p.get("phase_deg"))), None)
        for ax, f in ((ao, lambda p: p.get("pout_dbm") if is_num(p.get("pout_dbm")) else None),
                      (ag, lambda p: p.get("gain_db") if is_num(p.get("gain_db")) else None),
                      (ap, lambda p: 100 * (w(p["pout_dbm"]) - w(p["pin_dbm"])) / p["pdc_w"]
                       if is_num(p.get("pout_dbm")) and is_num(p.get("pdc_w")) and p["pdc_w"] else None),
                      (aa, lambda p: _wrap(p["phase_deg"] - ref["phase_deg"])
                       if ref is not None and is_num(p.get("phase_deg")) else None)):
            xs, ys = _xy(pts, f)
            if xs:
                ax.plot(xs, ys, marker=".", ms=3, label=lab, **st)
        at = get(d, "sweep", "by_ppc", q)
        at = at if isinstance(at, dict) else {}
        pin = at.get("pin_1db_dbm")
        if is_num(pin):
            g = at.get("gain_ref_db")
            for ax, y in ((ao, at.get("op1db_dbm")), (ag, g - 1.0 if is_num(g) else None),
                          (ap, at.get("pae_pct")), (aa, at.get("ampm_deg"))):
                if is_num(y):
                    ax.plot([pin], [y], "o", mfc="none", color=st["color"], ms=6)
    ao.set(ylabel="Pout (dBm)", title=f"driver_n{n}: Pout (o: P1dB)")
    ag.set(ylabel="gain (dB)", title="gain, Pout - Pin (available)")
    ap.set(ylabel="PAE (%)", xlabel="Pin, available (dBm)", title="PAE, (Pout - Pin) / DC power")
    aa.set(ylabel="AM-PM (deg)", xlabel="Pin, available (dBm)", title="phase less at -30 dBm (< 0: lag)")
    for ax in (ao, ag, ap, aa):
        ax.grid(True, lw=0.3)
    ao.legend(fontsize=6)
    return save_plot(fig, build / PINSWEEP_PLOT)


def plot_vbe(build: Path, n: int, curves) -> Path | None:
    """The DC V_BE of the unit HBT against Pin, the driver (the sweep's points at the
    coarsest count) and the resistor-biased reference (vbe.reference.points at that
    count), one line per corner and view."""
    lines = []
    for name, d, q, pts in curves:
        drv = _xy(pts, lambda p: p.get("vbe_v") if is_num(p.get("vbe_v")) else None)
        ref = _xy(_curve(get(d, "vbe", "reference", "points", q)),
                  lambda p: p.get("vbe_v") if is_num(p.get("vbe_v")) else None)
        if drv[0] or ref[0]:
            lines.append((d, q, drv, ref))
    if not lines:
        return None
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .report import save_plot

    fig, (ad, ar) = plt.subplots(1, 2, figsize=(9, 3.2), sharex=True, sharey=True)
    for d, q, drv, ref in lines:
        st, lab = _style(d), f"{_label(d)}, {q} ppc"
        if drv[0]:
            ad.plot(*drv, marker=".", ms=3, label=lab, **st)
        if ref[0]:
            ar.plot(*ref, marker=".", ms=3, label=lab, **st)
    ad.set(ylabel="V_BE, DC (V)", xlabel="Pin, available (dBm)", title=f"driver_n{n}: active bias")
    ar.set(xlabel="Pin, available (dBm)", title="resistor-biased reference")
    for ax in (ad, ar):
        ax.grid(True, lw=0.3)
    ad.legend(fontsize=6)
    return save_plot(fig, build / VBE_PLOT)


def section(build: Path, n: int) -> list[str]:
    """The report's lines of the section ([] when no pinsweep file is there): tables,
    and the plots for the full form."""
    files, bad = read_pinsweeps(build)
    if not files and not bad:
        return []
    md = ["## Large signal: the .tran Pin sweep", ""]
    if bad:
        md += ["Not read (not a JSON object): " + ", ".join(bad) + ".", ""]
    if not files:
        return md
    tops = sorted({str(d.get("top")) for _, d in files} - {f"driver_n{n}"})
    if tops:
        md += [f"Files of another block than driver_n{n}: top {', '.join(tops)}.", ""]
    md += [*sweep_lines(files), ""]
    vbe = vbe_lines(files)
    if vbe:
        md += ["### V_BE shift, -30 to -10 dBm: the driver against the resistor-biased reference", "", *vbe, ""]
    curves = plotted(files)
    if not curves:
        md += [f"No plots: they are drawn for the full form of the sweep (`make N={n} large`, at least "
               f"{PLOT_MIN_POINTS} points at the coarsest count), these files hold the short form or fewer points.", ""]
    png = plot_pinsweep(build, n, curves)
    if png:
        md += [f"![Pout, gain, PAE and AM-PM against Pin at the coarsest step count "
               f"({', '.join(c[0] for c in curves)})]({png.name})", ""]
    png = plot_vbe(build, n, curves)
    if png:
        md += [f"![DC V_BE against Pin, the driver and the resistor-biased reference "
               f"({', '.join(c[0] for c in curves)})]({png.name})", ""]
    return md
