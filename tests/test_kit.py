"""Without the kit a run says 'nokit' and fails; with it, the kit environment is right;
bad input to the main command is refused before anything is written; every package
the project, its tests and the kit's scripts import is declared, and nothing else.

No subprocess here has a timeout: a verdict never rests on seconds (CI's own time
limit is the guard against a hang)."""
from __future__ import annotations

import ast
import importlib.metadata
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kobias import spec as sp
from kobias.kit import PDK, NoKit, require_kit

REPO = Path(__file__).resolve().parent.parent


def _clean_env(**changes: str | None) -> dict[str, str]:
    """This process's environment without pytest's own hints or a calling make's
    variables (`make test N=4` would hand N to every make below), with changes applied."""
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("PYTEST_", "PYTHONBREAKPOINT", "MAKE", "MFLAGS"))}
    for k, v in changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return env


def _run(cmd: list[str], env: dict[str, str], cwd: Path = REPO) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


# ---------------------------------------------------------------- no kit


def test_pytest_without_the_kit_reports_nokit_and_fails(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = _run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                "tests/test_spec.py"], _clean_env(PDK_ROOT=str(empty)))
    text = out.stdout + out.stderr
    assert out.returncode != 0, text
    assert "nokit:" in text and str(empty / PDK) in text, text
    assert not re.search(r"\d+ passed", text), text  # the session stopped before any test


def test_kit_check_without_pdk_root_reports_nokit():
    out = _run([sys.executable, "-m", "kobias.kit"], _clean_env(PDK_ROOT=None))
    assert out.returncode == 1
    assert out.stderr.startswith("nokit: PDK_ROOT is not set"), out.stderr
    assert out.stdout == ""


def test_kit_check_with_empty_pdk_root_reports_nokit(tmp_path):
    out = _run([sys.executable, "-m", "kobias.kit"], _clean_env(PDK_ROOT=str(tmp_path)))
    assert out.returncode == 1
    assert out.stderr.startswith(f"nokit: no {PDK} kit in PDK_ROOT={tmp_path}"), out.stderr


def test_incomplete_kit_names_what_is_missing(tmp_path):
    (tmp_path / PDK / "libs.tech" / "ngspice").mkdir(parents=True)
    with pytest.raises(NoKit) as e:
        require_kit({"PDK_ROOT": str(tmp_path)})
    msg = str(e.value)
    assert msg.startswith("nokit:") and "incomplete" in msg
    assert "libs.tech/klayout/tech/drc/run_drc.py" in msg and "cornerHBT.lib" in msg


# ---------------------------------------------------------------- the kit as found


def test_require_kit_forces_sg13g2_over_the_machine_default():
    env = require_kit({**os.environ, "PDK": "nokit", "KLAYOUT_PATH": ""})
    assert env["PDK"] == PDK
    kit = Path(env["PDK_ROOT"]) / PDK
    assert Path(env["KLAYOUT_PATH"]) == kit / "libs.tech" / "klayout"
    # the SG13_dev PCell library lives below KLAYOUT_PATH (without it: create_cell None)
    assert (Path(env["KLAYOUT_PATH"]) / "python" / "sg13g2_pycell_lib").is_dir()
    assert Path(env["PYTHON_EXE"]).exists()


@pytest.mark.parametrize("script", ["drc/run_drc.py", "lvs/run_lvs.py"])
def test_python_exe_runs_the_kit_scripts(tmp_path, script):
    """PYTHON_EXE runs the kit's run_drc.py / run_lvs.py as far as their usage: every
    module they import (all at the top) imports there, and nothing else is asked of it."""
    env = require_kit()
    path = Path(env["KLAYOUT_PATH"]) / "tech" / script
    out = _run([env["PYTHON_EXE"], str(path), "--help"], env, cwd=tmp_path)
    assert out.returncode == 0 and out.stdout.lstrip().startswith("usage:"), out.stdout + out.stderr
    assert list(tmp_path.iterdir()) == []  # --help writes nothing


# ---------------------------------------------------------------- declared packages

# import name -> distribution where the two differ and no installed metadata says so
# (a package that is missing has no metadata to ask)
DIST_OF = {"yaml": "pyyaml"}
# declared packages used without an import, each with the file and the text using it
USED_WITHOUT_IMPORT = {"pytest-xdist": ("Makefile", r"-m pytest\b[^\n]*\s-n\s")}  # -n is xdist's


def _norm(dist: str) -> str:
    return re.sub(r"[-_.]+", "-", dist).lower()


def _declared() -> set[str]:
    """pyproject.toml's dependencies and test extras, by distribution name."""
    proj = tomllib.loads((REPO / "pyproject.toml").read_text())["project"]
    reqs = proj["dependencies"] + proj.get("optional-dependencies", {}).get("test", [])
    return {_norm(re.match(r"[A-Za-z0-9_.-]+", r).group()) for r in reqs}


def _imports_in(files) -> dict[str, str]:
    """Top-level module name -> the first file importing it (absolute imports only)."""
    found: dict[str, str] = {}
    for f in files:
        for node in ast.walk(ast.parse(Path(f).read_text(), str(f))):
            names = ([a.name for a in node.names] if isinstance(node, ast.Import) else
                     [node.module] if isinstance(node, ast.ImportFrom) and node.level == 0 else [])
            for name in names:
                found.setdefault(name.split(".")[0], str(f))
    return found


def _kit_imports(env: dict[str, str]) -> dict[str, str]:
    """What importing the kit's PCell library (kobias.kit.load_sg13_dev) imports beyond
    the standard library, in a fresh interpreter: the library imports some of its
    modules (psutil) only inside functions it runs on import."""
    code = ("import sys; from kobias.kit import load_sg13_dev\n"
            "before = set(sys.modules); load_sg13_dev()\n"
            "print(*sorted({m.split('.')[0] for m in set(sys.modules) - before}))\n")
    out = _run([sys.executable, "-c", code], env)
    assert out.returncode == 0, out.stderr
    return {m: "kobias.kit.load_sg13_dev (the kit's sg13g2_pycell_lib)" for m in out.stdout.split()}


def _third_party(imported: dict[str, str], kit_python: Path) -> dict[str, str]:
    """Imported names less the standard library, the project's own modules and the
    modules the kit ships (its python/ folder: sg13g2_pycell_lib, cni, its PCell code)."""
    own = {"kobias", "conftest"} | {p.stem for p in (REPO / "tests").glob("*.py")}
    kit = {p.stem for p in kit_python.rglob("*.py")} | {p.name for p in kit_python.rglob("*") if p.is_dir()}
    return {m: f for m, f in imported.items()
            if m not in sys.stdlib_module_names and m not in own and m not in kit}


def _undeclared_and_unused(declared: set[str], imported: dict[str, str],
                           dist_of: dict[str, list[str]]) -> list[str]:
    """The problems: an imported package not declared, a declared one that nothing
    imports and nothing uses. A module no installed distribution provides is taken to
    come from the distribution of its own name (or DIST_OF's)."""
    problems, used = [], set()
    for mod, where in sorted(imported.items()):
        dists = {_norm(d) for d in dist_of.get(mod, [])} or {DIST_OF.get(mod, _norm(mod))}
        if not dists & declared:
            problems.append(f"{mod} (imported by {where}) comes from {sorted(dists)}, not declared")
        used |= dists & declared
    for dist in sorted(declared - used):
        why = USED_WITHOUT_IMPORT.get(dist)
        if not (why and re.search(why[1], (REPO / why[0]).read_text())):
            problems.append(f"{dist} is declared but nothing imports or uses it")
    return problems


def test_every_imported_package_is_declared_and_nothing_else():
    """kobias, the tests, the kit's run_drc.py / run_lvs.py (under PYTHON_EXE, which is
    this venv's Python by default) and the kit library kobias imports: every package
    they import is in pyproject.toml (so `make venv` installs it on a machine whose
    Python lacks it), and every package pyproject.toml declares is used."""
    env = require_kit()
    tech = Path(env["KLAYOUT_PATH"])
    files = [*(REPO / "kobias").rglob("*.py"), *(REPO / "tests").glob("*.py"),
             tech / "tech" / "drc" / "run_drc.py", tech / "tech" / "lvs" / "run_lvs.py"]
    imported = {**_kit_imports(env), **_imports_in(files)}
    third = _third_party(imported, tech / "python")
    declared = _declared()
    problems = _undeclared_and_unused(declared, third, importlib.metadata.packages_distributions())
    assert not problems, "\n".join(problems)
    missing = []
    for dist in sorted(declared):
        try:
            importlib.metadata.version(dist)
        except importlib.metadata.PackageNotFoundError:
            missing.append(dist)
    assert not missing, f"declared but not installed in this Python (make venv): {missing}"
    # what the scan found is what this project imports today (a scan that saw nothing
    # would pass the check above with an empty pyproject)
    assert {"yaml", "numpy", "scipy", "klayout", "matplotlib", "pytest", "psutil"} <= set(third), third


def test_the_package_check_sees_a_missing_and_an_unused_declaration():
    """Planted: scipy imported but not declared; docopt declared but not imported; a
    module no installed distribution provides; xdist counts only while `pytest -n` runs."""
    dist_of = {"scipy": ["scipy"], "numpy": ["numpy"], "yaml": ["PyYAML"]}
    imported = {"scipy": "rpath.py", "numpy": "a.py", "yaml": "spec.py"}
    assert _undeclared_and_unused({"numpy", "scipy", "pyyaml", "pytest-xdist"}, imported, dist_of) == []
    missing = _undeclared_and_unused({"numpy", "pyyaml", "pytest-xdist"}, imported, dist_of)
    assert missing == ["scipy (imported by rpath.py) comes from ['scipy'], not declared"]
    unused = _undeclared_and_unused({"numpy", "scipy", "pyyaml", "pytest-xdist", "docopt"}, imported, dist_of)
    assert unused == ["docopt is declared but nothing imports or uses it"]
    ghost = _undeclared_and_unused({"numpy", "scipy", "pyyaml", "pytest-xdist"},
                                   {**imported, "nosuchmod": "x.py"}, dist_of)
    assert ghost == ["nosuchmod (imported by x.py) comes from ['nosuchmod'], not declared"]
    # a package missing from this machine is still matched to its distribution by name
    assert _undeclared_and_unused({"numpy", "scipy", "pyyaml", "pytest-xdist"}, imported,
                                  {"scipy": ["scipy"], "numpy": ["numpy"]}) == []


def test_spec_corners_exist_in_the_kit():
    """Every corner section the spec names is a .LIB section of the kit's library."""
    models = Path(require_kit()["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / "models"
    files = {"hbt": "cornerHBT.lib", "mos": "cornerMOShv.lib", "res": "cornerRES.lib",
             "cap": "cornerCAP.lib"}
    spec = sp.load_spec(REPO / "spec" / "driver.yaml")
    for corner, sections in spec.corners.items():
        for lib, section in sections.items():
            text = (models / files[lib]).read_text(errors="replace")
            assert re.search(rf"^\.lib\s+{section}\s*$", text, re.I | re.M), (corner, section)


# ---------------------------------------------------------------- bad input to the CLI


# Every form of a bad N a designer might type: only 1..16 written plainly is an N
# (kobias/units_input.py, the Makefile's guard). ' 8' and '08' would build (int()
# reads them) into build/n8 or build/n08; '1 x' built into build/n1 and a folder x/.
BAD_UNITS = ["1 x", " 8", "8 ", "08", "+8", "1.0", "8.5", "", "-1", "0", "17", "x", "1_6", "\uff18"]


@pytest.fixture(scope="module")
def repo_copy(tmp_path_factory) -> Path:
    """The repository's files (tracked and new, not ignored) in a temporary folder,
    with a stand-in venv that runs this Python, marked up to date: a bad N that got
    past a guard would go on to write build/ (or x/) here, never into the repository."""
    dst = tmp_path_factory.mktemp("repo")
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=REPO, capture_output=True, check=True).stdout
    for rel in filter(None, listed.decode().split("\0")):
        if (REPO / rel).is_file():  # a tracked file deleted in the work tree is listed too
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(REPO / rel, dst / rel)
    py = dst / ".venv" / "bin" / "python"
    py.parent.mkdir(parents=True)
    py.write_text(f'#!/bin/sh\nexec {sys.executable} "$@"\n')
    py.chmod(0o755)
    (dst / ".venv" / ".ok").touch()  # newer than the copied pyproject.toml
    return dst


def _tree(root: Path) -> dict[str, int]:
    """Every file and folder below root -> its mtime in ns (folders 0)."""
    return {str(p.relative_to(root)): (0 if p.is_dir() else p.stat().st_mtime_ns) for p in root.rglob("*")}


def _copy_env() -> dict[str, str]:
    return _clean_env(PYTHONDONTWRITEBYTECODE="1")  # Python's own __pycache__ is no build


@pytest.mark.parametrize("units", BAD_UNITS)
def test_make_refuses_a_bad_n_with_one_line_and_writes_nothing(repo_copy, units):
    before = _tree(repo_copy)
    # any target: the guard is read before any rule. `schematic` writes at once once an
    # N gets past (build/nN/.units, then xschem), without the hour of a whole build.
    res = _run(["make", "--no-print-directory", f"N={units}", "schematic"], _copy_env(), cwd=repo_copy)
    assert res.returncode == 2, res.stdout + res.stderr
    lines = [l for l in res.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "N must be one of the whole numbers 1 to 16" in lines[0], res.stderr
    assert f"N={units}" in lines[0] and res.stdout == "", res.stdout + res.stderr  # what was typed
    assert _tree(repo_copy) == before


def test_make_refuses_a_bad_n_from_the_environment(repo_copy):
    before = _tree(repo_copy)
    res = _run(["make", "--no-print-directory", "schematic"], {**_copy_env(), "N": " 8"}, cwd=repo_copy)
    assert res.returncode == 2 and "N= 8" in res.stderr, res.stdout + res.stderr
    assert _tree(repo_copy) == before


@pytest.mark.parametrize("units", ["1", "8", "16"])
def test_make_takes_a_plain_n(repo_copy, units):
    """The guard's other side: 1, 8 and 16 pass it (make -n prints the kit step)."""
    before = _tree(repo_copy)
    res = _run(["make", "-n", "--no-print-directory", f"N={units}", "kit"], _copy_env(), cwd=repo_copy)
    assert res.returncode == 0 and "kobias.kit" in res.stdout, res.stdout + res.stderr
    assert _tree(repo_copy) == before


@pytest.mark.parametrize("units", BAD_UNITS)
def test_build_refuses_bad_units_with_one_line_and_writes_nothing(repo_copy, units):
    """`kobias build --units X` stops itself, before make runs (make would refuse too,
    with its own line), and leaves the repository's tree as it was."""
    before = _tree(repo_copy)
    res = _run([sys.executable, "-m", "kobias.cli", "build", "--units", units, "--target", "schematic"],
               _copy_env(), cwd=repo_copy)
    assert res.returncode == 2, res.stdout + res.stderr
    lines = [l for l in res.stderr.splitlines() if l.strip()]
    # one clear line naming the option, the rule and what was typed; make never ran
    assert len(lines) == 1 and lines[0].startswith("kobias: units must be a whole number from 1 to 16"), res.stderr
    assert repr(units) in lines[0] and res.stdout == "", res.stdout + res.stderr
    assert _tree(repo_copy) == before


def _own_lines(stderr: str) -> list[str]:
    """What kobias printed, without make's own 'make: *** ... Error 2' trailer."""
    return [l for l in stderr.splitlines() if l.strip() and not l.startswith(("make:", "make["))]


def test_make_without_the_kit_ends_with_one_nokit_line(repo_copy, tmp_path):
    """`make N=1` with no kit: one line naming 'nokit', exit 2, nothing built (in a
    copy of the repository, whose tree is compared before and after)."""
    build = tmp_path / "n1"
    before = _tree(repo_copy)
    res = _run(["make", "--no-print-directory", "N=1", f"BUILD={build}", "PDK_ROOT=" + str(tmp_path / "nokit")],
               _copy_env(), cwd=repo_copy)
    assert res.returncode == 2, res.stdout + res.stderr
    lines = _own_lines(res.stderr)
    assert len(lines) == 1 and lines[0].startswith("nokit"), res.stderr
    assert "Traceback" not in res.stdout + res.stderr and not build.exists()
    assert _tree(repo_copy) == before


def test_make_with_a_malformed_spec_ends_with_one_line(repo_copy, tmp_path):
    """`make N=1 SPEC=bad.yaml`: one clear line naming the spec, exit 2, nothing built."""
    bad = tmp_path / "bad.yaml"
    bad.write_text((REPO / "spec" / "driver.yaml").read_text().replace("sense: max", "sense: min", 1))
    build = tmp_path / "n1"
    before = _tree(repo_copy)
    res = _run(["make", "--no-print-directory", "N=1", f"BUILD={build}", f"SPEC={bad}"], _copy_env(),
               cwd=repo_copy)
    assert res.returncode == 2, res.stdout + res.stderr
    lines = _own_lines(res.stderr)
    assert len(lines) == 1 and "bad spec" in lines[0] and "sense" in lines[0], res.stderr
    assert "Traceback" not in res.stdout + res.stderr and not build.exists()
    assert _tree(repo_copy) == before


@pytest.mark.parametrize("jobs", [None, "3"])
def test_make_test_takes_the_core_count_from_the_environment(jobs):
    """`make test` runs one pytest worker per core this process may use, or JOBS."""
    env = _clean_env(JOBS=jobs, OMP_NUM_THREADS="1")  # nproc alone would then say 1
    res = _run(["make", "-n", "--no-print-directory", "test"], env)
    assert res.returncode == 0, res.stderr
    want = jobs or str(len(os.sched_getaffinity(0)))
    assert re.search(rf"pytest -n {want} ", res.stdout), res.stdout


# ---------------------------------------------------------------- CI and README agree


def test_ci_runs_the_readme_test_command():
    out = _run(["bash", str(REPO / ".ci" / "run"), "--print-test-command"], _clean_env())
    assert out.returncode == 0, out.stderr
    cmd = out.stdout.strip()
    assert cmd.count("\n") == 0, cmd
    assert cmd in (REPO / "README.md").read_text()
    # `make test` runs pytest: the Makefile's recipe is what CI runs in the end
    if cmd.startswith("make "):
        target = cmd.split()[-1]
        mk = (REPO / "Makefile").read_text()
        recipe = re.search(rf"^{target}:.*\n((?:\t.*\n)+)", mk, re.M)
        assert recipe and "pytest" in recipe.group(1), f"make {target} does not run pytest"
    else:
        assert "pytest" in cmd, cmd


def test_pcell_library_imports_in_parallel():
    """The kit's PCell library preprocesses its modules into fixed file names in the
    temp folder; 8 processes importing it at once must all succeed (before the fix,
    pytest -n 6 failed with a missing via_stack_code_pre.py now and then). They start
    together on a barrier, not on a clock: each says 'ready' and waits for 'go'."""
    code = ("import sys; from kobias.kit import load_sg13_dev\n"
            "print('ready', flush=True); sys.stdin.readline()\n"
            "load_sg13_dev(); print('ok')\n")
    procs = [subprocess.Popen([sys.executable, "-c", code], cwd=REPO, stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(8)]
    ready = [p.stdout.readline().strip() == "ready" for p in procs]
    for p in procs:
        if p.poll() is None:
            p.stdin.write("go\n")
            p.stdin.flush()
    outs = [p.communicate() for p in procs]
    assert all(ready), [err[-2000:] for ok, (_, err) in zip(ready, outs) if not ok]
    bad = [err for p, (out, err) in zip(procs, outs) if p.returncode != 0 or out.strip() != "ok"]
    assert not bad, bad[0][-2000:]


# ---------------------------------------------------------------- no verdict by wall time


def _wall_time_verdicts(source: str, name: str = "<planted>") -> list[str]:
    """Calls given a timeout (subprocess.run(..., timeout=), communicate/wait(timeout=),
    pytest.mark.timeout) and comparisons with the clock (time.time() < t0): each turns
    seconds into a pass or a fail. Measuring a time (t0 = time.monotonic()) is no verdict."""
    found = []
    for node in ast.walk(ast.parse(source, name)):
        if isinstance(node, ast.Call) and any(k.arg == "timeout" for k in node.keywords):
            found.append(f"{name}:{node.lineno}: a call with timeout=")
        elif isinstance(node, ast.Attribute) and node.attr == "timeout" and "mark" in ast.unparse(node.value):
            found.append(f"{name}:{node.lineno}: pytest.mark.timeout")
        elif isinstance(node, ast.Compare) and any(
                isinstance(c, ast.Call) and isinstance(c.func, ast.Attribute)
                and c.func.attr in ("time", "monotonic", "perf_counter") for c in ast.walk(node)):
            found.append(f"{name}:{node.lineno}: a comparison with the clock")
    return found


def test_no_verdict_rests_on_wall_time():
    """kobias and the tests: no timeout that becomes a failure, no pass by the clock.
    A hang is CI's to stop (.ci/run's one time limit on the whole test command)."""
    files = [*(REPO / "kobias").rglob("*.py"), *(REPO / "tests").glob("*.py")]
    assert len(files) > 20, files  # the scan sees the project
    found = [f for p in files for f in _wall_time_verdicts(p.read_text(), str(p.relative_to(REPO)))]
    assert not found, "\n".join(found)


def test_the_wall_time_scan_sees_each_kind():
    planted = {
        "subprocess.run(cmd, timeout=120)": 1,
        "p.communicate(timeout=300)": 1,
        "@pytest.mark.timeout(10)\ndef test_x(): pass": 1,
        "while time.time() < t0: time.sleep(0.001)": 1,
        "assert time.monotonic() - t0 < 2.0": 1,
        "t0 = time.monotonic(); seconds = time.monotonic() - t0": 0,  # a measure, no verdict
        "subprocess.run(cmd, stdin=subprocess.DEVNULL)": 0,
    }
    for source, want in planted.items():
        assert len(_wall_time_verdicts(source)) == want, source
