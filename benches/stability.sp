PA stability: Edwards-Sinsky mu with every bond wire, and the driver's loop gain
.include benches/board.spice

* two-port on the package and board, 50 ohm at both ports
VS1 SRCOC 0 dc 0 ac 1
RS1 SRCOC SRC 50
VS2 ANTOC 0 dc 0 ac 0
RS2 ANTOC ANT 50

VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 {vdd}
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

* Driver alone with its real neighbours, its loop opened at FB by a Tian
* probe. Its supplies and grounds come through the package's bond wires and
* the chip's decaps, as in pa_board and pa_top.
VDDL VDDLB 0 {vdd}
CBDDL VDDLB 0 1n
LBDDL VDDLB BDDL 1n
RBDDL BDDL VDDL 0.1
XCDDL1 VDDL VSSL sky130_fd_pr__cap_mim_m3_1 w=112 l=112
XCDDL2 VDDL DDL1 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
XRDDL DDL1 VSSL sky130_fd_pr__res_generic_po w=10 l=1
LBSSL VSSL BSSL 0.3n
RBSSL BSSL 0 0.05
* die on the grounded paddle, as on the board
CDIEL VSSL DIEL 1p
RDIEL DIEL 0 20
VPAL VDD_PALB 0 {vdd_pa}
CBPAL VDD_PALB 0 1n
LBPAL VDD_PALB BPAL 0.6n
RBPAL BPAL VDD_PAL 0.05
XCPAL VDD_PAL VSS_PAL sky130_fd_pr__cap_mim_m3_1 w=158 l=158
LBSPAL VSS_PAL BSPAL {l_vss_pa}
RBSPAL BSPAL 0 0.02
VENL ENL 0 {vdd}
RSL RFL 0 50
LBL RFL RFINL 1n
XREFL ENL IDRVL IBIASL IDETL ICMPL VBGL VDDL VSSL pa_ref
XDRVL RFINL GL FBL GOL ENL IDRVL VDDL VSSL pa_driver
XBIASL ENL IBIASL GOL CASL VDDL VDD_PAL VSSL pa_bias
XOUTL GOL CASL DL VDD_PAL VSS_PAL pa_out
XCOILL DL VDD_PAL pa_coil
CDL DL DLL 100p
RDL DLL 0 32
VI GL FBL dc 0 ac 1
II 0 GL dc 0 ac 0

* driving-point probes at the cascode gate and M1's drain of the whole amplifier
ICAS 0 xb.xtop.cas dc 0 ac 0
IVX 0 xb.xtop.xout.x1_x dc 0 ac 0

.control
op
ac dec 20 10e6 40e9
let s11 = 2 * v(src) - 1
let s21 = 2 * v(ant)
let v1 = v(gl)
let i1 = -i(vi)

alter vs1 acmag=0
alter vs2 acmag=1
alter vi acmag=0
alter ii acmag=1
ac dec 20 10e6 40e9
let s12 = 2 * v(src)
let s22 = 2 * v(ant) - 1
let v2 = v(gl)
let i2 = -i(vi)

* mu of the whole amplifier
let s11 = ac1.s11
let s21 = ac1.s21
let delta = s11 * s22 - s12 * s21
let a = real(s11)
let b = imag(s11)
let cr = real(s22) - (a * real(delta) + b * imag(delta))
let ci = imag(s22) - (a * imag(delta) - b * real(delta))
let mu = (1 - mag(s11)^2) / (sqrt(cr^2 + ci^2) + mag(s12 * s21))
* The row takes mu to 20 GHz. The sweep runs on to 40 GHz, so that a least
* value at 20 GHz shows whether mu turns down beyond it.
let f = real(frequency)
let mu_min = 1e9
let mu_min_ghz = 0
let mu_wide_min = 1e9
let mu_wide_min_ghz = 0
let index = 0
while index < length(mu)
  if f[index] <= 20.001e9 and mu[index] < mu_min
    let mu_min = mu[index]
    let mu_min_ghz = f[index] / 1e9
  end
  if mu[index] < mu_wide_min
    let mu_wide_min = mu[index]
    let mu_wide_min_ghz = f[index] / 1e9
  end
  let index = index + 1
end
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"
echo "mu_wide_min = $&mu_wide_min"
echo "mu_wide_min_ghz = $&mu_wide_min_ghz"

* mu where the stage has gain; the least over the whole sweep sits at its top,
* where the output network turns reflective
let mu_band_min = 1e9
let index = 0
while index < length(mu)
  if f[index] >= 0.5e9 and f[index] <= 5e9 and mu[index] < mu_band_min
    let mu_band_min = mu[index]
  end
  let index = index + 1
end
echo "mu_band_min = $&mu_band_min"

* Tian: with v and i the gate-side voltage and probe current of each run,
* T = 1 / (i1 v2 - v1 i2 + i2 + 1) - 1
let k = ac1.i1 * v2 - ac1.v1 * i2
let loop = 1 / (k + i2 + 1) - 1
let loop_mag = mag(loop)
let loop_max = vecmax(loop_mag)
echo "driver_loop_max = $&loop_max"
* A loop whose gain never reaches 1 can't ring, so its margin is taken as 180 deg.
if loop_max < 1
  let pm = 180
else
  meas ac f_unity when loop_mag=1 cross=last
  let ph = 180 / pi * cph(loop)
  meas ac ph_unity find ph at=f_unity
  let pm = 180 - abs(ph_unity)
end
echo "driver_pm_deg = $&pm"

* driving-point impedance at CAS and at M1's drain, with every port terminated
alter vs2 acmag=0
alter ii acmag=0
alter icas acmag=1
ac dec 40 10e6 20e9
let cas_re_min_ohm = vecmin(real(v(xb.xtop.cas)))
echo "cas_re_min_ohm = $&cas_re_min_ohm"
alter icas acmag=0
alter ivx acmag=1
ac dec 40 10e6 20e9
let vx_re_min_ohm = vecmin(real(v(xb.xtop.xout.x1_x)))
echo "vx_re_min_ohm = $&vx_re_min_ohm"
.endc
.end
