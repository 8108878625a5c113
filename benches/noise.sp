* noise: noise figure at f0. A 50 ohm source drives the block through an L-C section
* of ideal L and C and a DC block (the block's input sees the match's source
* impedance); the output is loaded by the match's shunt L (to vcc: RF ground, and the
* output's DC feed) and, through a DC block, an L-C section to 50 ohm. Bench
* elements only, lossless. The 50 ohm load is noiseless (noisy=0): the noise figure
* of the block counts what reaches the load from the source and the block, not the
* load's own noise. The 1 mohm in the feed only breaks the loop of inductors at .op.
* Written: the output noise density, the source resistor's share of it, and v(q)
* of a 1 V AC drive (the driver checks from it that RS is noisy at the circuit
* temperature, and reads the network's transducer gain 4 |v(q)|^2); every device's
* and generator's share in noise_contrib.txt.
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
ac lin 1 %{f0} %{f0}
let vqr = real(v(q))
let vqi = imag(v(q))
noise v(q) VS lin 1 %{f0} %{f0} 1
setplot noise1
print all > noise_contrib.txt
let on = onoise_spectrum
let ors = onoise_rs
echo "kobias onoise" $&on > %{out}
echo "kobias onoise_rs" $&ors >> %{out}
echo "kobias vq_re" $&ac1.vqr >> %{out}
echo "kobias vq_im" $&ac1.vqi >> %{out}
.endc
.end
