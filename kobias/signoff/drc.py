"""KLayout DRC of a GDS with the kit's full SG13G2 rule deck, density off.

Density and fill rules belong to a finished, filled tile; on a cell they always
fail (M1.j..M5.j, TM1.c, ...), so they are switched off here and nothing else is.

The verdict comes from the report database, not from the exit code: every <item>
in run_dir/*_full.lyrdb is one violation. A run that leaves no report database is
an error (SignoffError), never a pass.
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

from . import kit


@dataclass
class DrcResult:
    count: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: Path | None = None
    seconds: float = 0.0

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
    cmd = [kit.python_exe(), str(script), f"--path={gds_p}", f"--run_dir={rd}", "--no_density"]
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
    total = sum(per_rule.values())
    # The deck exits 1 on violations; exit != 0 with an empty report means the
    # run itself broke part-way, which must not read as clean.
    if rc != 0 and total == 0:
        raise kit.SignoffError(f"DRC exited {rc} but its report is empty; see {rd / 'kobias_drc.log'}")
    return DrcResult(count=total, by_rule=dict(per_rule), report=reports[0], seconds=seconds)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.drc",
                                 description="KLayout SG13G2 DRC (full deck, density off)")
    ap.add_argument("gds")
    ap.add_argument("run_dir")
    ap.add_argument("--topcell")
    a = ap.parse_args(argv)
    try:
        res = run_drc(a.gds, a.run_dir, a.topcell)
    except (kit.KitMissing, kit.SignoffError, FileNotFoundError) as exc:
        print(f"DRC ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    # The result file is the make target: written for a fail too, so the report can
    # say what failed; make still stops on the exit code.
    (Path(a.run_dir) / "drc.json").write_text(json.dumps(
        {"clean": res.clean, "count": res.count, "by_rule": res.by_rule, "report": str(res.report),
         "seconds": round(res.seconds, 1)}, indent=1) + "\n")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
