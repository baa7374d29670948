# device sizes from the ingmir_bias schematic
array set size {
    unit      {nfet_01v8     1   8  1}
    sink_unit {nfet_01v8     0.5 20 1}
    pmos_unit {pfet_01v8_lvt 0.5 20 1}
}

# painting and placing primitives shared by the block scripts
source [file join [file dirname [info script]] draw.tcl]

# a dummy's terminals are all tied to its ring
proc dummy {name k x y} {
    mos $name $k $x $y {viagt 100 viagb 100}
    rect m1 [expr {$x - [half_x $k]}] [expr {$y - [half_y $k]}] [expr {$x + [half_x $k]}] [expr {$y + [half_y $k]}]
}
# source column down or up to its rail on the ring
proc tie_source {k x y side} {
    set rail [expr {$y + ([pmos $k] ? 1 : -1) * [half_y $k]}]
    jump [expr {$x + $side * [column $k] / 2}] $y $rail
}

# D A B D, sources tied at the outer columns, drains on the inner ones
proc matched_pair {k x_center y devices drains gate} {
    global track ends
    set pitch [expr {2 * [half_x $k]}]
    set gate_y [expr {$y + ([pmos $k] ? -1 : 1) * [gate_y $k]}]
    foreach n {0 1 2 3} device [list {} {*}$devices {}] drain [list {} {*}$drains {}] {
        set x [expr {$x_center + ($n - 1.5) * $pitch}]
        if {$device eq ""} {
            dummy ${k}_dummy$n $k $x $y
            continue
        }
        set inward [expr {$n == 1 ? 1 : -1}]
        mos $device $k $x $y [ring_vias $k {viagt viagb}]
        tie_source $k $x $y [expr {-$inward}]
        set drain_x [expr {$x + $inward * [column $k] / 2}]
        stub $drain_x $y $track($drain)
        stub $x $gate_y $track($gate)
        lappend ends($drain) $drain_x
        lappend ends($gate) $x
    }
    foreach side {-1 1} {ringline [expr {$y + $side * [half_y $k]}] [expr {$x_center - 2 * $pitch}] [expr {$x_center + 2 * $pitch}]}
}

units internal
load ingmir_bias

# nmos row D MN1 MN2 D, then D MN3 D, the two groups level at their lower ring side
set unit_pitch [expr {2 * [half_x unit]}]
set sink_pitch [expr {2 * [half_x sink_unit]}]
set row_half [expr {(4 * $unit_pitch + 0.6 + 3 * $sink_pitch) / 2}]
set x_unit [expr {2 * $unit_pitch - $row_half}]
set x_sink [expr {$row_half - 1.5 * $sink_pitch}]
set y_unit [half_y unit]
set y_sink [half_y sink_unit]
set unit_top [expr {2 * [half_y unit]}]
set sink_top [expr {2 * [half_y sink_unit]}]

# tracks between the rows, pmos row above them
array set track [list IBIAS [expr {$unit_top + 1.0}] VCASP [expr {$unit_top + 1.8}] VCASN [expr {$unit_top + 2.6}]]
set y_pmos [expr {$track(VCASN) + 1.2 + [half_y pmos_unit]}]
set vdd_line [expr {$y_pmos + [half_y pmos_unit]}]
set edge [expr {-$row_half - 0.5}]
foreach net {IBIAS VCASP VCASN} {set ends($net) [list $edge]}

matched_pair unit $x_unit $y_unit {mn1 mn2} {IBIAS VCASP} IBIAS

foreach k {0 1 2} {
    set x [expr {$x_sink + ($k - 1) * $sink_pitch}]
    if {$k != 1} {
        dummy sink_dummy$k sink_unit $x $y_sink
        continue
    }
    mos mn3 sink_unit $x $y_sink [ring_vias sink_unit {viagt viagb}]
    tie_source sink_unit $x $y_sink -1
    set drain_x [expr {$x + [column sink_unit] / 2}]
    stub $drain_x $y_sink $track(VCASN)
    stub $x [expr {$y_sink + [gate_y sink_unit]}] $track(VCASN)
    lappend ends(VCASN) $drain_x $x
}
ringline 0 [expr {-$row_half}] $row_half
ringline $sink_top [expr {$x_sink - 1.5 * $sink_pitch}] [expr {$x_sink + 1.5 * $sink_pitch}]

# pmos row D MP1 MP2 D
matched_pair pmos_unit 0 $y_pmos {mp1 mp2} {VCASP VCASN} VCASP

label_port VDD m1 0 $vdd_line
label_port VSS m1 0 0
foreach net {IBIAS VCASP VCASN} {
    hwire m3 $track($net) [tcl::mathfunc::min {*}$ends($net)] [tcl::mathfunc::max {*}$ends($net)]
    label_port $net m3 [expr {$edge + 0.2}] $track($net)
}

gds write ingmir_bias
quit -noprompt
