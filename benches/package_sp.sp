* package_sp: the block in a package (issue 24), the whole sweep in one run. The block
* between 50 ohm ports; a series lead inductance LPK_<port> between each of its pins
* (package nodes pk_<port>) and the pin's board node: rfin and rfout to the ports
* through the bench's ideal DC blocks (rfout's board node `out` also takes the ideal
* choke from the board's VCC: the choke sits on the board side of rfout's lead), vcc,
* vcas and vbias to their ideal supplies, and the ground port to node 0, the board's
* ground. Bench elements only, outside the block.
* Each sweep point: every lead altered to the point's value (0 H is a short: ngspice
* takes it), an S-parameter run on the grid, S written to pkg_<i>.txt, each lead's
* inductance as ngspice holds it to %{leads_out} (kobias/package.py checks both).
.include %{models}
VCC vcc 0 %{vcc}
VCAS vcas 0 %{vcas}
VBIAS vbias 0 %{vbias}
* Ideal choke (bench element, off chip) from the board's VCC to rfout's board node
LCH vcc chk 1
VICQ chk out 0
* The leads, pin to board node, at the sweep's first point
%{leads}
* The block, by position in its interface's port order (kobias.interface), at its pins
%{pkg_dut}
CBI p1 rfin 1
CBO p2 out 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
* each lead's inductance (H) at every sweep point, in the sweep's order
%{vectors}
let npt = %{n_points}
let ipt = 0
echo "kobias points" $&npt > %{leads_out}
while ipt < npt
%{alters}
  sp lin %{npts} %{fstart} %{fstop}
  set fn = pkg_{$&ipt}.txt
  wrdata $fn S_1_1 S_2_1 S_1_2 S_2_2
%{echoes}
  destroy all
  let ipt = ipt + 1
end
.endc
.end
