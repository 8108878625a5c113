"""The planted faults' folder (tests/faults/): every file there is a deliberate test bug
whose first line says so, the fixed list FAULTS names each file with the gate it must
fail and the tests that apply it, and those tests exist and name the file. Whether each
fault fails its gate is the named tests' own assertion.
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

from tests.faults import FAULTS, HEADER, HERE, REPO, header_line, source_copy

FILES = sorted(p for p in HERE.iterdir() if p.is_file() and p.name != "__init__.py" and p.suffix in (".py", ".patch"))


def test_the_folder_holds_the_listed_faults_and_nothing_else():
    assert sorted(f for f, _, _ in FAULTS.values()) == sorted(p.name for p in FILES)
    assert not [p for p in HERE.iterdir() if p.is_file() and p.suffix not in (".py", ".patch")]


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.name)
def test_each_fault_file_says_first_that_it_is_a_deliberate_test_bug(path):
    line = header_line(path)
    assert line.startswith(HEADER + ":") and len(line) > len(HEADER) + 20, line


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_each_listed_test_exists_and_applies_its_fault(name):
    """The test function is defined in its file, and that file (or a module it imports
    from tests/) names the fault's file."""
    fname, gate, tests = FAULTS[name]
    assert gate and tests
    for node in tests:
        rel, func = node.split("::")
        src = (REPO / rel).read_text()
        defs = {n.name for n in ast.walk(ast.parse(src)) if isinstance(n, ast.FunctionDef)}
        assert func in defs, node
        texts = [src] + ([(REPO / "tests" / "lvs_damage.py").read_text()] if "lvs_damage" in src else [])
        stem = Path(fname).stem
        assert any(fname in t or stem in t for t in texts), f"{node} does not name {fname}"


@pytest.mark.parametrize("path", [p for p in FILES if p.suffix == ".patch"], ids=lambda p: p.name)
def test_each_patch_applies_to_a_copy_and_leaves_the_source_alone(path, tmp_path):
    def source(root: Path) -> list[Path]:  # what a patch may change: the package and the decks
        return [*(root / "kobias").rglob("*.py"), *(p for p in (root / "benches").iterdir() if p.is_file())]

    before = {p: p.read_bytes() for p in source(REPO)}
    copy = source_copy(tmp_path / "src", path)
    changed = [p.relative_to(copy) for p in source(copy)
               if p.read_bytes() != (REPO / p.relative_to(copy)).read_bytes()]
    assert changed, f"{path.name} changed nothing"
    assert {p: p.read_bytes() for p in source(REPO)} == before


def test_a_patch_that_does_not_apply_is_an_error(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text(f"{HEADER}: a patch whose context is not in the source\n\n"
                   "diff --git a/kobias/tiler.py b/kobias/tiler.py\n--- a/kobias/tiler.py\n+++ b/kobias/tiler.py\n"
                   "@@ -1,1 +1,1 @@\n-no such line in the tiler\n+still none\n")
    with pytest.raises(RuntimeError, match="does not apply"):
        source_copy(tmp_path / "src", bad)
