# kobias deliverables: what the brief asks for beside its table of rows, as data
# (loaded by kobias/deliverables.py; the rows are in spec/driver.yaml).
#
# Source: shared/brief.md (2026-12-16). Every deliverable of the brief stands here,
# built or not; an item is never dropped, nor its evidence weakened, to make the
# NOT-YET-MET list shorter. `python -m kobias.spec --build-dir build` (what CI prints)
# shows each item's state after the rows and puts every item not built in the one
# NOT-YET-MET list beside the rows not met.
#
# Item fields (all required but `brief` and `units`; anything else is refused):
#   id        unique snake name.
#   group     views, leaf_cells, tiler, benches, figures, signoff, datasheet, faults,
#             hand_analysis or next_release.
#   what      the deliverable, in words.
#   brief     the brief's words it comes from.
#   units     [N, ...]: one deliverable per N; `{n}` in the evidence is each N in
#             turn, and the item is built only when its evidence holds for every N.
#   evidence  what shows it exists in the build; the item is built only when every
#             line holds:
#               file: PATH    a non-empty file PATH under the build dir (build/)
#               figure: nN/M  measure M has a measurement in build/nN/figures.json
#               test: NODEID  the pytest node NODEID PASSED in the latest test record
#                             (build/tests/junit.xml, written by `make test`); failed,
#                             skipped or absent from the record does not count
#               rows: N       every gating row for N is met (PASS)
#
# The evidence of an item not yet built is what appears only once it is built: a file
# the flow does not write today, a figure figures.py does not measure today, a test
# that does not exist today. Whoever builds the item writes exactly that file, figure
# or test (or, if the evidence must be another, says why in the same commit).

schema: kobias-deliverables/1
brief: shared/brief.md (2026-12-16)

items:
  # ---- views per N (requirement 3) -------------------------------------------------
  # CI builds N = 1 and 8 whole into build/n1 and build/n8 (tests/test_flow*.py).
  - id: view_spice_netlist
    group: views
    what: SPICE netlist of the driver, per N
    brief: "For N units, generate the SPICE netlist, GDS (built by make), LEF, xschem symbol, and a Verilog-A model"
    units: [1, 8]
    evidence:
      - file: "n{n}/driver_n{n}.spice"
      - file: "n{n}/driver_n{n}.cdl"

  - id: view_gds
    group: views
    what: GDS of the driver, built by make, per N
    brief: "GDS (built by make)"
    units: [1, 8]
    evidence:
      - file: "n{n}/driver_n{n}.gds"

  - id: view_lef
    group: views
    what: LEF view of the driver, per N
    brief: "LEF"
    units: [1, 8]
    evidence:
      - file: "n{n}/driver_n{n}.lef"

  - id: view_xschem_symbol
    group: views
    what: xschem symbol of the driver, per N
    brief: "xschem symbol"
    units: [1, 8]
    evidence:
      - file: "n{n}/xschem/driver_n{n}.sym"

  - id: view_veriloga_model
    group: views
    what: Verilog-A model of the driver (gain, compression, Icq) compiled by OpenVAF, per N
    brief: "a Verilog-A model (gain, compression, Icq) compiled by OpenVAF"
    units: [1, 8]
    evidence:
      - file: "n{n}/driver_n{n}.va"
      - file: "n{n}/driver_n{n}.osdi"

  - id: veriloga_agreement
    group: views
    what: the Verilog-A model agrees with transistor-level gain and Icq for each N
    brief: "The Verilog-A model agrees with transistor-level gain and Icq for each N."
    units: [1, 8]
    evidence:
      - figure: "n{n}/va_gain_delta_db"
      - figure: "n{n}/va_icq_delta_pct"
      - test: "tests/test_veriloga.py::test_model_agrees_with_transistor_level_at_every_n"

  # ---- the tiler (requirement 3) -----------------------------------------------------
  - id: bias_cell_scales_with_n
    group: tiler
    what: the bias cell scaled to N, Icq per unit held over N = 1, 4, 8, 16
    brief: "Scale the bias cell to N."
    evidence:
      - test: "tests/test_analysis.py::test_every_n_sizes_and_scales"
      - test: "tests/test_analysis.py::test_icq_per_unit_holds_over_n_and_the_hand_point"

  - id: layout_common_centroid_array
    group: tiler
    what: arrays common-centroid, dummies at both ends, guard ring
    brief: "Arrays are common-centroid, with dummies at both ends and a guard ring."
    evidence:
      - test: "tests/test_floorplan.py::test_drawn_block_is_common_centroid[8]"
      - test: "tests/test_floorplan.py::test_drawn_block_is_common_centroid[16]"
      - test: "tests/test_layout.py::test_clean_has_guard_ring"

  # ---- leaf cells (requirement 2): xschem schematics, one cell per file --------------
  - id: leaf_unit_cell
    group: leaf_cells
    what: xschem schematic of the unit cell, one cell per file, netlisted alone
    brief: "Draw xschem schematics for the unit cell, bias cell, dummy end cell and resistor-biased reference. ... There is one cell per file."
    units: [1, 8]
    evidence:
      - file: "n{n}/xschem/unit_cell.sch"
      - test: "tests/test_xschem.py::test_each_leaf_netlists_alone[unit_cell]"

  - id: leaf_bias_cell
    group: leaf_cells
    what: xschem schematics of the bias cell (bias_cell and its reference bias_ref), one cell per file
    brief: "bias cell"
    units: [1, 8]
    evidence:
      - file: "n{n}/xschem/bias_cell.sch"
      - file: "n{n}/xschem/bias_ref.sch"
      - test: "tests/test_xschem.py::test_each_leaf_netlists_alone[bias_cell]"
      - test: "tests/test_xschem.py::test_each_leaf_netlists_alone[bias_ref]"

  - id: leaf_dummy_cell
    group: leaf_cells
    what: xschem schematic of the dummy end cell, one cell per file
    brief: "dummy end cell"
    units: [1, 8]
    evidence:
      - file: "n{n}/xschem/dummy_cell.sch"
      - test: "tests/test_xschem.py::test_each_leaf_netlists_alone[dummy_cell]"

  - id: leaf_resistor_biased_reference
    group: leaf_cells
    what: xschem schematic of the resistor-biased reference, one cell per file
    brief: "resistor-biased reference"
    units: [1, 8]
    evidence:
      - file: "n{n}/xschem/resbias_ref.sch"
      - test: "tests/test_xschem.py::test_each_leaf_netlists_alone[resbias_ref]"

  # ---- benches in ngspice (requirement 4), in the figures pipeline -------------------
  - id: bench_sparams_k
    group: benches
    what: S-parameters and Rollett K with an ideal external match and choke
    brief: "S-parameters and Rollett K with an ideal external match and choke, as in off-chip matching"
    evidence:
      - figure: "n8/gain_db"
      - figure: "n8/kmin"
      - figure: "n8/mu_min"
      - figure: "n1/gain_db"
      - file: "n8/small_signal.png"
      - test: "tests/test_benches.py::test_s_parameters_two_measures_agree"
      - test: "tests/test_flow.py::test_kmin_is_the_band_minimum_of_the_touchstone"
      - test: "tests/test_gates.py::test_k_above_one_with_delta_above_one_fails_mu_alone"

  - id: bench_noise_nf
    group: benches
    what: .noise bench for the noise figure, in the figures pipeline (not only the survey)
    brief: ".noise for noise figure"
    evidence:
      - figure: "n8/nf_db"
      - test: "tests/test_nf.py::test_the_nf_bench_ran_where_the_spec_names_it"
      - test: "tests/test_nf.py::test_nf_at_typ_again_from_a_290_k_source_through_a_t_network"

  - id: bench_pin_sweep_p1db
    group: benches
    what: .tran Pin sweep for OP1dB, in the figures pipeline (not only the survey)
    brief: "a harmonic-balance-free Pin sweep by .tran for P1dB"
    evidence:
      - figure: "n8/op1db_dbm"
      - figure: "n8/op1db_step_spread_db"
      - test: "tests/test_flow_n8.py::test_pin_sweep_ran_as_the_spec_names_it"
      - test: "tests/test_flow_n8.py::test_op1db_against_a_sweep_on_its_own_board"
      - test: "tests/test_largesignal.py::test_unsettled_output_is_a_settle_error_never_a_figure"

  - id: bench_vbe_shift
    group: benches
    what: the DC V_BE shift from -30 to -10 dBm input against the resistor-biased reference, in the figures pipeline
    brief: "the DC V_BE shift from -30 to -10 dBm input"
    evidence:
      - figure: "n8/vbe_shift_reduction_pct"
      - test: "tests/test_vbe_shift.py::test_flipped_sign_of_dvbe_fails_the_hold"

  - id: bench_icq_temperature
    group: benches
    what: Icq over temperature (-40 to 125 C), in the figures pipeline
    brief: "Icq over temperature"
    evidence:
      - figure: "n8/icq_drift_pct"

  - id: bench_corners
    group: benches
    what: corners from cornerHBT, cornerMOShv, cornerRES and cornerCAP (typical and two extremes) run by the benches
    brief: "Corners come from cornerHBT, cornerMOShv, cornerRES and cornerCAP"
    evidence:
      - test: "tests/test_kit.py::test_spec_corners_exist_in_the_kit"
      - test: "tests/test_flow.py::test_benches_ran_what_the_spec_names"
      - test: "tests/test_flow_n8.py::test_n8_agreement_rows_measured_at_three_corners"

  - id: bench_monte_carlo_icq
    group: benches
    what: 20 to 60 Monte Carlo runs for the Icq spread
    brief: "there are 20 to 60 Monte Carlo runs for Icq spread"
    evidence:
      - figure: "n8/icq_mc_spread_pct"

  - id: ci_short_monte_carlo
    group: benches
    what: CI's short fixed-seed Monte Carlo where matching matters (Icq)
    brief: "plus a short fixed-seed Monte Carlo where matching matters"
    evidence:
      - test: "tests/test_montecarlo.py::test_short_fixed_seed_monte_carlo_of_icq"

  # ---- figures in the figures pipeline (stretch rows) --------------------------------
  - id: figure_pae_p1db
    group: figures
    what: PAE at P1dB measured by the figures pipeline
    brief: "Stretch rows: PAE at P1dB"
    evidence:
      - figure: "n8/pae_p1db_pct"
      - test: "tests/test_flow_n8.py::test_pin_sweep_ran_as_the_spec_names_it"

  - id: figure_ampm_p1db
    group: figures
    what: AM-PM at P1dB measured by the figures pipeline
    brief: "AM-PM at P1dB"
    evidence:
      - figure: "n8/ampm_p1db_deg"
      - test: "tests/test_flow_n8.py::test_pin_sweep_ran_as_the_spec_names_it"

  - id: figure_area
    group: figures
    what: the array's area in figures.json, with a second measure that shares no code with the layout check
    brief: "and area"
    evidence:
      - figure: "n8/area_um2"

  # ---- sign-off (acceptance) ---------------------------------------------------------
  - id: signoff_n1_drc_lvs
    group: signoff
    what: N=1 DRC-clean on the kit's KLayout deck and LVS-clean with device sizes
    brief: "N = 1, 4, 8 and 16 are all DRC-clean on the KLayout SG13G2 deck and LVS-clean with device sizes."
    evidence:
      - test: "tests/test_flow.py::test_drc_zero"
      - test: "tests/test_flow.py::test_lvs_match_with_sizes"

  - id: signoff_n4_drc_lvs
    group: signoff
    what: N=4 DRC-clean and LVS-clean with device sizes
    evidence:
      - test: "tests/test_sizes.py::test_size_is_signed_off[4]"

  - id: signoff_n8_drc_lvs
    group: signoff
    what: N=8 DRC-clean and LVS-clean with device sizes
    evidence:
      - test: "tests/test_flow_n8.py::test_signoff_steps_pass"

  - id: signoff_n16_drc_lvs
    group: signoff
    what: N=16 DRC-clean and LVS-clean with device sizes
    evidence:
      - test: "tests/test_sizes.py::test_size_is_signed_off[16]"

  - id: signoff_n8_rows_after_extraction
    group: signoff
    what: N=8 meets its rows after Magic R-C extraction
    brief: "N=8 meets its rows after Magic R-C extraction."
    evidence:
      - file: "n8/pex/driver_n8.pex.spice"
      - test: "tests/test_flow_n8.py::test_signoff_steps_pass"
      - rows: 8

  # ---- datasheet (requirement 5) -----------------------------------------------------
  - id: datasheet
    group: datasheet
    what: datasheet of the driver, generated per N
    brief: "Datasheet, generated per N."
    units: [1, 8]
    evidence:
      - file: "n{n}/datasheet.md"

  # ---- planted faults (acceptance, and CI's own) ---------------------------------------
  - id: fault_r2_off_by_4x
    group: faults
    what: R2 off by 4x (either way) moves Icq past its row
    brief: "R2/R3 off by 4x moves Icq"
    evidence:
      - test: "tests/test_analysis.py::test_r2_off_by_4x_moves_icq_past_its_row[faults1-icq_ma]"
      - test: "tests/test_analysis.py::test_r2_off_by_4x_moves_icq_past_its_row[faults2-icq_floor_ma]"

  - id: fault_r3_off_by_4x
    group: faults
    what: R3 off by 4x on its own (R2 as sized) moves Icq past its row
    brief: "R2/R3 off by 4x moves Icq"
    evidence:
      - test: "tests/test_analysis.py::test_r3_off_by_4x_alone_moves_icq_past_its_row"

  - id: fault_decap_cut_package_row
    group: faults
    what: >-
      the gates' decoupling capacitor CD cut from a copy of the layout fails the package
      rows on its extraction (issue 24; it fails LVS: tests/test_decap_fault.py). Not
      built: cutting CD raises K with a ground lead instead of lowering it (CD ties the
      gates to the lifted vss; docs/package_study.md), so no package row catches it;
      what a small or missing CD costs is OP1dB (N=8 survey bench: 4.95 dBm with a
      0.6 pF CD against 6.47 with 18 pF); the Pin sweep is in the figures pipeline since
      issue 25, but no test runs it on the extraction of a cut CD
    evidence:
      - test: "tests/test_decap_fault.py::test_decap_cut_fails_the_package_row_on_its_extraction"

  - id: fault_ten_units_fail_lvs
    group: faults
    what: the compiler emitting 10 units against an 8-unit schematic fails LVS
    brief: "the compiler emitting 10 units against an 8-unit schematic fails LVS"
    evidence:
      - test: "tests/test_flow_n8.py::test_ten_units_against_the_eight_unit_schematic_fails_lvs"

  - id: fault_cut_base_feed
    group: faults
    what: a cut base feed to one unit fails LVS and gain
    brief: "a cut base feed to one unit fails LVS and gain"
    evidence:
      - test: "tests/test_fault_n8.py::test_base_feed_cut_to_one_unit_fails_lvs_and_the_agreement_rows"

  - id: fault_missing_guard_ring
    group: faults
    what: a missing guard ring is caught by the layout check
    brief: "a missing guard ring is caught by a layout check"
    evidence:
      - test: "tests/test_floorplan.py::test_n8_without_guard_ring_fails_the_layout_check"
      - test: "tests/test_layout.py::test_noguard_fails_guard_check"

  - id: fault_key_device_missized
    group: faults
    what: a key device mis-sized in the layout fails LVS
    brief: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
    evidence:
      - test: "tests/test_layout.py::test_fault_fails_lvs[missize]"

  - id: fault_net_shorted_or_opened
    group: faults
    what: a net shorted, and a net opened, in the layout fail LVS
    brief: "a net shorted or opened in the layout"
    evidence:
      - test: "tests/test_layout.py::test_fault_fails_lvs[short]"
      - test: "tests/test_layout.py::test_fault_fails_lvs[open]"

  - id: fault_spacing_cut
    group: faults
    what: a spacing cut in the layout fails DRC
    brief: "a spacing cut"
    evidence:
      - test: "tests/test_layout.py::test_spacing_fault_fails_drc_on_m4e_alone"

  - id: fault_lvs_size_just_past_tolerance
    group: faults
    what: >-
      one device's W or L in a copy of the signed-off CDL just past the size tolerance the
      LVS set-up applies to its kind (npn13G2, rppd, cap_cmim, sg13_hv_nmos, each alone)
      fails LVS, and the four just-inside edits together match, at N=1 and N=8, with DRC of
      the same GDS clean
    brief: "matches its schematic in LVS with pins and device sizes"
    evidence:
      - test: "tests/test_flow.py::test_lvs_alone_fails_each_size_just_past_the_setups_tolerance"
      - test: "tests/test_flow_n8.py::test_lvs_alone_fails_each_size_just_past_the_setups_tolerance"

  - id: fault_ports_swapped
    group: faults
    what: >-
      two ports swapped in the top .subckt line of a copy of the signed-off CDL (vcas/vbias,
      rfin/rfout) fail LVS on the block's interface, at N=1 and N=8, with DRC of the same
      GDS clean
    brief: "matches its schematic in LVS with pins and device sizes"
    evidence:
      - test: "tests/test_flow.py::test_lvs_alone_fails_two_ports_swapped_in_the_subckt_line"
      - test: "tests/test_flow_n8.py::test_lvs_alone_fails_two_ports_swapped_in_the_subckt_line"

  # ---- hand analysis (requirement 1) ---------------------------------------------------
  - id: hand_analysis_equations
    group: hand_analysis
    what: Eq. (1) and Eq. (18) to (21) of the paper as code, at the paper's values
    brief: "Implement Eq. (1) and Eq. (18) to (21) of the paper."
    evidence:
      - test: "tests/test_analysis.py::test_paper_equations_at_the_paper_values"
      - test: "tests/test_analysis.py::test_each_equation_alone"

  - id: hand_analysis_table2_printed
    group: hand_analysis
    what: the result printed beside the paper's Table 2 (docs/hand_analysis.md, make analysis)
    brief: "print the result beside its Table 2"
    evidence:
      - test: "tests/test_analysis.py::test_table2_reads_as_the_paper_prints_it"
      - test: "tests/test_analysis.py::test_committed_report_is_current"

  - id: hand_analysis_vbe_shift
    group: hand_analysis
    what: R2 and R3 sized from the emitter-area ratio; the DC base-voltage shift of the resistor-biased and active-biased versions predicted and held against a DC bench
    brief: "Size R2 and R3 from the emitter-area ratio, and predict the DC base-voltage shift of the resistor-biased and active-biased versions."
    evidence:
      - test: "tests/test_analysis.py::test_every_n_sizes_and_scales"
      - test: "tests/test_vbe_check.py::test_dc_shift_matches_hand_analysis_n8[typ]"
      - test: "tests/test_vbe_check.py::test_dc_shift_matches_hand_analysis_n8[wcs]"
      - test: "tests/test_vbe_check.py::test_dc_shift_matches_hand_analysis_n8[bcs]"

  # ---- next release ------------------------------------------------------------------
  - id: next_vga_step
    group: next_release
    what: a VGA step ahead of the driver
    brief: "Next release: a VGA step ahead of the driver"
    evidence:
      - test: "tests/test_next_release.py::test_vga_step_ahead_of_the_driver"

  - id: next_two_stage_option
    group: next_release
    what: a two-stage option of the driver
    brief: "and a two-stage option."
    evidence:
      - test: "tests/test_next_release.py::test_two_stage_option"
