* op_points: node voltages of unit XU0 and the bias cell of the schematic netlist
* (hierarchical names) and the unit's collector current (the choke path), to check
* the operating point is sound.
.include %{frame}
RIN rfin 0 1e12
.control
set num_threads=1
op
echo "kobias vcol" $&v(xdut.xu0.col) > %{out}
echo "kobias vemit" $&v(xdut.xu0.emit) >> %{out}
echo "kobias vbase" $&v(xdut.base) >> %{out}
echo "kobias vout" $&v(out) >> %{out}
echo "kobias ichoke_a" $&i(VICQ) >> %{out}
echo "kobias va" $&v(xdut.va) >> %{out}
echo "kobias ve2" $&v(xdut.xb.e2) >> %{out}
.endc
.end
