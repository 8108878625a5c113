"""Device sizes for an N-unit driver: the one place every size comes from.

First sizing (issue 2, the N=1 spine): a sound operating point, not yet the N=8
rows. Units are fixed. R2 and R3 keep Eq. (1) of the reference at every N; R2
(and with it R3) halves from N=1 to N>=2, where R3 reaches the narrowest rppd
that still draws it. The clamp and T2 do not scale with N yet: the N-scaling of
the bias cell comes with the N=8 design.
"""
from __future__ import annotations

from dataclasses import dataclass

N_MIN, N_MAX = 1, 16

# Forward current gain of npn13G2 near 0.5 mA per emitter at Vce 0.5-1 V
# (survey: 550-730); Eq. (1) uses it to set R3 from R2.
HFE_DESIGN = 600.0

RPPD_RSH = 260.0  # ohm/sq, typical
RPPD_REND = 35e-6  # ohm*m per end (35 ohm*um / w)


class SizingError(ValueError):
    pass


def check_units(n) -> int:
    """N as the user typed it -> int in 1..16, or a clear error."""
    try:
        v = int(str(n), 10)
    except (TypeError, ValueError):
        raise SizingError(f"units must be a whole number from {N_MIN} to {N_MAX}, got {n!r}") from None
    if not N_MIN <= v <= N_MAX:
        raise SizingError(f"units must be from {N_MIN} to {N_MAX}, got {v}")
    return v


def units_arg(text: str) -> int:
    """argparse `type=` for --units: check_units as an argparse error (exit 2)."""
    import argparse

    try:
        return check_units(text)
    except SizingError as e:
        raise argparse.ArgumentTypeError(str(e)) from None


def rppd_ohm(w: float, l: float) -> float:
    """Typical rppd value (the kit's symbol formula, b=0)."""
    return RPPD_RSH * l / (w + 6e-9) + 2 * RPPD_REND / w


def rppd_length(r: float, w: float, grid: float = 5e-9) -> float:
    """Length giving r at width w (typical), on the 5 nm grid."""
    l = (r - 2 * RPPD_REND / w) * (w + 6e-9) / RPPD_RSH
    if l < 0.5e-6:
        raise SizingError(f"rppd {r:.0f} ohm at w={w*1e6:.2f} um needs l<0.5 um")
    return round(l / grid) * grid


@dataclass(frozen=True)
class Sizes:
    n: int
    # unit cell: HBT, emitter ballast, cascode
    unit_nx: int = 2
    rbal_w: float = 6e-6  # ~35 ohm: 38 mV at 1.1 mA, gain margin at N=1 (4 um gave 15.0 dB at wcs)
    rbal_l: float = 0.6e-6
    cas_w: float = 60e-6
    cas_l: float = 0.45e-6
    cas_ng: int = 12
    # bias cell
    t1_nx: int = 1
    t3_nx: int = 1
    rf_w: float = 1e-6  # RC filter in the bias feed
    rf_l: float = 4e-6
    cf_w: float = 20e-6
    cf_l: float = 20e-6
    r1_w: float = 1e-6
    r1_l: float = 4e-6
    r2_w: float = 0.5e-6
    rb_w: float = 0.5e-6  # bleed from T2's emitter (keeps T2 near T1's density)
    rb_l: float = 20e-6
    c1_w: float = 10e-6  # C1 across R3: couples RF into T2 (reference, Sec. 2)
    c1_l: float = 10e-6
    r4_w: float = 1e-6  # stability R4 || C2 in series with the base
    r4_l: float = 3e-6
    c2_w: float = 25e-6
    c2_l: float = 25e-6

    t2_nx: int = 1

    @property
    def r2_l(self) -> float:
        target = 20e3 if self.n == 1 else 10e3
        return rppd_length(target, self.r2_w)

    @property
    def r2_ohm(self) -> float:
        return rppd_ohm(self.r2_w, self.r2_l)

    @property
    def r3_ohm(self) -> float:
        """Eq. (1): A_E(T2)/A_E(T1) = R2 / ((hFE + 1) R3)."""
        return self.r2_ohm * self.t1_nx / (self.t2_nx * (HFE_DESIGN + 1))

    @property
    def r3_w(self) -> float:
        """Narrowest width (2-16 um) at which R3 is at least 0.5 um long."""
        for w in (2e-6, 4e-6, 8e-6, 16e-6):
            if rppd_ohm(w, 0.5e-6) <= self.r3_ohm:
                return w
        raise SizingError(f"R3 of {self.r3_ohm:.1f} ohm is below what rppd 16 um wide can draw")

    @property
    def r3_l(self) -> float:
        return rppd_length(self.r3_ohm, self.r3_w)


def sizes_for(n) -> Sizes:
    return Sizes(n=check_units(n))
