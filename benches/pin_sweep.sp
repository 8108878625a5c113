* pin_sweep: one point of the .tran Pin sweep. A sine of %{pin_dbm} dBm available
* power from 50 ohm at f0 drives the block through the networks of noise.sp (ideal
* L and C, DC blocks of %{c_block} F whose reactance the sections take up). The
* match's shunt L returns to vcc and is the output's DC feed: the frame's 1 H choke
* keeps its .op current through any .tran this short, so alone it would pin the
* output's DC current and the collector's mean voltage would sag under drive (seen
* at N=8: 1.5 V to 0.49 V at -10 dBm), where any real choke holds it at VCC.
* Written on a uniform grid of %{ppc} points per cycle, the time step at most one
* grid step: v(q) on the 50 ohm load (the fundamental, by the driver's single-bin
* DFT), the base line v(xdut.base) and v(out) (averaged over whole cycles).
.include %{frame}
VS src 0 dc 0 sin(0 %{vamp} %{f0})
RS src s0 50
%{net_in}
CBI s9 rfin %{c_block}
CBO out o1 %{c_block}
%{net_out}
RL q 0 50
.control
set num_threads=1
tran %{step} %{tstop} 0 %{step}
linearize v(q) v(xdut.base) v(out)
wrdata %{out} v(q) v(xdut.base) v(out)
.endc
.end
