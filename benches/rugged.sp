PA ruggedness: 0 dBm available at 1.7 GHz into a VSWR 3:1 antenna at eight phases
.include benches/board.spice

* RF source behind 50 ohm, 0 dBm available after a 2 ns ramp
VENV AMP 0 pwl(0 0 1n 0 3n 0.63246)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50

* Antenna with a reflection of 0.5 at the phase set below. The off-chip load is
* R, L and C in series, and the control loop alters all three for each phase.
RLOAD ANT NL1 150
LLOAD NL1 NL2 87.65p
CLOAD NL2 0 100p

* supplies, transmit mode from the start
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 {vdd}
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(xb.xtop.d) v(xb.xtop.cas) v(xb.vdd_pap) v(xb.vss_pap) v(xb.vssp)
+ v(xb.xtop.xout.x1_x) v(xb.xtop.xout.x2_x) v(xb.xtop.xout.x3_x) v(xb.xtop.xout.x4_x)
+ v(xb.xtop.xout.x5_x) v(xb.xtop.xout.x6_x) v(xb.xtop.xout.x7_x) v(xb.xtop.xout.x8_x)
+ v(xb.xtop.xout.x9_x) v(xb.xtop.xout.x10_x)
+ v(xb.xtop.xout.cxr) v(xb.xtop.xout.cbt) v(xb.xtop.pad1) v(xb.xtop.xdet.xcore.tap) v(xb.xtop.xdet.xcore.g)

.control
* load at 0, 45, ... 315 degrees: R, then L and C for the reactance at 1.7 GHz
let r = vector(8)
let l = vector(8)
let c = vector(8)
let r[0] = 150
let l[0] = 87.65p
let c[0] = 100p
let r[1] = 69.074
let l[1] = 6.185n
let c[1] = 100p
let r[2] = 30
let l[2] = 3.832n
let c[2] = 100p
let r[3] = 19.161
let l[3] = 1.779n
let c[3] = 100p
let r[4] = 16.667
let l[4] = 87.65p
let c[4] = 100p
let r[5] = 19.161
let l[5] = 100p
let c[5] = 4.893p
let r[6] = 30
let l[6] = 100p
let c[6] = 2.28p
let r[7] = 69.074
let l[7] = 100p
let c[7] = 1.414p

set vd_max_v = 0
set vx_max_v = 0
set m2_vds_max_v = 0
set m2_vgs_max_v = 0
set m2_vgd_max_v = 0
set mim_cx_max_v = 0
set mim_cas_max_v = 0
set mim_decap_max_v = 0
set mim_tap_max_v = 0
set complete = 1
let phase = 0
while phase < 8
  alter rload = r[phase]
  alter lload = l[phase]
  alter cload = c[phase]

  * A tran that fails leaves the last phase's plot behind, so every plot is
  * dropped first and a missing one stops the run on its first vector.
  destroy all
  tran 20p 14n 0 20p
  if vecmax(time) lt 13.99n
    set complete = 0
  end

  * every slice's X
  let x1 = v(xb.xtop.xout.x1_x)
  let x2 = v(xb.xtop.xout.x2_x)
  let x3 = v(xb.xtop.xout.x3_x)
  let x4 = v(xb.xtop.xout.x4_x)
  let x5 = v(xb.xtop.xout.x5_x)
  let x6 = v(xb.xtop.xout.x6_x)
  let x7 = v(xb.xtop.xout.x7_x)
  let x8 = v(xb.xtop.xout.x8_x)
  let x9 = v(xb.xtop.xout.x9_x)
  let x10 = v(xb.xtop.xout.x10_x)
  let vss = v(xb.vss_pap)
  let xlow = x1
  let xhigh = x1
  foreach slice x2 x3 x4 x5 x6 x7 x8 x9 x10
    let xlow = xlow * (xlow le $slice) + $slice * (xlow gt $slice)
    let xhigh = xhigh * (xhigh ge $slice) + $slice * (xhigh lt $slice)
  end

  let drain = v(xb.xtop.d)
  let cas = v(xb.xtop.cas)
  let vd = vecmax(drain - vss)
  let vx = vecmax(xhigh - vss)
  let vds = vecmax(drain - xlow)
  let vgs = vecmax(cas - xlow)
  let vgd = vecmax(abs(drain - cas))

  * MIMs on the RF side
  let cx = vecmax(abs(drain - v(xb.xtop.xout.cxr)))
  let cb = vecmax(abs(v(xb.xtop.xout.cbt) - vss))
  let decap1 = vecmax(abs(v(xb.vdd_pap) - vss))
  let decap2 = vecmax(abs(v(xb.vdd_pap) - v(xb.xtop.pad1)))
  let decap = decap1 * (decap1 ge decap2) + decap2 * (decap1 lt decap2)
  let tap1 = vecmax(abs(drain - v(xb.xtop.xdet.xcore.tap)))
  let tap2 = vecmax(abs(v(xb.xtop.xdet.xcore.tap) - v(xb.xtop.xdet.xcore.g)))
  let tap = tap1 * (tap1 ge tap2) + tap2 * (tap1 lt tap2)
  echo "phase $&phase: D $&vd X $&vx M2 V_DS $&vds V_GS $&vgs V_GD $&vgd C_X $&cx CAS bypass $&cb decap $&decap tap $&tap"

  if vd > $vd_max_v
    set vd_max_v = "$&vd"
  end
  if vx > $vx_max_v
    set vx_max_v = "$&vx"
  end
  if vds > $m2_vds_max_v
    set m2_vds_max_v = "$&vds"
  end
  if vgs > $m2_vgs_max_v
    set m2_vgs_max_v = "$&vgs"
  end
  if vgd > $m2_vgd_max_v
    set m2_vgd_max_v = "$&vgd"
  end
  if cx > $mim_cx_max_v
    set mim_cx_max_v = "$&cx"
  end
  if cb > $mim_cas_max_v
    set mim_cas_max_v = "$&cb"
  end
  if decap > $mim_decap_max_v
    set mim_decap_max_v = "$&decap"
  end
  if tap > $mim_tap_max_v
    set mim_tap_max_v = "$&tap"
  end
  let phase = phase + 1
end

set mim_max_v = $mim_cx_max_v
foreach name $mim_cas_max_v $mim_decap_max_v $mim_tap_max_v
  if $name > $mim_max_v
    set mim_max_v = $name
  end
end

* nothing is printed unless every phase ran to its end
if $complete = 0
  echo "rugged: a phase stopped early"
  quit 1
end
echo "phases = $&phase"
echo "vd_max_v = $vd_max_v"
echo "vx_max_v = $vx_max_v"
echo "m2_vds_max_v = $m2_vds_max_v"
echo "m2_vgs_max_v = $m2_vgs_max_v"
echo "m2_vgd_max_v = $m2_vgd_max_v"
echo "mim_cx_max_v = $mim_cx_max_v"
echo "mim_cas_max_v = $mim_cas_max_v"
echo "mim_decap_max_v = $mim_decap_max_v"
echo "mim_tap_max_v = $mim_tap_max_v"
echo "mim_max_v = $mim_max_v"
.endc
.end
