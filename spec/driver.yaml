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
#               spine    - the project's own N=1 post-layout rows (not in the brief);
#                          they gate like binding rows and state their `basis`.
#               info     - a figure the report prints beside the rows (not from the
#                          brief): brief, limit and revision null, strict false; it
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
#   brief       the brief's figure, kept beside any revision. null only where the
#               brief gives none (stretch rows) or for spine rows.
#   limit       the limit in force: equal to `brief` until a written revision, then
#               equal to revision.limit.
#   revision    null, or {limit, reason}: one revision at most, at the first milestone
#               and from hand analysis, by a factor of 2 at most (6 dB for dB/dBm
#               rows, 10 degrees for deg rows, x2 or /2 for linear rows). For a
#               stretch row without a brief figure, the revision sets its first limit.
#   sense       min (figure must be >= limit) or max (figure must be <= limit).
#   strict      true: the limit itself fails (> or <). false: inclusive.
#   unit        dB, dBm, mA, uA, V, mV, mW, 1 (dimensionless), %, deg, um2.
#   frequency_hz  a number, [from, to] for a band (the worst over the band counts),
#               or null for DC and layout figures.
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

# Corner sets: one section of each of the kit's corner libraries
# (libs.tech/ngspice/models/cornerHBT.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib).
corners:
  typ: {hbt: hbt_typ, mos: mos_tt, res: res_typ, cap: cap_typ}
  wcs: {hbt: hbt_wcs, mos: mos_ss, res: res_wcs, cap: cap_wcs}
  bcs: {hbt: hbt_bcs, mos: mos_ff, res: res_bcs, cap: cap_bcs}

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
    revision: null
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
    revision: null
    sense: min
    strict: false
    unit: dBm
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
    revision: null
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
    revision: null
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
    revision: null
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
      reduction of the DC base-voltage shift against the resistor-biased reference,
      100 * (1 - |dVB(active)| / |dVB(resistor)|), dVB taken from Pin -30 to -10 dBm
    brief: 25.0
    limit: 25.0
    revision: null
    sense: min
    strict: false
    unit: "%"
    frequency_hz: 9.0e+8
    conditions:
      <<: *n8
      pin_dbm: [-30, -10]

  # ---- Stretch rows of the brief: measured and printed, gate nothing -----------------
  # The brief gives no figure; the limit is to be set at the first milestone from hand
  # analysis (as the one revision), and is fixed after that.
  - id: pae_p1db_pct
    kind: stretch
    units: [8]
    measure: pae_p1db_pct
    quantity: power-added efficiency at the output 1 dB compression point
    brief: null
    limit: null
    revision: null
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
    limit: null
    revision: null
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
    limit: null
    revision: null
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
    limit: null
    revision: null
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
    revision: null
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
    revision: null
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
    revision: null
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
    revision: null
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
      honest extraction moves Icq by 1-2 %. 5 % leaves room for that and is still
      far below what an extraction fault does (the known npn13G2 emitter fault drops
      Ic by seven decades; a lost unit or a factor-2 resistor moves it by 50 %+).
    brief: null
    limit: 5.0
    revision: null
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
    quantity: "|gain(extracted) - gain(schematic)| at 900 MHz, N=1"
    basis: >-
      1 dB. At 900 MHz the extracted wiring adds tens of fF against pF-level match
      and MIM capacitors and a few ohm against the emitter ballast, worth a few
      tenths of a dB. 1 dB still catches a factor-2 error in gm or load (6 dB) and
      is one sixth of the largest revision the brief allows.
    brief: null
    limit: 1.0
    revision: null
    sense: max
    strict: false
    unit: dB
    frequency_hz: 9.0e+8
    conditions:
      vcc_v: 1.5
      corners: [typ, wcs, bcs]
      temperatures_c: [27]

  # ---- Info rows for N=1 (as the N=8 ones, at the conditions of n1_icq_ma) -----------
  - id: n1_ibias_ma
    kind: info
    units: [1]
    measure: ibias_ma
    quantity: current the N=1 driver draws from the 2.5 V bias-feed supply vbias, no RF input
    brief: null
    limit: null
    revision: null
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
    revision: null
    sense: max
    strict: false
    unit: mW
    frequency_hz: null
    conditions: *n1
