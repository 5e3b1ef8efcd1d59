# pa_det_core drawn from the kit's Magic device generators into build/gds/pa_det_core.gds

# sizes, as in spice/pa_det_core.spice (w is the total of a device's fingers)
set det_w 16
set det_l 2
set det_nf 8
set win_w 8
set win_l 2
set win_nf 4
set load_w 16
set load_l 2
set load_nf 8
set tap_w 9.8
set tap_l 9.8
set avg_w 6
set avg_l 6
set filter_w 4.8
set filter_l 4.8
set res_w 0.35
set rg_l 14
set rt_l 20
set rf_l 5

# wiring
set bus 0.5
set bus_pitch 1.0
set strap_low -2.9
set strap_high -1.9
set load_y -11.0
set out build/gds/pa_det_core.gds

source [file join [file dirname [info script]] draw.tcl]

# One unit finger serves every matched NMOS, so the three groups must keep one finger size.
set unit_w [expr {double($det_w) / $det_nf}]
foreach {w nf l} [list $win_w $win_nf $win_l $load_w $load_nf $load_l] {
    if {abs(double($w) / $nf - $unit_w) > 1e-6 || $l != $det_l} {
        error "the detector, window and load fingers must be the same size"
    }
}
set unit_l $det_l
set half [lindex [device pa_det_core_unit sky130_fd_pr__nfet_01v8 [list w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]] 0]
set res [string map {. p} [format %.2f $res_w]]
device pa_det_core_rg sky130_fd_pr__res_high_po_$res [list l $rg_l guard 0]
device pa_det_core_rf sky130_fd_pr__res_high_po_$res [list l $rf_l guard 0]
device pa_det_core_rt sky130_fd_pr__res_high_po_$res [list l $rt_l guard 0]
foreach {name w l} [list tap $tap_w $tap_l avg $avg_w $avg_l filter $filter_w $filter_l] {
    device pa_det_core_$name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
}

# Generator geometry of the unit: diffusion sits 0.155 um below the cell centre, the gate
# contact bar is on top, and the source and drain strips are at l/2 + 0.03 to l/2 + 0.26.
# The MIM generator centres its cell 0.73 um right of the plate and brings the bottom plate
# up on its right edge; a resistor's contacts run from 0.055 to 2.05 um past its body.
set pitch [expr {2 * $half + 0.27}]
set diff_low [expr {-$unit_w / 2 - 0.155}]
set diff_high [expr {$unit_w / 2 - 0.155}]
set bar_low [expr {$unit_w / 2 + 0.005}]
set bar_high [expr {$unit_w / 2 + 0.235}]
set strip [expr {$unit_l / 2 + 0.145}]
set cap_shift 0.73
set cap_margin 0.93
set contact_in 0.055
set contact_out 2.05

load pa_det_core -silent
box values 0 0 0 0

# bus rows
set gate_nets {G GR LP HP HM LM TAP TAPR}
set drain_nets {X Y XL XH}
set index 0
foreach net $gate_nets {
    dict set bus_y $net [expr {2.0 + $index * $bus_pitch}]
    incr index
}
set index 0
foreach net $drain_nets {
    dict set bus_y $net [expr {-4.0 - $index * $bus_pitch}]
    incr index
}

# Matched row, common centroid: half the fingers of every device in an interleaved sequence,
# then the same sequence mirrored, with two dummies at each end. The detector and replica
# alternate on every other finger, and the window copies fill the places between them.
set half_row {}
set window_order {lp hp hm lm lm hm hp lp}
set window_index 0
for {set k 0} {$k < $det_nf / 2} {incr k} {
    lappend half_row {*}[expr {$k % 2 ? {mr md} : {md mr}}]
    for {set j 0} {$j < $win_nf / 2 * 4 / ($det_nf / 2)} {incr j} {
        lappend half_row [lindex $window_order [expr {$window_index % [llength $window_order]}]]
        incr window_index
    }
}
set row [list dummy dummy {*}$half_row {*}[lreverse $half_row] dummy dummy]
foreach kind {md mr lp hp hm lm} fingers [list $det_nf $det_nf $win_nf $win_nf $win_nf $win_nf] {
    if {[llength [lsearch -all $row $kind]] != $fingers} {
        error "the matched row holds the wrong number of $kind fingers"
    }
}
set gate {md G mr GR lp LP hp HP hm HM lm LM}
set drain {md X mr Y lp XL lm XL hp XH hm XH}

set count [llength $row]
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $row $i]
    set x [expr {$i * $pitch}]
    set xs [expr {$x - $strip}]
    set xd [expr {$x + $strip}]
    place pa_det_core_unit $x 0

    rect m1 [expr {$xs - 0.13}] [expr {$strap_low + 0.1}] [expr {$xs + 0.13}] $diff_high
    lappend vss_risers $xs
    stack_landed [expr {$xs - 0.13}] [expr {$strap_low + 0.2}] [expr {$xs + 0.13}] [expr {$strap_high - 0.2}] 1 2
    if {$kind eq "dummy"} {
        rect m1 [expr {$x + $unit_l / 2 - 0.4}] [expr {$diff_high - 0.2}] [expr {$xd + 0.13}] $bar_high
        rect m1 [expr {$xd - 0.13}] [expr {$strap_low + 0.1}] [expr {$xd + 0.13}] $diff_high
        lappend vss_risers $xd
        stack_landed [expr {$xd - 0.13}] [expr {$strap_low + 0.2}] [expr {$xd + 0.13}] [expr {$strap_high - 0.2}] 1 2
        continue
    }
    set yg [dict get $bus_y [dict get $gate $kind]]
    rect m1 [expr {$x - 0.2}] $bar_low [expr {$x + 0.2}] [expr {$yg + $bus}]
    stack_landed [expr {$x - 0.13}] [expr {$yg + 0.12}] [expr {$x + 0.13}] [expr {$yg + 0.38}] 1 2
    set yd [dict get $bus_y [dict get $drain $kind]]
    rect m1 [expr {$xd - 0.13}] $yd [expr {$xd + 0.13}] $diff_high
    stack_landed [expr {$xd - 0.13}] [expr {$yd + 0.12}] [expr {$xd + 0.13}] [expr {$yd + 0.38}] 1 2
}
set row_end [expr {($count - 1) * $pitch}]

# Substrate ties at both ends of the row and a strip under it, the only taps on VSS. The
# strip is picked up only where VSS risers cross it, because the drain risers cross it too.
set tie_low [expr {$strap_low + 0.4}]
set tie_high [expr {$tie_low + 0.3}]
box values [um -$half]um [um $tie_low]um [um [expr {$row_end + $half}]]um [um $tie_high]um
sky130::subconn_draw
foreach x $vss_risers {
    rect mcon [expr {$x - 0.085}] [expr {$tie_low + 0.065}] [expr {$x + 0.085}] [expr {$tie_high - 0.065}]
}
foreach x [list [expr {-$half - 0.95}] [expr {$row_end + $half + 0.45}]] {
    box values [um $x]um [um $diff_low]um [um [expr {$x + 0.5}]]um [um $diff_high]um
    sky130::subconn_draw
    paint mcon
    rect m1 $x [expr {$strap_low + 0.1}] [expr {$x + 0.5}] [expr {$diff_high + 0.1}]
    stack_landed [expr {$x + 0.12}] [expr {$strap_low + 0.2}] [expr {$x + 0.38}] [expr {$strap_high - 0.2}] 1 2
}

# Diode loads: one isolated p-well a load, each with a dummy finger either side tied to the
# well. The fingers sit half a pitch off the matched row so that their source risers pass
# between the row's drain risers on the way up to the drain buses.
set loads {X Y XL XH}
set slots [expr {$load_nf + 2}]
set well_pitch [expr {$slots + 1}]
set load_diff_low [expr {$load_y - $diff_high}]
set load_diff_high [expr {$load_y - $diff_low}]
set load_bar_low [expr {$load_y - $bar_high}]
set pocket_tap_low [expr {$load_diff_high + 0.4}]
set pocket_tap_high [expr {$pocket_tap_low + 0.4}]
set pockets [llength $loads]
for {set k 0} {$k < $pockets} {incr k} {
    set net [lindex $loads $k]
    set first [expr {($k * $well_pitch + 0.5) * $pitch}]
    set last [expr {$first + ($slots - 1) * $pitch}]
    box values [um [expr {$first - $half}]]um [um $pocket_tap_low]um [um [expr {$last + $half}]]um [um $pocket_tap_high]um
    sky130::subconn_draw
    paint mcon
    for {set j 0} {$j < $slots} {incr j} {
        set x [expr {$first + $j * $pitch}]
        set xs [expr {$x - $strip}]
        set xd [expr {$x + $strip}]
        place pa_det_core_unit $x $load_y v
        rect m1 [expr {$x + $unit_l / 2 - 0.4}] $load_bar_low [expr {$xd + 0.13}] [expr {$load_diff_low + 0.2}]
        if {$j == 0 || $j == $slots - 1} {
            rect m1 [expr {$xs - 0.13}] $load_diff_low [expr {$xs + 0.13}] $pocket_tap_high
            rect m1 [expr {$xd - 0.13}] $load_diff_low [expr {$xd + 0.13}] $pocket_tap_high
            continue
        }
        set yd [dict get $bus_y $net]
        rect m1 [expr {$xs - 0.13}] $load_diff_low [expr {$xs + 0.13}] [expr {$yd + $bus}]
        stack_landed [expr {$xs - 0.13}] [expr {$yd + 0.12}] [expr {$xs + 0.13}] [expr {$yd + 0.38}] 1 2
        lappend vh_risers $xd
    }
    if {$k > 0} {
        lappend walls [expr {$first - $pitch}]
    }
}
set load_first [expr {0.5 * $pitch - $half}]
set load_last [expr {(($pockets - 1) * $well_pitch + $slots - 0.5) * $pitch + $half}]

# Deep n-well under the loads, its ring tied to VH where the load drains cross it
set well_low [expr {$load_y - $bar_high - 1.4}]
set well_high [expr {$pocket_tap_high + 1.4}]
box values [um [expr {$load_first - 1.5}]]um [um $well_low]um [um [expr {$load_last + 1.5}]]um [um $well_high]um
sky130::deep_nwell_draw
foreach x $walls {
    rect nwell [expr {$x - 0.75}] $well_low [expr {$x + 0.75}] $well_high
}
set vh_y [expr {$well_low - 1.6}]
set ring [expr {$well_low - 0.03}]
foreach xd $vh_risers {
    rect m1 [expr {$xd - 0.13}] $vh_y [expr {$xd + 0.13}] $load_diff_low
    rect mcon [expr {$xd - 0.085}] [expr {$ring - 0.085}] [expr {$xd + 0.085}] [expr {$ring + 0.085}]
    stack_landed [expr {$xd - 0.13}] [expr {$vh_y + 0.12}] [expr {$xd + 0.13}] [expr {$vh_y + 0.38}] 1 2
}
rect m2 -1.5 $vh_y [expr {[lindex $vh_risers end] + 0.5}] [expr {$vh_y + $bus}]

# Taps, left of the row: dummy tap (Csr2, Csr1), then the tap (Cs1, Cs2), with plates above
# the gate buses and each tap's resistor across its upper MIM lying above the pair. Rg and
# Rgr lie under the G and GR buses.
proc plate {w} {
    global cap_margin
    return [expr {$w / 2.0 + $cap_margin}]
}
set cap_y 11.5
set right -3.0
set plate_top [expr {$cap_y + 0.2 + $tap_l}]
foreach {bottom top} {GR TAPR TAPR VSS TAP D G TAP} {
    set c [expr {$right - [plate $tap_w]}]
    set y [expr {$cap_y + $tap_l / 2 + 0.2}]
    place pa_det_core_tap $c $y
    set strip_left [expr {$c + $tap_w / 2 + 0.3}]
    set yb [dict get $bus_y $bottom]
    rect m3 $strip_left [expr {$yb + 0.05}] [expr {$strip_left + 0.6}] $cap_y
    stack_landed $strip_left [expr {$yb + 0.05}] [expr {$strip_left + 0.6}] [expr {$yb + 0.45}] 2 3
    set xt [expr {$c - $cap_shift}]
    dict set plate_x $top $xt
    if {$top eq "D"} {
        set d_plate [list [expr {$xt - 1.0}] [expr {$y - 1.0}] [expr {$xt + 1.0}] [expr {$y + 1.0}]]
    } else {
        set yt [expr {$top eq "VSS" ? $strap_low : [dict get $bus_y $top]}]
        rect m4 [expr {$xt - 0.3}] [expr {$yt + 0.05}] [expr {$xt + 0.3}] [expr {$cap_y + 1.0}]
        stack_landed [expr {$xt - 0.3}] [expr {$yt + 0.05}] [expr {$xt + 0.3}] [expr {$yt + 0.45}] 2 4
    }
    set right [expr {$c - [plate $tap_w] - 2.5}]
}
set left_end [expr {$right + 1.5}]
set taps_right -1.5

# tap resistors, from the upper plate's m4 to the other plate of the pair
set rt_y [expr {$plate_top + 3.0}]
foreach {first second} {TAPR VSS D TAP} {
    set x [expr {([dict get $plate_x $first] + [dict get $plate_x $second]) / 2.0}]
    place pa_det_core_rt $x $rt_y 90
    foreach sign {-1 1} net [list $second $first] {
        set inner [expr {$x + $sign * ($rt_l / 2.0 + $contact_in)}]
        set outer [expr {$x + $sign * ($rt_l / 2.0 + $contact_out)}]
        set low [expr {min($inner, $outer)}]
        set high [expr {max($inner, $outer)}]
        rect m1 $low [expr {$rt_y - 0.2}] $high [expr {$rt_y + 0.2}]
        stack_landed [expr {$low + 0.3}] [expr {$rt_y - 0.2}] [expr {$high - 0.3}] [expr {$rt_y + 0.2}] 1 4
        rect m4 [expr {$low + 0.2}] [expr {$plate_top - 1.5}] [expr {$high - 0.2}] [expr {$rt_y + 0.3}]
    }
}

set rg_half [expr {$rg_l / 2.0 + $contact_out + 0.2}]
set rg_x [expr {-$half - 2.0 - $rg_half}]
foreach net {G GR} {
    set y [expr {[dict get $bus_y $net] + $bus / 2}]
    place pa_det_core_rg $rg_x $y 90
    set inner [expr {$rg_x + $rg_l / 2.0 + $contact_in}]
    rect m1 $inner [expr {$y - 0.2}] [expr {$rg_x + $rg_l / 2.0 + $contact_out}] [expr {$y + 0.2}]
    stack_landed [expr {$inner + 0.5}] [expr {$y - 0.13}] [expr {$inner + 1.5}] [expr {$y + 0.13}] 1 2
    rect m1 [expr {$rg_x - $rg_l / 2.0 - $contact_out}] [expr {$y - 0.2}] [expr {$rg_x - $rg_l / 2.0 - $contact_in}] [expr {$y + 0.2}]
}
set b_x [expr {$rg_x - $rg_l / 2.0 - $contact_out}]
rect m1 $b_x [dict get $bus_y G] [expr {$b_x + 0.6}] [expr {[dict get $bus_y GR] + $bus}]

# averaging caps, filter resistors and filter caps, one column a drain bus, right of the loads
set column [expr {$load_last + 5.0}]
set avg_y [expr {0.8 + $avg_l / 2 + 0.2}]
set filter_y [expr {$avg_y + $avg_l / 2 + 0.2 + 1.5 + $filter_l / 2 + 0.2}]
set plane_high [expr {$filter_y + $filter_l / 2 + 1.2}]
set outputs {X VDET Y VREF XL VLO XH VHI}
set plane_left [expr {$column - 1.0}]
set columns [expr {[llength $outputs] / 2}]
rect m2 $plane_left $strap_low [expr {$column + $columns * (2 * [plate $avg_w] + 5.0) - 1.0}] $plane_high
foreach {net output} $outputs {
    set yb [dict get $bus_y $net]

    # averaging cap, top plate to the bus through a m4 riser
    rect m2 -1.5 $yb [expr {$column + 0.6}] [expr {$yb + $bus}]
    stack_landed $column [expr {$yb + 0.05}] [expr {$column + 0.6}] [expr {$yb + 0.45}] 2 4
    set c [expr {$column + 1.8 + [plate $avg_w]}]
    place pa_det_core_avg $c $avg_y
    rect m4 $column $yb [expr {$column + 0.6}] [expr {$avg_y + 0.5}]
    rect m4 $column [expr {$avg_y - 0.5}] [expr {$c - $cap_shift - $avg_w / 2 + 0.5}] [expr {$avg_y + 0.5}]
    set edge [expr {$c + [plate $avg_w]}]
    stack_landed [expr {$edge - 1.4}] [expr {$avg_y - $avg_l / 2 + 0.5}] [expr {$edge - 0.3}] [expr {$avg_y + $avg_l / 2 - 0.5}] 2 3

    # filter resistor up from the bus, its top stacked to m4 through a hole in the plane
    set rx [expr {$edge + 1.2}]
    set yc [expr {$yb + $bus / 2}]
    set ry [expr {$yc + $rf_l / 2.0 + 1.0}]
    place pa_det_core_rf $rx $ry
    rect m1 [expr {$rx - 0.2}] [expr {$ry - $rf_l / 2.0 - $contact_out}] [expr {$rx + 0.2}] [expr {$ry - $rf_l / 2.0 - $contact_in}]
    rect m2 [expr {$column + 0.6}] $yb [expr {$rx + 0.5}] [expr {$yb + $bus}]
    stack_landed [expr {$rx - 0.13}] [expr {$yb + 0.12}] [expr {$rx + 0.13}] [expr {$yb + 0.38}] 1 2
    set top_low [expr {$ry + $rf_l / 2.0 + $contact_in}]
    set top_high [expr {$ry + $rf_l / 2.0 + $contact_out}]
    box values [um [expr {$rx - 0.8}]]um [um [expr {$top_low - 0.6}]]um [um [expr {$rx + 0.8}]]um [um [expr {$top_high + 0.6}]]um
    erase m2
    rect m1 [expr {$rx - 0.2}] $top_low [expr {$rx + 0.2}] $top_high
    stack_landed [expr {$rx - 0.2}] [expr {$top_low + 0.3}] [expr {$rx + 0.2}] [expr {$top_high - 0.3}] 1 4

    # filter cap above, mirrored so that its top plate faces the resistor
    set f $c
    place pa_det_core_filter $f $filter_y h
    set f_edge [expr {$f + $cap_shift + $filter_w / 2 - 0.5}]
    rect m4 [expr {$rx - 0.3}] [expr {$top_low + 0.3}] [expr {$rx + 0.3}] [expr {$filter_y + 0.5}]
    rect m4 $f_edge [expr {$filter_y - 0.5}] [expr {$rx + 0.3}] [expr {$filter_y + 0.5}]
    set f_left [expr {$f - [plate $filter_w]}]
    stack_landed [expr {$f_left + 0.3}] [expr {$filter_y - $filter_l / 2 + 0.5}] [expr {$f_left + 1.4}] [expr {$filter_y + $filter_l / 2 - 0.5}] 2 3
    dict set output_plate $output [list [expr {$f + $cap_shift - 1.0}] [expr {$filter_y - 1.0}] [expr {$f + $cap_shift + 1.0}] [expr {$filter_y + 1.0}]]

    set column [expr {$rx + 2.0}]
}

# gate buses and the VSS strap
foreach net $gate_nets {
    set y [dict get $bus_y $net]
    set start [expr {$net in {G GR TAP TAPR} ? $left_end : -1.0}]
    set stop [expr {$net in {TAP TAPR} ? $taps_right : $row_end + 2.5}]
    rect m2 $start $y $stop [expr {$y + $bus}]
}
rect m2 $left_end $strap_low $plane_left $strap_high

# ports
set index 1
label_port D m4 {*}$d_plate $index
label_port B m1 $b_x [dict get $bus_y G] [expr {$b_x + 0.6}] [expr {[dict get $bus_y GR] + $bus}] [incr index]
label_port VH m2 -1.5 $vh_y 0.5 [expr {$vh_y + $bus}] [incr index]
foreach net {HP LP LM HM} {
    set y [dict get $bus_y $net]
    label_port $net m2 [expr {$row_end + 1.5}] $y [expr {$row_end + 2.5}] [expr {$y + $bus}] [incr index]
}
foreach net {VDET VREF VLO VHI} {
    label_port $net m4 {*}[dict get $output_plate $net] [incr index]
}
label_port VSS m2 $left_end $strap_low [expr {$left_end + 2.0}] $strap_high [incr index]

file mkdir [file dirname $out]
gds write $out
quit -noprompt
