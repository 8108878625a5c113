# The driver in a package: the study behind decap_cell and the ground lead (issue 24)

What this records: how the N=8 driver of commit f12e55f behaves with package lead
inductances on its pins, what the decoupling of decap_cell was sized from, and three and
more recorded attempts at the ground lead, each with its figure. The figures of the
design as built (K and mu over the package sweep on the schematic and the reduced
extracted view, per corner) are the figures step's (`make N=8`, build/n8/report.md); this
page is the design study that chose the sizes.

## How the study ran

- Netlists: build/n8/driver_n8.spice and build/n8/pex/driver_n8.red.spice of commit
  f12e55f (`make N=8`), the ground renamed by `sed -E 's/\bgnd\b/vss/g'` (ngspice takes a
  node named gnd for its global ground, so a lead on it changed nothing), the studied
  devices added inside driver_n8's subcircuit (docs/package_study/mod.py; a series device
  on a pin renames the subcircuit's port to `<pin>_p`). The N=1 rows below used the
  same files of a build of the renamed source before decap_cell (`make N=1`).
- Bench (docs/package_study/pkg.py): the block between 50 ohm ports (ngspice `sp`,
  197 points 0.1-5 GHz, the K row's grid) through ideal DC blocks, the ideal choke from
  the board's VCC to rfout's board side, a series inductor from each pin to its board
  node (rfin, rfout: the ports; vcc, vcas, vbias: ideal supplies 1.5, 1.8, 2.5 V) and one
  from vss to node 0, one deck per netlist and corner, `alter` of the inductors and one
  `sp` per sweep point. K is Rollett's, mu the lower of Edwards-Sinsky's mu and mu'.
- Sweep (docs/package_study/e5.py cs2): the ideal point; each pin alone at 0.5, 1, 2 and
  3 nH; the ground alone at each ground value; all five pins together at each pin value
  with the ground at 0 and at each ground value. "worst" below is the minimum over the
  band and the sweep.
- Gain (GT, dB) is benches.design_match's at 900 MHz with the ideal pins' S and the
  output's DC current 9.6 mA; OP1dB (docs/package_study/op1.py) is the survey bench's
  .tran point (kobias.survey.tran_point, 64 points per cycle) at -30 dBm and from -21 to
  -10 dBm in 1 dB steps, schematic, typ: 6.56 dBm for the f12e55f netlist (the survey's
  2 dB steps give 6.51).

## Before: the pins' leads

Reduced extracted N=8, wcs, no decoupling: 1 nH on vcas alone K = -0.42 at 4.60 GHz (mu
0.38), 3 nH K = -1.02; 3 nH on vcc alone K = 1.20; rfin, rfout or vbias at 3 nH leave K
at 2.27; 0.1 nH on the ground K = 0.92, 0.3 nH K = 0.39. Schematic, typ: 3 nH on vcas
K = -1.13. The cascode's gates reach an RF ground only through the vcas pin.

## The vcas decoupling (decap_cell), reduced extracted N=8, wcs

| on vcas | ideal-pin K | worst K (pins' sweep, no ground lead) | worst mu | worst K with 0.3 nH on the ground |
|---|---|---|---|---|
| nothing | 2.27 | -1.02 | -1.12 | 0.39 (ground alone) |
| CD 80 x 80 um to vss alone | 2.27 | | | -1.24 (all pins 0.5 nH); bcs -1.34 (ground alone) |
| CD 80 x 80 um with 4 x 1 um rppd in series | 2.27 | -0.10 (all pins 3 nH) | 0.098 | |
| RG 1.2 kohm series, CD 40 x 40 um at the gates | 2.75 | 1.74 | 1.040 | 0.058 (ground alone), -0.017 (all pins 3 nH) |
| RG 4.3 kohm, CD 20 x 20 um | 2.37 | 2.20 | 1.084 | 0.14 (all pins 3 nH; typ 0.17) |
| RG 4.3 kohm, CD 110 x 110 um (18 pF) | 2.39 | | | -0.09 (all pins 3 nH) |

CD alone resonates with the lead (and with the ground lead: 10 pF and 0.3 nH); RG, far
above the lead's reactance over the band, leaves the gates to CD whatever the package.
CD's size is set by OP1dB, not by K: the gates must be an RF ground at 900 MHz, or the
drain swing moves them through C_gd under drive. Survey bench (N=8 schematic, typ, the
survey's .tran, `python -m kobias.survey --units 8`): 6.512 dBm at f12e55f; RG 4.3 kohm
with CD 20 x 20 um 4.950 dBm; with CD 1500 um2 per unit (18 pF) 6.469 dBm; with ROS 5 %
higher as well (420 ohm) 6.526 dBm, gain 23.30 dB, Kmin 7.27, NF 3.97 dB, V_BE-shift
reduction 77.8 % (78.5 % at f12e55f). The 4.950 and 6.469 dBm sizings ran on the working tree
between f12e55f and 1d7f336 and were never committed; 1d7f336's own `make survey` gives
6.528 dBm (docs/survey_n8.json). Between, with the study's 1 dB steps: CD 40 / 60 /
80 / 110 um square 6.19 / 6.39 / 6.47 / 6.51 dBm against 6.56 without.
The CD and RG steps that chose the sizes are in kobias/sizing.py beside rg_l and
cd_area_unit. With RG and CD the vcas lead no longer moves K or mu at any value of the
sweep. vbias: the feed filter RF-CF of bias_cell already decouples it (3 nH on vbias
leaves K and mu as they are). vcc: a 60 x 60 um bypass to vss took the ground lead's K
from 0.16 to -0.46 at 0.2 nH (it hands ROS's RF current to the ground lead), a 30 x 30
um one with about 40 ohm in series (schematic with 300 fF on rfout) from 0.52 to 0.41 at
0.3 nH; 3 nH on vcc alone leaves K at 1.74 without one. So vcc gets none.

N=1 (RG 4.3 kohm, CD 7.07 x 7.07 um), ground up to 0.3 nH: schematic worst K 7.15, mu
1.016 (0.1 GHz, ideal pins); reduced extracted worst K 1.63 (wcs), mu 1.014 (wcs).

## As built

decap_cell: RG 1.2 kohm (rppd 0.5 x 2 um: 4.3 kohm made RG CD 77 ns at N=8 and left the
Icq check's .tran from zero unsettled after 200 ns), CD 1500 um2 per unit in squares of at
most 5000 um2 (N=8: three of 63.245 um, 18 pF), ROS 420 ohm at N=8. `make N=8` and `make
N=1` of commit 1d7f336 (the figures step, reduced
extracted view; build/nN/report.md):

| N | view | ideal-pin K (wcs) | worst K over the sweep | worst mu | where |
|---|---|---|---|---|---|
| 8 | schematic | 7.10 | 1.079 (wcs) | 1.031 (wcs) | every pin at 3 nH with 0.3 nH on vss; vss 0.3 nH |
| 8 | extracted | 3.81 | -0.080 (wcs) | -0.347 (wcs) | every pin at 3 nH with 0.3 nH on vss |
| 1 | schematic | 23.5 | 6.30 (bcs) | 1.016 | 0.1 GHz, every point (the ideal block's own) |
| 1 | extracted | 8.87 | 0.635 (wcs) | 0.921 (wcs) | every pin at 3 nH with 0.3 nH on vss |

N=8 extracted, wcs, the ground alone: K 0.27 / 0.055 / -0.017 at 0.1 / 0.2 / 0.3 nH. N=1
extracted, wcs: K 2.24 / 1.035 / 0.65 (the ground alone), 1.008 with every pin at 3 nH
and 0.2 nH on vss. Every pin lead alone leaves K above 1 at both N and views: the vcas
lead no longer moves K at all.

## Since issue 25: the high-pass damper

Issue 25 doubled ROS (840 ohm at N=8) and put a high-pass damper, RHP in series with CHP,
from rfout to vcc beside it (70 ohm and 14 x 14 um at N=8; it scales as ROS does), for
OP1dB (docs/op1db_study.md). Its 5 GHz conductance is the output conductance the analysis
below asks for, and its RF current returns through vcc, not the ground lead. The
figures step of the working tree before issue 25's first commit (`make N=8`, `make N=1`,
VCAS 2.0 V), worst over the sweep and the band:

| N | view | worst K (typ / wcs / bcs) | worst mu (typ / wcs / bcs) | where |
|---|---|---|---|---|
| 8 | schematic | 2.35 / 2.69 / 2.03 | 1.125 / 1.114 / 1.126 | vss 0.3 nH (K); one pin at 3 nH (mu: the ideal block's own) |
| 8 | extracted | **0.18 / 0.13 / 0.25** | **-0.35 / -0.34 / -0.34** | every pin at 3 nH with 0.3 nH on vss |
| 1 | schematic | 12.5 / 14.8 / 10.2 | 1.015 / 1.014 / 1.017 | vss 0.3 nH; the ideal block's own mu |
| 1 | extracted | 2.02 / 2.35 / 1.71 | 1.015 / 1.014 / 1.017 | vss 0.3 nH; the ideal block's own mu |

At N=1 the package rows are met on both views; at N=8 the schematic holds the sweep
with margin and the extraction still does not: its own capacitances from rfout and the
units to vss (attempt 12 below) are not reached by a damper to vcc. pkg_kmin and
pkg_mu_min (N=8) stand in NOT-YET-MET with these figures.

## The ground lead at N=8: analysis

With the supply pins decoupled the block is a three-terminal amplifier (rfin, rfout,
vss) and the ground lead is common to both ports: Z' = Z + jwL_g [[1,1],[1,1]]. With
|Z12| small, Z12' is about jwL_g, and K >= 1 needs, near enough,
2 R11 R22 >= w L_g (|Z21| - Im Z21). At 5 GHz, 0.2 nH is 6.3 ohm; |Z21| (i into rfin to
v at rfout, output open) is of the order of gm |Z_be| |Z_out|, about 0.37 S x 26 ohm x
100 ohm = 1 kohm; R22 is small because the output is capacitive there:
R22 = G / (G^2 + B^2) with ROS's G = 2.5 mS and B = w C_out. The extraction adds about
0.30 pF from rfout to vss (the reduced network's rfout-vss capacitors sum
to 304 fF), B = 9.4 mS at 5 GHz, so R22 falls to 26 ohm: 2 R11 R22 stays far below
w L_g |Z21|. The same 300 fF added to the schematic takes its K at 0.3 nH from 1.31 to
0.52 (wcs). Moved from vss to the board's ground in a copy of the extraction, the
rfout-vss capacitors alone raise K at 0.3 nH from 0.058 to 0.39, all capacitors to vss
to 0.80. Shorting the extracted gate network's resistors leaves it at 0.094: the path is
the output's capacitance to the lifted ground, and the remedy is output conductance at
5 GHz (R22), which a first-order network cannot give without giving some at 900 MHz.

## The ground lead at N=8: attempts (reduced extracted unless named)

| # | change (with RG, CD) | worst K over the sweep with the ground at | gain / OP1dB cost |
|---|---|---|---|
| 1 | none (RG 1.2 kohm, CD 40 x 40 um) | all pins 3 nH and 0.1 / 0.2 / 0.3 nH: 0.31 / 0.071 / -0.017; ground alone 0.48 / 0.16 / 0.058 (wcs) | none |
| 2 | vcc bypass 60 x 60 um to vss | ground alone 0.1 / 0.2 / 0.3 nH: 0.096 / -0.46 / -0.83 | worse |
| 3 | base line to vss, 25 x 25 / 40 x 40 um MIM (schematic + 300 fF on rfout) | 0.3 nH: 0.065 / 0.030 | worse |
| 4 | rfin to vss, 56 ohm + 20 x 20 um | 0.3 nH: 0.34 | GT -1.4 dB |
| 5 | rfout to vss, 56 ohm + 25 x 25 um (0.94 pF) | ground alone 0.3 nH: 0.90; sweep to 0.1 nH: 1.64 (bcs), to 0.2 nH: 0.90 (bcs) | GT -1.3 dB (wcs) |
| 6 | as 5 with ROS 800 ohm (2 x) | to 0.2 nH: 0.86 (bcs), 1.08 (wcs) | GT -0.5 dB, OP1dB 6.11 dBm (-0.45 dB) |
| 7 | rfout to vss, 50 ohm + 30 x 30 um (1.35 pF), ROS 1 kohm | to 0.2 nH: 1.055 (bcs), mu 1.016 | GT -1.2 dB (wcs), OP1dB 5.73 dBm (-0.83 dB) |
| 8 | rfout to vss, 25 ohm + 20 or 25 um square, ROS 800 ohm | to 0.2 nH: 0.30 / 0.58 (bcs) | GT +0.6 / +0.2 dB (wcs) |
| 9 | as 7 without ROS | 0.1 GHz: K 0.61 (typ), 0.05 (bcs) with ideal pins | ROS is what holds K at 0.1 GHz |
| 10 | RG alone (no CD) | 0.3 nH: 0.475 (typ); ideal-pin schematic K 1.10 | none |
| 11 | as built, 2 / 5 / 10 ohm in series with CD (the cascode's classic gate damper) | ground alone 0.3 nH: 0.020 / 0.039 / 0.074 (0.011 without); schematic 1.10 / 1.06 / 1.00 | ideal-pin K 1.59 / 1.48 / 1.35 (1.71 without) |
| 12 | as built, the rfout-vss capacitors of the extraction moved to the board's ground | ground alone 0.1 / 0.2 / 0.3 nH: 0.99 / 0.49 / 0.31 (every vss capacitor moved: 1.34 / 0.81 / 0.59); the drain junctions dropped (ad, pd = 0) lower it a little (0.34 / 0.051 / -0.042) | a diagnosis, not a design |
| 13 | as built, a series R-L-C trap from rfout to vss resonant near 5 GHz, with an ideal inductor (a study of what an on-chip spiral could do, not a design) | 1 nH, 1 pF, 30 ohm: the whole sweep 1.29 (wcs), mu 1.066; 2 nH, 0.5 pF, 50 / 25 ohm: 0.99 / 0.65 | OP1dB 6.18 / 6.41 dBm against 6.56 (-0.38 / -0.16 dB), GT -0.6 / -0.2 dB (schematic, typ / wcs) |

Rows 1-10 ran on the f12e55f netlists with the devices added, rows 11-13 on the issue-24
build's (`make N=8`: build/n8/driver_n8.spice and pex/driver_n8.red.spice). Each row's
command: `python docs/package_study/e5.py '<study(...) call>'` (rows 11-13: e6.py, e7.py's
capmove and add_rd, e6.py's study with the trap's three lines) on those netlists (row 6 and 7's OP1dB: `python
docs/package_study/op1.py <netlist>`).

What the attempts show: the package rows at N=8 after extraction need an output damper
of about 2.4 mS at 900 MHz (rows 6-7) to hold K > 1 with 0.2 nH on the ground, and that
costs 0.45-0.83 dB of OP1dB; even a resonant trap with an ideal inductor (row 13), which
holds the whole sweep to 0.3 nH, costs 0.38 dB, a binding row already without margin (6.51 dBm against 6,
and not met after extraction at wcs: issue 25). The issue asks for OP1dB no worse than
today's, so the design keeps RG and CD alone, and the package rows of the extracted
view stand in NOT-YET-MET with their figures at N=8 and N=1 (the table above). CD itself
costs ground margin (it ties the gates to the lifted vss): N=1 extracted at 0.3 nH held
K 1.63 with a 7 x 7 um CD and 0.63 with the 39 x 39 um that OP1dB asks for; cutting CD
altogether (RG kept) gave 2.7. On the layout: the N=1 build's GDS with CD cut
(tests/faults/gds_decap_cut.py on a copy; LVS fails on it), extracted by
`python -m kobias.signoff.pex` (its check fails on the missing device, the netlist is
written), and the spec's sweep at wcs on the full extracted network
(docs/package_study/cut_pkg.py): worst K 1.211, mu 1.005 with CD cut, against 0.636 and
0.921 for the intact layout (commit 1d7f336's `make N=1`). A cut CD passes the package rows that the intact block
misses; LVS is what catches it (fault_decap_cut_package_row stands in NOT-YET-MET). The
trade is OP1dB's, a binding row's. The output network
is issue 25's to redesign (a stability network that costs less output power than ROS);
the ground lead's margin is a term of that design. The schematic view and N=1 meet the
package rows up to 0.3 nH on the ground.
