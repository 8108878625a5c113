* study deck: pin_sweep.sp with probes (unit 0's HBT and cascode, supply currents)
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
linearize v(q) v(xdut.%{pbase}) v(out) v(xdut.%{pcol}) v(xdut.%{pemit}) i(vcc) i(vbias) i(vcas) v(s0)
wrdata %{out} v(q) v(xdut.%{pbase}) v(out) v(xdut.%{pcol}) v(xdut.%{pemit}) i(vcc) i(vbias) i(vcas) v(s0)
.endc
.end
