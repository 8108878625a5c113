* sp_noise: the block's noise parameters at f0 (Fmin, Rn, Gamma_opt) from ngspice's
* S-parameter analysis with noise, 50 ohm ports, the ideal choke and ideal DC blocks
* (bench elements). The second measure of the noise figure: it needs no matching
* network and no source resistor. Fmin is referred to a source at the circuit
* temperature, as .noise is.
.include %{frame}
CBI p1 rfin 1
CBO p2 out 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 1 %{f0} %{f0} 1
let nfmin = real(NFmin)
let rn = real(Rn)
let sr = real(SOpt)
let si = imag(SOpt)
echo "kobias nfmin_db" $&nfmin > %{out}
echo "kobias rn_ohm" $&rn >> %{out}
echo "kobias gopt_re" $&sr >> %{out}
echo "kobias gopt_im" $&si >> %{out}
.endc
.end
