"""The limits that never move, typed once here and read by the spec loader itself.

The brief: "The first milestone confirms or revises these figures from hand analysis
... they are fixed after that." The milestone is done (2026-12-16, docs/hand_analysis.md):
it confirmed every binding row at the brief's figure and gave the stretch rows their
first limits; the project's own spine rows rest on the basis each states in
spec/driver.yaml. From now on no limit changes, so there is no revision path. A row
added after the milestone (issue 24's package and N=1 stability rows, issue 25's OP1dB
convergence) is added with a
line of its own below; an existing line never changes.

kobias/spec.py refuses a spec
- whose binding row quotes other words than its line of the brief below (BRIEF_WORDS),
  or whose limit, brief figure, sense, strictness, unit or band differs from them;
- whose stretch or spine row differs from its line of FROZEN below in limit, sense,
  strictness, unit, measure, N or kind;
- that lacks a row named here, or has a binding, stretch or spine row not named here.

Besides the rows, the limits of sign-off gates that are no row of the spec live here
too, each typed once and read by its check (never by a command-line option):
BASE_FEED_BALANCE_MAX (kobias.signoff.base_feed, and through it the extraction's
verdict, kobias.signoff.pex).
Changing a line of this file is changing a limit: it is not done (a new row gets a new line).
"""
from __future__ import annotations

from dataclasses import dataclass

# Binding row id -> its line of the brief's list 'Binding rows for N=8, at 900 MHz',
# word for word (tests/test_spec.py holds these against ../shared/brief.md).
BRIEF_WORDS: dict[str, str] = {
    "gain_db": "gain >= 15 dB",
    "op1db_dbm": "OP1dB >= +6 dBm",
    "nf_db": "NF <= 6 dB",
    "icq_ma": "Icq <= 12 mA",
    "kmin": "K > 1 from 0.1 to 5 GHz",
    "vbe_shift_reduction_pct": "V_BE-shift reduction against the resistor-biased reference >= 25%",
}
# The brief's list is 'for N=8'.
BINDING_UNITS: tuple[int, ...] = (8,)


@dataclass(frozen=True)
class FrozenLimit:
    kind: str  # stretch or spine
    units: tuple[int, ...]
    measure: str
    limit: float
    sense: str  # min: figure >= limit (> if strict); max: figure <= limit (< if strict)
    strict: bool
    unit: str


# Each limit's reason is the row's milestone.reason (stretch) or basis (spine) in
# spec/driver.yaml; the figures here are those rows' limits at the milestone.
FROZEN: dict[str, FrozenLimit] = {
    # stretch rows of the brief (no brief figure; first limits from hand analysis)
    "pae_p1db_pct": FrozenLimit("stretch", (8,), "pae_p1db_pct", 25.0, "min", False, "%"),
    "ampm_p1db_deg": FrozenLimit("stretch", (8,), "ampm_p1db_deg", 5.0, "max", False, "deg"),
    "icq_drift_pct": FrozenLimit("stretch", (8,), "icq_drift_pct", 30.0, "max", False, "%"),
    "area_um2": FrozenLimit("stretch", (8,), "area_um2", 35000.0, "max", False, "um2"),
    # spine rows for N=8: the floor of the Icq window (OP1dB), extraction agreement
    "icq_floor_ma": FrozenLimit("spine", (8,), "icq_ma", 8.8, "min", False, "mA"),
    # spine row for N=8: Edwards-Sinsky mu over 0.1-5 GHz beside the brief's K (issue 16)
    "mu_min": FrozenLimit("spine", (8,), "mu_min", 1.0, "min", True, "1"),
    "n8_pex_icq_delta_pct": FrozenLimit("spine", (8,), "pex_icq_delta_pct", 5.0, "max", False, "%"),
    "n8_pex_gain_delta_db": FrozenLimit("spine", (8,), "pex_gain_delta_db", 1.0, "max", False, "dB"),
    # spine rows for N=1: the post-layout bench of one unit
    "n1_icq_ma": FrozenLimit("spine", (1,), "icq_ma", 1.5, "max", False, "mA"),
    "n1_gain_db": FrozenLimit("spine", (1,), "gain_db", 15.0, "min", False, "dB"),
    "n1_pex_icq_delta_pct": FrozenLimit("spine", (1,), "pex_icq_delta_pct", 5.0, "max", False, "%"),
    "n1_pex_gain_delta_db": FrozenLimit("spine", (1,), "pex_gain_delta_db", 1.0, "max", False, "dB"),
    # rows added by issue 24 (after the milestone, each with its own line): K and mu over
    # 0.1-5 GHz and over the spec's package sweep at N=8 and N=1, and N=1's own K and mu
    "pkg_kmin": FrozenLimit("spine", (8,), "pkg_kmin", 1.0, "min", True, "1"),
    "pkg_mu_min": FrozenLimit("spine", (8,), "pkg_mu_min", 1.0, "min", True, "1"),
    "n1_kmin": FrozenLimit("spine", (1,), "kmin", 1.0, "min", True, "1"),
    "n1_mu_min": FrozenLimit("spine", (1,), "mu_min", 1.0, "min", True, "1"),
    "n1_pkg_kmin": FrozenLimit("spine", (1,), "pkg_kmin", 1.0, "min", True, "1"),
    "n1_pkg_mu_min": FrozenLimit("spine", (1,), "pkg_mu_min", 1.0, "min", True, "1"),
    # row added by issue 25: OP1dB converged in the time step (the two finest step counts)
    "op1db_step_spread_db": FrozenLimit("spine", (8,), "op1db_step_spread_db", 0.1, "max", False, "dB"),
}


# Balanced base feed (issue 7): each unit's base-feed resistance (RFB's base head to the
# unit's base, two-point, every other node floating, from the extraction) within 10 %
# of the units' mean: worst |R - mean| / mean <= BASE_FEED_BALANCE_MAX. The brief gives
# no figure for it: 10 % is the project's, set when the extraction's verdict first held
# the balance (it was pex.py's BASE_FEED_TOL, the same value).
BASE_FEED_BALANCE_MAX = 0.10
