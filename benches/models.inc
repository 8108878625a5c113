* Kit models at the named corner and the netlist under test (filled in by
* kobias/benches.py, percent-brace placeholders). Every deck reads this.
.lib cornerHBT.lib %{hbt}
.lib cornerMOShv.lib %{mos}
.lib cornerRES.lib %{res}
.lib cornerCAP.lib %{cap}
.include %{netlist}
.temp %{temp}
.option rshunt=1e12
* Operating point: straight to gmin stepping. The first plain Newton iteration can
* meet a singular matrix at the clamp's diode-connected HBTs (seen on the N=8
* schematic at bcs, once the clamp had a cell of its own), and the gmin stepping
* that follows then landed on a NaN self-heating temperature and stopped the .tran.
.option noopiter
