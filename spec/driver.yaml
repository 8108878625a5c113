# kobias driver specification: the brief's table as data (loaded by kobias/spec.py).
#
# Source: shared/brief.md, written 2026-12-16 by the RF platform group. Every row of
# the brief's table stays here; a row is never deleted to make CI green.
#
# Row fields (all required but `basis` and `brief_row`; the loader rejects a row that
# lacks one):
#   id          unique snake name.
#   kind        binding  - a row of the brief's table; gates the release.
#               stretch  - a brief stretch row: measured and printed, gates nothing.
#               spine    - the project's own rows (not in the brief), at N=1 and N=8;
#                          they gate like binding rows and state their `basis`.
#               info     - a figure the report prints beside the rows (not from the
#                          brief): brief and limit null, strict false; it
#                          gates nothing and never stands in NOT-YET-MET. Its `sense`
#                          only picks the end printed (max: the highest measured).
#   brief_row   binding rows only, and required there: the brief's own words for the
#               row, copied from its list 'Binding rows for N=8, at 900 MHz'. The
#               loader reads relation (>= min, > min strict, <= max, < max strict),
#               figure (= brief), unit (after the figure; none = "1") and band
#               ("from 0.1 to 5 GHz" = frequency_hz [1e8, 5e9]) from them and refuses
#               a row that says otherwise (kobias/spec.py, parse_brief_row).
#   units       the array sizes N the row applies to; the checker applies to a build
#               of N units only the rows whose list holds N.
#   measure     the key of the figure in build/nN/figures.json (see kobias/spec.py).
#               Rows for different N may share a measure; rows for one N may not.
#   quantity    what is measured, in words.
#   brief       the brief's figure (binding rows); null where the brief gives none
#               (stretch rows), for spine rows and for info rows.
#   limit       the limit. It never changes: the first milestone fixed every limit
#               and there is no revision. A binding row's limit is the figure of its
#               brief_row; a stretch or spine row's limit, sense, strict, unit,
#               measure and units are its line of the frozen table in
#               kobias/limits.py, which the loader reads; a spec that differs, or
#               lacks a row of that table, is refused.
#   sense       min (figure must be >= limit) or max (figure must be <= limit).
#   strict      true: the limit itself fails (> or <). false: inclusive.
#   unit        dB, dBm, mA, uA, V, mV, mW, 1 (dimensionless), %, deg, um2.
#   frequency_hz  a number, [from, to] for a band (the worst over the band counts),
#               or null for DC and layout figures.
#   milestone   binding and stretch rows: the first milestone's decision, kept as
#               history: {decision, estimate, reason}. decision: confirmed (a binding
#               row at the brief's figure) or first-limit (a stretch row: the milestone
#               set its limit); estimate: the hand estimate in the row's unit
#               (kobias/estimates.py).
#   conditions  the bench's conditions. The lists `corners`, `temperatures_c` and
#               `extraction` are coverage axes: the checker wants a measurement at
#               every combination (figures.json conditions "corner", "temp_c",
#               "view") and holds the worst one against the limit. Gating rows name
#               typical plus at least two extreme corners.

schema: kobias-spec/1
brief: shared/brief.md (2026-12-16)

# No release has been cut. From the first release on (set this to true in the
# release commit) a binding or spine row not met fails CI, as the brief requires.
released: false

# The first milestone (brief: "The first milestone confirms or revises these figures from
# hand analysis, by a factor of 2 at most; they are fixed after that"). Done: every
# binding and stretch row carries its decision (milestone: decision, estimate, reason),
# the hand estimate it rests on is printed by `make analysis` (docs/hand_analysis.md)
# beside the brief's figure and the survey simulation. The limits are fixed from here
# on: kobias/limits.py holds them and the loader refuses any other.
milestone:
  done: true
  date: 2026-12-16
  report: docs/hand_analysis.md

# Corner sets: one section of each of the kit's corner libraries
# (libs.tech/ngspice/models/cornerHBT.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib).
corners:
  typ: {hbt: hbt_typ, mos: mos_tt, res: res_typ, cap: cap_typ}
  wcs: {hbt: hbt_wcs, mos: mos_ss, res: res_wcs, cap: cap_wcs}
  bcs: {hbt: hbt_bcs, mos: mos_ff, res: res_bcs, cap: cap_bcs}

# The package sweep (issue 24) of the rows pkg_kmin, pkg_mu_min, n1_pkg_kmin and
# n1_pkg_mu_min: the block between 50 ohm ports with a series lead inductance between
# each pin and its board node (rfin, rfout to the ports through the bench's ideal DC
# blocks, the ideal choke on the board side of rfout's lead; vcc, vcas, vbias to their
# ideal supplies) and one between the ground port (vss) and the board's ground
# (kobias/package.py, benches/package_sp.sp). The sweep's points:
#   - the ideal point: every lead 0;
#   - each pin alone at each value of pin_nh (every other lead 0);
#   - the ground alone at each value of ground_nh (every pin 0);
#   - all pins together at each value of pin_nh, with the ground at 0 and at each value
#     of ground_nh.
# The worst K and mu over 0.1-5 GHz and over every point is the rows' figure. pins: every
# port of kobias/interface.py but the ground, each once; values in nH, positive.
package:
  pins: [rfin, rfout, vcc, vcas, vbias]
  pin_nh: [0.5, 1.0, 2.0, 3.0]
  ground_nh: [0.1, 0.2, 0.3]

rows:
  # ---- Binding rows of the brief, N=8 at 900 MHz -------------------------------------
  - id: gain_db
    kind: binding
    brief_row: "gain >= 15 dB"
    units: [8]
    measure: gain_db
    quantity: small-signal transducer gain |S21| with the ideal external match and choke
    brief: 15.0
    limit: 15.0
    milestone:
      decision: confirmed
      estimate: 24.2
      reason: >-
        G_T = |N y21 t|^2 R_L (R_OS/(R_OS + R_L))^2 / Re Y_in with a conjugate input match (kobias/estimates.py gain_db, the network as sized after issue 16): 23.4 dB. The units alone would give 39 dB; R_FB (300 ohm at N=8, RF-low at e3) takes 91 % of the input power, and ROS costs 20 log(1 + R_L/R_OS) = 2.0 dB at the output. Before issue 16 the base line was loaded by T2's follower (R3 + r_e2, 41 ohm): 13.9 dB. Measured on the N=8 schematic 23.21 / 22.78 / 23.54 dB and extracted 23.34 / 22.86 / 23.71 dB (typ / wcs / bcs). 15 dB stands. Issue 25 (ROS 840 ohm with the high-pass damper RHP + CHP beside it, their loss at 900 MHz 1/724 ohm): 24.2 dB by the same formula.
    sense: min
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions: &n8
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]
      extraction: [schematic, extracted]

  - id: op1db_dbm
    kind: binding
    brief_row: "OP1dB >= +6 dBm"
    units: [8]
    measure: op1db_dbm
    quantity: output power at 1 dB gain compression, from the .tran Pin sweep
    brief: 6.0
    limit: 6.0
    milestone:
      decision: confirmed
      estimate: 5.64
      reason: >-
        Class A on the load line with ROS taking its share: P = (VCC - V_knee) I_out / 2 (R_OS/(R_OS + R_L))^2 = 4.8 dBm at 1.2 mA per unit (kobias/estimates.py op1db_dbm); 4.89 dBm with ROS at 420 ohm (issue 24, decap_cell). The survey bench's .tran gives more, from the current's rise under drive: 6.51 dBm on the N=8 schematic at typ (docs/survey_n8.json at the milestone; 6.53 dBm after issue 24's decap_cell and ROS at 420 ohm); ROS costs about 1.4 dB of it. 6 dBm stands, and it sets the spine row icq_floor_ma. Issue 25: term by term (kobias/estimates.py op1db_terms, docs/hand_analysis.md): current-limited 5.64 dBm with the output's loss at 724 ohm (ROS 840 ohm and the damper), knee-limited 6.56 dBm at VCAS 2.0 V; the .tran's class-AB lift carries it past the current limit.
    sense: min
    strict: false
    unit: dBm
    frequency_hz: 9.0e+8
    conditions: *n8

  # ---- Spine row for N=8: OP1dB converged in the time step (issue 25) --------------------
  - id: op1db_step_spread_db
    kind: spine
    units: [8]
    measure: op1db_step_spread_db
    quantity: >-
      |OP1dB at the finest step count - OP1dB at the next finer one| of the .tran Pin sweep
      (points per cycle: 64 and 256 in CI's short form, 64, 256 and 1024 in `make N=8
      large`), at each corner and view; op1db_dbm reports the lowest of them
    basis: >-
      0.1 dB. The kit's VBIC card makes .tran averages depend on the time step once the
      unit HBT saturates (the kit notes): before issue 25 the N=8 schematic's OP1dB at wcs
      fell 6.06 / 6.02 / 5.92 / 5.83 / 5.67 dBm from 64 to 4096 points per cycle, so a figure
      read at one step count was not a figure. 0.1 dB is the issue's bound for a converged
      OP1dB, a tenth of the 1 dB that defines the point; the row stands in NOT-YET-MET as
      not converged where the two finest counts differ by more.
    brief: null
    limit: 0.1
    sense: max
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions: *n8

  - id: nf_db
    kind: binding
    brief_row: "NF <= 6 dB"
    units: [8]
    measure: nf_db
    quantity: noise figure from .noise, 50 ohm source through the ideal match
    brief: 6.0
    limit: 6.0
    milestone:
      decision: confirmed
      estimate: 3.79
      reason: >-
        F = 1 + each generator's noise at the base line over the 290 K source's, conjugate match (kobias/estimates.py nf_db): 3.8 dB, R_FB's 4kT/R_FB the largest share (37 %), then the units, R4, the clamp through T2 (CA and CR bypass va and vref), RHS. Before issue 16 R2 and QT1 reached the base line through T2 with nothing bypassing va: 34.7 dB. Measured (.noise, 290 K source) on the N=8 schematic 3.97 / 4.01 / 4.04 dB and extracted 4.58 / 4.61 / 4.67 dB (typ / wcs / bcs). 6 dB stands.
    sense: max
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions: *n8

  - id: icq_ma
    kind: binding
    brief_row: "Icq <= 12 mA"
    units: [8]
    measure: icq_ma
    quantity: >-
      quiescent current, no RF input: the whole current the 1.5 V collector supply
      delivers, i.e. the units' choke path plus the collector of the bias follower T2,
      which hangs on the same supply
    brief: 12.0
    limit: 12.0
    milestone:
      decision: confirmed
      estimate: 10.36
      reason: >-
        The mirror of the sized bias cell: N (I_u + I_E2 h/(h+1)) with the units' base current's drop on R_FB in the loop: 10.4 mA; it leaves 13 % to the 12 mA row for corners and mismatch. Measured .op on the N=8 schematic 10.44 / 10.62 / 10.51 mA, extracted 10.07 / 10.20 / 10.17 mA (typ / wcs / bcs). 12 mA stands.
    sense: max
    strict: false
    unit: mA
    frequency_hz: null
    conditions: *n8

  - id: kmin
    kind: binding
    brief_row: "K > 1 from 0.1 to 5 GHz"
    units: [8]
    measure: kmin
    quantity: Rollett stability factor K, minimum over the band
    brief: 1.0
    limit: 1.0
    milestone:
      decision: confirmed
      estimate: 0.82
      reason: >-
        Hand two-port at 900 MHz with no credit for the cascode's isolation (y12 = j w N C_bc t) and g22 = 1/R_OS: K = (2 g11 g22 - Re y12 y21)/|y12 y21| = 1.23 (kobias/estimates.py kmin_with_shunt); 1.19 with ROS at 420 ohm (issue 24). Without ROS the output has no loss and K fell below 1 from 100 MHz (-8.4 before issue 16). Measured Kmin over 0.1-5 GHz on the N=8 schematic 8.46 / 8.10 / 8.83 and extracted 2.53 / 2.44 / 2.64 (typ / wcs / bcs). K > 1 stands. Issue 25: 0.82 with the output's loss at 900 MHz 1/724 ohm (ROS 840 ohm and the damper); this worst-case y12 gives the cascode no credit, and the measured Kmin stays far above 1.
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n8

  - id: vbe_shift_reduction_pct
    kind: binding
    brief_row: "V_BE-shift reduction against the resistor-biased reference >= 25%"
    units: [8]
    measure: vbe_shift_reduction_pct
    quantity: >-
      reduction of the DC V_BE shift against the resistor-biased reference,
      100 * (1 - |dV_BE(active)| / |dV_BE(resistor)|), dV_BE the cycle-average V_BE of one
      unit HBT (base to emitter at the device) from Pin -30 to -10 dBm; the reference
      (tiler.driver_resbias, the same units and stab_cell) at the driver's Icq
      (kobias/vbe_shift.py)
    brief: 25.0
    limit: 25.0
    milestone:
      decision: confirmed
      estimate: 71.8
      reason: >-
        Eq. (21) with R3 + R_FB, 3/2 di_be1 R2 - di_be2 (R3 + R_FB), against Eq. (20) with the reference's source resistance R_S + R_T || R_D, R_S = R3 + R_FB as in the active version: 72 % (kobias/estimates.py). The survey bench's .tran on the N=8 schematic gives 78.5 % at typ (docs/survey_n8.json at the milestone; 77.9 % after issue 24). 25 % stands.
    sense: min
    strict: false
    unit: "%"
    frequency_hz: 9.0e+8
    conditions:
      <<: *n8
      pin_dbm: [-30, -10]

  # ---- Spine row for N=8: the floor of the Icq window (the brief gives the ceiling) ----
  - id: icq_floor_ma
    kind: spine
    units: [8]
    measure: icq_ma
    quantity: >-
      quiescent current of the N=8 driver, no RF input, as row icq_ma (the whole current
      of the 1.5 V collector supply), held from below
    basis: >-
      8.8 mA. OP1dB >= +6 dBm (4.0 mW) needs, class A on the load line,
      I_out >= 2 P / (VCC - V_knee) = 2 x 4.0 mW / 1.0 V = 8.0 mA through the units,
      plus T2's collector current on the same supply (8 x 0.095 mA): 8.7 mA, rounded up.
      Below it the OP1dB row cannot be met; with the 12 mA row it is the window the bias
      must hold over corners (and a 4x error of R2 must leave it).
    brief: null
    limit: 8.8
    sense: min
    strict: false
    unit: mA
    frequency_hz: null
    conditions: *n8

  # ---- Spine row for N=8: the one-parameter stability test beside K (issue 16) --------
  - id: mu_min
    kind: spine
    units: [8]
    measure: mu_min
    quantity: >-
      Edwards-Sinsky stability factor over the band: the lower of the load-side mu and
      the source-side mu' at their minima over 0.1-5 GHz, 50 ohm ports, ideal choke
    basis: >-
      1, strict. K > 1 (the brief's row) is unconditional stability only together
      with |Delta| < 1; mu > 1 alone is the whole test (Edwards and Sinsky 1992), and
      mu - 1 reads as the distance from the Smith chart's centre to the nearest load
      (mu) or source (mu') that could make the block oscillate. Issue 16 asks for K > 1
      and mu > 1 from 0.1 to 5 GHz at every corner and view; the limit is the test's
      own bound, not a design margin, so it cannot be loosened or tightened.
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n8

  # ---- Spine rows for N=8: stable in a package (issue 24) -----------------------------
  - id: pkg_kmin
    kind: spine
    units: [8]
    measure: pkg_kmin
    quantity: >-
      Rollett K's minimum over 0.1-5 GHz and over every point of the package sweep (the
      spec's `package` section): the block between 50 ohm ports with a series lead
      inductance at each pin and at its ground, ideal choke and supplies on the board
    basis: >-
      1, strict: the brief's K > 1 from 0.1 to 5 GHz, held where the block will sit. K > 1
      with ideal supplies at the pins says nothing about the block on a board: a bond
      wire or package lead of 1 nH on vcas took the N=8 reduced extracted block of
      issue 24's start (no on-chip decoupling) to K = -0.42 at wcs, where the ideal
      supplies gave 2.27 (kobias/package.py's sweep_sparams on that netlist). The limit is
      the brief's row's own; the sweep's values are the spec's `package` section.
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n8

  - id: pkg_mu_min
    kind: spine
    units: [8]
    measure: pkg_mu_min
    quantity: >-
      the lower of Edwards-Sinsky's mu and mu' at their minima over 0.1-5 GHz and over
      every point of the package sweep, as pkg_kmin
    basis: >-
      1, strict: mu > 1 is the whole test of unconditional stability (row mu_min), held
      over the package sweep as pkg_kmin holds K (issue 24). The test's own bound, not a
      design margin.
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n8

  # ---- Spine rows for N=8: the extraction agrees with the schematic (as for N=1) -----
  - id: n8_pex_icq_delta_pct
    kind: spine
    units: [8]
    measure: pex_icq_delta_pct
    quantity: 100 * |Icq(extracted) - Icq(schematic)| / Icq(schematic), N=8
    basis: >-
      5 %, the basis of n1_pex_icq_delta_pct at N=8: the active bias and the rppd
      ballast set Icq, and an honest extraction only adds metal of a few ohm against
      them. Measured (issue 15, figures step): intact 2.24 typ, 2.65 wcs, 1.85 bcs %;
      one unit's base via stack cut, its extraction through the flow's figures step,
      13.4 typ, 13.8 wcs, 13.0 bcs %. A lost bias branch or a factor-2 resistor moves
      it by far more.
    brief: null
    limit: 5.0
    sense: max
    strict: false
    unit: "%"
    frequency_hz: null
    conditions:
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]

  - id: n8_pex_gain_delta_db
    kind: spine
    units: [8]
    measure: pex_gain_delta_db
    quantity: >-
      |gain(extracted) - gain(schematic)| at 900 MHz, N=8, both views on the ideal
      match designed for the schematic at that corner (a board is designed once)
    basis: >-
      1 dB, the basis of n1_pex_gain_delta_db at N=8: the wiring of eight units adds
      tens of fF against pF-level match and MIM capacitors and ohms against the
      ballast and the base; 1 dB still catches a factor-2 error in gm or load (6 dB)
      and a unit cut from its base feed. Measured (issue 15, figures step): intact
      0.50 typ, 0.48 wcs, 0.51 bcs dB on the schematic's board (0.006-0.017 dB with
      the extraction re-matched); one unit's base via stack cut 1.61 typ, 1.58 wcs,
      1.63 bcs dB (re-matched it would read 0.57 dB and pass: the load line grows by
      8/7 and wins half the loss back).
    brief: null
    limit: 1.0
    sense: max
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions:
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]

  # ---- Stretch rows of the brief: measured and printed, gate nothing -----------------
  # The brief gives no figure; the first milestone set each limit from hand analysis,
  # and it is fixed (kobias/limits.py).
  - id: pae_p1db_pct
    kind: stretch
    units: [8]
    measure: pae_p1db_pct
    quantity: power-added efficiency at the output 1 dB compression point
    brief: null
    limit: 25.0
    milestone:
      decision: first-limit
      estimate: 22.1
      reason: >-
        (P_out - P_in)/(VCC Icq + VBIAS I_R1) at the class-A P1dB: 6.8 dBm out, 15.6 mW from the 1.5 V supply and 1.0 mW from the bias feed give 29 %. The first limit is 25 %: the estimate less the part a real knee and bias noise filter take. As sized after issue 16 (R_FB, CA, CR and the stab_cell) the same hand formula gives 18.2, and 18.5 with ROS at 420 ohm (issue 24); the first limit is fixed and stands. Issue 25 (ROS 840 ohm and the damper): 22.1.
    sense: min
    strict: false
    unit: "%"
    frequency_hz: 9.0e+8
    conditions: *n8

  - id: ampm_p1db_deg
    kind: stretch
    units: [8]
    measure: ampm_p1db_deg
    quantity: magnitude of the AM-PM conversion (phase change of S21 from small signal) at P1dB
    brief: null
    limit: 5.0
    milestone:
      decision: first-limit
      estimate: 0.55
      reason: >-
        The hand model's AM-PM comes from the bias-dependent C_pi and input impedance against a match fixed at the quiescent point, with the units' current up by the 39 % rectification at the current-clip edge: 0.03 deg at 900 MHz (f_T is far above). It leaves out the output capacitance's swing along the load line, which the hand model does not hold; the first limit, 5 deg, is half the step the brief allows for a phase revision. As sized after issue 16 (R_FB, CA, CR and the stab_cell) the same hand formula gives 0.55; the first limit is fixed and stands.
    sense: max
    strict: false
    unit: deg
    frequency_hz: 9.0e+8
    conditions: *n8

  - id: icq_drift_pct
    kind: stretch
    units: [8]
    measure: icq_drift_pct
    quantity: largest |Icq(T) - Icq(27 C)| / Icq(27 C) for T from -40 to 125 C
    brief: null
    limit: 30.0
    milestone:
      decision: first-limit
      estimate: 28.9
      reason: >-
        Eq. (8) with the card's I_S(T) and the rppd's TC1 (170 ppm/K) and the units by the mirror: Icq moves -19 % at -40 C and +29 % at 125 C. The clamp fed from the fixed 2.5 V through R1 sets that: the first limit is 30 %. As sized after issue 16 (R_FB, CA, CR and the stab_cell) the same hand formula gives 28.9; the first limit is fixed and stands.
    sense: max
    strict: false
    unit: "%"
    frequency_hz: null
    conditions:
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperature_range_c: [-40, 125]
      extraction: [schematic, extracted]

  - id: area_um2
    kind: stretch
    units: [8]
    measure: area_um2
    quantity: bounding-box area of the array layout (units, dummies, bias cell, guard ring)
    brief: null
    limit: 35000.0
    milestone:
      decision: first-limit
      estimate: 75938.0
      reason: >-
        The drawn device area of units, dummies and bias cell (3116 um2 at N=8) times 10, a designer's rule of thumb for a routed analog block (not a measurement): 31,160 um2. The first limit is 35,000 um2. Today's single-row layout is 90,021 um2. As sized after issue 16 (R_FB, CA, CR and the stab_cell) the same hand formula gives 62775.0; with decap_cell (issue 24: its 12,000 um2 of MIM at N=8 counted at its drawn area) 74069.0; the first limit is fixed and stands. Issue 25 (RHP and CHP in the stab_cell): 75938.0.
    sense: max
    strict: false
    unit: um2
    frequency_hz: null
    conditions: {}

  # ---- Info rows: printed beside the rows, no limit, gate nothing ----------------------
  # The bias feed's current and the total DC power, at the corners, temperatures and
  # views of the Icq row of the same N (same anchors), so they read against it.
  - id: ibias_ma
    kind: info
    units: [8]
    measure: ibias_ma
    quantity: current drawn from the 2.5 V bias-feed supply vbias, no RF input
    brief: null
    limit: null
    sense: max
    strict: false
    unit: mA
    frequency_hz: null
    conditions: *n8

  - id: pdc_mw
    kind: info
    units: [8]
    measure: pdc_mw
    quantity: >-
      total DC power from the three supplies, no RF input:
      VCC*I(VCC) + VCAS*I(VCAS) + VBIAS*I(VBIAS)
    brief: null
    limit: null
    sense: max
    strict: false
    unit: mW
    frequency_hz: null
    conditions: *n8

  # ---- Spine rows: the N=1 post-layout bench (the project's own, not the brief's) ----
  - id: n1_icq_ma
    kind: spine
    units: [1]
    measure: icq_ma
    quantity: >-
      quiescent current of the N=1 driver, no RF input: the whole current the 1.5 V
      collector supply delivers, i.e. the unit's choke path plus the collector of the
      bias follower T2, which hangs on the same supply
    basis: >-
      The brief's 12 mA for N=8 shared by 8 units (the bias cell scales with N),
      so 1.5 mA for one unit.
    brief: null
    limit: 1.5
    sense: max
    strict: false
    unit: mA
    frequency_hz: null
    conditions: &n1
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]
      extraction: [schematic, extracted]

  - id: n1_gain_db
    kind: spine
    units: [1]
    measure: gain_db
    quantity: small-signal transducer gain |S21| of the N=1 driver with the ideal match
    basis: >-
      The brief's 15 dB for N=8: with the match scaled to N, gain does not depend
      on N to first order, so one unit must reach it too.
    brief: null
    limit: 15.0
    sense: min
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions: *n1

  - id: n1_pex_icq_delta_pct
    kind: spine
    units: [1]
    measure: pex_icq_delta_pct
    quantity: 100 * |Icq(extracted) - Icq(schematic)| / Icq(schematic), N=1
    basis: >-
      5 %. Icq is set by the active bias and the rppd ballast; extraction only adds
      metal series resistance of a few ohm against a ballast of hundreds, so an
      honest extraction moves Icq by 1-2 % (measured, issue 15: 1.55 typ, 1.78 wcs,
      1.31 bcs %). 5 % leaves room for that and is still far below what an
      extraction fault does (the known npn13G2 emitter fault drops Ic by seven
      decades; a lost unit or a factor-2 resistor moves it by 50 %+).
    brief: null
    limit: 5.0
    sense: max
    strict: false
    unit: "%"
    frequency_hz: null
    conditions:
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]

  - id: n1_pex_gain_delta_db
    kind: spine
    units: [1]
    measure: pex_gain_delta_db
    quantity: >-
      |gain(extracted) - gain(schematic)| at 900 MHz, N=1, both views on the ideal
      match designed for the schematic at that corner (a board is designed once)
    basis: >-
      1 dB. At 900 MHz the extracted wiring adds tens of fF against pF-level match
      and MIM capacitors and a few ohm against the emitter ballast, worth a few
      tenths of a dB. 1 dB still catches a factor-2 error in gm or load (6 dB) and
      is one sixth of the 6 dB a factor of 2 in gain makes. Measured (issue 15, on
      the schematic's board): 0.97 typ, 0.92 wcs, 1.007 bcs dB -- NOT MET at bcs
      (0.38-0.48 dB re-matched). Where it goes (kobias.pexloss, bcs): the C of the
      bias reference's vref (51 fF, 0.26 dB), of the base line (122 fF, 0.23 dB),
      of rfin (55 fF, 0.13 dB), and the extracted output susceptance (0.49 against
      0.16 mS) that the schematic's output match does not tune out; the bias
      network on the RF path is issue 16's.
    brief: null
    limit: 1.0
    sense: max
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions:
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]

  # ---- Spine rows for N=1: stable with ideal supplies and in a package (issue 24) -----
  - id: n1_kmin
    kind: spine
    units: [1]
    measure: kmin
    quantity: Rollett stability factor K of the N=1 driver, minimum over the band, ideal choke and supplies
    basis: >-
      1, strict: the brief's K > 1 from 0.1 to 5 GHz, held for one unit as for eight (the
      N=1 block is the spine's first sign-off; its K was measured and printed unused
      before issue 24).
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n1

  - id: n1_mu_min
    kind: spine
    units: [1]
    measure: mu_min
    quantity: >-
      the lower of Edwards-Sinsky's mu and mu' of the N=1 driver at their minima over
      0.1-5 GHz, ideal choke and supplies
    basis: >-
      1, strict: the row mu_min for one unit; mu > 1 is the whole test of unconditional
      stability, its own bound.
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n1

  - id: n1_pkg_kmin
    kind: spine
    units: [1]
    measure: pkg_kmin
    quantity: >-
      Rollett K of the N=1 driver, minimum over 0.1-5 GHz and over every point of the
      package sweep (the spec's `package` section), as pkg_kmin
    basis: >-
      1, strict: the row pkg_kmin for one unit (issue 24): K > 1 from 0.1 to 5 GHz where
      the block will sit, with a lead at each pin and at its ground.
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n1

  - id: n1_pkg_mu_min
    kind: spine
    units: [1]
    measure: pkg_mu_min
    quantity: >-
      the lower of mu and mu' of the N=1 driver at their minima over 0.1-5 GHz and over
      every point of the package sweep, as pkg_mu_min
    basis: >-
      1, strict: the row pkg_mu_min for one unit (issue 24); mu > 1 is the whole test of
      unconditional stability, its own bound.
    brief: null
    limit: 1.0
    sense: min
    strict: true
    unit: "1"
    frequency_hz: [1.0e+8, 5.0e+9]
    conditions: *n1

  # ---- Info rows for N=1 (as the N=8 ones, at the conditions of n1_icq_ma) -----------
  - id: n1_ibias_ma
    kind: info
    units: [1]
    measure: ibias_ma
    quantity: current the N=1 driver draws from the 2.5 V bias-feed supply vbias, no RF input
    brief: null
    limit: null
    sense: max
    strict: false
    unit: mA
    frequency_hz: null
    conditions: *n1

  - id: n1_pdc_mw
    kind: info
    units: [1]
    measure: pdc_mw
    quantity: >-
      total DC power of the N=1 driver from the three supplies, no RF input:
      VCC*I(VCC) + VCAS*I(VCAS) + VBIAS*I(VBIAS)
    brief: null
    limit: null
    sense: max
    strict: false
    unit: mW
    frequency_hz: null
    conditions: *n1
