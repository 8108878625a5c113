"""Session set-up shared by every test: the kit must be there, or the run fails.

A test run without the IHP SG13G2 kit would check nothing about the circuit, so it
must not look green: the session stops at once with a 'nokit: ...' reason and a
non-zero exit (never a skip). With the kit, the kit's environment (PDK=ihp-sg13g2,
KLAYOUT_PATH, PYTHON_EXE) is put into os.environ for every test and subprocess,
because the machine's default PDK is sky130A.
"""
from __future__ import annotations

import os

import pytest

from kobias.kit import NoKit, require_kit

NOKIT_EXIT = 3  # pytest's 'internal error' code: the run itself could not happen


@pytest.hookimpl(tryfirst=True)
def pytest_sessionstart(session: pytest.Session) -> None:
    try:
        env = require_kit()
    except NoKit as e:
        # pytest.exit ends the session before collection; its reason is printed.
        pytest.exit(f"{e} -- no test ran; set PDK_ROOT to the folder holding ihp-sg13g2",
                    returncode=NOKIT_EXIT)
    os.environ.update(env)


# The longest test files first. `make test` hands whole files to its workers in the
# order collected (--dist loadfile): the N=8 flow (make N=8, 20 min of a core on a slow
# day) and its cut-base fault (its own figures step, as long) started last would run
# alone after every other file (seen: CI 32 min one day, 54 min another, the same
# code). This orders work only; no verdict depends on it.
LONGEST_FIRST = ("test_flow_n8.py", "test_fault_n8.py", "test_sizes.py", "test_signoff.py",
                 "test_flow.py", "test_drc_layers.py", "test_pex.py")


def pytest_collection_modifyitems(session: pytest.Session, config: pytest.Config,
                                  items: list[pytest.Item]) -> None:
    def rank(item: pytest.Item) -> int:
        name = item.path.name
        return LONGEST_FIRST.index(name) if name in LONGEST_FIRST else len(LONGEST_FIRST)

    items.sort(key=rank)  # stable: each file keeps its own order
