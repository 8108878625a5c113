"""`make sweep`: build, sign off (DRC, LVS) and extract every N from 1 to 16 and tabulate them.

    python -m kobias.sweep [--units 1-16 | --units 1,4,8] [--out build/sweep] [--jobs K]

Each N is built by the Makefile's own targets, one `make N=k BUILD=<out>/nk <target>`
per step (schematic, gds, layout-check, drc, lvs, pex), so the sweep runs exactly what `make N=k` runs and
times each step. Up to K workers (default: every core this process may use) build one
N each, each in its own folder <out>/nk, the largest N first; a step's output goes to
<out>/nk/make_<target>.log and one progress line per step is printed.

Per N the table holds the layout's bounding box (top cell of the GDS, in um), the
layout check's verdict and the units' centroid offset from the reference (layout/layout.json), the DRC
count (drc/drc.json), the LVS verdict (lvs/lvs.json), the wall time of each step, and
the extraction's own wall time and peak memory (pex/pex.json, written by
kobias.signoff.pex) with that time's ratio to N=1's in the same sweep (when N=1 is in
it): the extraction is the step whose time grows with N (issue 17), and a ratio of one
sweep's rows compares runs on the same machine under the same load. A verdict is read
only if it names the files on disk (kobias.provenance). A step that fails, or a verdict
that is missing or stale, is a row with the failure written in it, never a missing row
and never a pass. Written: <out>/sweep.json, <out>/sweep.md (the table with the
machine's core count and the date); the table is printed too.

Each N's first step stamps <out>/nk/.units; the later steps take it as up to date
(make --assume-old), so a source edited during the sweep cannot make a later step
rebuild an earlier one; the sources edited while the sweep ran are named in its header.

Exit status: 0 when every N is DRC-clean, LVS-matched and extracted without a
problem, 1 otherwise, 2 for bad
arguments (a bad --units writes nothing), a missing kit, or an <out>/nk this sweep did
not make (it is never deleted). There is no timeout: the tools end on their own.

The table's columns are the list COLUMNS: a new figure per N is a key that run_one
puts in the row and one Column(...) appended there.
"""
from __future__ import annotations

import argparse
import datetime as dt
import json
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

from . import provenance
from .sizing import N_MAX, N_MIN, SizingError
from .units_input import units_from_text

REPO = Path(__file__).resolve().parent.parent
MARKER = ".sweep"  # in <out>/nk: this folder is the sweep's own, safe to clear
# (step name in the table and progress lines, make target, row key of its seconds)
STEPS = (("schematic", "schematic", "schematic_s"), ("layout", "gds", "layout_s"),
         ("layout check", "layout-check", "check_s"), ("DRC", "drc", "drc_s"), ("LVS", "lvs", "lvs_s"),
         ("extraction", "pex", "pex_make_s"))
# steps a step builds on: it runs only when they exited 0 (make pex needs the LVS match)
NEEDS = {"layout check": ("layout",), "DRC": ("layout",), "LVS": ("schematic", "layout"),
         "extraction": ("LVS",)}
# the row key of the error of a step's verdict (missing, stale or inconsistent)
VERDICT_ERROR = {"layout check": "layout_error", "DRC": "drc_error", "LVS": "lvs_error",
                 "extraction": "pex_error"}
# make variables of a calling `make sweep` that must not leak into each N's own make
MAKE_ENV = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKE_TERMOUT", "MAKE_TERMERR")
# every row holds these keys (None: not measured), whatever ran
MEASURES = ("top", "width_um", "height_um", "area_um2", "aspect", "bbox_error", "drc_count", "drc_clean",
            "drc_by_rule", "drc_error", "lvs_match", "lvs_problems", "lvs_error",
            "layout_ok", "layout_problems", "centroid_dx_um", "layout_error",
            "pex_s", "pex_peak_mb", "pex_problems", "pex_error", "pex_ratio")
NOTE_CHARS = 120  # the table's notes column is cut here; sweep.json holds the whole text


# ------------------------------------------------------------------ arguments
def parse_units(text: str) -> list[int]:
    """'1-16', '1,4,8', '1-4,8' -> sorted distinct N; each N written plainly, 1..16
    (kobias.units_input: no blank, sign, point or leading zero), else SizingError."""
    units: set[int] = set()
    for part in str(text).split(","):
        lo, sep, hi = part.partition("-")
        if sep:
            a, b = units_from_text(lo), units_from_text(hi)
            if a > b:
                raise SizingError(f"units range {part!r} runs backwards")
            units.update(range(a, b + 1))
        else:
            units.add(units_from_text(part))
    return sorted(units)


def _jobs_arg(text: str) -> int:
    try:
        k = int(text, 10)
    except ValueError:
        k = 0
    if k < 1:
        raise argparse.ArgumentTypeError(f"jobs must be a whole number >= 1, got {text!r}")
    return k


def cores_usable() -> int:
    return len(os.sched_getaffinity(0))


# ------------------------------------------------------------------ measures
def gds_bbox(gds: str | Path) -> dict[str, Any]:
    """Bounding box of the GDS's top cell: width, height (um), area (um2), aspect
    (long side / short side). A GDS without exactly one top cell, or empty, is an error."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{Path(gds).name} has {len(tops)} top cells "
                         f"({', '.join(c.name for c in tops) or 'none'})")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{Path(gds).name}: top cell {tops[0].name} is empty")
    w, h = round(box.width(), 6), round(box.height(), 6)
    lo, hi = min(w, h), max(w, h)
    return {"top": tops[0].name, "width_um": w, "height_um": h, "area_um2": round(w * h, 6),
            "aspect": round(hi / lo, 4) if lo > 0 else None}


def _last_line(log: Path) -> str:
    try:
        lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
    except OSError:
        return ""
    # make's own 'make: *** [...] Error n' says less than the line before it
    own = [ln for ln in lines if not ln.startswith(("make:", "make["))]
    return (own or lines or [""])[-1][:300]


def _verdict(path: Path, inputs: dict[str, Path]) -> tuple[dict | None, str | None]:
    """(verdict, None) when path holds a verdict of exactly these input files, else
    (None, why not)."""
    if not path.is_file():
        return None, f"no {path.parent.name}/{path.name}"
    try:
        v = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        return None, f"{path.name} not readable: {e}"
    if not isinstance(v, dict):
        return None, f"{path.name} is not an object"
    stale = provenance.changed(v.get("inputs"), inputs)
    if stale:
        return None, f"{path.name} does not judge the files on disk ({'; '.join(stale)})"
    return v, None


def read_drc(build: Path, gds: Path) -> dict[str, Any]:
    """drc_count, drc_clean, drc_by_rule from build/drc/drc.json, or drc_error."""
    v, why = _verdict(build / "drc" / "drc.json", {"gds": gds})
    if v is None:
        return {"drc_error": why}
    count, clean = v.get("count"), v.get("clean")
    if not isinstance(count, int) or not isinstance(clean, bool) or clean != (count == 0):
        return {"drc_error": f"drc.json is inconsistent (count {count!r}, clean {clean!r})"}
    return {"drc_count": count, "drc_clean": clean, "drc_by_rule": v.get("by_rule") or {}}


def read_lvs(build: Path, gds: Path, cdl: Path) -> dict[str, Any]:
    """lvs_match, lvs_problems from build/lvs/lvs.json, or lvs_error."""
    v, why = _verdict(build / "lvs" / "lvs.json", {"gds": gds, "cdl": cdl})
    if v is None:
        return {"lvs_error": why}
    match, problems = v.get("match"), v.get("problems")
    if not isinstance(match, bool) or not isinstance(problems, list) or match != (not problems):
        return {"lvs_error": f"lvs.json is inconsistent (match {match!r}, {problems!r})"}
    return {"lvs_match": match, "lvs_problems": problems}


def read_layout(build: Path, gds: Path) -> dict[str, Any]:
    """layout_ok, layout_problems, centroid_dx_um from build/layout/layout.json (the
    layout check: guard ring, units' centroid on the reference's, dummies), or layout_error."""
    v, why = _verdict(build / "layout" / "layout.json", {"gds": gds})
    if v is None:
        return {"layout_error": why}
    ok, problems = v.get("ok"), v.get("problems")
    if not isinstance(ok, bool) or not isinstance(problems, list) or ok != (not problems):
        return {"layout_error": f"layout.json is inconsistent (ok {ok!r}, {problems!r})"}
    return {"layout_ok": ok, "layout_problems": problems, "centroid_dx_um": v.get("centroid_dx_um")}


def read_pex(build: Path, gds: Path, cdl: Path) -> dict[str, Any]:
    """pex_s (the extraction's own wall time), pex_peak_mb and pex_problems from
    build/pex/pex.json, or pex_error."""
    v, why = _verdict(build / "pex" / "pex.json", {"gds": gds, "cdl": cdl})
    if v is None:
        return {"pex_error": why}
    secs, peak, problems = v.get("seconds"), v.get("peak_mb"), v.get("problems")
    number = lambda x: isinstance(x, (int, float)) and not isinstance(x, bool) and x >= 0  # noqa: E731
    if not number(secs) or not number(peak) or not isinstance(problems, list):
        return {"pex_error": f"pex.json is inconsistent (seconds {secs!r}, peak_mb {peak!r}, "
                             f"problems {problems!r})"}
    return {"pex_s": secs, "pex_peak_mb": peak, "pex_problems": problems}


def pex_ratios(rows: list[dict]) -> None:
    """Each row's pex_ratio: its extraction time over N=1's in the same rows (None
    when N=1 has no extraction time, or the row has none)."""
    base = next((r.get("pex_s") for r in rows if r.get("units") == 1), None)
    for r in rows:
        r["pex_ratio"] = (round(r["pex_s"] / base, 2) if base and r.get("pex_s") is not None else None)


def judge(row: dict[str, Any]) -> dict[str, Any]:
    """Fill row['failures'] and row['ok'] from the steps and verdicts already in it:
    ok only for a DRC-clean, LVS-matched N, extracted without a problem, whose every
    step exited 0."""
    fails: list[str] = list(row.get("failures") or [])
    steps = row.get("steps") or {}
    for name, _, _ in STEPS:
        st = steps.get(name)
        if st is None:
            fails.append(f"{name}: no record")
        elif st.get("exit") is None:
            fails.append(f"{name}: not run ({st.get('note', '')})".replace(" ()", ""))
        elif st["exit"] != 0 and (name not in VERDICT_ERROR or row.get(VERDICT_ERROR[name])):
            # a DRC/LVS that judged (a fail) says so below; one that did not, says why here
            fails.append(f"{name}: exit {st['exit']}: {st.get('note', '')}".rstrip(": "))
    if row.get("bbox_error"):
        fails.append(f"size: {row['bbox_error']}")
    if row.get("layout_error"):
        fails.append(f"layout check: {row['layout_error']}")
    elif row.get("layout_ok") is False:
        fails.append(f"layout check: {'; '.join(row.get('layout_problems') or [])}")
    if row.get("drc_error"):
        fails.append(f"DRC: {row['drc_error']}")
    elif row.get("drc_clean") is False:
        rules = ", ".join(f"{r} {n}" for r, n in sorted((row.get("drc_by_rule") or {}).items()))
        fails.append(f"DRC: {row['drc_count']} violation(s)" + (f" [{rules}]" if rules else ""))
    elif row.get("drc_clean") is True and steps.get("DRC", {}).get("exit") not in (0, None):
        fails.append(f"DRC: clean verdict but exit {steps['DRC']['exit']}")
    if row.get("lvs_error"):
        fails.append(f"LVS: {row['lvs_error']}")
    elif row.get("lvs_match") is False:
        probs = row.get("lvs_problems") or []
        fails.append(f"LVS: {len(probs)} problem(s)" + (f": {probs[0]}" if probs else ""))
    elif row.get("lvs_match") is True and steps.get("LVS", {}).get("exit") not in (0, None):
        fails.append(f"LVS: match verdict but exit {steps['LVS']['exit']}")
    if row.get("pex_error"):
        fails.append(f"extraction: {row['pex_error']}")
    elif row.get("pex_problems"):
        probs = row["pex_problems"]
        fails.append(f"extraction: {len(probs)} problem(s): {probs[0]}")
    elif row.get("pex_problems") == [] and steps.get("extraction", {}).get("exit") not in (0, None):
        fails.append(f"extraction: no problem in pex.json but exit {steps['extraction']['exit']}")
    row["failures"] = list(dict.fromkeys(fails))
    row["ok"] = (not row["failures"] and row.get("drc_clean") is True
                 and row.get("lvs_match") is True and row.get("layout_ok") is True
                 and row.get("pex_problems") == [])
    return row


# ------------------------------------------------------------------ one N
_print_lock = threading.Lock()


def _secs(s: float) -> str:
    return f"{s:.0f} s" if s >= 10 else f"{s:.1f} s"


def say(text: str) -> None:
    with _print_lock:
        print(f"[sweep] {text}", flush=True)


def make_env() -> dict[str, str]:
    from .kit import require_kit

    env = require_kit()  # PDK, KLAYOUT_PATH and an absolute PYTHON_EXE
    for k in MAKE_ENV:
        env.pop(k, None)
    return env


def run_step(n: int, target: str, build: Path, log: Path, env: dict[str, str],
             keep: tuple[Path, ...] = ()) -> int:
    """One Makefile target for N=n into build; its output into log; its exit status.
    keep: files make must take as up to date (make -o), so that a source edited while
    the sweep runs does not make a later step rebuild the earlier ones."""
    cmd = ["make", "-C", str(REPO), "--no-print-directory", f"N={n}", f"BUILD={build}",
           *(f"--assume-old={p}" for p in keep), target]
    with open(log, "w") as fh:
        fh.write(f"$ {' '.join(cmd)}\n")
        fh.flush()
        return subprocess.run(cmd, env=env, stdout=fh, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode


def run_one(n: int, out: Path, env: dict[str, str]) -> dict[str, Any]:
    """Build and sign off N=n in out/nn; the row (judged) whatever happens."""
    build = out / f"n{n}"
    top = f"driver_n{n}"
    gds, cdl = build / f"{top}.gds", build / f"{top}.cdl"
    row: dict[str, Any] = {"units": n, "build": str(build), "steps": {}, "failures": [],
                           **dict.fromkeys(MEASURES)}
    t_all = time.monotonic()
    try:
        build.mkdir(parents=True, exist_ok=True)
        (build / MARKER).write_text("made by kobias.sweep; cleared by the next sweep\n")
        exits: dict[str, int | None] = {}
        for name, target, key in STEPS:
            blocked = [s for s in NEEDS.get(name, ()) if exits.get(s) != 0]
            if blocked:
                exits[name] = None
                why = " and ".join(f"{s} {'not run' if exits.get(s) is None else 'failed'}" for s in blocked)
                row["steps"][name] = {"exit": None, "seconds": None, "note": why}
                row[key] = None
                say(f"N={n} {name} not run: {why}")
                continue
            log = build / f"make_{target}.log"
            t0 = time.monotonic()
            # the first step stamps build/.units (the Makefile's "sources changed" mark);
            # the later ones build on what the first one saw, as one `make N=k` does
            keep = (build / ".units",) if name != STEPS[0][0] else ()
            rc = run_step(n, target, build, log, env, keep)
            sec = round(time.monotonic() - t0, 1)
            exits[name] = rc
            row[key] = sec
            row["steps"][name] = {"exit": rc, "seconds": sec, "log": str(log),
                                  **({"note": _last_line(log)} if rc != 0 else {})}
            verdict = "ok" if rc == 0 else f"exit {rc}"
            if name == "layout" and rc == 0:
                try:
                    row.update(gds_bbox(gds))
                    verdict = f"{row['width_um']:.2f} x {row['height_um']:.2f} um"
                except (OSError, RuntimeError, ValueError) as e:
                    row["bbox_error"] = str(e)  # the size stays None
                    verdict = f"size unreadable: {e}"
            elif name == "layout check":
                row.update(read_layout(build, gds))
                verdict = (f"ERROR: {row['layout_error']}" if row["layout_error"]
                           else "pass" if row["layout_ok"] else "FAIL")
            elif name == "DRC":
                row.update(read_drc(build, gds))
                verdict = (f"ERROR: {row['drc_error']}" if row["drc_error"]
                           else "clean" if row["drc_clean"] else f"FAIL {row['drc_count']} violation(s)")
            elif name == "LVS":
                row.update(read_lvs(build, gds, cdl))
                verdict = (f"ERROR: {row['lvs_error']}" if row["lvs_error"]
                           else "match" if row["lvs_match"] else f"FAIL {len(row['lvs_problems'])} problem(s)")
            elif name == "extraction":
                row.update(read_pex(build, gds, cdl))
                verdict = (f"ERROR: {row['pex_error']}" if row["pex_error"]
                           else f"{_secs(row['pex_s'])} in pex.json, peak {row['pex_peak_mb']:.0f} MB"
                           + ("" if not row["pex_problems"] else f", FAIL {len(row['pex_problems'])} problem(s)"))
            say(f"N={n} {name} ... {_secs(sec)}, {verdict}")
    except Exception as e:  # the row stays, with the failure in it
        row["failures"].append(f"sweep error: {type(e).__name__}: {e}")
    for name, _, key in STEPS:
        if name not in row["steps"]:
            row["steps"][name] = {"exit": None, "seconds": None, "note": "sweep stopped before it"}
            row.setdefault(key, None)
    row["total_s"] = round(time.monotonic() - t_all, 1)
    judge(row)
    say(f"N={n} done {_secs(row['total_s'])}: {'PASS' if row['ok'] else 'FAIL'}")
    return row


# ------------------------------------------------------------------ table
@dataclass(frozen=True)
class Column:
    """One column of the table: its header and how a row (a dict of sweep.json) shows
    in it. fmt: a format spec for row[key], or a function of the whole row."""
    key: str
    header: str
    fmt: str | Callable[[dict], str] = ""

    def cell(self, row: dict) -> str:
        if callable(self.fmt):
            return self.fmt(row)
        v = row.get(self.key)
        return "-" if v is None else format(v, self.fmt)


def _size(r: dict) -> str:
    if r.get("width_um") is None:
        return "-"
    return f"{r['width_um']:.2f} x {r['height_um']:.2f}"


def _drc(r: dict) -> str:
    if r.get("drc_error") or r.get("drc_clean") is None:
        return "ERROR" if r.get("drc_error") else "not run"
    return f"{r['drc_count']} clean" if r["drc_clean"] else f"{r['drc_count']} FAIL"


def _lvs(r: dict) -> str:
    if r.get("lvs_error") or r.get("lvs_match") is None:
        return "ERROR" if r.get("lvs_error") else "not run"
    return "match" if r["lvs_match"] else f"FAIL ({len(r['lvs_problems'])})"


def _pex(r: dict) -> str:
    if r.get("pex_error") or r.get("pex_problems") is None:
        return "ERROR" if r.get("pex_error") else "not run"
    return "pass" if not r["pex_problems"] else f"FAIL ({len(r['pex_problems'])})"


def _notes(r: dict) -> str:
    text = "; ".join(r.get("failures") or [])
    return text if len(text) <= NOTE_CHARS else text[:NOTE_CHARS - 3] + "..."


COLUMNS: list[Column] = [
    Column("units", "N", "d"),
    Column("size", "size W x H (um)", _size),
    Column("area_um2", "area (um2)", ".1f"),
    Column("aspect", "aspect", ".2f"),
    Column("centroid_dx_um", "centroid dx (um)", lambda r: "-" if r.get("centroid_dx_um") is None
           else f"{r['centroid_dx_um']:+.3f}" + ("" if r.get("layout_ok") else " FAIL")),
    Column("drc_count", "DRC", _drc),
    Column("lvs_match", "LVS", _lvs),
    Column("pex_problems", "extraction", _pex),
    Column("schematic_s", "schematic (s)", ".1f"),
    Column("layout_s", "layout (s)", ".1f"),
    Column("check_s", "check (s)", ".1f"),
    Column("drc_s", "DRC (s)", ".1f"),
    Column("lvs_s", "LVS (s)", ".1f"),
    Column("pex_s", "extraction (s)", ".1f"),
    Column("pex_ratio", "extraction / N=1", ".2f"),
    Column("pex_peak_mb", "extraction peak (MB)", ".0f"),
    Column("total_s", "total (s)", ".1f"),
    Column("ok", "verdict", lambda r: "PASS" if r.get("ok") else "FAIL"),
    Column("failures", "notes", _notes),
]


def table(rows: list[dict], columns: list[Column] = COLUMNS) -> str:
    def esc(s: str) -> str:
        return s.replace("|", "\\|").replace("\n", " ")

    lines = ["| " + " | ".join(c.header for c in columns) + " |",
             "|" + "|".join(" --- " for _ in columns) + "|"]
    lines += ["| " + " | ".join(esc(c.cell(r)) for c in columns) + " |" for r in rows]
    return "\n".join(lines)


def source_hashes() -> dict[str, str]:
    """sha256 of the files the Makefile's SRC names (a build's sources)."""
    files = [REPO / "Makefile"]
    for pat in ("kobias/*.py", "kobias/*/*.py", "kobias/*/*.tcl", "benches/*"):
        files += [p for p in REPO.glob(pat) if p.is_file()]
    return {str(p.relative_to(REPO)): provenance.sha256_file(p) for p in sorted(set(files))}


def _changed(before: dict[str, str], after: dict[str, str]) -> list[str]:
    return sorted(k for k in before.keys() | after.keys() if before.get(k) != after.get(k))


def _commit() -> str | None:
    try:
        p = subprocess.run(["git", "-C", str(REPO), "describe", "--always", "--dirty"],
                           capture_output=True, text=True)
    except OSError:
        return None
    return (p.stdout.strip() or None) if p.returncode == 0 else None


def write_results(out: Path, rows: list[dict], meta: dict[str, Any]) -> str:
    """sweep.json and sweep.md in out; returns the markdown."""
    rows = sorted(rows, key=lambda r: r["units"])
    pex_ratios(rows)
    passed = sum(1 for r in rows if r.get("ok"))
    doc = {**meta, "passed": passed, "failed": len(rows) - passed,
           "ok": bool(rows) and passed == len(rows),
           "columns": [{"key": c.key, "header": c.header} for c in COLUMNS], "rows": rows}
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.json").write_text(json.dumps(doc, indent=1) + "\n")
    head = [f"# kobias sweep: N = {', '.join(str(r['units']) for r in rows)}", "",
            f"- date: {meta['date']}",
            f"- machine: {meta['host']}, {meta['cores']} cores, {meta['cores_usable']} usable by "
            f"this run, {meta['jobs']} worker(s)",
            f"- kobias: {meta.get('commit') or 'unknown commit'}",
            f"- wall time of the sweep: {meta['wall_s']:.0f} s",
            f"- result: {passed} of {len(rows)} DRC-clean, LVS-matched and extracted"
            + ("" if passed == len(rows) else " (FAIL)")]
    if meta.get("sources_changed"):
        head.append(f"- WARNING: sources changed while the sweep ran (rows may mix two states "
                    f"of the tree): {', '.join(meta['sources_changed'])}")
    head += ["", table(rows), ""]
    md = "\n".join(head)
    (out / "sweep.md").write_text(md)
    return md


# ------------------------------------------------------------------ main
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.sweep", description=__doc__.split("\n")[0])
    # --units is checked below, so a bad one is one line (argparse would add its usage)
    ap.add_argument("--units", default=f"{N_MIN}-{N_MAX}",
                    help=f"N to build: a range (1-16, the default), a list (1,4,8) or both (1-4,8)")
    ap.add_argument("--out", default=str(REPO / "build" / "sweep"),
                    help="output folder: nN/ per N, sweep.json, sweep.md (default build/sweep)")
    ap.add_argument("--jobs", type=_jobs_arg, default=None,
                    help="N built at once, one per worker (default: the cores this process may use)")
    a = ap.parse_args(argv)  # a bad --jobs: exit 2, nothing written
    try:  # a bad --units: one line, exit 2, nothing written
        a.units = parse_units(a.units)
    except SizingError as e:
        print(f"kobias.sweep: {e} (give e.g. 1-16 or 1,4,8)", file=sys.stderr)
        return 2
    out = Path(a.out).resolve()
    foreign = [str(out / f"n{n}") for n in a.units
               if (out / f"n{n}").exists() and not (out / f"n{n}" / MARKER).is_file()]
    if foreign:
        print(f"kobias.sweep: not a sweep's folder, left alone: {', '.join(foreign)} "
              f"(give another --out)", file=sys.stderr)
        return 2
    try:
        env = make_env()
    except RuntimeError as e:  # NoKit
        print(f"kobias.sweep: {e}", file=sys.stderr)
        return 2
    usable = cores_usable()
    jobs = min(a.jobs or usable, len(a.units))
    for n in a.units:  # a sweep times a whole build: the folder starts empty
        shutil.rmtree(out / f"n{n}", ignore_errors=True)
    for name in ("sweep.json", "sweep.md"):
        (out / name).unlink(missing_ok=True)
    meta = {"date": dt.datetime.now().astimezone().isoformat(timespec="seconds"),
            "host": os.uname().nodename, "cores": os.cpu_count(), "cores_usable": usable,
            "jobs": jobs, "units": a.units, "out": str(out), "commit": _commit()}
    say(f"N = {a.units} into {out}, {jobs} worker(s) ({usable} usable core(s))")
    t0, sources = time.monotonic(), source_hashes()
    with ThreadPoolExecutor(max_workers=jobs) as pool:  # largest N (longest) first
        futures = {n: pool.submit(run_one, n, out, env) for n in sorted(a.units, reverse=True)}
        rows = []
        for n, f in futures.items():
            try:
                rows.append(f.result())
            except Exception as e:  # run_one keeps its row; this is a last guard
                rows.append(judge({"units": n, "steps": {}, **dict.fromkeys(MEASURES),
                                   "failures": [f"sweep error: {type(e).__name__}: {e}"]}))
    meta["wall_s"] = round(time.monotonic() - t0, 1)
    meta["sources_changed"] = _changed(sources, source_hashes())
    md = write_results(out, rows, meta)
    print(md, end="", flush=True)
    print(f"[sweep] wrote {out / 'sweep.md'} and {out / 'sweep.json'}", flush=True)
    return 0 if all(r.get("ok") for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
