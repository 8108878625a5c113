* pin_ac: the small-signal transducer gain of the Pin sweep's own board, by .ac: the
* same networks as pin_tran.sp (benches.networks), a 1 V AC drive; GT = 4 |v(q)|^2.
* The second measure of the sweep's -30 dBm gain (kobias/largesignal.py).
.include %{frame}
VS src 0 dc 0 ac 1
RS src s0 50
%{net_in}
CBI s9 rfin %{c_block}
CBO out o1 %{c_block}
%{net_out}
RL q 0 50
.control
set num_threads=1
ac lin 1 %{f0} %{f0}
let vqr = real(v(q))
let vqi = imag(v(q))
echo "kobias vq_re" $&vqr > %{out}
echo "kobias vq_im" $&vqi >> %{out}
.endc
.end
