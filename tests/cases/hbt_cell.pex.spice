* TEST CASE (tests/cases: written by the project for its tests; not a build output).
* A 20-line netlist in the shape of the project's first, faulty R+C extraction of
* samples.hbt_cell: devices on the bare net names, the GND resistor network hanging
* off GND at one point. Planted faults are edited into it by tests/test_signoff.py.
* hbt_cell: Magic R+C extraction of hbt.gds (kobias.signoff.pex)
* mode: extresist completed
* npn13G2 repaired from layout geometry: 1 device line(s) in the cells
*   npn13G2: emitter a_363_n90# -> m1_n70_n157#, Nx=2, le=0.9u, we=0.07u (PCell Nx=2)
* kit models: .lib cornerHBT.lib hbt_typ, cornerRES.lib res_typ, cornerCAP.lib cap_typ, cornerMOShv.lib mos_tt
* 1 capacitor-only node(s), e.g. rppd_0/a_0_0#: rshunt needed
.option rshunt=1e12
.subckt hbt_cell C B GND
X0 C B m1_1270_235# GND npn13G2 we=0.07u le=0.9u Nx=2
X1 m1_1270_235# GND GND rppd l=2u w=0.5u m=1 b=0
C0 B C 0.03368f
C1 m1_1270_235# rppd_0/a_0_0# 0.04083f
C2 B m1_1270_235# 0.28799f
C3 m1_1270_235# C 0.29774f
R0 GND.n0 GND 10.0782
R1 GND GND.n0 0.118106
R2 GND.n0 GND 0.0667723
C4 rppd_0/a_0_0# GND 0.36328f
C5 m1_1270_235# GND 0.99643f
C6 C GND 0.27645f
C7 B GND 0.23378f
.ends hbt_cell
