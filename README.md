# kobias

kobias is a Python compiler for 900 MHz SiGe driver-amplifier arrays on the open IHP
SG13G2 kit. It tiles one unit power cell (npn13G2 in common emitter with an rppd
ballast, cascoded by an sg13_hv_nmos, on a 1.5 V collector supply) and a matched
active-bias cell into arrays of 1 to 16 units. Built today: the leaf cells' xschem
schematics and symbols, each array's xschem schematic, SPICE and CDL netlists and GDS.
Not built yet, and named in CI's NOT-YET-MET list with every other item of the brief
still missing: the LEF view, an xschem symbol per N, the Verilog-A model and the
datasheet. It signs each array off with the kit's KLayout DRC and LVS decks, Magic R-C extraction
and ngspice benches, and holds the measured figures against the brief's table
(`spec/driver.yaml`).

## Set-up and the two commands

The machine image provides ngspice, Magic, KLayout, xschem and netgen, and the
kit in `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`). Both commands below
make the Python venv `.venv` on first use (`make venv`: the system's Python with its
`klayout` module, plus the project and its test tools from `pyproject.toml`).

Main job: build and sign off the N=1 driver, from the schematic to the spec check
(`kobias build --units 1` does the same; `make N=2` ... `make N=16` build larger arrays):

<!-- main-command -->
```
make N=1
```

Tests (this exact line is what CI runs; `.ci/run` reads it from here):

<!-- test-command -->
```
make test
```

`make test` runs one pytest worker per core this shell may use (`nproc`, so
`taskset -c 0,1 make test` runs two); on a shared machine give the count yourself:
`make test JOBS=2` (or `JOBS=2` in the environment).

The Makefile and the tests set `PDK=ihp-sg13g2` and `KLAYOUT_PATH` themselves: the
machine's default `PDK=sky130A` makes xschem and ngspice run half-way and still exit 0.
Without the kit every test run stops at once with `nokit: ...` and a non-zero exit;
nothing is skipped. `python -m kobias.kit` prints the kit environment or the same
`nokit` reason.

`make sweep` (not part of CI) builds and signs off (DRC, LVS, extraction) every N from 1
to 16 in `build/sweep/nN`, one N per worker (`JOBS`, default every core this shell may
use; `SWEEP_UNITS=1,4,8` for fewer), and writes `build/sweep/sweep.md` and `sweep.json`
(size, area, aspect, DRC count, LVS verdict, the extraction's verdict, wall time, time
against N=1's in the same run and peak memory, each step's time per N); it exits
non-zero if any N is not DRC-clean, LVS-matched and extracted. CI signs off N = 1 and 8
end to end (extraction, the reduced network's agreement with the full one, and benches
at three corners, both views), N = 4 through the layout check, DRC and LVS, and N = 16
through those and the extraction.

`make N=8 large` does what `make N=8` does with the full form of the .tran Pin sweep: the
whole curve from -30 dBm to 3 dB past compression at every corner and view, and the plots
(Pout, gain, PAE and AM-PM against Pin; the unit HBT's V_BE against Pin for the active
and the resistor-biased driver) in `build/n8/report.md`. `make N=8` and CI run the short
form: the -30 dBm reference and the points around compression, OP1dB at 64, 256 and 1024
points per cycle and the V_BE points at 64 and 256.

CI is `bash .ci/run`: it installs what is missing (Debian packages, the venv with every
package the project, its tests and the kit's scripts import, declared in
`pyproject.toml`; a test holds the two lists equal), sets the kit environment (the kit's
DRC and LVS scripts run under the venv's Python), runs with `HOME` set to an empty
folder, runs the test command above (which also writes the test record
`build/tests/junit.xml`), prints the spec check with the one NOT-YET-MET list, and must
end within 60 minutes on two cores. No verdict rests on wall time: no step or test has
a timeout; CI's own limit is the only guard against a hang.

## The circuit

Each unit is an npn13G2 (two emitters) with an rppd emitter ballast, cascoded by an
sg13_hv_nmos. The bias is the linearising active circuit of the linearization-bias paper
("Design of 900 MHz SiGe Power Amplifier with Linearization Bias Circuit", Sec. 2): the clamp T1 over
T3 (`bias_ref`, in the middle of the units' row), R1 fed through the RF-CF filter, R2
and R3 by Eq. (1), the follower T2 with its bleed RB, C1 coupling RF into T2, and R4 ||
C2 at the base. Three additions keep the bias network off the RF path (issue 16): RFB
feeds the units' base line from below R3 (2.4 kohm per unit, at most 600 ohm), so the
base line's RF termination is a resistor the units' high-Q input can take instead of
T2's emitter;
CA and CR bypass T2's base (va) and T1's base (vref), so R2's and the clamp's noise do
not reach the base line. `stab_cell` makes the block stable from 0.1 to 5 GHz with the
bench's ideal choke: ROS from rfout to vcc loads the output (no DC current: both ends
sit at the supply; 840 ohm at N=8), the high-pass damper RHP + CHP from rfout to vcc
(70 ohm and 0.29 pF at N=8) loads it above the band, where the output's capacitance
shorts ROS, at a third of ROS's cost at 900 MHz (issue 25: OP1dB after extraction at wcs
6.23 dBm with ROS alone at 420 ohm, 6.56 with the pair; docs/op1db_study.md), and RHS
with CHS loads the input above the band. `decap_cell` gives the
cascodes' gates (net vg) an on-chip RF ground: CD (1500 um2 of MIM per unit, 18 pF at
N=8) from vg to vss, fed from the vcas pin through RG (1.2 kohm), which keeps the pin's
package lead away from the gates (1 nH on vcas took the extracted N=8 block to K = -0.42
before it; docs/package_study.md). Each cell's docstring
says why each device is there; `kobias/sizing.py` gives each size with the figures that
chose it, and `docs/hand_analysis.md` the gain, NF and OP1dB as sized, term by term. The
cascodes' gate supply is 2.0 V (`kobias/benches.py` VCAS: at 1.8 V the unit HBT's Vce fell
to 0.31 V 2 dB before P1dB and to 0.24 V at it; docs/op1db_study.md).

## Layout of the repository

One source of truth per cell and a one-way flow: spec -> hand analysis -> sizes ->
schematic/netlist -> layout -> sign-off -> figures -> report.

| path | what |
| --- | --- |
| `kobias/analysis.py` | the hand analysis as code: Eq. (1), (3), (8), (18)-(21) of the linearization-bias paper (Sec. 2), the npn13G2 card's numbers, the mirror loop that sets the bias point |
| `kobias/sizing.py` | every device size of an N-unit driver, each from the analysis with its reason; the bias cell scales with N |
| `kobias/estimates.py`, `kobias/hand_report.py` | the N=8 rows' hand estimates (first milestone) and `make analysis` / `kobias analysis`, which writes `docs/hand_analysis.md` |
| `kobias/vbe_check.py`, `benches/dc_shift.sp` | the V_BE-shift analysis checked by a DC bench (N=8, typ and two extreme corners) |
| `kobias/largesignal.py`, `benches/pin_tran.sp`, `benches/pin_ac.sp` | the .tran Pin sweep of the figures pipeline: OP1dB at 64, 256 and 1024 points per cycle (the lowest reported, the spread of the two finest the row `op1db_step_spread_db`), PAE and AM-PM at P1dB, each point settled and integrated exactly over whole cycles |
| `kobias/vbe_shift.py` | the V_BE-shift reduction against the resistor-biased reference (its feed set to the driver's Icq at each corner and view, K > 1 required) and its hold against Eq. (20) and (21) |
| `kobias/survey.py` | `make survey`: the N=8 survey simulation (gain, K, Icq, NF, OP1dB, V_BE-shift reduction) behind the milestone, written to `docs/survey_n8.json` |
| `kobias/cells/` | the leaf cells as data, one file each: `unit_cell`, `bias_ref` (the clamp T1/T3, the mirror reference), `bias_cell` (the rest of the bias), `stab_cell` (the on-chip stability network), `decap_cell` (the cascode gates' decoupling), `dummy_cell`, `resbias_ref` |
| `kobias/package.py`, `benches/package_sp.sp`, `benches/package_y.sp` | the package bench: the block with a series lead on each pin and on vss, over the spec's `package` sweep, K and mu over 0.1-5 GHz at each point (rows `pkg_kmin`, `pkg_mu_min`, `n1_pkg_*`) |
| `kobias/interface.py` | the block's interface, declared once: its ports in order (`rfin rfout vcc vcas vbias vss`; the ground port is `vss`, not `gnd`, because ngspice makes a node named `gnd` its global ground even as a subcircuit's port, so no bench could put an impedance in the block's ground path; `Cell.check` refuses a net of that name in any cell), which the tiler gives the block's Cell (so the netlist writers and the xschem views write them), the benches instantiate by position and the LVS verdict holds the CDL and the layout to |
| `kobias/tiler.py` | the driver_nN block and its floorplan: the units common-centroid about the mirror reference in one row, end dummies on the units' pitch, the decap cell, the bias cell and the stability network above the tracks (why: its docstring) |
| `kobias/netlist.py` | the circuit data model and its SPICE/CDL writers |
| `kobias/xschem.py` | writes the xschem schematics and symbols, netlists them headless with xschem, converts to CDL |
| `kobias/layout/` | the layout: SG13_dev PCells placed and wired with `klayout.db` (`cells.py` the leaves, `block.py` the floorplan drawn), guard ring |
| `kobias/signoff/` | the layout check (`layout_check.py`: guard ring, units' and reference's centroids, dummies, size), KLayout DRC and LVS (verdicts read from their databases; `lvs_setup.py`: the size tolerance the LVS set-up applies to each device kind, read from the deck), Magic R-C extraction with the npn13G2 repair, the per-unit base-feed resistance of the extraction (`base_feed.py`) |
| `kobias/pexloss.py` | where the extracted gain goes: the 900 MHz gain with each net's parasitic R shorted or C removed (`python -m kobias.pexloss --units 8 --build build/n8`) |
| `kobias/sweep.py` | `make sweep`: every N from 1 to 16 through DRC, LVS and extraction, a table of size, area, DRC count, LVS verdict, extraction time (and against N=1's) and peak memory |
| `kobias/reduction.py` | the reduced extracted network (`kobias/signoff/pex_reduce.py`) held against the full one, and one `.tran` point timed on it and on the schematic (`pex/reduce.json`) |
| `kobias/benches.py`, `benches/` | the ngspice decks (control scripts) and their driver; each run folder records the netlist it ran (`provenance.json`) |
| `kobias/figures.py` | measures each figure at the spec's corners and views and holds it against its second measure |
| `kobias/crosscheck.py` | the second measures, sharing no design step with the first (see below) |
| `kobias/provenance.py` | sha256 of the files each verdict judged; the report reads a verdict only for those files |
| `kobias/spec.py`, `spec/driver.yaml` | the brief's table as data, the checker and the NOT-YET-MET list |
| `kobias/limits.py` | the frozen limits: the brief's words of each binding row, limit, sense and unit of each stretch and spine row; the spec loader refuses any other |
| `kobias/deliverables.py`, `spec/deliverables.yaml` | the brief's deliverables (views, cells, benches, faults, datasheet, next release) and the evidence that shows each built |
| `kobias/units_input.py` | N as typed: exactly the whole numbers 1..16 written plainly (make, `kobias build`, every `--units`) |
| `kobias/report.py`, `kobias/report_largesignal.py` | the sign-off report of one build; its large-signal section (the Pin sweep's tables, and its plots from `make N=8 large`) |
| `kobias/kit.py` | finds the kit and builds the environment for kit tools (or `nokit`) |
| `cells/` | the xschem schematics and symbols of the leaf cells for N=1 (generated, committed; a test keeps them current) |
| `docs/` | generated short reports: `hand_analysis.md` (`make analysis`), `survey_n8.json` (`make survey`), tests keep them current; `sweep.md` (`make sweep`: every N's size, area, aspect ratio, centroid, DRC, LVS, extraction time and peak memory), `extraction_time.md` (the N=16 extraction against N=1's: where it stands and the attempts) and `layout_n8.png` (the N=8 block, from `make N=8`'s report) |
| `tests/` | pytest suite; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere (`make fixtures` cuts Table 2 of the linearization-bias paper); `tests/faults/` the planted faults (below) |
| `.ci/run` | the CI script |
| `build/nN/` | everything built for N units (not in git) |

## What `make N=1` does and leaves

| step | tool | output in `build/n1/` |
| --- | --- | --- |
| schematic | xschem (headless, kit xschemrc) | `xschem/*.sch`, `*.sym`, `driver_n1.spice` (simulation), `driver_n1.cdl` (LVS) |
| layout | KLayout SG13_dev PCells + `klayout.db` | `driver_n1.gds` |
| layout check | `klayout.db` on the GDS: guard ring (contacts on each side, a closed Metal1 loop round the hole, every device inside it), units' centroid on the reference's, dummies on the pitch, size | `layout/layout.json` |
| DRC | kit's KLayout deck, full rule set, density off; then the deck's wide-line spacing rules (M1.e/f, Mn.e/f) between two wide lines, which the deck leaves unchecked (IHP-Open-PDK #1222), with the deck's own values; a deck run that exits other than 0/1, or 1 with an empty report, is an error, never clean | `drc/` (report databases, `drc.json`) |
| LVS | kit's KLayout deck, hierarchical, pins and device sizes; the verdict needs a clean cross-reference (every pin paired with the pin of its own name), the block's interface (the CDL's top `.subckt` line lists `kobias/interface.py`'s ports in their order, the layout's pins are that set: the deck pairs pins by name and would match a CDL with two ports swapped) and the deck's own word (exit 0, its match line); `lvs.json` records the size tolerance the set-up compared each device kind with | `lvs/` (`.lvsdb`, `lvs.json`) |
| extraction | Magic R-C, npn13G2 repaired and checked (each npn13G2 device line moved into its emitter before extresist: a mirrored PCell's recorded corner lies off the device, extresist then logs 'Bad Device Location' and builds the nets on the substrate; extresist skips the well and substrate planes, which it would otherwise join to vss as a 3 kohm/sq sheet; a network node off the wiring is refused) | `pex/driver_n1.pex.spice`, `pex/pex.json` |
| reduction | `kobias/signoff/pex_reduce.py`: every device terminal and pin kept, the nodes between them eliminated (exactly for R-only and C-only nodes, TICER's first order for metal nodes with w tau below 1e-3 at 5 GHz), terminals joined by less than 0.05 ohm merged; `kobias/reduction.py` holds the reduced netlist against the full one at the corners the spec's extracted rows name (Icq 0.5 %, gain at 900 MHz 0.05 dB, Kmin and mu 0.02, NF 0.05 dB) and times one `.tran` point on it and on the schematic; a reduction that disagrees leaves no netlist | `pex/driver_n1.red.spice`, `pex/reduce.json` |
| benches | ngspice, one thread per run, kit corners from the spec; the extracted view runs the reduced network, and only with its passing agreement; at N=8 also the .tran Pin sweep and the V_BE shift against the resistor-biased reference (short form: the points around compression; `make N=8 large`: the whole curve to 3 dB past P1dB, with plots) | `benches/<corner>/<view>/<bench>/`, `sp_*.s2p` (Touchstone), `pinsweep_<view>_<corner>_<T>C.json`, `figures.json` |
| report | | `report.md` (with the package sweep's worst K and mu per corner and view, where, and K at every point), `small_signal.png` (K, mu, \|S21\| and NF from 0.1 to 5 GHz, every corner and view), `package.png` (K and mu at the package sweep's worst points), `pkg_<view>_<corner>_<T>C.csv`, `layout.png` |

A failing step stops the steps after it, but every step that can still run does, and
`report.md` says what passed and what did not. N is one of the whole numbers 1 to 16
written plainly: a bad N of any form (`N=0`, `N=17`, `N=x`, `N="1 x"`, `N=" 8"`, `N=08`,
`N=+8`) stops at once with one line and exit 2 and writes nothing (make,
`kobias build --units` and every `--units` option alike); a missing kit or a malformed spec (`make N=1 SPEC=file`)
ends with one line and exit 2 before anything is built. Bench conditions: VCC 1.5 V,
cascode gate 2.0 V, bias feed 2.5 V, ideal choke and ideal external match (load line
(VCC - 0.5 V)/I_out at the output, I_out the output's DC current through the choke,
with the output susceptance Im(Y22) tuned out; conjugate match at the input), all
bench elements outside the block.

Icq is every current the 1.5 V collector supply delivers: the units' choke path and
the bias follower's collector, which hangs on the block's vcc pin. The bias feed's
current and the total DC power (VCC, VCAS and VBIAS) are figures of their own, and
`report.md` shows them per corner and view.

Every verdict names the sha256 of the files it judged (`drc.json`: the GDS; `lvs.json`
and `pex.json`: the GDS and the CDL, `pex.json` also its netlist; `reduce.json`: the full
and the reduced netlist; `figures.json`,
under `_inputs`: the two netlists the benches ran). The report recomputes them: a
verdict of other files, or none, reads NOT RUN, and a report step that fails leaves
no report. GDS files are written without timestamps, so the same source gives the
same bytes.

## Every figure is measured twice

`kobias/figures.py` writes a figure only when its second measure, from
`kobias/crosscheck.py`, agrees; the second measure shares no design step with the
first (another analysis, other measurement points, its own match design):

| figure | first measure | second measure | agreement |
| --- | --- | --- | --- |
| Icq, output current, bias feed, DC power | `.op`, source ammeters | `.tran` with every supply ramped from 0 V (not the `.op` solution), settled, read on 1 ohm sense resistors | 1 % |
| gain at 900 MHz | transducer gain of the `.sp` S-parameters with the match designed from them | small-signal `.tran` (-50 dBm) through L-C networks of ideal L and C designed from `.ac` impedances, fundamental by DFT over whole cycles | 0.1 dB |
| S-parameters, K, mu | `.sp` port analysis, the minima of K and of mu (Edwards-Sinsky, load and source side) over 0.1-5 GHz | two driven `.ac` runs on the same grid | \|dS\| 1e-3, K and mu 0.01 |
| noise figure at 900 MHz | `.noise` of the block between the ideal L-C input match and the load, referred to a 290 K source (ngspice's source sits at the circuit's 27 C: F = 1 + (F_27C - 1) 300.15/290); the five largest contributions in the report | ngspice's `sp` noise parameters (Fmin, Rn, Gamma_opt) at the source impedance of crosscheck's own match design, no matching network | 0.1 dB |
| extracted gain on the schematic's board (the `pex_gain_delta_db` rows) | the extracted block's `.sp` S at 900 MHz between the match designed for the schematic at that corner (a board is designed once: a re-matched extraction wins back half a lost unit's gain) | small-signal `.tran` of the extracted netlist through the L-C networks designed for the schematic | 0.1 dB |
| K and mu in a package (`pkg_kmin`, `pkg_mu_min`) | the package deck: one ngspice run per corner and view, `alter` of each lead and `sp` at each point of the spec's sweep; the worst K and mu over the sweep and the band | the block's 6-terminal admittance from six `.ac` drives, the package embedded in numpy at every point; the ideal point also held to the `.sp` bench's S | K and mu 0.01 (1 % above 1) at every point and at the worst, S 1 % |
| OP1dB, PAE and AM-PM at P1dB (N=8) | the .tran Pin sweep on the view's own match (`kobias/largesignal.py`): the fundamental and every DC average by exact integration of ngspice's time points over whole cycles, each point settled (its last 10 cycles against the 10 before: 0.01 dB, 0.1 mV, each supply's DC power 0.1 % of the total), OP1dB at 64, 256 and 1024 points per cycle, the lowest reported | the -30 dBm .tran gain against the `.ac` transducer gain of the same networks; every point's fundamental against ngspice's `fourier` of the same waveform | 0.1 dB; 0.05 dB |
| V_BE-shift reduction (N=8) | the unit HBT's cycle-average V_BE at -30 and -10 dBm, the driver's Pin sweep against the resistor-biased reference (`tiler.driver_resbias`, the same units and stab_cell, schematic) with its feed set to the driver's Icq at that corner and view; the lowest over 64 and 256 points per cycle | each shift held for sign and size against Eq. (20) (reference) and Eq. (21) (active) of the hand analysis, the rectified base current from the reference's divider | same sign, within a factor of 2; Icq 1 %; the reference's K and mu > 1 |
| area (`area_um2`) | `klayout.db`'s bounding box of the GDS's top cell | `kobias/signoff/gds_bbox.py`, a GDSII stream reader of its own (no code shared with the layout check) | 5 nm on each edge |

The tests plant each second measure 1.01x and 0.99x of its tolerance away and run
the pipeline: past the tolerance it must refuse the figure, inside it must report it.
The gain row gives each view its own match; the agreement rows compare the two views
on the schematic's board.
The extracted view must run an extraction netlist (parasitic R and C) and the
schematic view one without any; each bench run folder names the netlist it ran.
`make N=8 pex-full` runs every bench on the full extracted network instead of the
reduced one, into `build/n8/pex-full/` (for checking the reduction; not part of `make`).
It runs the Pin sweep there too: on the full network that is hours, not minutes.

## Where figures and reports go

Each build of N units writes into `build/nN/`: netlists, GDS, `drc/`, `lvs/`, `pex/`,
bench run folders, and `figures.json`, the measured figures that the spec check reads.
Its format is documented in `kobias/spec.py`: an object of measure name to one or more
`{"value", "unit", "conditions": {"units", "corner", "temp_c", "view"}}` entries.

Spec check of one build, or of every N the spec names:

```
.venv/bin/python -m kobias.spec --figures build/n1/figures.json --units 1
.venv/bin/python -m kobias.spec --build-dir build
```

Each row prints its worst measured figure, the limit in force, the brief's figure beside
it, the margin (in the row's unit, positive = inside) and PASS / NOT-YET-MET (stretch
and info rows: MEASURED / NOT-MEASURED); with `--build-dir`, then one line per
deliverable item (BUILT / NOT-BUILT and what is missing), then the one NOT-YET-MET list
of rows not met and items not built. `--deliverables FILE` and `--tests-record FILE`
read another deliverables file or JUnit record. `python -m kobias.spec --validate` only
loads the spec and the deliverables file and says whether they are well-formed.

## Planted faults

Every planted fault is a deliberate test bug in `tests/faults/`, applied by a test to a
copy (of the source, a netlist, a CDL or a built GDS), never a switch of the product:
`kobias/` has no fault option, parameter or mode, and no command takes an option that
eases a gate (`tests/test_no_switches.py` scans the package and every command's
`--help`). Each file's first line says that it is a deliberate test bug and what it
breaks. The list is fixed (`FAULTS` in `tests/faults/__init__.py`) and runs on every
CI run:

| fault | file | gate it must fail |
| --- | --- | --- |
| a spacing cut (vcas track 0.235 um from the next) | `gds_spacing.py` (GDS copy) | DRC: M4.e alone |
| a net opened (one unit's base feed cut) | `gds_open.py` (GDS copy) | LVS; at N=8 also both extracted agreement rows |
| a net shorted (rfout to vcas) | `gds_short.py` (GDS copy) | LVS |
| the guard ring missing | `gds_noguard.py` (GDS copy) | the layout check's guard ring (LVS still matches) |
| a key device mis-sized (the ballast at twice its length) | `src_missize.patch` (source copy) | LVS: size differs |
| the ballast one grid step longer | `src_missize_5nm.patch` (source copy) | LVS: size differs on RE alone |
| the compiler emitting two units more (10 against 8) | `src_ten_units.patch` (source copy) | LVS |
| R2 / R3 off by 4x | `netlist_r2r3.py` (netlist copy) | the spec check's Icq rows; R3 x4 alone stays inside both rows and stands in NOT-YET-MET |
| one device's W or L just past the LVS set-up's tolerance (npn13G2, rppd, cap_cmim, sg13_hv_nmos), at N=1 and N=8 | `cdl_size.py` (CDL copy) | LVS alone (DRC of the same GDS clean); the just-inside edits match |
| two ports swapped in the top `.subckt` line (vcas/vbias, rfin/rfout), at N=1 and N=8 | `cdl_swap_ports.py` (CDL copy) | LVS alone, on the block's interface |
| the Pin bench's source given a growing envelope | `deck_pin_unsettled.patch` (bench copy) | the Pin sweep's settling check: no figure |
| the Pin bench's source amplitude doubled | `deck_pin_amplitude_x2.patch` (bench copy) | the sweep's -30 dBm .tran gain against the .ac gain |
| the measured V_BE shift's sign flipped | `src_vbe_sign.patch` (source copy) | the V_BE-shift hold against Eq. (20) and (21) |
| the gates' decoupling capacitor CD cut | `gds_decap_cut.py` (GDS copy) | LVS; the package rows on its extraction pass it (a cut CD raises K with a ground lead: N=1, wcs, worst K 1.21 cut against 0.64 intact before issue 25, docs/package_study.md), so `fault_decap_cut_package_row` stands in NOT-YET-MET |

The LVS set-up's size tolerance is read from the kit's deck (`kobias/signoff/lvs_setup.py`):
the deck states a comparer only for the inductor (5 %) and the diode (1 %) classes; the
classes of the four kinds drawn here are compared by KLayout's default, a relative
1e-6 of the two values' mean (probed on the installed `klayout.db` by
`tests/test_lvs_inputs.py` at commit 1817838: 1.0001e-6, the comparer's own 0.5e-10
rounding allowance included). So, for example, the unit's hv MOS at
l = 0.450000495 um fails LVS and at 0.450000405 um matches (tests/test_flow.py and
tests/test_flow_n8.py, the same commit).

## The NOT-YET-MET policy

- Every row of the brief's table stays in `spec/driver.yaml`; none is dropped or relaxed
  to turn CI green. Tests skip nothing and mark nothing as expected to fail.
- A binding (or spine) row is met only when it was measured at every corner,
  temperature and view its conditions list (typical and at least two extreme corners,
  schematic and extracted) and the worst of those is inside the limit. A row not yet
  measured counts as not met.
- Every deliverable of the brief beside its rows (views per N, leaf cells, benches,
  corners and Monte Carlo, figures, sign-off, datasheet, planted faults, hand analysis,
  the next release's items) stands in `spec/deliverables.yaml` with the evidence that
  shows it built: a file of the build, a figure in `build/nN/figures.json`, a test that
  PASSED in the latest `make test` record (`build/tests/junit.xml`: a test that failed,
  errored, was skipped or did not run does not count, nor does one that merely exists),
  or every gating row of an N met.
- One list, `NOT-YET-MET`, holds every row not met and every item not built. CI prints
  it on every run (`python -m kobias.spec --build-dir build`); it reads "none" only when
  every row is met and every item built. No release is cut while it holds anything;
  from the first release on (`released: true` in `spec/driver.yaml`, or `--release`),
  anything in it fails CI.
- Stretch rows (PAE and AM-PM at P1dB, Icq drift from -40 to 125 C, area) are measured
  and printed and gate nothing.
- Info rows (the bias feed's current, the total DC power) are printed beside the rows
  and gate nothing.
- Limits never change. The first milestone (2026-12-16) confirmed every binding row at
  the brief's figure and set the stretch rows' first limits; there is no revision path.
  `kobias/limits.py` holds the brief's words for each binding row and the limit, sense,
  strictness, unit, measure and N of each stretch and spine row; the spec loader reads it
  and refuses a spec that differs from it, lacks a row of it or adds a row it does not
  name. A binding row's limit and brief figure equal the figure of its words: gain at
  14.99 or 15.01 dB is refused.
- Each binding row carries the brief's own words (`brief_row: "NF <= 6 dB"`); the
  loader reads sense, strictness, figure, unit and band from them and refuses a row
  that says otherwise, and a test holds those words against `../shared/brief.md`.

## Packages standing in for those the brief names

- OpenVAF: nothing runs it yet (the Verilog-A model is in NOT-YET-MET). The machine
  image's `openvaf` is OpenVAF-reloaded, the maintained fork; it is to run with
  `--target_cpu generic`.
- All other tools the brief names (xschem, Magic, KLayout with `klayout.db`, ngspice)
  are used as named.
