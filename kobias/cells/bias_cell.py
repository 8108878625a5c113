"""bias_cell: the linearising active bias of the linearization-bias paper (Fig. 2,
Sec. 2), scaled to N, but for its clamp T1 over T3 (bias_ref, drawn among the units:
kobias/tiler.py).

The clamp (bias_ref) holds Vref = 2 Vbe at T1's base (pins va and vref).
R1 feeds the clamp from vbias through the RC filter RF-CF, which keeps bias
noise out of the RF band. R2 (T1 collector to base) and R3 (T2 emitter to e3) set
by Eq. (1). T2, an emitter follower from vcc with one emitter per unit (split into
devices of at most 8 emitters), drives e3 through R3; RB bleeds e3 so T2 runs at a
fixed current per unit (without it T2 would carry only the units' base current,
1/900 of theirs), and sits after R3 so that R3 carries all of T2's current, as
Eq. (1) assumes. RFB feeds the units' base line from e3: the bias network's RF
termination of the base line is then RFB, a resistor of the size the units' input
can take, and not T2's emitter (tens of ohms, which took 17 dB of gain). CA and CR
bypass va and vref at RF, so the clamp's and R2's noise do not reach the base line
through T2 (they were 98 % of the output noise). C1 from the base line to e2 couples
RF into T2 so its base-emitter rectification lifts V_e2 under drive (Eq. 21); e2 is
RF-low, so only a few per cent of the base line's RF reaches T2: the V_BE shift is held
mostly by the follower's low DC resistance behind RFB. R4 || C2
in series with the RF input is the stability network at the base: R4 loads the input
below the band, C2 passes the band. Sizes and their reasons: kobias/sizing.py.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "base", "vbias", "vcc", "va", "vref", GROUND)


def bias_cell(s: Sizes) -> Cell:
    g = GROUND
    (r1w, r1l), (r2w, r2l), (r3w, r3l), (rbw, rbl), (rfw, rfl) = s.r1, s.r2, s.r3, s.rb, s.rfb
    t2 = [Device("QT2" + ("", "B", "C")[i], "npn13G2", ("vcc", "va", "e2", g), {"nx": nx})
          for i, nx in enumerate(s.t2_parts)]
    return Cell(
        name="bias_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("RF", "rppd", ("vbias", "vf", g), {"w": s.rf_w, "l": s.rf_l}),
            Device("CF", "cap_cmim", ("vf", g), {"w": s.cf_w, "l": s.cf_l}),
            Device("R1", "rppd", ("vf", "va", g), {"w": r1w, "l": r1l}),
            Device("R2", "rppd", ("va", "vref", g), {"w": r2w, "l": r2l}),
            *t2,
            Device("CA", "cap_cmim", ("va", g), {"w": s.ca_w, "l": s.ca_l}),
            Device("CR", "cap_cmim", ("vref", g), {"w": s.cr_w, "l": s.cr_w}),
            Device("R3", "rppd", ("e2", "e3", g), {"w": r3w, "l": r3l}),
            Device("RB", "rppd", ("e3", g, g), {"w": rbw, "l": rbl}),
            Device("RFB", "rppd", ("e3", "base", g), {"w": rfw, "l": rfl}),
            Device("C1", "cap_cmim", ("base", "e2"), {"w": s.c1_w, "l": s.c1_l}),
            Device("R4", "rppd", ("rfin", "base", g), {"w": s.r4_w, "l": s.r4_l}),
            Device("C2", "cap_cmim", ("rfin", "base"), {"w": s.c2_w, "l": s.c2_l}),
        ],
    )
