# OP1dB of the N=8 driver after extraction: the study behind VCAS 2.0 V and the high-pass damper (issue 25)

What this records: why OP1dB missed +6 dBm after extraction at wcs, what was tried, each
attempt with its figure, and what the design took. The design's own figures are the
figures step's (`make N=8`, build/n8/report.md and figures.json); the as-built table at
the end names the run that made it.

## How the study ran

- Netlists: the N=8 schematic and reduced extraction of commit 4a560bd (`make N=8`:
  build/n8/driver_n8.spice, pex/driver_n8.red.spice), and variants of them:
  - `docs/op1db_study/variant.py` scales ROS's length and the units' cascode width in a
    copy (schematic lines; in the extraction every unit finger on vg, with its drain and
    source areas);
  - `docs/op1db_study/variant2.py` adds a series R-C from rfout to vcc to a copy of the
    extraction (the added devices have no parasitics of their own), scales ROS and can
    widen the ballasts;
  - `docs/op1db_study/mk.py` writes an N=8 schematic with sizes replaced (the sizing's
    own derived sizes follow).
- OP1dB: `docs/op1db_study/study.py` (the survey's match, benches.design_match; a .tran
  point per Pin, 60 cycles, 64 points per cycle, a single-bin DFT over the last 10
  cycles on ngspice's interpolated grid; OP1dB 1 dB below the -30 dBm gain, linear
  between the bracketing points; the unit HBT's Vce swing printed) with `--vcas`
  setting the bench's cascode-gate supply. Later rows: `docs/op1db_study/conv.py`, which
  runs kobias.largesignal's own point (exact integration, settling check) at given step
  counts.
- Package sweep: `docs/op1db_study/pkgq.py` (the spec's sweep, kobias.package), the
  worst K and mu over the sweep and the band.
- "ext" below is the reduced extraction, "sch" the schematic; all at 27 C.

## Why it missed

At VCAS 1.8 V the unit HBT sat at Vce 0.51-0.63 V at rest (wcs) and swung to 0.24 V at
P1dB: the stack's knee is the HBT's saturation plus the ballast's drop plus the cascode,
which is in triode for most of the swing (it leaves saturation at Vd = VCAS - Vth, a
drain only 0.2-0.3 V below VCC). The kit's VBIC card makes .tran averages depend on the
step once the HBT saturates (../shared/notes), so the figure also fell with the step.
ROS (420 ohm) took 20 % of the output current from the load at every frequency.

| | sch typ | sch wcs | sch bcs | ext typ | ext wcs |
|---|---|---|---|---|---|
| VCAS 1.8 V, ROS 420 ohm (as issue 24 left it), OP1dB 64 points per cycle (dBm) | 6.51 (issue) | 6.06 (study.py; issue 6.06) | 6.79 (issue) | 6.21 (issue) | 5.81 (study.py; issue 5.80) |

"issue": the issue's own table (a Pin sweep written apart from the project); "study.py":
this study's runs.

## Attempts, each with its figure

1. **The cascode's gate voltage (VCAS), ROS 420 ohm.** sch wcs: 1.8 / 2.0 / 2.2 / 2.4 V
   6.06 / 6.63 / 6.74 / 6.56 dBm. ext wcs: 1.9 / 2.0 / 2.2 V 6.10 / 6.23 / 6.10 dBm; ext
   bcs: 1.9 / 2.0 V 6.48 / 6.25 dBm; ext typ 2.0 V 6.32 dBm. The fast MOS (bcs, low Vth)
   wants less, the slow one (wcs) more: 2.0 V is the best fixed value, 0.23 dB of margin
   at wcs. With 2.2 V, sch wcs 6.74 dBm converges (64 / 256 / 1024 points per cycle 6.737
   / 6.744 / 6.704); at 1.8 V it did not (the issue's table). AM-PM grows with VCAS (sch
   wcs -4.4 deg at 2.0 V, -5.8 at 2.2 V).
2. **The load line.** VCAS 2.0 V, sch wcs, R_L 80 / 90 / 100 (the bench's (VCC - 0.5 V) /
   I_out) / 115 / 130 ohm: 6.50 / 6.62 / 6.63 / 6.55 / 6.46 dBm. Flat: the bench's load
   line stays.
3. **The cascode's width with VCAS**, ROS 420 ohm, sch wcs (dBm):

   | W (um) \ VCAS | 1.8 | 1.9 | 2.0 | 2.1 |
   |---|---|---|---|---|
   | 60 (as drawn) | 6.06 | 6.41 | 6.63 | 6.73 |
   | 100 | 6.81 | 6.89 | 6.82 | 6.57 |
   | 150 | 6.92 | 6.77 | 6.38 | 5.91 |
   | 200 | 6.79 | 6.44 | 5.94 | 5.30 |

   ext (finger widths scaled in the extraction): W 150 um, VCAS 1.7 V with ROS x1.3: wcs
   6.60, bcs 6.61 dBm; VCAS 1.8 V: wcs 6.62, bcs 6.14. But a wider cascode puts more
   drain capacitance on rfout against vss, which a ground lead lifts: the package sweep's
   worst K on the schematic (wcs) fell from 1.079 to 0.55 (W 150 um, ROS as drawn) and
   0.48 (ROS x1.3); W 60 um with ROS x1.3 0.907. Not taken.
4. **ROS alone larger.** ext wcs, W 60 um, VCAS 1.8 / 1.9 V with ROS x1.3: 6.03 / 6.32 dBm
   (bcs 6.72 / 6.67), mu 1.051 / 1.054; the schematic's package K 0.907 (VCAS 1.9 V).
   ROS sets mu at 5 GHz (1.076 at 420 ohm, ext wcs), where the output's capacitance shorts
   it.
5. **Other sizes** (sch, VCAS 2.0 V, ROS 420 ohm, wcs / bcs, dBm): C1 3 x 3 / 6 x 6 um
   6.62 / 6.62 and 6.84 / 6.84 (10 x 10 um: 6.63 / 6.85); ballast 8 / 10 um wide (31 /
   23 ohm) 6.71 / 6.75 and 6.99 / 7.14, gain +1.1 / +1.8 dB; R_FB 2.8 / 3.2 kohm per unit
   6.55 / 6.50 and 6.77 / 6.72. Small: none taken.
6. **A high-pass damper beside ROS (taken).** RHP in series with CHP from rfout to vcc:
   little conductance at 900 MHz, much at 5 GHz where mu had its minimum, so ROS can be
   larger. ext wcs, VCAS 2.0 V, the damper without parasitics of its own (variant2.py):

   | ROS | RHP + CHP | OP1dB (dBm) | Kmin | mu | worst K over the package sweep |
   |---|---|---|---|---|---|
   | x1 (420 ohm) | none | 6.23 | 4.04 | 1.082 | -0.080 (as issue 24 left it, VCAS 1.8 V) |
   | x1.5 | 100 ohm + 14 um | 6.36 | 8.40 | 1.121 | 0.177 |
   | x1.5 | 70 ohm + 14 um | 6.41 | 7.50 | 1.121 | 0.198 |
   | x1.5 | 50 ohm + 12 um | 6.48 | 5.42 | 1.121 | 0.234 |
   | x1.5 | 100 ohm + 20 um | 5.98 | 15.38 | 1.121 | 0.076 |
   | x2 | 100 ohm + 14 um | 6.52 | 7.22 | 1.113 | 0.189 |
   | **x2** | **70 ohm + 14 um** | **6.56** | **6.37** | **1.111** | **0.212** |
   | x2 | 50 ohm + 12 um | 6.64 | 4.49 | 1.095 | 0.196 |
   | x2 | 100 ohm + 20 um | 6.10 | 13.70 | 1.117 | 0.081 |
   | x3 | 70 ohm + 14 um | 6.73 | 5.09 | 1.073 | 0.222 |
   | x3 | 50 ohm + 12 um | 6.81 | 3.46 | 1.062 | 0.157 |

   On the schematic the damper holds the whole package sweep: worst K 2.35 / 2.69 / 2.03
   (typ / wcs / bcs) and worst mu the ideal block's own (ROS x2, 70 ohm + 14 um), where
   ROS alone gave 1.079 / 1.031 (wcs): its RF current returns through vcc, not the ground
   lead, and it gives the output the 5 GHz conductance that the ground lead's analysis
   (docs/package_study.md) asked for. On the extraction the ground lead still wins (worst
   K about 0.2): the extraction's own capacitances from rfout and the units to vss
   (docs/package_study.md, attempt 12) are not reached by a damper to vcc.
   ROS x2 with 70 ohm + 14 um: ROS x3 gives 0.17 dB more but mu 1.073; x2 keeps mu where
   ROS alone had it with margin.

## The design taken, as built

VCAS 2.0 V (kobias/benches.py), ROS 840 ohm, RHP 70 ohm + CHP 14 x 14 um at N=8
(kobias/sizing.py: ros_unit, rhp_unit, chp_area_unit; kobias/cells/stab_cell.py). The
layout draws RHP and CHP in the stab_cell; `make sweep` of d308c7e: all 16 N DRC-clean,
LVS-matched and extracted (docs/sweep.md).

`make N=8` of commit bdd14c7 (build/n8/figures.json; the figures pipeline's Pin sweep,
kobias.largesignal, short form; OP1dB in dBm at 64 / 256 / 1024 points per cycle, the
lowest reported; the spread is the spec's op1db_step_spread_db, 256 against 1024):

| view | corner | OP1dB by step count | OP1dB | spread (dB) | PAE (%) | AM-PM (deg) | V_BE-shift reduction (%) | gain (dB) | NF (dB) | Kmin | mu | Icq (mA) | package K / mu |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | typ | 7.207 / 7.206 / 7.172 | 7.172 | 0.034 | 27.8 | -5.74 | 62.9 | 24.02 | 3.97 | 9.13 | 1.125 | 10.54 | 2.35 / 1.125 |
| schematic | wcs | 6.958 / 6.939 / 6.866 | 6.866 | 0.073 | 26.4 | -4.64 | 62.5 | 23.45 | 4.01 | 10.09 | 1.114 | 10.70 | 2.69 / 1.114 |
| schematic | bcs | 7.412 / 7.421 / 7.398 | 7.398 | 0.023 | 28.3 | -6.46 | 62.6 | 24.47 | 4.04 | 8.15 | 1.126 | 10.63 | 2.03 / 1.126 |
| extracted | typ | 6.694 / 6.693 / 6.660 | 6.660 | 0.033 | 25.7 | -6.81 | 60.2 | 23.93 | 4.62 | 5.94 | 1.118 | 10.18 | **0.18 / -0.35** |
| extracted | wcs | 6.556 / 6.545 / 6.489 | **6.489** | 0.056 | 25.2 | -5.58 | 60.6 | 23.32 | 4.64 | 6.72 | 1.110 | 10.30 | **0.13 / -0.34** |
| extracted | bcs | 6.678 / 6.682 / 6.674 | 6.674 | 0.008 | 25.1 | -7.49 | 59.0 | 24.43 | 4.71 | 5.23 | 1.120 | 10.29 | **0.25 / -0.34** |

The extracted view's agreement rows: Icq 3.7 %, gain on the schematic's board 0.63 dB
(limits 5 % and 1 dB). Every row of N=8 is met but the two package rows (bold); PAE meets
its 25 % stretch limit at every corner and view; AM-PM does not meet its 5 deg (it grows
with VCAS and with the damper: -3.6 deg at wcs on the schematic before, in the issue's
own measurement). `make N=8 large` of the working tree that became d308c7e (the same
design) drew the whole curves (build/n8/pinsweep.png, vbe.png); its OP1dB figures were
the same to the last digit.

Schematic wcs at finer steps (kobias.largesignal's own point, `python docs/op1db_study/conv.py
build/n8/driver_n8.spice wcs schematic -16,-15 256,1024,2048 6` on bdd14c7's build): 256 /
1024 / 2048 points per cycle 6.940 / 6.866 / 6.790 dBm. The spread of the two finest counts
the spec holds (256 and 1024) is within its 0.1 dB, but the figure still falls by about
0.075 dB per halving of the step past 1024 points per cycle: at P1dB the unit HBT still
reaches Vce 0.25-0.30 V at the current's peak (every attempt above left it there: the
1 dB point is where the HBT meets its knee), and the kit's card is step-dependent there.
Sign-off uses the card as installed; the lowest of the three counts is the figure, and
the margin at wcs after extraction (0.49 dB) is larger than the drift seen to 2048 points.

The extracted package rows stay NOT-YET-MET (docs/package_study.md), their worst K
raised from -0.080 to 0.13; at N=1 the damper brought the package rows in on both views.
