pa_ref: outputs, settling after EN, start-up on EN toggles and supply ramps, loop phase margins

* Supply and EN. EN is low until 200 ns (power-down), then rises at 200,
* 700 and 1020 ns, off for 100 ns and for 20 ns between. Supply ramps with
* EN high: down at 1400 ns, up in 1 us from 1600 ns; down at 3000 ns, up
* in 10 ns from 3200 ns.
.param tr = 1u
.param tf = 10n
VSUP VDD 0 PWL(0 {vdd} 1400n {vdd} 1401n 0 1600n 0 {1600n + tr} {vdd}
+ 3000n {vdd} 3001n 0 3200n 0 {3200n + tf} {vdd})
VEN ENS 0 PWL(0 0 199.5n 0 200.5n {vdd} 599.5n {vdd} 600.5n 0 699.5n 0
+ 700.5n {vdd} 999.5n {vdd} 1000.5n 0 1019.5n 0 1020.5n {vdd} 1400n {vdd}
+ 1401n 0 1600n 0 {1600n + tr} {vdd} 3000n {vdd} 3001n 0 3200n 0
+ {3200n + tf} {vdd})
REN ENS EN 50

* the block and its users: a PMOS diode to VDD on each sink, gates on VBG
XREF EN IDRV IBIAS IDET ICMP VBG VDD 0 pa_ref
XUDRV UDRV UDRV VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
VMDRV UDRV IDRV 0
XUBIAS UBIAS UBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
VMBIAS UBIAS IBIAS 0
XUDET UDET UDET VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
VMDET UDET IDET 0
XUCMP UCMP UCMP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
VMCMP UCMP ICMP 0
CVBG VBG 0 0.5p

* the users' R_REF, the same res_high_po as the one behind VBG
VRU RU 0 1
XRU RU 0 0 sky130_fd_pr__res_high_po w=1.41 l=259.5

* n-diffusion at the block's narrow width and wide, for the spread of its sheet alone
VRND RND 0 1
XRND RND 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=405
VRNW RNW 0 1
XRNW RNW 0 0 sky130_fd_pr__res_generic_nd w=5 l=4822

* noise of a lone res_high_po, against an ideal 60 kohm at the same temperature
IRN 0 RN dc 0 ac 1
XRN RN 0 0 sky130_fd_pr__res_high_po w=1.41 l=259.5
IRI 0 RI dc 0 ac 1
RRI RI 0 60k

* a second block with both loops opened by Tian probes, on its own supply
VDDL VDDL 0 {vdd}
XLOOP VDDL LDRV LBIAS LDET LCMP LVBG O1 O1G O2 O2G VDDL 0 pa_ref_body
VI1 O1G O1 dc 0 ac 0
II1 0 O1G dc 0 ac 0
VI2 O2G O2 dc 0 ac 0
II2 0 O2G dc 0 ac 0
XLUDRV LDRV LDRV VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XLUBIAS LBIAS LBIAS VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XLUDET LDET LDET VDDL VDDL sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XLUCMP LCMP LCMP VDDL VDDL sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
CLVBG LVBG 0 0.5p
.nodeset v(xloop.a)=0.7 v(xloop.b)=0.7 v(xloop.s)=0 v(o1)=0.6 v(o1g)=0.6 v(o2)=0.6 v(o2g)=0.6

* known answers, checked in the verdict
* RC of 10 ns stepped with EN's first edge: into 1 % in 10 ns x ln(100) = 46.05 ns
VKA KAS 0 PWL(0 0 199.5n 0 200.5n 1)
RKA KAS KA 10k
CKA KA 0 1p
* two-pole loop, 60 dB, poles at 1 kHz and 1 MHz: phase margin 51.90 deg
VIR FBR OUTR dc 0 ac 0
IIR 0 FBR dc 0 ac 0
GR1 N1R 0 FBR 0 1m
RR1 N1R 0 1meg
CR1 N1R 0 159.155p
GR2 0 OUTR N1R 0 1m
RR2 OUTR 0 1k
CR2 OUTR 0 159.155p

.tran 0.1n 3500n
.save v(VDD) v(EN) v(VBG) v(KA) i(VMDRV) i(VMBIAS) i(VMDET) i(VMCMP) i(VSUP) i(VRU) i(VRND) i(VRNW)
.save v(XREF.XB.S) v(XREF.XB.A) v(XREF.XB.B) v(XLOOP.S)
.save v(LVBG) v(O1G) v(O2G) i(VI1) i(VI2) v(FBR) i(VIR) v(RN) v(RI)

.control
run
let tran_end = time[length(time) - 1]

* outputs in uA and V, and the operating point from 500 to 599 ns
let drv = i(vmdrv)*1e6
let bias = i(vmbias)*1e6
let det = i(vmdet)*1e6
let cmp = i(vmcmp)*1e6
let vbg = v(vbg)
meas tran op_drv avg drv from=500n to=599n
meas tran op_bias avg bias from=500n to=599n
meas tran op_det avg det from=500n to=599n
meas tran op_cmp avg cmp from=500n to=599n
meas tran op_vbg avg vbg from=500n to=599n
meas tran iq avg i(vsup) from=500n to=599n
meas tran ipd avg i(vsup) from=100n to=199n
meas tran iru avg i(vru) from=500n to=599n
meas tran irnd avg i(vrnd) from=500n to=599n
meas tran irnw avg i(vrnw) from=500n to=599n

* largest relative error of the five outputs, point by point
let e_drv = abs(drv/op_drv - 1)
let e_bias = abs(bias/op_bias - 1)
let e_det = abs(det/op_det - 1)
let e_cmp = abs(cmp/op_cmp - 1)
let e_vbg = abs(vbg/op_vbg - 1)
let err = e_drv
let err = err + (e_bias - err)*(e_bias gt err)
let err = err + (e_det - err)*(e_det gt err)
let err = err + (e_cmp - err)*(e_cmp gt err)
let err = err + (e_vbg - err)*(e_vbg gt err)

* settling after each EN edge, last time out of the 1 % band
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when err=0.01 cross=last from=200n to=599n
meas tran t2 when err=0.01 cross=last from=700n to=999n
meas tran t3 when err=0.01 cross=last from=1020n to=1399n
let settle1 = (t1 - 200n)*1e9
let settle2 = (t2 - 700n)*1e9
let settle3 = (t3 - 1020n)*1e9
if t1 lt 0
  let settle1 = 400
end
if t2 lt 0
  let settle2 = 300
end
if t3 lt 0
  let settle3 = 380
end
let settle = settle1
if settle2 gt settle
  let settle = settle2
end
if settle3 gt settle
  let settle = settle3
end

* the same on the known RC
let e_ka = abs(v(ka) - 1)
let tka = -1
meas tran tka when e_ka=0.01 cross=last from=200n to=599n
let ka_settle = (tka - 200n)*1e9

* each EN edge and each ramp ends at the operating point: worst error over
* the last 50 ns before the next event
meas tran end2 max err from=949n to=999n
meas tran end3 max err from=1349n to=1399n
meas tran endslow max err from=2949n to=2999n
meas tran endfast max err from=3449n to=3499n
let endworst = end2
if end3 gt endworst
  let endworst = end3
end
if endslow gt endworst
  let endworst = endslow
end
if endfast gt endworst
  let endworst = endfast
end
* start_ok is set only on evidence, so that a missing reading (a run that
* stopped early) leaves it at 0
let start_ok = 0
if endworst le 0.01 and tran_end ge 3499n
  let start_ok = 1
end
* and that operating point is the bandgap's, not a stuck one: start-up
* released, core branches balanced, outputs on. Accuracy is judged by the
* figures themselves, not here.
meas tran op_s max v(xref.xb.s) from=500n to=599n
let core_ab = v(xref.xb.a) - v(xref.xb.b)
meas tran op_ab avg core_ab from=500n to=599n
meas tran op_a avg v(xref.xb.a) from=500n to=599n
if op_s gt 0.5 or abs(op_ab) gt 0.01 or op_a lt 0.4 or op_vbg lt 0.3 or op_vbg gt 0.9 or op_det lt 2 or op_drv lt 4
  let start_ok = 0
end

* figures of the transient
let r_ref = 1/abs(iru)
let idet_r = op_det*1e-6*r_ref
let icmp_r = op_cmp*1e-6*r_ref
let iq_ua = -iq*1e6
let ipd_ua = abs(ipd)*1e6

* loop gains by Tian's method, T = 1 / (i1 v2 - v1 i2 + i2 + 1) - 1
op
let vbg_loop = v(lvbg)
let s_loop = v(xloop.s)
alter vi1 acmag=1
alter vir acmag=1
ac dec 20 1e3 10e9
let v1 = v(o1g)
let i1 = -i(vi1)
let v1r = v(fbr)
let i1r = -i(vir)
alter vi1 acmag=0
alter vir acmag=0
alter ii1 acmag=1
alter iir acmag=1
ac dec 20 1e3 10e9
let v2 = v(o1g)
let i2 = -i(vi1)
let v2r = v(fbr)
let i2r = -i(vir)
let loop1 = 1 / (ac1.i1 * v2 - ac1.v1 * i2 + i2 + 1) - 1
let loopr = 1 / (ac1.i1r * v2r - ac1.v1r * i2r + i2r + 1) - 1
let mag1 = mag(loop1)
let ph1 = 180 / pi * cph(loop1)
let magr = mag(loopr)
let phr = 180 / pi * cph(loopr)
meas ac f1 when mag1=1 cross=last
meas ac p1 find ph1 at=f1
meas ac fr when magr=1 cross=last
meas ac pr find phr at=fr
let dc1 = mag1[0]
alter ii1 acmag=0
alter iir acmag=0
alter vi2 acmag=1
ac dec 20 1e3 10e9
let v1 = v(o2g)
let i1 = -i(vi2)
alter vi2 acmag=0
alter ii2 acmag=1
ac dec 20 1e3 10e9
let v2 = v(o2g)
let i2 = -i(vi2)
let loop2 = 1 / (ac3.i1 * v2 - ac3.v1 * i2 + i2 + 1) - 1
let mag2 = mag(loop2)
let ph2 = 180 / pi * cph(loop2)
meas ac f2 when mag2=1 cross=last
meas ac p2 find ph2 at=f2
let dc2 = mag2[0]

* noise density of the lone resistor, against the ideal one scaled by sqrt(R)
* (the .save list above would leave the noise analysis without data). KLU,
* which the other analyses use, gives no noise, so Sparse is back for these.
save all
option sparse
noise v(rn) irn lin 1 1e6 1e6
let rn_meas = onoise_spectrum
set rn_plot = $curplot
noise v(ri) iri lin 1 1e6 1e6
let rnoise_ratio = {$rn_plot}.rn_meas/(onoise_spectrum*sqrt(tran1.r_ref/60e3))
set noise_plot = $curplot

* verdict
setplot tran1
let pm1 = 180 + ac2.p1
let pm2 = 180 + ac4.p2
let pm_known = 180 + ac2.pr
let pm = pm1
if pm2 lt pm
  let pm = pm2
end
* a probe copy away from the bandgap's operating point measures nothing
if op1.vbg_loop lt 0.3 or op1.vbg_loop gt 0.9 or op1.s_loop gt 0.5
  let pm = 0
  echo "loop copy not at its operating point"
end
if abs(pm_known - 51.90) gt 0.5
  let pm = 0
  echo "Tian probe known answer missed"
end
if abs(ka_settle - 46.05) gt 1
  let settle = 1000
  let start_ok = 0
  echo "settling known answer missed"
end
let settle_ns = settle
let loop1_unity_mhz = ac2.f1/1e6
let loop2_unity_mhz = ac4.f2/1e6
let loop1_dc = ac2.dc1
let loop2_dc = ac4.dc2
let noise_ratio = {$noise_plot}.rnoise_ratio
echo "ref_idrv_ua = $&op_drv"
echo "ref_ibias_ua = $&op_bias"
echo "ref_idet_ua = $&op_det"
echo "ref_icmp_ua = $&op_cmp"
echo "ref_vbg_v = $&op_vbg"
echo "ref_idet_r_v = $&idet_r"
echo "ref_icmp_r_v = $&icmp_r"
let r_ref_kohm = r_ref/1000
let rnd_kohm = 1e-3/abs(irnd)
let rnw_kohm = 1e-3/abs(irnw)
echo "ref_rref_kohm = $&r_ref_kohm"
echo "ref_rnd_narrow_kohm = $&rnd_kohm"
echo "ref_rnd_wide_kohm = $&rnw_kohm"
echo "ref_iq_ua = $&iq_ua"
echo "ref_ipd_ua = $&ipd_ua"
echo "ref_settle_ns = $&settle_ns"
echo "ref_settle_first_ns = $&settle1"
echo "ref_settle_off100_ns = $&settle2"
echo "ref_settle_off20_ns = $&settle3"
echo "ref_end_err = $&endworst"
echo "ref_start_ok = $&start_ok"
echo "ref_pm1_deg = $&pm1"
echo "ref_pm2_deg = $&pm2"
echo "ref_pm_deg = $&pm"
echo "ref_loop1_unity_mhz = $&loop1_unity_mhz"
echo "ref_loop2_unity_mhz = $&loop2_unity_mhz"
echo "ref_loop1_dc = $&loop1_dc"
echo "ref_loop2_dc = $&loop2_dc"
echo "ref_rnoise_ratio = $&noise_ratio"
echo "ref_known_pm_deg = $&pm_known"
echo "ref_known_settle_ns = $&ka_settle"
.endc

.end
