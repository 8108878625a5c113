* Shared bench frame, filled in by kobias/benches.py (percent-brace placeholders):
* the kit models and the block (models.inc), its supplies and the ideal choke.
.include %{models}
* Supplies: 1.5 V collector supply (the block's vcc pin, where the bias follower's
* collector hangs, and the choke to the output), cascode gate, bias feed.
VCC vcc 0 %{vcc}
VCAS vcas 0 %{vcas}
VBIAS vbias 0 %{vbias}
* Ideal choke (bench element, off chip) with an ammeter: the units' share of Icq.
LCH vcc chk 1
VICQ chk out 0
* The block, by position in its interface's port order (kobias.interface)
%{dut}
