* sp_noise: the block's noise parameters (Fmin, Rn, Gamma_opt) and its noise figure
* from 50 ohm, from ngspice's S-parameter analysis with noise, on a linear grid: 50 ohm
* ports, the ideal choke and ideal DC blocks (bench elements). The second measure of
* the noise figure: it needs no matching network and no source resistor. NF and NFmin
* (dB) are referred to a source at the circuit temperature, as .noise's are (the
* driver refers them to 290 K). Written per frequency (wrdata: the scale, then the real
* and imaginary part of each vector): NF, NFmin, Rn (ohm), SOpt (Gamma_opt on 50 ohm).
.include %{frame}
CBI p1 rfin 1
CBO p2 out 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin %{npts} %{fstart} %{fstop} 1
wrdata %{out} NF NFmin Rn SOpt
.endc
.end
