"""The step table of a build's report.md, read the same way by the N=1 and N=8 flow tests:
every step that left a verdict file has its row, every row is a step that ran, and each
says PASS -- derived from the verdicts on disk, not a count of PASS lines."""
from __future__ import annotations

from pathlib import Path

# The verdict each sign-off step leaves, and the word its row in report.md begins with.
STEP_VERDICTS = {"layout/layout.json": "Layout check", "drc/drc.json": "DRC", "lvs/lvs.json": "LVS",
                 "pex/pex.json": "Extraction", "pex/reduce.json": "Reduction", "figures.json": "Benches"}


def step_rows(report: str) -> dict[str, str]:
    """{step name: result} of the report's step table (the rows under '| step |')."""
    lines = report.split("| step | result | detail |", 1)[1].splitlines()[2:]
    rows = {}
    for line in lines:
        if not line.startswith("| "):
            break
        name, result = [c.strip() for c in line.strip("|").split("|")[:2]]
        rows[name] = result
    return rows


def assert_every_step_passed(build: Path) -> None:
    """make N=k ran every step (each left its verdict), the report has one row for each
    and no other, and every row says PASS."""
    rows = step_rows((build / "report.md").read_text())
    ran = {word for rel, word in STEP_VERDICTS.items() if (build / rel).is_file()}
    assert ran == set(STEP_VERDICTS.values()), ran
    named = [next((w for w in STEP_VERDICTS.values() if n.startswith(w)), n) for n in rows]
    assert sorted(named) == sorted(ran), rows
    assert all(r == "PASS" for r in rows.values()), rows
