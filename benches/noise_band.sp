* noise_band: the noise figure over a band through the networks of noise.sp (the match
* designed at f0, ideal L and C, DC blocks of %{c_block} F): what the board gives off
* its design frequency, for the report's plot. A 50 ohm source, a noiseless 50 ohm
* load; written per frequency: the output noise density and the source resistor's
* share of it (the driver takes F = their ratio squared, at the circuit temperature).
* pts_per_summary 1: ngspice keeps each generator's output noise (onoise_rs) only then.
.include %{frame}
VS src 0 dc 0 ac 1
RS src s0 50
%{net_in}
CBI s9 rfin %{c_block}
CBO out o1 %{c_block}
%{net_out}
RL q 0 50 noisy=0
.control
set num_threads=1
noise v(q) VS lin %{npts} %{fstart} %{fstop} 1
setplot noise1
wrdata %{out} onoise_spectrum onoise_rs
.endc
.end
