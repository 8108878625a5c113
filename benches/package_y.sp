* package_y: the block's admittance matrix Y(f) at its six terminals, the second measure
* of the package sweep (issue 24; kobias/package.py embeds the package in it). Each
* terminal is driven in turn by an AC source VD_<port> in series with its DC supply
* (VCC, VCAS, VBIAS on the nodes vcc, vcas, vbias; to node 0 for the ground port) or
* behind its port's DC block (rfin, rfout), the other sources held at AC 0; a zero-volt ammeter VA_<port> at each pin reads the
* current into the block. rfout's DC comes through a choke from VCC, as in the
* S-parameter benches. Written per drive (y_vd_<port>.txt): each pin's voltage, then
* each pin's current into the block, on the grid. Y = I V^-1 from the six drives: the
* drive network's own elements drop out of Y, so the DC blocks (%{drive_c} F) and the
* choke (%{drive_l} H) are sized for the solver, not as the S-parameter benches' 1 F
* and 1 H, which beside 50 ohm spread the matrix over some 20 decades (with them the
* pins' currents moved by 5e-4 of their value, seen on the N=1 schematic).
.include %{models}
%{drives}
LCH vcc chk %{drive_l}
VICQ chk n_rfout 0
%{pkg_dut}
.control
set num_threads=1
foreach drive %{drive_names}
%{zero_all}
  alter $drive acmag = 1
  ac lin %{npts} %{fstart} %{fstop}
  set fn = y_{$drive}.txt
  wrdata $fn %{y_vectors}
  destroy all
end
.endc
.end
