* tran_icq: the supply currents again, by another analysis and at other points
* than dc_op's. A .tran from zero: every supply ramps up from 0 V, so the start is
* the unbiased block, not the .op solution. The choke path is a wire (DC), and each
* current is read from the drop across a 1 ohm sense resistor (1 mV per mA: far
* above ngspice's 1 uV voltage tolerance), not from a source's ammeter.
* Averages over two windows of %{window} s at the end; the driver checks they agree
* (settled).
.include %{models}
VCC vcc_s 0 PWL(0 0 %{ramp} %{vcc})
RSP vcc_s vcc 1
RSO vcc_s out 1
VCAS vcas_s 0 PWL(0 0 %{ramp} %{vcas})
RSG vcas_s vcas 1
VBIAS vbias_s 0 PWL(0 0 %{ramp} %{vbias})
RSB vbias_s vbias 1
RIN rfin 0 1e12
* The block, by position in its interface's port order (kobias.interface)
%{dut}
.control
set num_threads=1
tran %{step} %{tstop}
let iout = v(vcc_s) - v(out)
let icq = v(vcc_s) - v(vcc) + iout
let ibias = v(vbias_s) - v(vbias)
let icas = v(vcas_s) - v(vcas)
let pdc = v(vcc_s) * icq + v(vcas_s) * icas + v(vbias_s) * ibias
meas tran icq_a AVG icq from=%{t1} to=%{t2}
meas tran icq_prev AVG icq from=%{t0} to=%{t1}
meas tran ibias_a AVG ibias from=%{t1} to=%{t2}
meas tran ibias_prev AVG ibias from=%{t0} to=%{t1}
meas tran iout_a AVG iout from=%{t1} to=%{t2}
meas tran iout_prev AVG iout from=%{t0} to=%{t1}
meas tran pdc_w AVG pdc from=%{t1} to=%{t2}
meas tran pdc_prev AVG pdc from=%{t0} to=%{t1}
echo "kobias icq_a" $&icq_a > %{out}
echo "kobias icq_prev" $&icq_prev >> %{out}
echo "kobias ibias_a" $&ibias_a >> %{out}
echo "kobias ibias_prev" $&ibias_prev >> %{out}
echo "kobias iout_a" $&iout_a >> %{out}
echo "kobias iout_prev" $&iout_prev >> %{out}
echo "kobias pdc_w" $&pdc_w >> %{out}
echo "kobias pdc_prev" $&pdc_prev >> %{out}
.endc
.end
