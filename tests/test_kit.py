"""Without the kit a run says 'nokit' and fails; with it, the kit environment is right;
bad input to the main command is refused before anything is written."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kobias import spec as sp
from kobias.kit import PDK, NoKit, require_kit

REPO = Path(__file__).resolve().parent.parent


def _clean_env(**changes: str | None) -> dict[str, str]:
    """This process's environment without pytest's own hints, with changes applied."""
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("PYTEST_", "PYTHONBREAKPOINT"))}
    for k, v in changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return env


def _run(cmd: list[str], env: dict[str, str], cwd: Path = REPO) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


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
    env = require_kit({**os.environ, "PDK": "sky130A", "KLAYOUT_PATH": ""})
    assert env["PDK"] == PDK
    kit = Path(env["PDK_ROOT"]) / PDK
    assert Path(env["KLAYOUT_PATH"]) == kit / "libs.tech" / "klayout"
    # the SG13_dev PCell library lives below KLAYOUT_PATH (without it: create_cell None)
    assert (Path(env["KLAYOUT_PATH"]) / "python" / "sg13g2_pycell_lib").is_dir()
    assert Path(env["PYTHON_EXE"]).exists()


def test_python_exe_runs_the_kit_scripts_python():
    """run_drc.py / run_lvs.py import klayout.db and docopt from PYTHON_EXE."""
    env = require_kit()
    out = _run([env["PYTHON_EXE"], "-c", "import klayout.db, docopt; print('ok')"], env)
    assert out.stdout.strip() == "ok", out.stderr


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


@pytest.mark.parametrize("units", ["0", "17", "x", "8.5"])
def test_build_refuses_bad_units_and_writes_nothing(tmp_path, units):
    out_dir = tmp_path / "build"
    before = set((REPO / "build").iterdir()) if (REPO / "build").exists() else set()
    res = _run([sys.executable, "-m", "kobias.cli", "build", "--units", units,
                "--build-dir", str(out_dir)], _clean_env())
    assert res.returncode == 2, res.stdout + res.stderr
    assert "Traceback" not in res.stderr
    # a clear error names the option and the allowed range
    assert "units" in res.stderr and re.search(r"\b1\b\D{1,12}\b16\b", res.stderr), res.stderr
    assert not out_dir.exists() or not any(out_dir.iterdir())
    after = set((REPO / "build").iterdir()) if (REPO / "build").exists() else set()
    assert after == before  # nor anything in the repository's own build folder


def _own_lines(stderr: str) -> list[str]:
    """What kobias printed, without make's own 'make: *** ... Error 2' trailer."""
    return [l for l in stderr.splitlines() if l.strip() and not l.startswith(("make:", "make["))]


def test_make_without_the_kit_ends_with_one_nokit_line(tmp_path):
    """`make N=1` with no kit: one line naming 'nokit', exit 2, nothing built."""
    build = tmp_path / "n1"
    res = _run(["make", "--no-print-directory", "N=1", f"BUILD={build}", "PDK_ROOT=" + str(tmp_path / "nokit")],
               _clean_env())
    assert res.returncode == 2, res.stdout + res.stderr
    lines = _own_lines(res.stderr)
    assert len(lines) == 1 and lines[0].startswith("nokit"), res.stderr
    assert "Traceback" not in res.stdout + res.stderr and not build.exists()


def test_make_with_a_malformed_spec_ends_with_one_line(tmp_path):
    """`make N=1 SPEC=bad.yaml`: one clear line naming the spec, exit 2, nothing built."""
    bad = tmp_path / "bad.yaml"
    bad.write_text((REPO / "spec" / "driver.yaml").read_text().replace("sense: max", "sense: min", 1))
    build = tmp_path / "n1"
    res = _run(["make", "--no-print-directory", "N=1", f"BUILD={build}", f"SPEC={bad}"], _clean_env())
    assert res.returncode == 2, res.stdout + res.stderr
    lines = _own_lines(res.stderr)
    assert len(lines) == 1 and "bad spec" in lines[0] and "sense" in lines[0], res.stderr
    assert "Traceback" not in res.stdout + res.stderr and not build.exists()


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


def test_pcell_library_imports_in_parallel(tmp_path):
    """The kit's PCell library preprocesses its modules into fixed file names in the
    temp folder; 8 processes importing it at once must all succeed (before the fix,
    pytest -n 6 failed with a missing via_stack_code_pre.py now and then)."""
    code = ("import sys, time; from kobias.kit import load_sg13_dev\n"
            "t0 = float(sys.argv[1])\n"
            "while time.time() < t0: time.sleep(0.001)\n"  # start together
            "load_sg13_dev(); print('ok')\n")
    start = str(time.time() + 2.0)
    procs = [subprocess.Popen([sys.executable, "-c", code, start], cwd=REPO, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True) for _ in range(8)]
    outs = [p.communicate(timeout=300) for p in procs]
    bad = [err for p, (out, err) in zip(procs, outs) if p.returncode != 0 or out.strip() != "ok"]
    assert not bad, bad[0][-2000:]
