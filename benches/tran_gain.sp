* tran_gain: transducer gain by a small-signal .tran. A sine of %{pin_dbm} dBm
* available power from 50 ohm at f0, through a matching network of ideal L and C,
* a DC block, the block, a DC block, an L-C section to 50 ohm (the DC blocks'
* reactance is part of the sections' design). Bench elements only. V(q) on 50 ohm is written on a
* uniform grid of %{ppc} points per cycle for the driver's single-bin DFT.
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
linearize v(q)
wrdata %{out} v(q)
.endc
.end
