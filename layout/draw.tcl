# Drawing procedures shared by the cell scripts

proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# via stack from one metal up to another over a box, each cut array inset from the one below
proc stack {x1 y1 x2 y2 from to} {
    set inset {via1 0.0 via2 0.02 via3 0.04 via4 0.2}
    if {$from == 1} {
        rect m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set via via$level
        set d [dict get $inset $via]
        rect $via [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# The same with a landing pad on every metal between, for stacks on narrow wires
proc stack_landed {x1 y1 x2 y2 from to} {
    stack $x1 $y1 $x2 $y2 $from $to
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x]um [um $y]um
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    port make $index
}

# Device cell from the kit's generator; returns half its width and height
proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    select top cell
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    select clear
    return [list [expr {$width / 2.0}] [expr {$height / 2.0}]]
}
