* Kit models at the named corner and the netlist under test (filled in by
* kobias/benches.py, percent-brace placeholders). Every deck reads this.
.lib cornerHBT.lib %{hbt}
.lib cornerMOShv.lib %{mos}
.lib cornerRES.lib %{res}
.lib cornerCAP.lib %{cap}
.include %{netlist}
.temp %{temp}
.option rshunt=1e12
