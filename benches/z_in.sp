* z_in: the block's input impedance at f0 with its output on the load line
* (R_opt in parallel with L_out, behind an ideal DC block), by a 1 A AC current
* into the input: V(rfin) = Zin.
.include %{frame}
CBO out o1 1
LOUT o1 0 %{l_out}
ROPT o1 0 %{r_opt}
IAC 0 rfin dc 0 ac 1
.control
set num_threads=1
ac lin 1 %{f0} %{f0}
let zr = real(v(rfin))
let zi = imag(v(rfin))
echo "kobias zr" $&zr > %{out}
echo "kobias zi" $&zi >> %{out}
.endc
.end
