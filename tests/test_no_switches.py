"""No switch in the compiler plants a fault, restricts a run to some rows or eases a
gate (issue 23): faults are made by the tests themselves (tests/faults/, tests/samples.py),
and every gate's limit is typed once (kobias/limits.py, spec/driver.yaml or the checking
module) and read there, never passed in from a command line.

(a) the source of kobias/ (every .py and .tcl file, tracked or not) holds no fault
    machinery: no FAULTS, fault= / faults=, --fault, _fault (r2_fault, r3_fault ...),
    l_scale, nor a 'plant' / 'planted' option, parameter or mode; and no option string
    ("--...") that names a fault, a row restriction or an eased gate, wherever it is
    parsed (by argparse or by the module's own code).
(b) every module of kobias/ with an argparse command line (found by scanning for
    ArgumentParser in a module run as __main__) answers --help with exit 0 and a usage,
    each sub-command's too, and none of its options names a fault, a plant, a row
    restriction or a gate eased (--fault, --rows, --tol, --allow-*, --skip*,
    --no-check*, --limit*, --waive* ...).
"""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
PKG = REPO / "kobias"

# (a) fault machinery in the source: pattern -> what it is
SOURCE_PATTERNS = {
    r"\bFAULTS\b": "a list of fault kinds (FAULTS)",
    r"\bfaults?\s*=(?!=)": "a fault= / faults= parameter or assignment",
    r"--fault": "a --fault option",
    r"(?i)_fault": "a *_fault switch (r2_fault, r3_fault, SPACING_FAULT_...)",
    r"\bl_scale\b": "a length-scale switch (l_scale)",
    r"\bplant(?:ed)?\s*=(?!=)|\bplant(?:ed)?_\w+\s*=(?!=)": "a plant / planted parameter",
    r"--plant": "a --plant option",
    r"""["']plant(?:ed)?["']""": "a 'plant' / 'planted' mode",
    r"\bdef\s+plant\w*\s*\(": "a plant function",
}

# (b) an option whose words (split at '-' and '_') name a fault, a plant, a row
# restriction or an eased gate. Words, not substrings: --release is no 'ease'.
BANNED_WORDS = re.compile(
    r"^(faults?|plant\w*|rows?|only|tol|tols|tolerance\w*|reltol|abstol|allow\w*|skip\w*|limits?|waive\w*|"
    r"ease[sd]?|relax\w*|loose\w*|lenient|ignore\w*|accept\w*|force|margin\w*|thresh\w*|unsafe|wtau)$")


def banned(option: str) -> str | None:
    """Why an option string is refused, or None."""
    words = [w for w in re.split(r"[-_]+", option.lower()) if w]
    for i, w in enumerate(words):
        if BANNED_WORDS.match(w):
            return f"the word {w!r}"
        nxt = words[i + 1] if i + 1 < len(words) else ""
        if w in ("no", "not", "without") and nxt.startswith(("check", "gate", "verdict")):
            return f"the words {w!r} {nxt!r}"
        if w in ("nocheck", "nogate", "noverdict"):
            return f"the word {w!r}"
    return None


def sources() -> list[Path]:
    return sorted(p for ext in ("*.py", "*.tcl") for p in PKG.rglob(ext) if "__pycache__" not in p.parts)


def test_the_option_rule_itself():
    """The rule, on options it must refuse and options it must let through."""
    for bad in ("--fault", "--rows", "--row", "--tol", "--allow-c-only", "--skip-drc", "--skip", "--no-check",
                "--no-checks", "--limit", "--limit-db", "--waive", "--plant", "--planted-fault", "--r2-fault",
                "--ignore-problems", "--accept-c-only", "--wtau", "--only-rows", "--force"):
        assert banned(bad), bad
    for ok in ("--units", "--build", "--build-dir", "--release", "--spec", "--out", "--jobs", "--netlist",
               "--pex", "--gds", "--top", "--ref", "--no-members", "--keep", "--short", "--run_mode",
               "--topcell", "--target", "--write", "--run-dir", "--validate", "--tests-record", "--corner",
               "--temp", "--cells-dir", "--deliverables", "--figures", "--out-node", "-h", "--help"):
        assert banned(ok) is None, ok


def test_the_source_scan_sees_what_it_must():
    """The patterns, on lines they must catch and lines they must not."""
    caught = ["FAULTS = ('open',)", "def build(top, fault=None):", 'ap.add_argument("--fault")',
              "driver(8, r2_fault=4.0)", "SPACING_FAULT_GAP = 0.235", "draw(d, l_scale)",
              "run(planted=True)", 'mode == "planted"', "def plant_open(cell):", "faults = faults or {}"]
    missed = ["a = ap.parse_args(default=None)", "cat = item.findtext('category', default='?')",
              "# the brief's planted faults: tests/faults/", "KIT_DEFAULTS = {}", "if fault == other:"]
    pats = [re.compile(p) for p in SOURCE_PATTERNS]
    for line in caught:
        assert any(p.search(line) for p in pats), line
    for line in missed:
        assert not any(p.search(line) for p in pats), line


def test_no_fault_switch_in_the_source():
    hits = []
    for path in sources():
        for k, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            for pat, what in SOURCE_PATTERNS.items():
                if re.search(pat, line):
                    hits.append(f"{path.relative_to(REPO)}:{k}: {what}: {line.strip()[:100]}")
    assert not hits, "fault machinery in kobias/:\n" + "\n".join(hits)


def test_no_option_string_names_a_fault_or_an_eased_gate():
    """Every "--..." string in kobias/'s source (an argparse option or one the module parses itself)."""
    hits = []
    for path in sources():
        text = path.read_text(errors="replace")
        for m in re.finditer(r"""["'](--?[A-Za-z][\w-]*)""", text):
            why = banned(m.group(1))
            if why:
                k = text.count("\n", 0, m.start()) + 1
                hits.append(f"{path.relative_to(REPO)}:{k}: {m.group(1)} ({why})")
    assert not hits, "options that plant a fault, restrict the rows or ease a gate:\n" + "\n".join(hits)


def cli_modules() -> list[str]:
    """Modules of kobias/ with an argparse command line: a file that builds an
    ArgumentParser and runs as __main__ (its guard, or a package's __main__.py)."""
    mods = []
    for path in sorted(PKG.rglob("*.py")):
        if "__pycache__" in path.parts:
            continue
        text = path.read_text(errors="replace")
        if "ArgumentParser" not in text and not (path.name == "__main__.py" and "import main" in text):
            continue
        rel = path.relative_to(REPO).with_suffix("")
        parts = list(rel.parts)
        if parts[-1] == "__main__":
            mods.append(".".join(parts[:-1]))
        elif re.search(r"""__name__\s*==\s*["']__main__["']""", text):
            mods.append(".".join(parts))
        elif "ArgumentParser" in text:
            # a parser no __main__ runs would be a command line no test sees: refuse
            mods.append(".".join(parts) + " (no __main__)")
    return mods


CLI = cli_modules()


def test_the_command_lines_are_found():
    """The scan finds the commands the Makefile and the README run (at least)."""
    for m in ("kobias", "kobias.cli", "kobias.spec", "kobias.figures", "kobias.reduction", "kobias.report",
              "kobias.layout", "kobias.signoff.pex", "kobias.signoff.base_feed", "kobias.signoff.layout_check",
              "kobias.signoff.drc", "kobias.signoff.lvs", "kobias.sweep", "kobias.xschem"):
        assert m in CLI, (m, CLI)
    assert not [m for m in CLI if m.endswith("(no __main__)")], CLI


def _help(args: list[str]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", *args, "--help"], cwd=REPO, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


OPTION = re.compile(r"(?<![\w-])(--?[A-Za-z][\w-]*)")


@pytest.fixture(scope="module")
def helps() -> dict[str, subprocess.CompletedProcess]:
    """--help of every command line and of each of its sub-commands (argparse lists
    them as '{a,b}'), two at a time."""
    mods = [m for m in CLI if not m.endswith("(no __main__)")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        out = dict(zip(mods, ex.map(lambda m: _help([m]), mods)))
    subs = []
    for m, p in list(out.items()):
        usage = p.stdout.split("\n\n", 1)[0]
        for group in re.findall(r"\{([\w,-]+)\}", usage):
            subs += [(m, s) for s in group.split(",")]
    with ThreadPoolExecutor(max_workers=2) as ex:
        for (m, s), p in zip(subs, ex.map(lambda ms: _help(list(ms)), subs)):
            out[f"{m} {s}"] = p
    return out


@pytest.mark.parametrize("module", [m for m in CLI if not m.endswith("(no __main__)")])
def test_help_exits_0_and_names_no_fault_row_or_eased_gate(helps, module):
    for name, p in helps.items():
        if name != module and not name.startswith(module + " "):
            continue
        assert p.returncode == 0, f"python -m {name} --help: exit {p.returncode}\n{p.stderr[-2000:]}"
        assert p.stdout.lstrip().startswith("usage:"), f"python -m {name} --help printed no usage:\n{p.stdout[:500]}"
        options = sorted(set(OPTION.findall(p.stdout)))
        assert "--help" in options or "-h" in options, (name, options)
        bad = [f"{o} ({banned(o)})" for o in options if banned(o)]
        assert not bad, f"python -m {name}: options that plant a fault, restrict the rows or ease a gate: {bad}"
