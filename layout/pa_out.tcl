# pa_out drawn from the kit's Magic device generators into build/gds/pa_out.gds

# sizes, as in spice/pa_out.spice (w is the total of a device's fingers)
set slices 10
set m1_w 50
set m1_l 0.15
set m1_nf 10
set m2_w 120
set m2_l 0.5
set m2_nf 12
set cx_w 6
set cx_l 6
set rx_w 2
set rx_l 4
set cb_w 45
set cb_l 23
set rcb_w 12
set rcb_l 1

# wiring
# M2's drains and sources are picked up in a band at the far ends of the fingers, to keep
# D's m2 off the X fingers. The band is 2 um so that each strip gets five via1 cuts.
set strap 16.0
set strap_core 5.0
set d_bus 8.0
set band 2.0
set m1_strip 0.33
set m2_strip 0.42
set gap 1.0
set bus 1.0
set out build/gds/pa_out.gds

source [file join [file dirname [info script]] draw.tcl]

# Finger pitch: the difference between the device and the same with one finger more.
proc pitch {kind params nf} {
    set one [device probe_a $kind [dict merge $params [list nf $nf]]]
    set more [device probe_b $kind [dict merge $params [list nf [expr {$nf + 1}]]]]
    return [expr {2.0 * ([lindex $more 0] - [lindex $one 0])}]
}

set m1_f [expr {double($m1_w) / $m1_nf}]
set m2_f [expr {double($m2_w) / $m2_nf}]
set m1_params [list w $m1_f l $m1_l nf $m1_nf guard 1 viagb 100]
set m2_params [list w $m2_f l $m2_l nf $m2_nf guard 1 viagb 100]
set m1_pitch [pitch sky130_fd_pr__nfet_01v8 $m1_params $m1_nf]
set m2_pitch [pitch sky130_fd_pr__nfet_g5v0d10v5 $m2_params $m2_nf]
lassign [device pa_out_m1 sky130_fd_pr__nfet_01v8 $m1_params] a1 b1
lassign [device pa_out_m2 sky130_fd_pr__nfet_g5v0d10v5 $m2_params] a2 b2
device pa_out_cx sky130_fd_pr__cap_mim_m3_1 [list w $cx_w l $cx_l]
device pa_out_cb sky130_fd_pr__cap_mim_m3_1 [list w $cb_w l $cb_l]
device pa_out_rx sky130_fd_pr__res_generic_po [list w $rx_w l $rx_l guard 0]
device pa_out_rcb sky130_fd_pr__res_generic_po [list w $rcb_w l $rcb_l guard 0]

# The MIM generator centres its cell 0.73 um right of the plate and brings the bottom
# plate up on its right edge; a resistor's contacts run from 0.055 to 2.1 um past its body.
set cap_shift 0.73
set cap_margin 0.93
set contact_in 0.055
set contact_out 2.1

load pa_out -silent
box values 0 0 0 0

# rows of the floorplan
set top [expr {max($b1, $b2)}]
set strap_top [expr {-$top - 0.5}]
set strap_bottom [expr {$strap_top - $strap}]
set core_bottom [expr {$strap_top - $strap_core}]
set g_bus [expr {$top + 0.6}]
set cas_bus [expr {$g_bus + $bus + 0.6}]
set d_low [expr {-$m2_f / 2 + 0.1}]
set d_high -0.25
set m1_half [expr {$m1_nf * $m1_pitch / 2}]
set m2_half [expr {$m2_nf * $m2_pitch / 2}]
set m1_bar [expr {$m1_f / 2 + 0.16}]
set m2_bar [expr {$m2_f / 2 + 0.16}]

# slice: G riser, M1, M2, CAS riser
set c1_off [expr {0.7 + $a1}]
set c2_off [expr {$c1_off + $a1 + $gap + $a2}]
set cas_off [expr {$c2_off + $a2 + 0.3}]
set slice [expr {$cas_off + 0.4 + $gap}]
set row_end [expr {$slices * $slice - $gap}]

for {set s 0} {$s < $slices} {incr s} {
    set x [expr {$s * $slice}]
    set c1 [expr {$x + $c1_off}]
    set c2 [expr {$x + $c2_off}]
    set xc [expr {$x + $cas_off}]
    place pa_out_m1 $c1 0
    place pa_out_m2 $c2 0

    # M1 gate bars to the G riser and bus
    set end [expr {$c1 + $m1_half - $m1_pitch / 2 + 0.145}]
    rect m1 $x $m1_bar $end [expr {$m1_bar + 0.23}]
    rect m1 $x [expr {-$m1_bar - 0.23}] $end [expr {-$m1_bar}]
    rect m1 $x [expr {-$m1_bar - 0.23}] [expr {$x + 0.4}] [expr {$g_bus + $bus}]
    stack $x [expr {$g_bus + 0.2}] [expr {$x + 0.4}] [expr {$g_bus + $bus - 0.2}] 1 2

    # M2 gate bars to the CAS riser and bus
    set start [expr {$c2 - $m2_half + $m2_pitch / 2 - 0.23}]
    rect m1 $start $m2_bar [expr {$xc + 0.4}] [expr {$m2_bar + 0.23}]
    rect m1 $start [expr {-$m2_bar - 0.23}] [expr {$xc + 0.4}] [expr {-$m2_bar}]
    rect m1 $xc [expr {-$m2_bar - 0.23}] [expr {$xc + 0.4}] [expr {$cas_bus + $bus + 0.2}]
    stack $xc [expr {$cas_bus + 0.2}] [expr {$xc + 0.4}] [expr {$cas_bus + $bus}] 1 3

    # M1 sources on even strips, down to the strap; drains on odd strips to X
    for {set k 0} {$k <= $m1_nf} {incr k} {
        set xs [expr {$c1 - $m1_half + $k * $m1_pitch}]
        if {$k % 2 == 0} {
            stack [expr {$xs - 0.13}] [expr {-$m1_f / 2 + 0.2}] [expr {$xs + 0.13}] -0.35 1 2
        } else {
            stack [expr {$xs - 0.13}] 0.35 [expr {$xs + 0.13}] [expr {$m1_f / 2 - 0.2}] 1 2
        }
    }
    rect m2 [expr {$c1 - $m1_half - 0.2}] [expr {$strap_top - 0.5}] [expr {$c1 + $m1_half + 0.2}] -0.25

    # X: M1's drains and M2's sources, joined beside M2
    set x_high [expr {$m2_f / 2 - 0.1}]
    set x_low [expr {$x_high - $band}]
    set x_plate [list [expr {$c1 - $m1_half - 0.2}] 0.25 [expr {$c2 - $m2_half + 0.2}] [expr {$m1_f / 2 - 0.1}]]
    set x_riser [list [expr {$c2 - $m2_half - 1.2}] 0.25 [expr {$c2 - $m2_half + 0.2}] $x_high]
    set x_band [list [expr {$c2 - $m2_half - 0.2}] $x_low [expr {$c2 + $m2_half + 0.2}] $x_high]
    foreach piece [list $x_plate $x_riser $x_band] {
        lassign $piece xa ya xb yb
        rect m2 $xa $ya $xb $yb
        rect m3 $xa $ya $xb $yb
        stack [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}] 2 3
    }
    box values [um [expr {$c2 - $m2_half - 1.0}]]um [um 0.5]um [um [expr {$c2 - $m2_half}]]um [um 1.0]um
    label x[expr {$s + 1}]_x c m2

    # M2 sources on even strips to X; drains on odd strips up to m5
    for {set k 0} {$k <= $m2_nf} {incr k} {
        set xs [expr {$c2 - $m2_half + $k * $m2_pitch}]
        if {$k % 2 == 0} {
            stack [expr {$xs - 0.13}] [expr {$x_low + 0.1}] [expr {$xs + 0.13}] [expr {$x_high - 0.1}] 1 2
        } else {
            stack [expr {$xs - 0.13}] [expr {$d_low + 0.1}] [expr {$xs + 0.13}] [expr {$d_low + $band - 0.1}] 1 2
        }
    }

    # Strips widened on m1, because the current of a finger's far part runs in the m1 to
    # the vias, and the generator's 0.26 um would carry 62 % of its rating in M1 and 73 %
    # in M2. M2's strips stay narrow under the other net's band, to keep D off X.
    for {set k 0} {$k <= $m1_nf} {incr k} {
        set xs [expr {$c1 - $m1_half + $k * $m1_pitch}]
        rect m1 [expr {$xs - $m1_strip / 2}] [expr {-$m1_f / 2}] [expr {$xs + $m1_strip / 2}] [expr {$m1_f / 2}]
    }
    for {set k 0} {$k <= $m2_nf} {incr k} {
        set xs [expr {$c2 - $m2_half + $k * $m2_pitch}]
        if {$k % 2 == 0} {
            set ya [expr {$d_low + $band + 0.3}]
            set yb [expr {$m2_f / 2}]
        } else {
            set ya [expr {-$m2_f / 2}]
            set yb [expr {$x_low - 0.3}]
        }
        rect m1 [expr {$xs - $m2_strip / 2}] $ya [expr {$xs + $m2_strip / 2}] $yb
    }

    set left [expr {$c2 - $m2_half - 0.2}]
    set right [expr {$c2 + $m2_half + 0.2}]
    rect m2 $left $d_low $right [expr {$d_low + $band}]
    rect m3 $left $d_low $right [expr {$d_low + $band}]
    rect m4 $left $d_low $right $d_high
    stack [expr {$left + 0.1}] [expr {$d_low + 0.1}] [expr {$right - 0.1}] [expr {$d_low + $band - 0.1}] 2 4
    stack [expr {$left + 0.1}] [expr {$d_low + 0.1}] [expr {$right - 0.1}] [expr {$d_high - 0.1}] 4 5

    # guard rings to the strap
    rect m1 [expr {$c1 - $m1_half}] [expr {$strap_top - 0.5}] [expr {$c1 + $m1_half}] [expr {-$m1_f / 2 - 0.7}]
    rect m1 [expr {$c2 - $m2_half}] [expr {$strap_top - 0.5}] [expr {$c2 + $m2_half}] [expr {-$m2_f / 2 - 0.7}]
}

# G and CAS buses
set last [expr {($slices - 1) * $slice}]
rect m2 0 $g_bus [expr {$last + 0.4}] [expr {$g_bus + $bus}]

# CAS bypass: its damping resistor above the first slice, and the MIM over the row above it,
# with its bottom plate brought down to the strap by an m3 column left of the row
set column_left -7.5
set column_right -1.5
set rcb_x [expr {0.5 + $rcb_w / 2}]
set rcb_y [expr {$cas_bus + $bus + 0.3 + $rcb_l / 2 + $contact_out}]
place pa_out_rcb $rcb_x $rcb_y
set rcb_left [expr {$rcb_x - $rcb_w / 2 + 0.3}]
set rcb_right [expr {$rcb_x + $rcb_w / 2 - 0.3}]
set low_contact [expr {$rcb_y - $rcb_l / 2 - $contact_out + 0.15}]
set high_contact [expr {$rcb_y + $rcb_l / 2 + $contact_in + 0.15}]
stack $rcb_left $low_contact $rcb_right [expr {$low_contact + 1.7}] 1 3
rect m3 [expr {$rcb_left - 0.1}] $cas_bus [expr {$rcb_right + 0.1}] [expr {$low_contact + 1.7}]
rect m3 [expr {$rcb_left - 0.1}] $cas_bus [expr {$last + $cas_off + 0.4}] [expr {$cas_bus + $bus}]
stack $rcb_left $high_contact $rcb_right [expr {$high_contact + 1.7}] 1 4

set cb_x [expr {$column_left + $cap_margin + $cb_w / 2}]
set cb_y [expr {$high_contact + 1.8 + 1.5 + $cap_margin + $cb_l / 2}]
place pa_out_cb $cb_x $cb_y h
rect m3 $column_left [expr {$strap_top - 0.5}] $column_right [expr {$cb_y - $cb_l / 2}]
rect m4 [expr {$rcb_left - 0.1}] [expr {$high_contact - 0.1}] [expr {$rcb_right + 0.1}] [expr {$cb_y - $cb_l / 2 + 1.0}]

# C_X right of the row, its series resistor under it and returned to VDD_PA, clear of the strap
set cx_x [expr {$row_end + 3.0 + $cx_w / 2 + $cap_margin}]
set rx_x [expr {$cx_x - $cap_shift}]
set rx_y [expr {$strap_top + $rx_l / 2 + $contact_in + 1.0}]
place pa_out_rx $rx_x $rx_y
set rx_left [expr {$rx_x - $rx_w / 2 + 0.2}]
set rx_right [expr {$rx_x + $rx_w / 2 - 0.2}]
set rx_contact [expr {$rx_y + $rx_l / 2 + $contact_in + 0.15}]
set rx_low [expr {$rx_y - $rx_l / 2 - $contact_out + 0.15}]
set cx_y [expr {$rx_contact + $contact_out - $contact_in + 0.4 + $cx_l / 2 + 0.2}]
place pa_out_cx $cx_x $cx_y
stack $rx_left $rx_contact $rx_right [expr {$rx_contact + 1.7}] 1 3
rect m3 [expr {$rx_left - 0.1}] $rx_contact [expr {$rx_right + 0.1}] [expr {$cx_y - $cx_l / 2}]
stack $rx_left $rx_low $rx_right [expr {$rx_low + 1.7}] 1 3
rect m3 [expr {$rx_left - 0.1}] $core_bottom [expr {$rx_right + 0.1}] [expr {$rx_low + 1.7}]

# D bus on m5 along the row and over C_X's top plate
set cx_left [expr {$cx_x - $cap_shift - $cx_w / 2 + 0.195}]
set cx_right [expr {$cx_x - $cap_shift + $cx_w / 2 - 0.195}]
set cx_low [expr {$cx_y - $cx_l / 2 + 0.195}]
set cx_high [expr {$cx_y + $cx_l / 2 - 0.195}]
rect m5 [expr {$c2_off - $m2_half - 0.2}] [expr {$d_high - $d_bus}] $cx_right $d_high
rect m5 $cx_left [expr {$d_high - $d_bus}] $cx_right $cx_high
stack [expr {$cx_left + 0.3}] [expr {$cx_low + 0.3}] [expr {$cx_right - 0.3}] [expr {$cx_high - 0.3}] 4 5

# VSS_PA strap: m1 to m5, with the m5 kept 1.6 um off the D bus. The strap is fully stacked
# where M1's sources land, and joined top to bottom by via stripes under every M1 and at the
# pickups, which keeps the cut count far below a stack over the whole plate.
set strap_left $column_left
set strap_right [expr {$row_end + 1.0}]
set strap_m5 [expr {$d_high - $d_bus - 1.6}]
foreach layer {m1 m2 m3 m4} {
    rect $layer $strap_left $strap_bottom $strap_right $strap_top
}
rect m5 $strap_left $strap_bottom $strap_right $strap_m5
stack [expr {$strap_left + 0.1}] [expr {$core_bottom + 0.1}] [expr {$strap_right - 0.1}] [expr {$strap_top - 0.1}] 1 3

# stripes 3 um wide under every M1 and 6 um wide at the pickups
set strap_middle [expr {($strap_left + $strap_right) / 2}]
set pickups [list [expr {$strap_left + 3.0}] $strap_middle [expr {$strap_right - 3.0}]]
set stripes {}
foreach xs $pickups {
    lappend stripes $xs 3.0
}
for {set s 0} {$s < $slices} {incr s} {
    lappend stripes [expr {$s * $slice + $c1_off}] 1.5
}
foreach {xs half} $stripes {
    stack [expr {$xs - $half}] [expr {$strap_bottom + 0.1}] [expr {$xs + $half}] [expr {$strap_top - 0.1}] 1 4
    stack [expr {$xs - $half}] [expr {$strap_bottom + 0.1}] [expr {$xs + $half}] [expr {$strap_m5 - 0.1}] 4 5
}

box values [um [expr {$strap_left + 0.5}]]um [um [expr {$core_bottom + 0.6}]]um [um [expr {$strap_right - 0.5}]]um [um [expr {$core_bottom + 0.9}]]um
sky130::subconn_draw
paint mcon

# ports
label_port G m2 0 $g_bus 2.0 [expr {$g_bus + $bus}] 1
label_port CAS m3 [expr {$last + $cas_off - 2.0}] $cas_bus [expr {$last + $cas_off + 0.4}] [expr {$cas_bus + $bus}] 2
label_port D m5 [expr {$cx_right - 3.0}] $d_low $cx_right $d_high 3
label_port VDD_PA m3 [expr {$rx_left - 0.1}] $core_bottom [expr {$rx_right + 0.1}] [expr {$core_bottom + 1.0}] 4

# VSS_PA pickups at both ends and the middle of the strap, on m5
foreach xs $pickups {
    label_port VSS_PA m5 [expr {$xs - 3.0}] $strap_bottom [expr {$xs + 3.0}] [expr {$strap_bottom + 6.0}] 5
}

file mkdir [file dirname $out]
gds write $out
quit -noprompt
