# device sizes from the ingmir_buffer and ingmir_r1 schematics, w per finger
array set size {
    pair_lower   {nfet_01v8     10   20  2}
    pair_upper   {nfet_01v8     25   4   2}
    load_lower   {pfet_01v8_lvt 8    20  1}
    load_upper   {pfet_01v8_lvt 8    4   1}
    tail         {nfet_01v8     4.75 20  1}
    driver       {pfet_01v8_lvt 6    12  1}
    cascode      {pfet_01v8_lvt 4    1   1}
    sink         {nfet_01v8     2.5  20  1}
    sink_cascode {nfet_01v8_lvt 4    0.5 1}
}
# at 100 um the nulling resistor's upper contact came within 0.25 um of a via of its n1 track
set nulling_length 92
set r1_length 28.6
# twelve units as 3 by 4: arrays of 2 by 5 and 2 by 6 left one unit's top plate off OUT in LVS
set miller {w 28.6 l 28.6 nx 3 ny 4}

# painting and placing primitives shared by the block scripts
source [file join [file dirname [info script]] draw.tcl]

proc tie_turned {k x y outward} {
    set reach [expr {[nf $k] * [column $k] / 2.0}]
    set gx [expr {$x + $outward * [gate_y $k]}]
    foreach side {1 -1} {
        rect m1 [expr {$x - [w $k] / 2}] [expr {$y + $side * ($reach - 0.115)}] [expr {$x + [w $k] / 2}] [expr {$y + $side * ([half_x $k] + 0.145)}]
    }
    rect m1 [expr {$x + $outward * ([w $k] / 2 - 0.125)}] [expr {$y - $reach - 0.115}] [expr {$gx + $outward * 0.115}] [expr {$y + $reach + 0.115}]
}

units internal
load ingmir_core

# floorplan, A1 at negative x
set lower_pitch [expr {2 * [half_y pair_lower]}]
set upper_pitch [expr {2 * [half_x pair_upper]}]
set lower_ring [half_x pair_lower]
set pair_track [expr {$lower_ring + 0.64}]
set y_upper [expr {$lower_ring + 3.6 + [half_y pair_upper]}]
set upper_ring [expr {$y_upper + [half_y pair_upper]}]
set n2_track [expr {$upper_ring + 0.77}]
set n1_track [expr {$upper_ring + 1.57}]
set island_half [expr {max(3 * $upper_pitch, 3 * $lower_pitch) + 2.04}]
set island_bottom [expr {-$lower_ring - 2.04}]
set island_top [expr {$n1_track + 0.5}]
# rows of unequal width cannot both abut, so both then stand 0.6 um apart
set load_pitch [expr {2 * max([half_y load_lower], [half_y load_upper])}]
if {[w load_lower] != [w load_upper]} {set load_pitch [expr {$load_pitch + 0.6}]}
set center_gap 4.0
set side_half [expr {max($island_half + 2.5, 3 * $load_pitch + 1.0, (10 * [half_x driver] + 2.0 - $center_gap) / 2)}]
set x_island [expr {-($center_gap + $side_half)}]
set island_edge [expr {$x_island - $side_half}]
set out_trunk [expr {$island_edge - 0.9}]
set n1_trunk [expr {$island_edge - 2.4}]

# both load rows are turned, the upper halves next to the island and the stacked lower halves above them
set y_load_upper [expr {$island_top + 2.5 + 4.5 + 0.27 + [half_x load_upper]}]
set y_load_lower [expr {$y_load_upper + [half_x load_upper] + 0.6 + [half_x load_lower]}]
set load_top [expr {$y_load_lower + [half_x load_lower]}]
set out_tracks [expr {$load_top + 1.67}]
set y_cascode [expr {$out_tracks + 3.2 + [half_y cascode]}]
set mid_tracks [expr {$y_cascode + [half_y cascode] + 0.74}]
set y_driver [expr {$mid_tracks + 4.0 + [half_y driver]}]
set vdd_line [expr {$y_driver + [half_y driver]}]
set n1a_track [expr {$vdd_line + 0.74}]
set n1b_track [expr {$n1a_track + 0.8}]
set driver_pitch [expr {2 * [half_x driver]}]
set row_end [expr {5 * $driver_pitch}]
set row_edge [expr {$row_end - 1.15}]
set cascode_drops {}
for {set k 1} {$k < 9} {incr k} {
    lappend cascode_drops [expr {($k - 4.5) * $driver_pitch + ($k < 5 ? 1 : -1) * [column cascode] / 2}]
}

set y_tail [expr {$island_bottom - 2.5 - 3.0 - [half_y tail]}]
set tail_ring [expr {$y_tail + [half_y tail]}]
set y_sink_cascode [expr {$y_tail - [half_y tail] - 0.6 - [half_y sink_cascode]}]
set y_sink_upper [expr {$y_sink_cascode - [half_y sink_cascode] - 0.6 - [half_y sink]}]
set y_sink_lower [expr {$y_sink_upper - 2 * [half_y sink]}]
set vss_line [expr {$y_sink_lower - [half_y sink]}]
set tail_pitch [expr {2 * [half_x tail]}]
set tail_column [expr {[column tail] / 2}]
set tail_track1 [expr {$tail_ring + 1.0}]
set tail_track2 [expr {$tail_ring + 1.8}]
set vss_track [expr {$tail_ring + 2.6}]
set out_low1 [expr {$y_tail - [half_y tail] + 1.3}]
set out_low2 [expr {$y_tail - [half_y tail] + 0.5}]
set x_drop [expr {1.86 - 3 * $tail_pitch}]
set r1_ring [expr {$vss_line - 2.52}]
set r1_pitch [expr {2 * [resistor_side 1.41]}]
set y_r1 [expr {$r1_ring - 1.5 * $r1_pitch}]

set nulling_half [resistor_side 0.69]
set x_nulling [expr {$island_edge - 3.0 - $nulling_half}]
set miller_w [expr {double([dict get $miller w])}]
set miller_reach [miller_reach $miller]
set x_miller [expr {$x_nulling - $nulling_half - 2.0 - ([dict get $miller nx] * ($miller_w + 3.06) - 1.2) / 2}]
set y_miller 10.0

# nz leaves the lower end of the nulling resistor on m4 and rises beside its guard ring, so that end must stay clear of the OUT bus under the Miller array
set nulling_bottom [expr {$y_miller - $miller_reach + 0.3}]
set x_nz [expr {$x_nulling - $nulling_half - 1.1}]

proc buffer {name side} {
    foreach var {x_island lower_pitch upper_pitch lower_ring pair_track y_upper upper_ring n1_track n2_track
        island_half island_bottom island_top island_edge center_gap out_trunk n1_trunk out_tracks
        load_pitch y_load_upper y_load_lower load_top out_low1 out_low2 x_drop cascode_drops
        y_cascode n1a_track n1b_track y_tail tail_ring vss_track vss_line y_r1
        nulling_length nulling_half x_nulling nulling_bottom x_nz
        miller miller_w miller_reach x_miller y_miller} {upvar #0 $var $var}
    set ::flip $side
    array set port [expr {$side > 0 ? {inp INP fb FB1 out OUT1} : {inp INN fb FB2 out OUT2}}]
    array set track [list inp $pair_track fb [expr {$pair_track + 0.8}] s1 [expr {$pair_track + 1.6}] \
        s2 [expr {$pair_track + 2.4}] n1 $n1_track n2 $n2_track]

    # input pair, lower row turned
    # the gate tracks lie below the source tracks, so gate stubs from the lower row and source stubs from the upper row never share a height
    set reach [expr {[nf pair_lower] * [column pair_lower] / 2.0}]
    foreach k {0 1 2 3 4 5} device {{} mn5a mn6a mn6b mn5b {}} drain {{} s1 s2 s2 s1 {}} gate {{} inp fb fb inp {}} {
        set cx [expr {$x_island + ($k - 2.5) * $lower_pitch}]
        set outward [expr {$k < 3 ? -1 : 1}]
        set gx [expr {$cx + $outward * [gate_y pair_lower]}]
        set vias [expr {$device eq "" ? {viagl 100 viagr 100} : [ring_vias pair_lower {viagl viagr} 1]}]
        mos [expr {$device eq "" ? "${name}_lower_dummy$k" : "${name}_$device"}] pair_lower $cx 0 $vias 1
        foreach y [list $reach -$reach] ring [list $lower_ring -$lower_ring] {
            rect m1 [expr {$cx - [w pair_lower] / 2}] [expr {$y - 0.115}] [expr {$cx + [w pair_lower] / 2}] [expr {$ring + 0.145 * $ring / abs($ring)}]
        }
        if {$device eq ""} {
            rect m1 [expr {$cx + $outward * ([w pair_lower] / 2 - 0.125)}] [expr {-$reach - 0.115}] [expr {$gx + $outward * 0.115}] [expr {$reach + 0.115}]
            continue
        }
        rect m1 [expr {$gx - 0.115}] [expr {0.165 - $reach}] [expr {$gx + 0.115}] [expr {$reach - 0.165}]
        stub $gx [expr {$lower_ring - 1.9}] $track($gate)
        stub $cx 0 $track($drain)
        lappend ends($gate) $gx
    }

    # upper row of the pair
    set upper_column [column pair_upper]
    set bottom_gate [expr {$y_upper - [gate_y pair_upper]}]
    foreach k {0 1 2 3 4 5} device {{} mn1a mn2a mn2b mn1b {}} drain {{} n1 n2 n2 n1 {}} \
            source {{} s1 s2 s2 s1 {}} gate {{} inp fb fb inp {}} finger {0 -1 1 -1 1 0} {
        set ux [expr {$x_island + ($k - 2.5) * $upper_pitch}]
        set vias [expr {$device eq "" ? {viagb 100 viagt 100} : [ring_vias pair_upper {viagb viagt}]}]
        mos [expr {$device eq "" ? "${name}_upper_dummy$k" : "${name}_$device"}] pair_upper $ux $y_upper $vias
        if {$device eq ""} {
            rect m1 [expr {$ux - $upper_column - 0.115}] [expr {$y_upper - [half_y pair_upper] - 0.145}] \
                [expr {$ux + $upper_column + 0.115}] [expr {$y_upper - [w pair_upper] / 2 + 0.15}]
            continue
        }
        rect m1 [expr {$ux - 0.2}] [expr {$bottom_gate - 0.115}] [expr {$ux + 0.2}] [expr {$bottom_gate + 0.115}]
        stub [expr {$ux + $finger * $upper_column / 2}] $bottom_gate $track($gate)
        foreach dx [list -$upper_column $upper_column] {stub [expr {$ux + $dx}] [expr {$y_upper - [w pair_upper] / 2 + 0.2}] $track($source)}
        stub $ux [expr {$y_upper + [w pair_upper] / 2 - 0.2}] $track($drain)
        lappend ends($gate) [expr {$ux + $finger * $upper_column / 2}]
        lappend ends($drain) $ux
    }

    # the generated ring sides leave 0.05 um gaps between abutted cells, so ring lines are painted whole
    set lower_end [expr {3 * $lower_pitch}]
    set upper_end [expr {3 * $upper_pitch}]
    set upper_bottom [expr {$y_upper - [half_y pair_upper]}]
    foreach y [list $lower_ring -$lower_ring] {ringline $y [expr {$x_island - $lower_end}] [expr {$x_island + $lower_end}]}
    foreach y [list $upper_bottom $upper_ring] {ringline $y [expr {$x_island - $upper_end}] [expr {$x_island + $upper_end}]}
    foreach x [list [expr {$x_island - $lower_end + 0.3}] [expr {$x_island + $lower_end - 0.3}]] {
        rect m1 [expr {$x - 0.25}] [expr {$lower_ring - 0.145}] [expr {$x + 0.25}] [expr {$upper_bottom + 0.145}]
    }

    # INP runs inward to the channel between the islands, FB outward to the island's edge beside OUT
    set input_end [expr {1.5 - $center_gap}]
    hwire m3 $track(inp) [tcl::mathfunc::min {*}$ends(inp)] $input_end
    hwire m3 $track(fb) $island_edge [tcl::mathfunc::max {*}$ends(fb)]
    hwire m3 $track(s1) [expr {$x_island - 1.5 * $upper_pitch - $upper_column}] [expr {$x_island + 1.5 * $upper_pitch + $upper_column}]
    hwire m3 $track(s2) [expr {$x_island - 0.5 * $upper_pitch - $upper_column}] [expr {$x_island + 0.5 * $upper_pitch + $upper_column}]
    label_port $port(inp) m3 [expr {$input_end - 0.2}] $track(inp)
    label_port $port(fb) m3 [expr {$island_edge + 0.2}] $track(fb)

    # deep n-well and VDD ring
    set x1 [expr {$x_island - $island_half}]
    set x2 [expr {$x_island + $island_half}]
    rect pwell $x1 $island_bottom $x2 $island_top
    frame nwell [expr {$x1 - 1.25}] [expr {$island_bottom - 1.25}] [expr {$x2 + 1.25}] [expr {$island_top + 1.25}] 2.5
    rect dnwell [expr {$x1 - 1.9}] [expr {$island_bottom - 1.9}] [expr {$x2 + 1.9}] [expr {$island_top + 1.9}]
    set tap [list [expr {$x1 - 0.7}] [expr {$island_bottom - 0.7}] [expr {$x2 + 0.7}] [expr {$island_top + 0.7}]]
    foreach layer {nsd li nsc m1 mcon} width {0.6 0.35 0.17 0.35 0.17} {frame $layer {*}$tap $width}

    # mirror load, two turned rows D 7A 8A 8B 7B D over D 1A 2A 2B 1B D
    # 7A and 8A take VDD at their top, 7B and 8B hand p1 and p2 down to the upper halves
    set lower_strip [expr {[column load_lower] / 2}]
    set upper_strip [expr {[column load_upper] / 2}]
    array set track [list q1 [expr {$y_load_lower - 0.4}] q2 [expr {$y_load_lower - 1.2}] \
        p1 [expr {$y_load_lower + 1.2}] p2 [expr {$y_load_lower + 0.4}]]
    foreach net {p1 p2 q1 q2} {set ends($net) {}}
    lappend ends(n1) $n1_trunk [expr {$x_island + 1.5 * $upper_pitch}]
    foreach k {0 1 2 3 4 5} lower {{} mp7a mp8a mp8b mp7b {}} upper {{} mp1a mp2a mp2b mp1b {}} half {0 1 2 2 1 0} {
        set cx [expr {$x_island + ($k - 2.5) * $load_pitch}]
        set outward [expr {$k < 3 ? -1 : 1}]
        if {$lower eq ""} {
            mos ${name}_load_lower_dummy$k load_lower $cx $y_load_lower {viagl 100 viagr 100} 1
            mos ${name}_load_upper_dummy$k load_upper $cx $y_load_upper {viagl 100 viagr 100} 1
            tie_turned load_lower $cx $y_load_lower $outward
            tie_turned load_upper $cx $y_load_upper $outward
            rect m1 [expr {$cx - [w load_upper] / 2}] [expr {$y_load_upper + [half_x load_upper] - 0.145}] \
                [expr {$cx + [w load_upper] / 2}] [expr {$y_load_lower - [half_x load_lower] + 0.145}]
            continue
        }
        mos ${name}_$lower load_lower $cx $y_load_lower [ring_vias load_lower {viagl viagr} 1] 1
        mos ${name}_$upper load_upper $cx $y_load_upper [ring_vias load_upper {viagl viagr} 1] 1
        set gx [expr {$cx - [gate_y load_lower]}]
        set upper_gate [expr {$cx - [gate_y load_upper]}]
        stub $gx $y_load_lower $n2_track
        via $upper_gate $y_load_upper 1 2
        hwire m2 $y_load_upper $upper_gate $gx 0.23
        lappend ends(n2) $gx
        if {$k < 3} {
            rect m1 [expr {$cx - [w load_lower] / 2}] [expr {$y_load_lower + $lower_strip - 0.115}] \
                [expr {$cx + [w load_lower] / 2}] [expr {$load_top + 0.145}]
        } else {
            set x [expr {$cx - 0.25 * [w load_lower]}]
            stub $x [expr {$y_load_lower + $lower_strip}] $track(p$half)
            lappend ends(p$half) $x
        }
        set x [expr {$cx + 0.3 * [w load_lower]}]
        stub $x [expr {$y_load_lower - $lower_strip}] $track(q$half)
        lappend ends(q$half) $x
        set x [expr {$cx + 0.125 * [w load_upper]}]
        stub $x [expr {$y_load_upper + $upper_strip}] $track(p$half)
        lappend ends(p$half) $x
        stub [expr {$x_island + ($k - 2.5) * $upper_pitch}] [expr {$y_load_upper - $upper_strip}] $track(n$half)
    }
    foreach net {n1 n2 p1 p2 q1 q2} {hwire m3 $track($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]}
    set load_end [expr {3 * $load_pitch}]
    foreach y [list [expr {$y_load_upper - [half_x load_upper]}] [expr {$y_load_upper + [half_x load_upper]}] \
            [expr {$y_load_lower - [half_x load_lower]}] $load_top] {
        ringline $y [expr {$x_island - $load_end}] [expr {$x_island + $load_end}]
    }
    rect nwell [expr {$x_island - $load_end - 0.265}] [expr {$y_load_upper - [half_x load_upper] - 0.265}] \
        [expr {$x_island + $load_end + 0.265}] [expr {$load_top + 0.265}]
    set outer_dummy [expr {$x_island - 2.5 * $load_pitch}]
    set inner_dummy [expr {$x_island + 2.5 * $load_pitch}]
    jump $outer_dummy [lindex $tap 3] [expr {$y_load_upper - [half_x load_upper]}]
    # the VDD jumps up to the cascode row keep clear of its drops to the OUT and COPY tracks
    foreach x [list $outer_dummy $inner_dummy] {jump [clear_of $x $cascode_drops] $load_top [expr {$y_cascode - [half_y cascode]}]}

    # nulling resistor in one piece, nz at its lower end
    set y_nulling [expr {$nulling_bottom + [resistor_head $nulling_length]}]
    set head_top [expr {$y_nulling + [resistor_head $nulling_length]}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 ${name}_r1 l $nulling_length guard 1 viagl 100 viagr 100
    place ${name}_r1 [expr {$side * $x_nulling}] $y_nulling
    set gate_track [expr {$side > 0 ? $n1a_track : $n1b_track}]
    via $x_nulling $head_top 1 3
    hwire m3 $head_top $x_nulling $n1_trunk
    foreach y [list $head_top $n1_track $gate_track] {via $n1_trunk $y 3 4}
    vwire m4 $n1_trunk [expr {min($head_top, $n1_track)}] $gate_track 0.4

    # substrate ties to VSS
    set x_ring [expr {$x_nulling + $nulling_half}]
    via $x_ring $vss_track 1 3
    hwire m3 $vss_track $x_ring $x_drop
    via $x_drop $vss_track 2 3
    vwire m2 $x_drop $vss_track $vss_line
    via $x_drop $tail_ring 1 2
    via $x_drop $vss_line 1 2

    # output trunk, joined to the sink cascodes below the tail row
    set out_low [expr {$side > 0 ? $out_low1 : $out_low2}]
    set out_top [expr {$side > 0 ? $out_tracks : $out_tracks + 2.4}]
    vwire m4 $out_trunk $out_top $y_r1 0.4
    foreach y [list $out_top $out_low $y_r1] {via $out_trunk $y 3 4}
    label_port $port(out) m3 [expr {$out_trunk + 1.0}] $out_low

    # the Miller array is not mirrored, so both buffers see one orientation
    # its plate tabs stick out at both ends, so OUT is joined below it and nz above
    set ::flip 1
    set y_out [expr {$y_miller - $miller_reach - 1.0}]
    set y_nz [expr {$y_miller + $miller_reach + 1.0}]
    lassign [miller_array ${name}_c1 [expr {$side * $x_miller}] $y_miller $miller $y_out $y_nz] tabs strips
    set out_ends [lsort -real [concat $tabs [expr {$side * $out_trunk}]]]
    set nz_ends [lsort -real [concat $strips [expr {$side * $x_nz}]]]
    hwire m4 $y_out [lindex $out_ends 0] [lindex $out_ends end] 0.6
    hwire m4 $y_nz [lindex $nz_ends 0] [lindex $nz_ends end] 0.6
    set ::flip $side
    via $x_nulling $nulling_bottom 1 4
    hwire m4 $nulling_bottom $x_nulling $x_nz
    vwire m4 $x_nz $nulling_bottom $y_nz 0.4
}

buffer a1 1
buffer a2 -1
set flip 1

# driver, copy and cascode rows
set drivers {{} a1_mp3a a1_mp4a a2_mp4b a2_mp3b a2_mp3a a2_mp4a a1_mp4b a1_mp3b {}}
set cascodes {{} a1_mp6a a1_mp5a a2_mp5b a2_mp6b a2_mp6a a2_mp5a a1_mp5b a1_mp6b {}}
set driver_column [expr {[column driver] / 2}]
set cascode_column [expr {[column cascode] / 2}]
set span [dict create $n1a_track $n1_trunk $n1b_track [expr {-$n1_trunk}] \
    $out_tracks $out_trunk [expr {$out_tracks + 2.4}] [expr {-$out_trunk}] \
    [expr {$out_tracks + 0.8}] -$row_edge [expr {$out_tracks + 1.6}] $row_edge $mid_tracks -$row_edge]
for {set k 0} {$k < 10} {incr k} {
    set c [expr {($k - 4.5) * $driver_pitch}]
    set outward [expr {$k < 5 ? -1 : 1}]
    set rank [expr {min($k, 9 - $k)}]
    if {!$rank} {
        mos driver_dummy$k driver $c $y_driver {viagt 100 viagb 100}
        mos cascode_dummy$k cascode $c $y_cascode {viagt 100 viagb 100}
        rect m1 [expr {$c - $driver_column - 0.115}] [expr {$y_driver + [w driver] / 2 - 0.13}] [expr {$c + $driver_column + 0.115}] [expr {$vdd_line + 0.145}]
        rect m1 [expr {$c - $cascode_column - 0.115}] [expr {$y_cascode + [w cascode] / 2 - 0.13}] \
            [expr {$c + $cascode_column + 0.115}] [expr {$y_cascode + [half_y cascode] + 0.145}]
        continue
    }
    mos [lindex $drivers $k] driver $c $y_driver [ring_vias driver {viagt viagb}]
    mos [lindex $cascodes $k] cascode $c $y_cascode [ring_vias cascode {viagt viagb}]
    set mid [expr {$mid_tracks + 0.8 * $rank}]
    set gate [expr {$rank <= 2 ? $n1a_track : $n1b_track}]
    set out [expr {$out_tracks + 0.8 * ($rank - 1)}]
    jump [expr {$c + $outward * $driver_column}] [expr {$y_driver + [w driver] / 2 - 0.4}] $vdd_line
    stub [expr {$c - $outward * $driver_column}] [expr {$y_driver - [w driver] / 2 + 0.4}] $mid
    stub $c [expr {$y_driver + [gate_y driver]}] $gate
    stub [expr {$c + $outward * $cascode_column}] [expr {$y_cascode + [w cascode] / 2 - 0.4}] $mid
    stub [expr {$c - $outward * $cascode_column}] [expr {$y_cascode - [w cascode] / 2 + 0.4}] $out
    stub $c [expr {$y_cascode + [gate_y cascode]}] $mid_tracks
    dict lappend span $mid [expr {$c - $outward * $driver_column}] [expr {$c + $outward * $cascode_column}]
    dict lappend span $gate $c
    dict lappend span $out [expr {$c - $outward * $cascode_column}]
    dict lappend span $mid_tracks $c
}

# A2's matched buses are extended to mirror A1's, so both have one length
foreach {a1 a2} [list $n1a_track $n1b_track $out_tracks [expr {$out_tracks + 2.4}] [expr {$out_tracks + 0.8}] [expr {$out_tracks + 1.6}]] {
    set xs [dict get $span $a1]
    foreach x [dict get $span $a2] {lappend xs [expr {-$x}]}
    dict set span $a1 $xs
    dict set span $a2 [lmap x $xs {expr {-$x}}]
}
dict for {y xs} $span {hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}
ringline $vdd_line -$row_end $row_end
ringline [expr {$y_driver - [half_y driver]}] -$row_end $row_end
foreach y [list [expr {$y_cascode - [half_y cascode]}] [expr {$y_cascode + [half_y cascode]}]] {
    ringline $y [expr {-$row_edge - 0.3}] [expr {$row_edge + 0.3}]
}
rect nwell -$row_end [expr {$y_cascode - [half_y cascode] - 0.6}] $row_end [expr {$y_cascode + [half_y cascode] + 0.6}]
foreach x [list -$row_edge $row_edge] {jump $x [expr {$y_cascode + [half_y cascode]}] [expr {$y_driver - [half_y driver]}]}
label_port VDD m1 0 $vdd_line
label_port COPY1 m3 [expr {0.2 - $row_edge}] [expr {$out_tracks + 0.8}]
label_port COPY2 m3 [expr {$row_edge - 0.2}] [expr {$out_tracks + 1.6}]
label_port VCASP m3 [expr {0.2 - $row_edge}] $mid_tracks

# tail and sink rows, D a1 a2 a2 a1 D, so both buffers are centred on the axis
# rows of different cells stay 0.6 um apart because their ring contacts would partly overlap
set sink_cascode_pitch [expr {2 * [half_x sink_cascode]}]
set sink_pitch [expr {2 * [half_x sink]}]
set sink_column [expr {[column sink] / 2}]
set sink_cascode_column [expr {[column sink_cascode] / 2}]
set sink_top [expr {$y_sink_upper + [w sink] / 2}]
set sink_bottom [expr {$y_sink_lower - [w sink] / 2}]
set cascode_top [expr {$y_sink_cascode + [w sink_cascode] / 2}]
set cascode_bottom [expr {$y_sink_cascode - [w sink_cascode] / 2}]
set tail_bottom [expr {$y_tail - [half_y tail]}]
set sink_ring [expr {$y_sink_upper - [half_y sink]}]
array set lower_track [list a1_tail $tail_track1 a2_tail $tail_track2 a1_out $out_low1 a2_out $out_low2 \
    a1_sk [expr {$y_sink_upper + [half_y sink] + 0.3}] a2_sk [expr {$y_sink_upper + [half_y sink] + 1.2}] \
    a1_sm [expr {$sink_ring + 0.5}] a2_sm [expr {$sink_ring - 0.5}]]
array set ends [list a1_out [list $out_trunk] a2_out [list [expr {-$out_trunk}]] a1_tail {} a2_tail {} a1_sk {} a2_sk {} a1_sm {} a2_sm {}]
foreach k {0 1 2 3 4 5} buffer {{} a1 a2 a2 a1 {}} half {{} a a b b {}} {
    set outward [expr {$k < 3 ? -1 : 1}]
    set tail_x [expr {($k - 2.5) * $tail_pitch}]
    set cascode_x [expr {($k - 2.5) * $sink_cascode_pitch}]
    set sink_x [expr {($k - 2.5) * $sink_pitch}]
    if {$buffer eq ""} {
        mos tail_dummy$k tail $tail_x $y_tail {viagt 100 viagb 100}
        mos sink_cascode_dummy$k sink_cascode $cascode_x $y_sink_cascode {viagt 100}
        mos sink_upper_dummy$k sink $sink_x $y_sink_upper {viagb 100}
        mos sink_lower_dummy$k sink $sink_x $y_sink_lower {viagt 100 viagb 100}
        rect m1 [expr {$tail_x - $tail_column - 0.115}] [expr {$y_tail + [w tail] / 2 - 0.13}] [expr {$tail_x + $tail_column + 0.115}] [expr {$tail_ring + 0.145}]
        rect m1 [expr {$cascode_x - $sink_cascode_column - 0.115}] [expr {$cascode_top - 0.13}] \
            [expr {$cascode_x + $sink_cascode_column + 0.115}] [expr {$tail_bottom + 0.145}]
        rect m1 [expr {$sink_x - $sink_column - 0.115}] [expr {$y_sink_lower + [w sink] / 2 - 0.13}] \
            [expr {$sink_x + $sink_column + 0.115}] [expr {$y_sink_upper - [w sink] / 2 + 0.13}]
        rect m1 [expr {$sink_x - $sink_column - 0.115}] [expr {$vss_line - 0.145}] [expr {$sink_x + $sink_column + 0.115}] [expr {$sink_bottom + 0.13}]
        continue
    }
    mos ${buffer}_mn3$half tail $tail_x $y_tail [ring_vias tail {viagt viagb}]
    mos ${buffer}_mn7$half sink_cascode $cascode_x $y_sink_cascode
    mos ${buffer}_mn4$half sink $sink_x $y_sink_upper
    mos ${buffer}_mn8$half sink $sink_x $y_sink_lower [ring_vias sink viagb]

    # tail, drain at the outer column
    set y [expr {$y_tail + [w tail] / 2 - 0.4}]
    set x [expr {$tail_x + $outward * $tail_column}]
    jump [expr {$tail_x - $outward * $tail_column}] $y $tail_ring
    stub $x $y $lower_track(${buffer}_tail)
    lappend ends(${buffer}_tail) $x

    # sink cascode, OUT at its inner column, its gate down to the sink's
    set x [expr {$cascode_x - $outward * $sink_cascode_column}]
    stub $x [expr {$cascode_top - 0.4}] $lower_track(${buffer}_out)
    lappend ends(${buffer}_out) $x
    set x [expr {$cascode_x + $outward * $sink_cascode_column}]
    stub $x [expr {$cascode_bottom + 0.4}] $lower_track(${buffer}_sk)
    lappend ends(${buffer}_sk) $x
    rect m1 [expr {$cascode_x - 0.15}] [expr {$y_sink_upper + [gate_y sink] - 0.115}] \
        [expr {$cascode_x + 0.15}] [expr {$y_sink_cascode - [gate_y sink_cascode] + 0.115}]

    # sink stack, sm at the outer column and sk and VSS at the inner one
    set x [expr {$sink_x + $outward * $sink_column}]
    jump $x [expr {$sink_top - [w sink] + 0.4}] [expr {$sink_bottom + [w sink] - 0.4}]
    via $x $lower_track(${buffer}_sm) 2 3
    lappend ends(${buffer}_sm) $x
    set x [expr {$sink_x - $outward * $sink_column}]
    jump $x [expr {$sink_bottom + 0.4}] $vss_line
    stub $x [expr {$sink_top - 0.4}] $lower_track(${buffer}_sk)
    lappend ends(${buffer}_sk) $x
    rect m1 [expr {$sink_x - 0.15}] [expr {$y_sink_lower + [gate_y sink] - 0.115}] [expr {$sink_x + 0.15}] [expr {$y_sink_upper - [gate_y sink] + 0.115}]
}

# each tail leaves its island straight above the outer tail column on its own side
foreach side {1 -1} buffer {a1 a2} {
    set x [expr {-$side * (1.5 * $tail_pitch + $tail_column)}]
    via $x -$lower_ring 1 2
    stub $x -$lower_ring $lower_track(${buffer}_tail)
    lappend ends(${buffer}_tail) $x
}

# the sk tracks are as wide as the via pads that crowd them
foreach net [array names lower_track] {
    hwire m3 $lower_track($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)] [expr {[string match *_sk $net] ? 0.5 : 0.4}]
}
foreach y [list $tail_ring $tail_bottom] {ringline $y [expr {-3 * $tail_pitch}] [expr {3 * $tail_pitch}]}
ringline $vss_line [expr {-3 * $sink_pitch}] [expr {3 * $sink_pitch}]
foreach name {IBIAS VCASN} y [list [expr {$y_tail - [gate_y tail]}] [expr {$y_sink_upper + [gate_y sink]}]] pitch [list $tail_pitch $sink_pitch] {
    rect m1 [expr {-1.5 * $pitch}] [expr {$y - 0.115}] [expr {1.5 * $pitch}] [expr {$y + 0.115}]
    label_port $name m1 0 $y
}
label_port VSS m1 [expr {-$sink_pitch}] $vss_line

# R1 across the foot of the sink rows, OUT1 at its left end, with a dummy above and below
# the quarter turn brings the generator's left ring side to the top and its right side to the bottom
set r1_end [resistor_head $r1_length]
foreach {unit side vias} {r1_dummy_top 1 {viagl 100} r1_dummy_bottom -1 {viagr 100}} {
    set y [expr {$y_r1 + $side * $r1_pitch}]
    set ring [expr {$y + $side * ($r1_pitch / 2 + 0.115)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $unit l $r1_length guard 1 {*}$vias
    place $unit 0 $y 1
    foreach x [list -$r1_end $r1_end] {rect m1 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $ring}
}
foreach x [list -$r1_end $r1_end] {jump $x $r1_ring $vss_line}
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 r1 l $r1_length guard 1
place r1 0 $y_r1 1
foreach flip {1 -1} {
    via -$r1_end $y_r1 1 3
    hwire m3 $y_r1 -$r1_end $out_trunk
}
set flip 1

gds write ingmir_core
quit -noprompt
