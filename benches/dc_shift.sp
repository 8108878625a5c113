* dc_shift: the DC base-voltage shift a current drawn from the array's base line
* causes (issue 6: the hand analysis of the V_BE shift, kobias/vbe_check.py).
* Two .op runs: without the injection (the quiescent point, and the unit base
* current the injection is scaled from), then with IINJ at %{inject} A. IINJ is a
* bench element outside the block: at DC the RF input reaches the base line through
* R4, so a current pulled out of rfin is drawn from the base.
.include %{frame}
* RF input left open at DC (off-chip DC block), as dc_op.
RIN rfin 0 1e12
* Bench current source: positive value flows rfin -> source -> ground.
IINJ rfin 0 DC 0
.control
set num_threads=1
op
let vb0 = v(xdut.base)
let vbe0 = v(xdut.base) - v(xdut.xu0.emit)
echo "kobias vbase0" $&v(xdut.base) > %{out}
echo "kobias vemit0" $&v(xdut.xu0.emit) >> %{out}
echo "kobias ib_unit_a" $&@q.xdut.xu0.xq1.qnpn13g2[ib] >> %{out}
alter IINJ dc = %{inject}
op
echo "kobias vbase1" $&v(xdut.base) >> %{out}
echo "kobias vemit1" $&v(xdut.xu0.emit) >> %{out}
echo "kobias inject_a" $&@IINJ[dc] >> %{out}
* the shifts taken here, at full precision (echo prints 6 digits of each voltage)
let dvb = v(xdut.base) - op1.vb0
let dvbe = v(xdut.base) - v(xdut.xu0.emit) - op1.vbe0
echo "kobias dvb_v" $&dvb >> %{out}
echo "kobias dvbe_v" $&dvbe >> %{out}
.endc
.end
