* dc_op: quiescent point of the block (Icq = current through the choke).
.include %{frame}
* RF input left open at DC (off-chip DC block).
RIN rfin 0 1e12
.control
set num_threads=1
op
echo "kobias icq_a" $&i(VICQ) > %{out}
echo "kobias ivbias_a" $&i(VBIAS) >> %{out}
echo "kobias ivcc_a" $&i(VCC) >> %{out}
.endc
.end
