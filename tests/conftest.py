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
