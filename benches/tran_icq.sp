* tran_icq: Icq again, from a transient with no drive averaged over the last
* 2 ns of 20 ns, read from the drop across the sense resistor, not the ammeter
* (another analysis and another measure than dc_op's).
.include %{frame}
RIN rfin 0 1e12
.control
set num_threads=1
tran 10p 20n 0 10p
let isns = (v(sns) - v(out)) / 0.01
meas tran icq_avg AVG isns from=18n to=20n
echo "kobias icq_tran_a" $&icq_avg > %{out}
.endc
.end
