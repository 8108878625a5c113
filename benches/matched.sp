* matched: the block between ideal lossless matching networks at f0 (bench
* elements: controlled-source transformers and L/C), 50 ohm source and load.
* GT = 4 |V(load)|^2 for a 1 V source behind 50 ohm.
.include %{frame}
* input: 50 ohm source, transformer 1:kin, series reactance, DC block
VS src 0 dc 0 ac 1
RS src p 50
EIN sin 0 p 0 %{kin}
VSIN sin sa 0
FIN p 0 VSIN %{kin}
%{xin}
CBI sb rfin 1
* output: shunt resonator (with DC block), DC block, transformer kout:1, 50 ohm load
%{xout}
CBO out ob 1
EOUT ob_int 0 q 0 %{kout}
VSOUT ob_int ob 0
FOUT q 0 VSOUT %{kout}
RL q 0 50
.control
set num_threads=1
ac lin 1 %{f0} %{f0}
let gt = 4*mag(v(q))^2
echo "kobias gt_lin" $&gt > %{out}
.endc
.end
