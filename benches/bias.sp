PA bias in transmit: output stage's idle current and pa_ref's outputs, no RF
.include benches/board.spice

* source idle behind its 50 ohm, transmit from the operating point
RS SRC 0 50
XANT ANT pa_antenna
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 {vdd}
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

* The sinks' currents are read at pa_ref's output cascodes, since pa_top
* wires them straight to their users.
.save v(VDD) v(VDD_PA) v(xb.xtop.vbg) i(VDDB) i(VPAB) l.xb.lbpa#branch
.save @m.xb.xtop.xref.xb.xdrc1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xb.xtop.xref.xb.xdrc2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xb.xtop.xref.xb.xdrc3.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xb.xtop.xref.xb.xbic1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xb.xtop.xref.xb.xbic2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xb.xtop.xref.xb.xdtc.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 0.5n 100n 0 0.5n

.control
run
let tran_end = time[length(time) - 1]
let idrv = @m.xb.xtop.xref.xb.xdrc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xtop.xref.xb.xdrc2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xtop.xref.xb.xdrc3.msky130_fd_pr__nfet_01v8_lvt[id]
let ibias = @m.xb.xtop.xref.xb.xbic1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xtop.xref.xb.xbic2.msky130_fd_pr__nfet_01v8_lvt[id]
let idet = @m.xb.xtop.xref.xb.xdtc.msky130_fd_pr__nfet_01v8_lvt[id]
* chip current in the VDD_PA bond, so the board decoupling is left out
let ipa = l.xb.lbpa#branch
let pdc = -v(vdd) * i(vddb) - v(vdd_pa) * i(vpab)

* second half of the run, and the first half for drift
meas tran iq avg ipa from=50n to=100n
meas tran iq_early avg ipa from=25n to=50n
meas tran vbg avg v(xb.xtop.vbg) from=50n to=100n
meas tran idrv_a avg idrv from=50n to=100n
meas tran ibias_a avg ibias from=50n to=100n
meas tran idet_a avg idet from=50n to=100n
meas tran pdc_w avg pdc from=50n to=100n

let iq_ma = iq*1e3
let drift = abs(iq/iq_early - 1)
let idrv_ua = idrv_a*1e6
let ibias_ua = ibias_a*1e6
let idet_ua = idet_a*1e6
let vbg_v = vbg
let pdc_mw = pdc_w*1e3

* A run cut short, or a bias still moving, reads as no current at all.
if tran_end lt 99.9n or drift gt 0.01
  let iq_ma = 0
  echo "bias not settled: run ends at $&tran_end s, I_Q moved by $&drift"
end
echo "iq_ma = $&iq_ma"
echo "iq_drift = $&drift"
echo "vbg_v = $&vbg_v"
echo "idrv_ua = $&idrv_ua"
echo "ibias_ua = $&ibias_ua"
echo "idet_ua = $&idet_ua"
echo "pdc_idle_mw = $&pdc_mw"
.endc
.end
