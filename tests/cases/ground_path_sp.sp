* TEST CASE (tests/cases: written by the project for its tests; not a build output).
* ground_path_sp: two-port S-parameters of the block (tests/test_ground_port.py) with
* its ground port on node gq, and gq reaches node 0 through the ground path
* %{ground_path} (a 0 V source: tied directly; an inductor: a lifted ground). The bench
* conditions of kobias/benches.py (supplies, ideal choke, ideal DC blocks, 50 ohm ports).
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include %{netlist}
.temp 27
.option rshunt=1e12
.option noopiter
VCC vcc 0 %{vcc}
VCAS vcas 0 %{vcas}
VBIAS vbias 0 %{vbias}
LCH vcc chk 1
VICQ chk out 0
%{dut}
%{ground_path}
CBI p1 rfin 1
CBO p2 out 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 3 0.9e9 5e9
wrdata %{out} S_1_1 S_2_1
.endc
.end
