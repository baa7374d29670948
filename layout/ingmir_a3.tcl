# device sizes from the ingmir_a3_ota, ingmir_tgate and ingmir_a3 schematics, w per finger
array set size {
    pair       {nfet_01v8_lvt 2    4    1}
    load       {pfet_01v8_lvt 2    10   1}
    tail       {nfet_01v8     1.7  8    1}
    driver     {pfet_01v8_lvt 10   1    2}
    sink       {nfet_01v8     9.6  8    1}
    mirror_in  {nfet_01v8     5    20   1}
    mirror_out {nfet_01v8     5    20   1}
    cascode    {nfet_01v8_lvt 4    0.5  2}
    switch_n   {nfet_01v8_lvt 2    0.15 1}
    switch_p   {pfet_01v8_lvt 4    0.35 1}
    pulldown   {nfet_01v8     0.42 8    1}
}
# ten fingers of 72.44 um, which Magic extracts as 717.2 um because each bend counts short
set degeneration {l 72.44 nx 10}
set nulling_length 28.7
set r2_length 14.3
set miller {w 23.3 l 23.3 nx 3 ny 3}

# painting and placing primitives shared by the block scripts
source [file join [file dirname [info script]] draw.tcl]

# the switches' strips are 0.44 um apart, so their vias keep the pads at the enclosure minimum
proc narrow_via {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    foreach layer {m1 m2} {rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]}
    pad via1 $x $y 0.13
}
proc narrow_stub {x y track} {
    set x [on_grid $x]
    set track [on_grid $track]
    narrow_via $x $y
    rect m2 [expr {$x - 0.14}] [expr {$track - 0.185}] [expr {$x + 0.14}] [expr {$track + 0.185}]
    pad m3 $x $track 0.18
    pad via2 $x $track 0.14
    vwire m2 $x $y $track 0.2
}

# the switches' unused gate contacts alone fall below the minimum area of metal 1
proc fill_contact {k x y side} {
    rect m1 [expr {$x - 0.145}] [expr {$y + $side * ([gate_y $k] - 0.115)}] [expr {$x + 0.145}] [expr {$y + $side * ([gate_y $k] + 0.2)}]
}

# a stub as wide as its via pads, since a short one leaves notches between them
proc drop {x y track} {
    stub $x $y $track
    vwire m2 [on_grid $x] $y $track 0.4
}

# strips of an upright device, nf 1 or 2
proc strip {k x n} {expr {$x + $n * [column $k] / ([nf $k] == 1 ? 2.0 : 1.0)}}

# a gate leaves through a ring side without contacts, then steps aside to its via
proc gate_exit {k x y side {aside 0}} {
    set contact [expr {$y + $side * [gate_y $k]}]
    set out [on_grid [expr {$y + $side * ([half_y $k] + 0.6)}]]
    if {[nf $k] == 2} {
        set reach [expr {[column $k] / 2 + [l $k] / 2 - 0.02}]
        hwire m1 $contact [expr {$x - $reach}] [expr {$x + $reach}] 0.23
    }
    vwire m1 $x $contact $out
    if {$aside != 0} {hwire m1 $out $x [expr {$x + $aside}] 0.23}
    via [expr {$x + $aside}] $out 1 2
    return $out
}

# a dummy's strips and gate contact on one side joined to that ring side
proc tie_dummy {k x y side} {
    set reach [expr {([nf $k] == 1 ? [column $k] / 2 : [column $k]) + 0.115}]
    set inner [expr {$y + $side * ([w $k] / 2 - 0.13)}]
    set ring [expr {$y + $side * ([half_y $k] + 0.145)}]
    rect m1 [expr {$x - $reach}] $inner [expr {$x + $reach}] $ring
}

proc resistor {name x y turned args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $name {*}$args
    place $name $x $y $turned
}

units internal
load ingmir_a3

# floorplan: the r2 array, the switches, the turn-round mirror and the decoder in the lower band,
# the Miller array and the degeneration resistors above them, the OTA's transistors on top
set x_r2 40.0
set y_r2 27.0
set x_miller 40.0
set y_miller 99.5
set x_pair 115.0
set x_mirror 150.0
set vss_line -1.3
set tap1_track -0.3
set vss_trunk 80.8
set vdd_trunk 82.0
set switch_x {86.0 91.0 96.0}
set x_drop 101.0
set x_decoder 104.0
set pulldown_x {124.0 135.0}
set ibias_drop 141.0
set tap2_track 54.2
set tap4_track 55.0

# r2 string: 27 rows of four units turned along x, dummies in the first and last rows,
# each column of 25 units one segment, threaded as a serpentine from OUT at the top left
set r2_rows 27
set row_pitch 1.89
set column_pitch [expr {$r2_length + 4.68}]
set head [resistor_head $r2_length]
set r2_ring_x [expr {1.5 * $column_pitch + $r2_length / 2 + 2.645}]
set r2_ring_y [expr {($r2_rows - 1) / 2.0 * $row_pitch + 1.27}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 r2 l $r2_length nx $r2_rows m 4 guard 1 viagl 100 viagr 100
place r2 $x_r2 $y_r2 1
proc unit_x {c} {expr {$::x_r2 + ($c - 1.5) * $::column_pitch}}
proc unit_y {r} {expr {$::y_r2 + ($r - ($::r2_rows - 1) / 2.0) * $::row_pitch}}
proc head_pad {x y1 y2} {rect m1 [expr {$x - 1.05}] [expr {min($y1, $y2) - 0.655}] [expr {$x + 1.05}] [expr {max($y1, $y2) + 0.655}]}
set last [expr {$r2_rows - 2}]
for {set c 0} {$c < 4} {incr c} {
    set cx [unit_x $c]
    for {set r 1} {$r < $last} {incr r} {
        # even columns run downwards and odd ones upwards
        set right [expr {($c % 2 == 0) == ($r % 2 == 0)}]
        head_pad [expr {$cx + ($right ? $head : -$head)}] [unit_y $r] [unit_y [expr {$r + 1}]]
    }
    foreach r [list 0 [expr {$r2_rows - 1}]] side {-1 1} {
        set ring [expr {$y_r2 + $side * ($r2_ring_y + 0.145)}]
        foreach x [list [expr {$cx - $head}] [expr {$cx + $head}]] {
            rect m1 [expr {$x - 1.05}] [expr {[unit_y $r] - $side * 0.655}] [expr {$x + 1.05}] $ring
        }
    }
}
foreach y [list [expr {$y_r2 - $r2_ring_y}] [expr {$y_r2 + $r2_ring_y}]] {ringline $y [expr {$x_r2 - $r2_ring_x}] [expr {$x_r2 + $r2_ring_x}]}
set r2_top [unit_y $last]
set r2_bottom [unit_y 1]
set r2_out_x [expr {[unit_x 0] - $head}]
set tap_x [dict create 1 [unit_x 0.5] 2 [unit_x 1.5] 3 [unit_x 2.5] 4 [expr {[unit_x 3] + $head}]]
set tap_y [dict create 1 $r2_bottom 2 $r2_top 3 $r2_bottom 4 $r2_top]
foreach n {1 2 3} {
    set x [dict get $tap_x $n]
    rect m1 [expr {$x - $column_pitch / 2 + $head - 1.05}] [expr {[dict get $tap_y $n] - 0.655}] \
        [expr {$x + $column_pitch / 2 - $head + 1.05}] [expr {[dict get $tap_y $n] + 0.655}]
}
foreach x [list [expr {$x_r2 - 30}] [expr {$x_r2 - 10}] [expr {$x_r2 + 10}] [expr {$x_r2 + 30}]] {
    stub $x [expr {$y_r2 - $r2_ring_y}] $vss_line
}

# Miller array, OUT on its plate tabs below and nz on its strips above, as in the core
set miller_reach [miller_reach $miller]
set y_out [expr {$y_miller - $miller_reach - 1.0}]
set y_nz [expr {$y_miller + $miller_reach + 1.0}]
lassign [miller_array c1 $x_miller $y_miller $miller $y_out $y_nz] tabs strips

# nulling resistor turned along x above the array, nz at its left end
set y_nulling [expr {$y_nz + 3.0}]
set x_nulling [expr {$vss_trunk - 1.5 - $nulling_length / 2 - 2.645}]
resistor r3 $x_nulling $y_nulling 1 l $nulling_length guard 1 viagt 100
set nz_end [expr {$x_nulling - [resistor_head $nulling_length]}]
set n1_end [expr {$x_nulling + [resistor_head $nulling_length]}]
hwire m4 $y_nz [lindex $strips 0] [expr {max([lindex $strips end], $nz_end)}] 0.6
via $nz_end $y_nulling 1 4
vwire m4 $nz_end $y_nz $y_nulling 0.4
set r3_ring [expr {$x_nulling + $nulling_length / 2 + 2.645}]
hwire m1 $y_nulling $r3_ring $vss_trunk
via $vss_trunk $y_nulling 1 2


# degeneration resistors turned upside down so that both ends face the pair, with a straight dummy outside each
# r1 and r2 stay one snake each, mirror images side by side, because a node between units would fall on the
# res_xhigh_po trap at power-up
set y_snake $y_miller
set snake_pitch 21.08
set snake_end [expr {$y_snake + 36.48}]
foreach name {r1 r2_degeneration} side {-1 1} {
    set cx [expr {$x_pair + $side * $snake_pitch / 2}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $name {*}$degeneration snake 1 guard 1 viagb 100
    select cell $name
    upsidedown
    place $name $cx $y_snake
    # the snake's end contacts are local interconnect only
    foreach x [list [expr {$cx - 8.505}] [expr {$cx + 8.505}]] {
        rect m1 [expr {$x - 0.5}] [expr {$snake_end - 0.8}] [expr {$x + 0.5}] [expr {$snake_end + 0.8}]
        rect mcon [expr {$x - 0.3}] [expr {$snake_end - 0.6}] [expr {$x + 0.3}] [expr {$snake_end + 0.6}]
    }
    ringline [expr {$y_snake + 38.125}] [expr {$cx - 9.775}] [expr {$cx + 9.775}]
    lappend snake_inner [expr {$cx - $side * 8.505}]
    lappend snake_outer [expr {$cx + $side * 8.505}]
    lappend snake_ties $cx
}
set dummy_length [dict get $degeneration l]
set dummy_ring [expr {$dummy_length / 2 + 2.645}]
foreach side {-1 1} {
    set cx [expr {$x_pair + $side * ($snake_pitch + 2.535)}]
    resistor r1_dummy[expr {$side > 0 ? "_right" : "_left"}] $cx $y_snake 0 l $dummy_length guard 1 viagt 100 viagb 100
    foreach end {-1 1} {
        rect m1 [expr {$cx - 0.655}] [expr {$y_snake + $end * [resistor_head $dummy_length]}] [expr {$cx + 0.655}] [expr {$y_snake + $end * ($dummy_ring + 0.145)}]
    }
    lappend snake_ties $cx
    set dummy_top [expr {$y_snake + $dummy_ring}]
}

# channel between the resistors and the pair, s2 below the tail and s1 above it
set tail_track [expr {$dummy_top + 1.0}]
set s2_track [expr {$tail_track - 0.8}]
set s1_track [expr {$tail_track + 0.8}]
set ibias_track [expr {$tail_track + 1.6}]
set vss_track [expr {$tail_track + 2.4}]
foreach x $snake_ties {stub $x [expr {$x == [lindex $snake_ties 2] || $x == [lindex $snake_ties 3] ? $dummy_top : $y_snake + 38.125}] $vss_track}

# input pair D 1A 2A 2B 1B D, sources inward to the resistors, drains outward up to the load
# side 1 is mn1 on VREF and r1, side 2 is mn2 on XG and r2
set y_pair [expr {$vss_track + 0.5 + [half_y pair]}]
set pair_pitch [expr {2 * [half_x pair] + 1.13}]
set pair_reach [expr {2.5 * $pair_pitch + [half_x pair]}]
foreach k {0 1 2 3 4 5} device {pair_dummy0 mn1a mn2a mn2b mn1b pair_dummy5} side {{} 1 2 2 1 {}} {
    set cx [expr {$x_pair + ($k - 2.5) * $pair_pitch}]
    set inward [expr {$k < 3 ? 1 : -1}]
    if {$side eq ""} {
        mos $device pair $cx $y_pair {viagb 100 viagt 100}
        tie_dummy pair $cx $y_pair 1
        continue
    }
    mos $device pair $cx $y_pair {viagb 100}
    drop $cx [expr {$y_pair - [half_y pair]}] $vss_track
    set source [strip pair $cx $inward]
    stub $source [expr {$y_pair - [w pair] / 2 + 0.4}] [set s${side}_track]
    lappend ends(s$side) $source
    lappend pair_drains($side) [strip pair $cx [expr {-$inward}]]
    lappend pair_gates($side) $cx [gate_exit pair $cx $y_pair 1]
}
ringline [expr {$y_pair - [half_y pair]}] [expr {$x_pair - $pair_reach}] [expr {$x_pair + $pair_reach}]
foreach side {1 2} x $snake_inner {
    stub $x $snake_end [set s${side}_track]
    lappend ends(s$side) $x
    hwire m3 [set s${side}_track] [tcl::mathfunc::min {*}$ends(s$side)] [tcl::mathfunc::max {*}$ends(s$side)]
}
foreach x $snake_outer {stub $x $snake_end $tail_track}

# tail beside the pair, its drain stub just clear of the left dummy's tie
set x_tail [expr {$x_pair - $pair_reach - 3.3 - [half_x tail]}]
mos mn3 tail $x_tail $y_pair {viagt 100}
set tail_source [strip tail $x_tail -1]
set tail_drain [strip tail $x_tail 1]
jump $tail_source [expr {$y_pair + [w tail] / 2 - 0.4}] [expr {$y_pair + [half_y tail]}]
stub $tail_source [expr {$y_pair - [w tail] / 2 + 0.4}] $vss_track
stub $tail_drain [expr {$y_pair - [w tail] / 2 + 0.4}] $tail_track
set exit [gate_exit tail $x_tail $y_pair -1]
vwire m2 $x_tail $exit $ibias_track
via $x_tail $ibias_track 2 3
hwire m3 $tail_track [tcl::mathfunc::min {*}$snake_outer $tail_drain] [tcl::mathfunc::max {*}$snake_outer $tail_drain]

# sink beside the pair on the other side, its gate straight onto the bias track
set x_sink [expr {$x_pair + 1.5 * (2 * [half_x load] + 1.13) + [half_x load] + 2.0 + [half_x sink]}]
set y_sink [expr {$ibias_track + 0.6 + [half_y sink]}]
mos mn4 sink $x_sink $y_sink {viagt 100}
set sink_source [strip sink $x_sink -1]
set sink_drain [strip sink $x_sink 1]
jump $sink_source [expr {$y_sink + [w sink] / 2 - 0.4}] [expr {$y_sink + [half_y sink]}]
stub $sink_source [expr {$y_sink - [w sink] / 2 + 0.4}] $vss_track
via $x_sink [gate_exit sink $x_sink $y_sink -1] 2 3
hwire m3 $ibias_track $x_tail $x_sink
# as wide as the via pads on it, because the drops of 1A and 1B leave notches beside the resistors' ties
hwire m3 $vss_track $vss_trunk $sink_source 0.5
via $vss_trunk $vss_track 2 3

# channel between the pair and the load
set vref_track [expr {[lindex $pair_gates(1) 1] + 0.9}]
set xg_track [expr {$vref_track + 0.8}]
set n1_track [expr {$vref_track + 1.6}]
set n2_track [expr {$vref_track + 2.4}]
foreach side {1 2} track [list $vref_track $xg_track] {
    foreach {x y} $pair_gates($side) {
        vwire m2 $x $y $track
        via $x $track 2 3
    }
    foreach x $pair_drains($side) {stub $x [expr {$y_pair + [w pair] / 2 - 0.4}] [set n${side}_track]}
}
set port_vref [expr {[lindex $pair_gates(1) 0] - 10.0}]
set port_xg [expr {[lindex $pair_gates(2) end-1] + 10.0}]
hwire m3 $vref_track $port_vref [lindex $pair_gates(1) end-1]
hwire m3 $xg_track [lindex $pair_gates(2) 0] $port_xg

# mirror load D 1 2 D, drains inward over the pair's sources
set y_load [expr {$n2_track + 0.6 + 0.2 + 0.6 + [half_y load]}]
set load_pitch [expr {2 * [half_x load] + 1.13}]
set ends(n2) $pair_drains(2)
foreach k {0 1 2 3} device {load_dummy0 mp1 mp2 load_dummy3} net {{} n1 n2 {}} {
    set cx [expr {$x_pair + ($k - 1.5) * $load_pitch}]
    set inward [expr {$k < 2 ? 1 : -1}]
    mos $device load $cx $y_load {viagt 100}
    if {$net eq ""} {
        tie_dummy load $cx $y_load 1
        continue
    }
    set drain [strip load $cx $inward]
    set source [strip load $cx [expr {-$inward}]]
    jump $source [expr {$y_load + [w load] / 2 - 0.4}] [expr {$y_load + [half_y load]}]
    stub $drain [expr {$y_load - [w load] / 2 + 0.4}] [set ${net}_track]
    set exit [gate_exit load $cx $y_load -1]
    vwire m2 $cx $exit $n2_track
    via $cx $n2_track 2 3
    lappend ends(n2) $drain $cx
}
set load_ring [expr {$y_load + [half_y load]}]
set load_left [expr {$x_pair - 1.5 * $load_pitch - [half_x load]}]
set load_right [expr {$x_pair + 1.5 * $load_pitch + [half_x load]}]
ringline $load_ring $load_left $load_right
rect nwell [expr {$load_left - 0.27}] [expr {$y_load - [half_y load] - 0.27}] [expr {$load_right + 0.27}] [expr {$load_ring + 0.27}]
hwire m3 $n2_track [tcl::mathfunc::min {*}$ends(n2)] [tcl::mathfunc::max {*}$ends(n2)]

# driver over the sink, its gate down onto n1
set x_driver $x_sink
set y_driver [expr {$y_sink + [half_y sink] + 0.145 + 0.54 + 0.6 + [half_y driver]}]
mos mp3 driver $x_driver $y_driver {viagt 100}
set driver_ring [expr {$y_driver + [half_y driver]}]
foreach n {-1 1} {jump [strip driver $x_driver $n] [expr {$y_driver + [w driver] / 2 - 0.4}] $driver_ring}
ringline $driver_ring [expr {$x_driver - [half_x driver]}] [expr {$x_driver + [half_x driver]}]
set exit [gate_exit driver $x_driver $y_driver -1]
vwire m2 $x_driver $exit $n1_track
via $x_driver $n1_track 2 3

# n1 from the nulling resistor's far end
vwire m2 $n1_end $y_nulling $n1_track
via $n1_end $y_nulling 1 2
via $n1_end $n1_track 2 3
hwire m3 $n1_track $n1_end $x_driver

# VDD along the top
set vdd_line [expr {$driver_ring + 1.5}]
foreach x [list [expr {$x_pair - 1.5 * $load_pitch}] [expr {$x_pair + 1.5 * $load_pitch}]] {stub $x $load_ring $vdd_line}
stub [expr {$x_driver + 1.2}] $driver_ring $vdd_line
hwire m3 $vdd_line $vdd_trunk [expr {$x_driver + 1.2}]
via $vdd_trunk $vdd_line 2 3

# OUT from the driver and the sink to the Miller tabs and the head of the r2 string
set out_trunk [expr {$x_sink + [half_x sink] + 1.5}]
foreach {x y} [list $x_driver $y_driver $sink_drain $y_sink] {
    via $x $y 1 4
    hwire m4 $y $x $out_trunk 0.6
}
vwire m4 $out_trunk $y_out $y_driver 0.6
hwire m4 $y_out $r2_out_x $out_trunk 0.6
vwire m2 $r2_out_x $r2_top $y_out
via $r2_out_x $r2_top 1 2
via $r2_out_x $y_out 2 4

# turn-round mirror D 5 7 D over D 10 9 D, each stack diagonal, the rings merged into one VSS band between the rows
# both rows stand on that band, so an output stack of another width keeps the layout
set mirror_half [expr {max([half_y mirror_in], [half_y mirror_out])}]
set mirror_pitch [expr {2 * [half_x mirror_in] + 1.13}]
set mirin_low 0.9
set y_band [expr {$mirin_low + 1.4 + 2 * $mirror_half + 0.45}]
set q1_track [expr {$y_band + 0.3}]
set q2_track [expr {$y_band + 1.1}]
set mirin_track [expr {$y_band + 0.45 + 2 * $mirror_half + 1.4}]
set m1_track [expr {$mirin_track + 0.8}]
set m2_track [expr {$mirin_track + 1.6}]
set mirin_join [expr {$x_mirror - 2 * $mirror_pitch - 2.7}]
set row_left [expr {$x_mirror - 1.5 * $mirror_pitch - [half_x mirror_in]}]
set row_right [expr {$x_mirror + 1.5 * $mirror_pitch + [half_x mirror_in]}]
set ends(mirin) [list $mirin_join]
set ends(m1) {}
set ends(m2) {}
set ends(q1) {}
set ends(q2) {}
foreach k {0 1 2 3} upper {{} mn5 mn7 {}} lower {{} mn10 mn9 {}} {
    set cx [expr {$x_mirror + ($k - 1.5) * $mirror_pitch}]
    set k_upper [expr {$upper eq "mn7" ? "mirror_out" : "mirror_in"}]
    set k_lower [expr {$lower eq "mn10" ? "mirror_out" : "mirror_in"}]
    set y_upper [expr {$y_band + 0.45 + [half_y $k_upper]}]
    set y_lower [expr {$y_band - 0.45 - [half_y $k_lower]}]
    if {$upper eq ""} {
        mos mirror_dummy_upper$k mirror_in $cx $y_upper {viagb 100}
        mos mirror_dummy_lower$k mirror_in $cx $y_lower {viagt 100}
        tie_dummy mirror_in $cx $y_upper -1
        tie_dummy mirror_in $cx $y_lower 1
        drop $cx $y_band $vss_line
        continue
    }
    mos $upper $k_upper $cx $y_upper {viagb 100}
    mos $lower $k_lower $cx $y_lower {viagt 100}
    set outward [expr {$k == 1 ? -1 : 1}]
    set outer [strip mirror_in $cx $outward]
    set inner [strip mirror_in $cx [expr {-$outward}]]
    set upper_low [expr {$y_upper - [w $k_upper] / 2 + 0.4}]
    set lower_high [expr {$y_lower + [w $k_lower] / 2 - 0.4}]

    # the upper device's outer strip is its drain, up to the cascode, and its inner strip goes down to the stack
    set drain_net [expr {$k == 1 ? "m1" : "m2"}]
    stub $outer [expr {$y_upper + [w $k_upper] / 2 - 0.4}] [set ${drain_net}_track]
    lappend ends($drain_net) $outer
    set stack [expr {$k == 1 ? "q1" : "q2"}]
    drop $inner $upper_low [set ${stack}_track]
    lappend ends($stack) $inner

    # the lower device's inner strip is its source on the band, its outer strip the drain of the other stack
    jump $inner $lower_high [expr {$y_band - 0.45}]
    set other [expr {$k == 1 ? "q2" : "q1"}]
    drop $outer $lower_high [set ${other}_track]
    lappend ends($other) $outer

    set exit [gate_exit $k_upper $cx $y_upper 1]
    vwire m2 $cx $exit $mirin_track
    via $cx $mirin_track 2 3
    set exit [gate_exit $k_lower $cx $y_lower -1]
    vwire m2 $cx $exit $mirin_low
    via $cx $mirin_low 2 3
    lappend ends(mirin) $cx
}
rect m1 [expr {$row_left - 0.12}] [expr {$y_band - 0.595}] [expr {$row_right + 0.12}] [expr {$y_band + 0.595}]
hwire m3 $mirin_low $mirin_join [tcl::mathfunc::max {*}$ends(mirin)]
vwire m2 $mirin_join $mirin_low $mirin_track
via $mirin_join $mirin_low 2 3

# cascodes D 6 8 D over the mirror's axis, sources on the outer strips
set y_cascode [expr {$m2_track + 0.5 + [half_y cascode]}]
set cascode_pitch [expr {2 * [half_x cascode] + 1.13}]
set vcasn_track [expr {$y_cascode + [half_y cascode] + 1.4}]
set x_track [expr {$vcasn_track + 0.8}]
foreach k {0 1 2 3} device {cascode_dummy0 mn6 mn8 cascode_dummy3} {
    set cx [expr {$x_mirror + ($k - 1.5) * $cascode_pitch}]
    if {$k == 0 || $k == 3} {
        mos $device cascode $cx $y_cascode {viagb 100 viagt 100}
        tie_dummy cascode $cx $y_cascode 1
        continue
    }
    mos $device cascode $cx $y_cascode {viagb 100}
    set low [expr {$y_cascode - [w cascode] / 2 + 0.4}]
    set source_net [expr {$k == 1 ? "m1" : "m2"}]
    foreach n {-1 1} {
        drop [strip cascode $cx $n] $low [set ${source_net}_track]
        lappend ends($source_net) [strip cascode $cx $n]
    }
    set aside [expr {$k == 1 ? -1.0 : 1.0}]
    set exit [gate_exit cascode $cx $y_cascode 1 $aside]
    vwire m2 [expr {$cx + $aside}] $exit $vcasn_track
    via [expr {$cx + $aside}] $vcasn_track 2 3
    lappend ends(vcasn) [expr {$cx + $aside}]
    if {$k == 1} {
        drop $cx $low $mirin_track
        lappend ends(mirin) $cx
    } else {
        drop $cx [expr {$y_cascode + [w cascode] / 2 - 0.4}] $x_track
        set x_drain $cx
    }
}
ringline [expr {$y_cascode - [half_y cascode]}] [expr {$x_mirror - 1.5 * $cascode_pitch - [half_x cascode]}] [expr {$x_mirror + 1.5 * $cascode_pitch + [half_x cascode]}]
jump [expr {$x_mirror - 1.5 * $cascode_pitch}] $y_band [expr {$y_cascode - [half_y cascode]}]
foreach net {m1 m2 q1 q2} {hwire m3 [set ${net}_track] [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]}
hwire m3 $mirin_track $mirin_join [tcl::mathfunc::max {*}$ends(mirin)]
via $mirin_join $mirin_track 2 3
set port_vcasn [expr {$x_mirror + 1.5 * $cascode_pitch + 3.0}]
hwire m3 $vcasn_track [tcl::mathfunc::min {*}$ends(vcasn)] $port_vcasn

# gain switches beside X: pmos row below, nmos row above, X and the taps on tracks between them
set low_base [expr {$x_track + 1.4}]
set low_tracks {}
foreach net {en28b en34b en40b g0b G0 G1} {dict set low_tracks $net [expr {$low_base + 0.8 * [dict size $low_tracks]}]}
set y_switch_p [expr {[dict get $low_tracks en40b] + 0.6 + 0.6 + [half_y switch_p]}]
set x_line [expr {$y_switch_p + [half_y switch_p] + 0.8}]
set tap_line [expr {$x_line + 0.8}]
set y_switch_n [expr {$tap_line + 0.6 + 0.3 + [half_y switch_n]}]
set high_base [expr {$y_switch_n + [half_y switch_n] + 1.4}]
set high_tracks [dict create en28 $high_base en34 [expr {$high_base + 0.8}] en40 [expr {$high_base + 1.6}]]
set ends(x) [list $x_drop]
foreach x $switch_x tap {1 2 4} code {28 34 40} {
    set xp [expr {$x + 1.5}]
    mos sw${code}_n switch_n $x $y_switch_n {viagl 100 viagr 100}
    mos sw${code}_p switch_p $xp $y_switch_p {viagl 100 viagr 100}
    narrow_stub [strip switch_n $x -1] [expr {$y_switch_n - 0.6}] $tap_line
    narrow_stub [strip switch_n $x 1] [expr {$y_switch_n - 0.6}] $x_line
    narrow_stub [strip switch_p $xp -1] [expr {$y_switch_p + 1.6}] $tap_line
    narrow_stub [strip switch_p $xp 1] [expr {$y_switch_p + 1.6}] $x_line
    lappend ends(x) [strip switch_n $x 1] [strip switch_p $xp 1]
    fill_contact switch_n $x $y_switch_n -1
    fill_contact switch_p $xp $y_switch_p 1
    hwire m3 $tap_line [expr {$x - 0.9}] [strip switch_p $xp -1] 0.5
    via [expr {$x - 0.9}] $tap_line 2 3
    set tap_drop($tap) [expr {$x - 0.9}]
    set exit [gate_exit switch_n $x $y_switch_n 1 1.0]
    vwire m2 [expr {$x + 1.0}] $exit [dict get $high_tracks en$code]
    via [expr {$x + 1.0}] [dict get $high_tracks en$code] 2 3
    lappend ends(en$code) [expr {$x + 1.0}]
    set exit [gate_exit switch_p $xp $y_switch_p -1 1.0]
    vwire m2 [expr {$xp + 1.0}] $exit [dict get $low_tracks en${code}b]
    via [expr {$xp + 1.0}] [dict get $low_tracks en${code}b] 2 3
    lappend ends(en${code}b) [expr {$xp + 1.0}]
}
hwire m3 $x_line [tcl::mathfunc::min {*}$ends(x)] [tcl::mathfunc::max {*}$ends(x)] 0.5
vwire m2 $x_drop $x_track $x_line
via $x_drop $x_track 2 3
via $x_drop $x_line 2 3
hwire m3 $x_track $x_drop $x_drain

# switch rings: nmos to the VSS trunk, pmos to the VDD trunk, their wells merged
set edges_n [list $vss_trunk]
set edges_p [list $vdd_trunk]
foreach x $switch_x {
    lappend edges_n [expr {$x - [half_x switch_n]}] [expr {$x + [half_x switch_n]}]
    lappend edges_p [expr {$x + 1.5 - [half_x switch_p]}] [expr {$x + 1.5 + [half_x switch_p]}]
}
foreach {a b} [lrange $edges_n 0 end-1] {hwire m1 $y_switch_n $a $b}
foreach {a b} [lrange $edges_p 0 end-1] {hwire m1 $y_switch_p $a $b}
via $vss_trunk $y_switch_n 1 2
via $vdd_trunk $y_switch_p 1 2
rect nwell [expr {[lindex $switch_x 0] + 1.5 - [half_x switch_p] - 0.27}] [expr {$y_switch_p - [half_y switch_p] - 0.27}] \
    [expr {[lindex $switch_x end] + 1.5 + [half_x switch_p] + 0.27}] [expr {$y_switch_p + [half_y switch_p] + 0.27}]

# taps of the r2 string to their switches
via [dict get $tap_x 1] [dict get $tap_y 1] 1 2
vwire m2 [dict get $tap_x 1] [dict get $tap_y 1] $tap1_track
via [dict get $tap_x 1] $tap1_track 2 3
hwire m3 $tap1_track [dict get $tap_x 1] $tap_drop(1)
via $tap_drop(1) $tap1_track 2 3
vwire m2 $tap_drop(1) $tap1_track $tap_line
foreach n {2 4} {
    set track [set tap${n}_track]
    via [dict get $tap_x $n] [dict get $tap_y $n] 1 2
    vwire m2 [dict get $tap_x $n] [dict get $tap_y $n] $track
    via [dict get $tap_x $n] $track 2 3
    hwire m3 $track [dict get $tap_x $n] $tap_drop($n)
    via $tap_drop($n) $track 2 3
    vwire m2 $tap_drop($n) $track $tap_line
}

# decoder row between the switch tracks, every pin contacted at the height of the cells' inputs
set y_decoder [expr {[dict get $low_tracks G1] + 1.0}]
set cells {tapvpwrvgnd_1 {} inv_1 {A G0 Y g0b} inv_1 {A G1 Y en40b} inv_1 {A en40b Y en40}
    nor2_1 {A G1 B g0b Y en34} inv_1 {A en34 Y en34b} nor2_1 {A en34 B en40 Y en28} inv_1 {A en28 Y en28b} tapvpwrvgnd_1 {}}
set pins {inv_1 {A 0.405 Y 0.935} nor2_1 {A 1.12 B 0.26 Y 0.69}}
set x $x_decoder
foreach {cell nets} $cells {
    box values [internal $x] [internal $y_decoder] [internal $x] [internal $y_decoder]
    getcell sky130_fd_sc_hd__$cell
    foreach {pin net} $nets {
        set px [on_grid [expr {$x + [dict get $pins $cell $pin]}]]
        set py [expr {$y_decoder + 1.2}]
        pad mcon $px $py 0.085
        set track [expr {[dict exists $low_tracks $net] ? [dict get $low_tracks $net] : [dict get $high_tracks $net]}]
        narrow_stub $px $py $track
        lappend ends($net) $px
    }
    set x [expr {$x + ($cell eq "tapvpwrvgnd_1" ? 0.46 : 1.38)}]
}
set x_decoder_end $x

# pin pull-downs, gates on IBIAS, drains on the pins
set pulldown_line [expr {$y_decoder + 2.72 + 1.0}]
set y_pulldown [expr {$pulldown_line + [half_y pulldown]}]
set pd_ibias [expr {$y_pulldown + [half_y pulldown] + 1.4}]
foreach name {pd0 pd1} x $pulldown_x net {G0 G1} {
    mos $name pulldown $x $y_pulldown {viagb 100}
    jump [strip pulldown $x -1] $y_pulldown $pulldown_line
    drop [strip pulldown $x 1] $y_pulldown [dict get $low_tracks $net]
    lappend ends($net) [strip pulldown $x 1]
    set exit [gate_exit pulldown $x $y_pulldown 1]
    vwire m2 $x $exit $pd_ibias
    via $x $pd_ibias 2 3
}
set pulldown_left [expr {[lindex $pulldown_x 0] - [half_x pulldown]}]
ringline $pulldown_line $pulldown_left [expr {[lindex $pulldown_x end] + [half_x pulldown]}]
hwire m1 $y_decoder $x_decoder_end $pulldown_left 0.48
vwire m1 $pulldown_left $y_decoder $pulldown_line 0.4
hwire m3 $pd_ibias [lindex $pulldown_x 0] $ibias_drop
vwire m2 $ibias_drop $pd_ibias $ibias_track
via $ibias_drop $pd_ibias 2 3
via $ibias_drop $ibias_track 2 3
foreach net [concat [dict keys $low_tracks] [dict keys $high_tracks]] {
    set y [expr {[dict exists $low_tracks $net] ? [dict get $low_tracks $net] : [dict get $high_tracks $net]}]
    hwire m3 $y [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]
}

# decoder supplies: VGND down to the VSS line, VPWR from the VDD trunk
set vgnd_drop [expr {$x_decoder + 0.23}]
drop $vgnd_drop $y_decoder $vss_line
set vdd_low [expr {$y_decoder + 2.72 + 0.3}]
via $vdd_trunk $vdd_low 2 3
hwire m3 $vdd_low $vdd_trunk [expr {$x_decoder + 0.23}]
via [expr {$x_decoder + 0.23}] [expr {$y_decoder + 2.72}] 1 3

# supply lines and trunks
hwire m3 $vss_line [expr {$x_r2 - $r2_ring_x}] $row_right
via $vss_trunk $vss_line 2 3
vwire m2 $vss_trunk $vss_line $vss_track 0.4
vwire m2 $vdd_trunk $y_switch_p $vdd_line 0.4

# ports
label_port VDD m3 [expr {$vdd_trunk + 1.0}] $vdd_line
label_port VSS m3 [expr {$x_r2}] $vss_line
label_port VREF m3 [expr {$port_vref + 0.2}] $vref_track
label_port XG m3 [expr {$port_xg - 0.2}] $xg_track
label_port X m3 100.0 $x_line
label_port OUT m4 $out_trunk [expr {$y_out + 10.0}]
label_port MIRIN m3 [expr {$mirin_join + 0.3}] $mirin_track
label_port VCASN m3 [expr {$port_vcasn - 0.2}] $vcasn_track
label_port IBIAS m3 [expr {$ibias_drop - 0.3}] $pd_ibias
label_port G0 m3 [expr {[lindex [lsort -real $ends(G0)] end] - 0.2}] [dict get $low_tracks G0]
label_port G1 m3 [expr {[lindex [lsort -real $ends(G1)] end] - 0.2}] [dict get $low_tracks G1]

gds write ingmir_a3
quit -noprompt
