"""KLayout DRC of a GDS with the kit's full SG13G2 rule deck, density off.

Density and fill rules belong to a finished, filled tile; on a cell they always
fail (M1.j..M5.j, TM1.c, ...), so they are switched off here and nothing else is.

The count comes from the report database: every <item> in run_dir/*_full.lyrdb is
one violation. A run that broke part-way is an error (SignoffError), never a pass:
no report database or an unreadable (truncated) one, an exit other than the deck's
0 (clean) and 1 (violations), or 1 with an empty report. The kit's runner writes
*_full.lyrdb only after every table's KLayout run has ended (a killed table ends
the runner with a traceback before the merge), so a report that is there and
readable holds every table.

The deck's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f) are completed here: the
deck checks them as metal.sep(wide metal), where KLayout's default shielding lets a
wide line's own copy on the second layer hide the gap, so two lines that are BOTH
wide are never checked (measured with the kit as installed: two 0.6 um Metal4 lines
0.235 um apart over 10 um are deck-clean, a 0.3 um line at the same gap gives M4.e;
IHP-Open-PDK issue #1222). A second KLayout run checks the space among the wide
parts themselves, with the deck's own rule values, and reports under the deck's rule
names into run_dir/kobias_wide_space.lyrdb; its items count like the deck's.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import provenance
from . import kit

WIDE_REPORT = "kobias_wide_space.lyrdb"
# (rule prefix in the deck's names, GDS layer, key prefix in the deck's rule values)
WIDE_METALS = (("M1", "8, 0", "M1_"), ("M2", "10, 0", "Mn_"), ("M3", "30, 0", "Mn_"),
               ("M4", "50, 0", "Mn_"), ("M5", "67, 0", "Mn_"))


@dataclass
class DrcResult:
    count: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None
    seconds: float = 0.0
    wide_report: Path | None = None  # kobias's completion of the wide-line rules

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        head = f"DRC {'clean' if self.clean else 'FAIL'}: {self.count} violation(s)"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.by_rule.items()))
        tail = f" [{rules}]" if rules else ""
        return f"{head}{tail} ({self.seconds:.1f} s, report {self.report})"


def count_items(lyrdb: Path) -> Counter:
    """Violations per rule in a KLayout report database (one <item> = one marker)."""
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as exc:
        raise kit.SignoffError(f"DRC report {lyrdb} is not readable XML: {exc}") from exc
    if root.tag != "report-database":
        raise kit.SignoffError(f"{lyrdb} is not a KLayout report database (root <{root.tag}>)")
    per_rule: Counter = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", default="?")
        # categories are written quoted ('M1.b'); nested ones as 'a'.'b'
        per_rule[cat.strip().replace("'", "")] += 1
    return per_rule


def deck_rule_values() -> dict[str, float]:
    """The rule values the kit's deck uses (its default rule file wins over the
    PCell library's, as in the deck's get_drc_values)."""
    path = kit.klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        return {k: float(v) for k, v in json.loads(path.read_text())["drc_rules"].items()
                if isinstance(v, (int, float))}
    except (OSError, ValueError, KeyError) as exc:
        raise kit.KitMissing(f"nokit: DRC rule values {path} not readable: {exc}") from exc


def wide_space_script(values: dict[str, float]) -> str:
    """KLayout DRC script: each wide-line rule as a space check among the wide parts
    (the deck's own sizing and parallel-run limit; its sep() covers wide to narrow)."""
    lines = ["source($input, $topcell) if $topcell", "source($input) unless $topcell",
             'report("kobias: wide-line spacing between two wide lines", $report)', "deep"]
    for name, layer, key in WIDE_METALS:
        lines.append(f"m = input({layer})")
        for r in ("e", "f"):
            space, width, run = (values[f"{key}{r}"], values[f"{key}{r}_w"], values[f"{key}{r}_cr"])
            lines += [f"w = m.sized(-{width / 2}.um).sized({width / 2}.um)",
                      f"w.space({space}.um, euclidian, projection_limits({run}.um + 0.001.um, nil))"
                      f'.output("{name}.{r}", "{name}.{r} (both lines wider than {width} um, '
                      f'run > {run} um): space {space} um [kobias]")']
    return "\n".join(lines) + "\n"


def run_wide_space(gds: str | Path, run_dir: str | Path,
                   topcell: str | None = None) -> tuple[Counter, Path]:
    """The completion alone (run_drc runs it after the deck): violations per rule and
    the report database it wrote into run_dir."""
    gds_p, rd = Path(gds).resolve(), Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    report = rd / WIDE_REPORT
    report.unlink(missing_ok=True)  # never read an earlier run's report as this one's
    script = rd / "kobias_wide_space.drc"
    script.write_text(wide_space_script(deck_rule_values()))
    cmd = [kit.need_tool("klayout"), "-b", "-r", str(script), "-rd", f"input={gds_p}",
           "-rd", f"report={report}"]
    if topcell:
        cmd += ["-rd", f"topcell={topcell}"]
    rc = kit.run(cmd, cwd=rd, log=rd / "kobias_wide_space.log")
    if rc != 0 or not report.is_file():
        raise kit.SignoffError(f"wide-line spacing check of {gds_p.name} exited {rc} with "
                               f"{'a' if report.is_file() else 'no'} report; "
                               f"see {rd / 'kobias_wide_space.log'}")
    return count_items(report), report


def deck_exit_problem(rc: int, n_items: int) -> str:
    """Why the deck's exit code and its report's item count do not make a finished
    run, or '' when they do. run_drc.py exits 0 on an empty report and 1 on
    violations; 1 is also its exit on a crash, and any other code (a signal) means
    it was stopped: neither may read as clean."""
    if rc not in (0, 1):
        return f"the deck exited {rc} (stopped part-way)"
    if rc == 1 and n_items == 0:
        return "the deck exited 1 but its report is empty (it broke part-way)"
    return ""


def run_drc(gds: str, run_dir: str, topcell: str | None = None) -> DrcResult:
    gds_p = Path(gds).resolve()
    if not gds_p.is_file():
        raise FileNotFoundError(f"DRC input {gds_p} does not exist")
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    # A report left by an earlier run in the same folder must not be read as this one's.
    for old in rd.glob("*.lyrdb"):
        old.unlink()

    script = kit.klayout_tech() / "tech" / "drc" / "run_drc.py"
    # --mp=1 (the runner's default, said here): tables run one after the other and
    # are merged into *_full.lyrdb only when all have ended; with several workers
    # the runner merges what the others left when one table fails.
    # --density_thr=1: the runner hands its density thread count (default: every core) to
    # the deck as its deep-mode `threads`; with 8 KLayout 0.30.8 crashed at the end of a
    # table now and then (signal 11 freeing the DeepShapeStore's layout, after 'completed':
    # 2 of about 10 runs of driver_n1 on 17 Dec 2026; KLayout issue 1907, "iHP DRC causes
    # segfaults randomly"), which left no report. One thread takes as long (38.8 s against
    # 42-45 s for N=1: the deck's work is serial).
    cmd = [kit.python_exe(), str(script), f"--path={gds_p}", f"--run_dir={rd}", "--no_density", "--mp=1",
           "--density_thr=1"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t0 = time.monotonic()
    rc = kit.run(cmd, cwd=rd, log=rd / "kobias_drc.log")
    seconds = time.monotonic() - t0

    reports = sorted(rd.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise kit.SignoffError(
            f"DRC of {gds_p.name} left {len(reports)} *_full.lyrdb in {rd} (exit {rc}); "
            f"see {rd / 'kobias_drc.log'}")
    per_rule = count_items(reports[0])
    why = deck_exit_problem(rc, sum(per_rule.values()))
    if why:
        raise kit.SignoffError(f"DRC of {gds_p.name}: {why}; see {rd / 'kobias_drc.log'}")
    wide, wide_report = run_wide_space(gds_p, rd, topcell)
    per_rule += wide
    seconds = time.monotonic() - t0
    return DrcResult(count=sum(per_rule.values()), by_rule=dict(per_rule), report=reports[0],
                     seconds=seconds, wide_report=wide_report)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.drc",
                                 description="KLayout SG13G2 DRC (full deck, density off)")
    ap.add_argument("gds")
    ap.add_argument("run_dir")
    ap.add_argument("--topcell")
    a = ap.parse_args(argv)
    verdict = Path(a.run_dir) / "drc.json"
    # An earlier run's verdict must not outlive this run: an error leaves none.
    verdict.unlink(missing_ok=True)
    try:
        res, inputs = provenance.judged(lambda: run_drc(a.gds, a.run_dir, a.topcell), gds=a.gds)
    except (kit.KitMissing, kit.SignoffError, provenance.InputsChanged, OSError) as exc:
        print(f"DRC ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    # The result file is the make target: written for a fail too, so the report can
    # say what failed; make still stops on the exit code.
    verdict.write_text(json.dumps(
        {"clean": res.clean, "count": res.count, "by_rule": res.by_rule, "report": str(res.report),
         "wide_report": str(res.wide_report), "seconds": round(res.seconds, 1), "inputs": inputs},
        indent=1) + "\n")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
