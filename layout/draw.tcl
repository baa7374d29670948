# generated device geometry
# sizes are read as doubles because Tcl divides integers without a remainder
proc model {k} {lindex $::size($k) 0}
proc w {k} {expr {double([lindex $::size($k) 1])}}
proc l {k} {expr {double([lindex $::size($k) 2])}}
proc nf {k} {lindex $::size($k) 3}
proc pmos {k} {string match pfet* [model $k]}
proc column {k} {expr {[l $k] + 0.29}}
proc half_x {k} {expr {[nf $k] * [column $k] / 2.0 + 0.57}}
proc half_y {k} {expr {[w $k] / 2.0 + ([pmos $k] ? 0.83 : 0.785)}}
proc gate_y {k} {expr {[w $k] / 2.0 + ([pmos $k] ? 0.32 : 0.275)}}
proc resistor_head {length} {expr {$length / 2.0 + 1.0}}
proc resistor_side {w} {expr {$w / 2.0 + 0.565}}

# painting in um, mirrored while flip is -1
set flip 1
proc internal {v} {expr {round($v * 200)}}
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::flip * $x1}]
    set x2 [expr {$::flip * $x2}]
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.23}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}
proc pad {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
proc ringline {y x1 x2} {rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]}
# a via off the 5 nm grid can round its cut below the minimum, and Magic then writes no cut at all
proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc via {x y from to} {
    set x [on_grid $x]
    set y [on_grid $y]
    set metal {{} m1 m2 m3 m4}
    set reach {0 0.2 0.2 0.25 0.25}
    set cut {{} via1 via2 via3}
    set cut_half {0 0.13 0.14 0.16}
    for {set n $from} {$n <= $to} {incr n} {pad [lindex $metal $n] $x $y [lindex $reach $n]}
    for {set n $from} {$n < $to} {incr n} {pad [lindex $cut $n] $x $y [lindex $cut_half $n]}
}
proc jump {x y1 y2} {
    set x [on_grid $x]
    via $x $y1 1 2
    via $x $y2 1 2
    vwire m2 $x $y1 $y2
}
proc stub {x y track} {
    set x [on_grid $x]
    via $x $y 1 2
    via $x $track 2 3
    vwire m2 $x $y $track
}
proc label_port {name layer x y} {
    set x [internal [expr {$::flip * $x}]]
    set y [internal $y]
    box values $x $y $x $y
    label $name c $layer
    port make
}
proc clear_of {x obstacles} {
    foreach step {0 0.5 -0.5 1 -1 1.5 -1.5 2 -2} {
        set clear 1
        foreach o $obstacles {if {abs($x + $step - $o) < 1.0} {set clear 0}}
        if {$clear} {return [expr {$x + $step}]}
    }
    error "no clear place near $x"
}
proc frame {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# every generated cell is symmetric about its origin, so centring its bounding box places the origin
proc place {name x y {rotated 0}} {
    select cell $name
    if {$rotated} {rotate 90}
    set b [box values]
    move to [expr {[internal $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] [expr {[internal $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
}
# abutted cells put the last ring contacts of two sides close together, too close where a side's row of cuts leaves
# less than 10 nm at its ends, so such a row keeps ring contacts on its dummies only
proc ring_vias {k sides {turned 0}} {
    set side [expr {2 * ($turned ? [half_y $k] : [half_x $k]) - 0.17}]
    set cuts [expr {floor(($side + 0.19) / 0.36)}]
    if {$side - 0.36 * $cuts + 0.19 < 0.02} {return {}}
    return [concat {*}[lmap name $sides {list $name 100}]]
}
proc mos {name k x y {vias {}} {rotated 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__[model $k] $name w [w $k] l [l $k] nf [nf $k] guard 1 {*}$vias
    place $name [expr {$::flip * $x}] $y $rotated
}

# Miller arrays: the top plates' tabs run down to out_y and the bottom plates' strips up to nz_y on m4
proc miller_reach {miller} {
    set l [expr {double([dict get $miller l])}]
    expr {([dict get $miller ny] - 1) / 2.0 * ($l + 1.6) + $l / 2 + 0.8}
}
proc miller_array {name x y miller out_y nz_y} {
    set w [expr {double([dict get $miller w])}]
    set nx [dict get $miller nx]
    set reach [miller_reach $miller]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$miller
    place $name $x $y
    set tabs {}
    set strips {}
    for {set j 0} {$j < $nx} {incr j} {
        set cx [expr {$x + ($j - ($nx - 1) / 2.0) * ($w + 3.06)}]
        lappend tabs [expr {$cx - 0.73}]
        lappend strips [expr {$cx + ($w + 1.86) / 2 - 0.26}]
    }
    foreach tab $tabs {rect m4 [expr {$tab - 0.26}] [expr {$y - $reach}] [expr {$tab + 0.26}] $out_y}
    foreach strip $strips {rect m4 [expr {$strip - 0.26}] [expr {$y + $reach}] [expr {$strip + 0.26}] $nz_y}
    return [list $tabs $strips]
}
