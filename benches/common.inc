* Shared bench frame, filled in by kobias/benches.py (percent-brace placeholders).
* Kit models at the named corner; the block is the netlist under test.
.lib cornerHBT.lib %{hbt}
.lib cornerMOShv.lib %{mos}
.lib cornerRES.lib %{res}
.lib cornerCAP.lib %{cap}
.include %{netlist}
.temp %{temp}
.option rshunt=1e12
* Supplies: 1.5 V collector supply through the ideal choke, cascode gate, bias feed.
VCC vcc 0 %{vcc}
VCAS vcas 0 %{vcas}
VBIAS vbias 0 %{vbias}
* Ideal choke (bench element, off chip) with an ammeter and a 10 mohm sense
* resistor: Icq is the current it carries (the sense drop, 10 uV per mA, is
* read by tran_icq as a second, independent measure).
LCH vcc chk 1
VICQ chk sns 0
RSNS sns out 0.01
XDUT rfin out vcc vcas vbias 0 %{top}
