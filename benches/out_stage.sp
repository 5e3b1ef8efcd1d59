pa_out alone: drain current at the typical gate bias, drain capacitance at I_Q

.include benches/match.inc
.include spice/pa_coil.spice

.param vdd_pa=3.3 vcas=2.4

* stage under test; VSENSE reads the current into its drain alone
XDUT G CAS DI PAQ 0 pa_out
VSENSE D DI 0

* gate through the driver's output resistance, cascode gate through the bias network's,
* drain through the coil from a supply that also carries the AC test signal
* 0.96 V gives 36 mA on the schematic at typical
VG GB 0 0.96
RG GB G 50
VCAS CB 0 {vcas}
RCAS CB CAS 1k
VPA PA 0 DC {vdd_pa} AC 1
* C_X returns to VDD_PA, which the decaps hold quiet, so it gets a supply without the test signal
VPAQ PAQ 0 {vdd_pa}
XCOIL D PA pa_coil

.control
* current at the typical gate bias
op
let iq_fixed_ma = -i(vpa) * 1000
echo "iq_fixed_ma = $&iq_fixed_ma"

* gate bias for 36 mA, as the replica bias sets it at each corner
dc vg 0.5 1.4 2m
meas dc vg_bias when i(vpa)=-36m
alter vg dc = vg_bias
set vg_bias_v = $&vg_bias
op
let vd_v = v(d)
echo "vg_bias_v = $vg_bias_v"
echo "vd_v = $&vd_v"

* admittance of the stage at the drain
ac lin 1 1.7e9 1.7e9
let y_d = i(vsense) / v(d)
let cd_pf = imag(y_d) / (2 * pi * 1.7e9) * 1e12
let gd_ms = real(y_d) * 1000
echo "cd_pf = $&cd_pf"
echo "gd_ms = $&gd_ms"
.endc

.end
