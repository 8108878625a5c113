* pin_tran: one point of the figures pipeline's .tran Pin sweep (kobias/largesignal.py).
* A sine of %{pin_dbm} dBm available power from 50 ohm at f0 drives the block through
* the ideal match of benches.networks (ideal L and C, DC blocks whose reactance the
* sections take up; the output's shunt L to vcc is its DC feed), into 50 ohm. Bench
* elements only. The time step is at most T/%{ppc}; ngspice's own time points are
* written (no interpolation onto a grid): the driver integrates the waveforms exactly,
* piece by piece, over whole cycles. Written: v(q) on the load, the three supplies'
* currents, the choke path's ammeter, v(out), the base line and one unit HBT's base and
* emitter at the device. ngspice's fourier of v(q) (its last cycle) is the second
* measure of the fundamental.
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
set nfreqs=3
tran %{step} %{tstop} 0 %{step}
wrdata %{out} v(q) i(VCC) i(VBIAS) i(VCAS) i(VICQ) v(out) v(%{vline}) v(%{vbase}) v(%{vemit})
fourier %{f0} v(q)
.endc
.end
