* dc_op: quiescent point of the block. Icq is every current the 1.5 V collector
* supply delivers (choke path plus the block's vcc pin); the bias feed's current
* and the total DC power are figures of their own.
.include %{frame}
* RF input left open at DC (off-chip DC block).
RIN rfin 0 1e12
.control
set num_threads=1
op
let icq = -i(VCC)
let ibias = -i(VBIAS)
let icas = -i(VCAS)
let pdc = -(%{vcc} * i(VCC) + %{vcas} * i(VCAS) + %{vbias} * i(VBIAS))
echo "kobias icq_a" $&icq > %{out}
echo "kobias ichoke_a" $&i(VICQ) >> %{out}
echo "kobias ibias_a" $&ibias >> %{out}
echo "kobias icas_a" $&icas >> %{out}
echo "kobias pdc_w" $&pdc >> %{out}
.endc
.end
