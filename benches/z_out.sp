* z_out: the block's output impedance at f0 with its input AC-shorted (the output
* admittance Y22 that the load-line match tunes out), by a 1 A AC current into the
* output: V(out) = 1/Y22. Bench elements only; the ideal choke (1 H) stays in parallel.
.include %{frame}
CSH rfin 0 1
IAC 0 out dc 0 ac 1
.control
set num_threads=1
ac lin 1 %{f0} %{f0}
let zr = real(v(out))
let zi = imag(v(out))
echo "kobias zr" $&zr > %{out}
echo "kobias zi" $&zi >> %{out}
.endc
.end
