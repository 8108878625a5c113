"""N as a person types it (`kobias build --units`, the sweep's --units, `python -m
kobias.xschem --units`): exactly the whole numbers 1 to 16, written plainly.

Refused: anything but ASCII digits without a leading zero, so a blank, a sign, a
decimal point, a digit separator, a second word or a leading zero. Python's int()
would take ' 8', '+8', '08', '1_6' and the full-width '８' as a number, and the build
folder is named from the text (build/n08 beside build/n8; `make N="1 x"` built into
build/n1 and a folder x/). The Makefile's guard refuses the same forms.
"""
from __future__ import annotations

import re

from .sizing import N_MAX, N_MIN, SizingError

# one to two ASCII digits, the first not 0; the range is checked after
PLAIN_WHOLE_NUMBER = re.compile(r"[1-9][0-9]?")
RULE = (f"a whole number from {N_MIN} to {N_MAX} written plainly "
        f"(digits only: no blank, sign, point or leading zero)")


def units_from_text(text: object) -> int:
    """The N a user typed -> int, or SizingError naming the rule and what was typed."""
    if isinstance(text, str) and PLAIN_WHOLE_NUMBER.fullmatch(text) and N_MIN <= int(text) <= N_MAX:
        return int(text)
    raise SizingError(f"units must be {RULE}; got {text!r}")
