# capmon clock generator layout

# Floorplan
set gap 0.6
set rail_width 0.35
set track_width 0.26
set pitch 0.5
set channel_clearance 0.69
set well_clearance 0.5
array set track_slot {A 0 B 1 C 2 D 3 E 4}

# Output stage widths, which set the row heights
set out_n_width 1.26
set out_p_width 3.5

puts "capmon_clkgen: generating devices"
load capmon_clkgen -force -silent
box values 0um 0um 1um 1um
set per_um [lindex [box values] 2]

source layout/draw.tcl

# Draw a via1 with its metal pads
proc via {level x y} {
    switch $level {
        1 { set pads {metal1 0.13 0.16 metal2 0.13 0.16} }
        gate { set pads {metal1 0.16 0.13 metal2 0.16 0.13} }
        track { set pads {metal1 0.16 0.13 metal2 0.13 0.16} }
    }
    foreach {layer hx hy} $pads {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Generate a kit device and centre its bounding box on x y
# The box is moved away first, since Magic drops a new copy that lands on an identical one.
proc generate {model name x y params} {
    global per_um
    box values 500um 500um 500um 500um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0 / $per_um}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0 / $per_um}]]
}

# Half heights of a device in its guard ring, to the ring's centre line and to its gate contact
proc ring_half {model w} {
    expr {$w / 2.0 + ([string match pfet* $model] ? 0.83 : 0.785)}
}
proc gate_half {model w} {
    expr {$w / 2.0 + ([string match pfet* $model] ? 0.32 : 0.275)}
}

# Place a transistor and record its pins: left, right and the gate contact facing the channel
# The guard ring carries metal1 on its rail side only, where the rail overlaps it.
# Source and drain are brought out at reach from the centre, clear of the gate vias.
proc device {name model w l x y reach} {
    global pin
    set p [string match pfet* $model]
    generate $model $name $x $y [list w $w l $l nf 1 m 1 viagb [expr {$p ? 0 : 100}] viagt [expr {$p ? 100 : 0}]]
    set gate_y [gate_half $model $w]

    # Widen a short device's pads for the via reach and the metal1 area rule
    if {$l < 0.6} {
        rect metal1 [expr {$x - $reach - 0.135}] [expr {$y - 0.16}] [expr {$x - 0.2}] [expr {$y + 0.16}]
        rect metal1 [expr {$x + 0.2}] [expr {$y - 0.16}] [expr {$x + $reach + 0.135}] [expr {$y + 0.16}]
        foreach gy [list [expr {$y + $gate_y}] [expr {$y - $gate_y}]] {
            rect metal1 [expr {$x - 0.2}] [expr {$gy - 0.115}] [expr {$x + 0.2}] [expr {$gy + 0.115}]
        }
    }

    set pin($name.left) [list [expr {$x - $reach}] $y]
    set pin($name.right) [list [expr {$x + $reach}] $y]
    set pin($name.gate) [list $x [expr {$p ? $y - $gate_y : $y + $gate_y}]]
}

# Columns from the axis outwards: n device, p device, gate net, inner and outer nets of each
# Widths and lengths follow the schematic. Each NAND joins its n pair through the channel.
proc columns {h clock other} {
    global out_n_width out_p_width
    set small {0.42 0.15}
    set wide {0.84 0.15}
    set long {0.42 0.56}
    set out_n [list $out_n_width 0.15]
    set out_p [list $out_p_width 0.15]
    return [list \
        xmn_nand${h}a $small xmp_nand${h}a $small $clock gate$h nand${h}_mid gate$h VDD \
        xmn_nand${h}b $small xmp_nand${h}b $small $other nand${h}_mid VSS VDD gate$h \
        xmn_delay${h}a $small xmp_delay${h}a $long gate$h VSS delay${h}a VDD delay${h}a \
        xmn_delay${h}b $long xmp_delay${h}b $small delay${h}a VSS delay${h}b VDD delay${h}b \
        xmn_pre${h}a $small xmp_pre${h}a $wide delay${h}b VSS pre${h}a VDD pre${h}a \
        xmn_pre${h}b $small xmp_pre${h}b $wide pre${h}a VSS pre${h}b VDD pre${h}b \
        xmn_out$h $out_n xmp_out$h $out_p pre${h}b VSS PH$h VDD PH$h \
        xmn_out${h}b $out_n xmp_out${h}b $out_p pre${h}a VSS PH${h}B VDD PH${h}B]
}

# Track of each net in the channel between the rows
array set track_of {
    CLK A clkb A gate1 C gate2 C nand1_mid B nand2_mid B delay1a A delay2a A
    delay1b B delay2b B pre1a C pre2a C pre1b A pre2b A PH1 B PH2 B PH1B D PH2B E
}
proc track_y {net} {
    global first_track track_slot track_of pitch
    expr {$first_track + $track_slot($track_of($net)) * $pitch}
}

# Rows: VSS ring line at y 0, VDD ring line above the channel
set first_track [expr {2 * [ring_half nfet_01v8 $out_n_width] + $channel_clearance}]
set last_track [expr {$first_track + 4 * $pitch}]
set tallest_p [ring_half pfet_01v8 $out_p_width]
set vdd_y [expr {$last_track + $track_width / 2.0 + $well_clearance + 0.265 + 2 * $tallest_p}]

# Place one column and queue its pins
# side is -1 left of the axis and 1 right of it, so inner pins face the axis.
set pins {}
proc column {x side n_name n_size p_name p_size gate n_inner n_outer p_inner p_outer} {
    global pins vdd_y
    lassign $n_size n_w n_l
    lassign $p_size p_w p_l
    set reach [expr {max(0.55, max($n_l, $p_l) / 2.0 + 0.145)}]
    device $n_name nfet_01v8 $n_w $n_l $x [ring_half nfet_01v8 $n_w] $reach
    device $p_name pfet_01v8 $p_w $p_l $x [expr {$vdd_y - [ring_half pfet_01v8 $p_w]}] $reach
    set inner [expr {$side < 0 ? "right" : "left"}]
    set outer [expr {$side < 0 ? "left" : "right"}]
    lappend pins $n_name.gate $gate $p_name.gate $gate \
        $n_name.$inner $n_inner $n_name.$outer $n_outer \
        $p_name.$inner $p_inner $p_name.$outer $p_outer
}

proc column_half {l_max} {
    expr {$l_max / 2.0 + 0.875}
}

# Input inverter on the axis, its output on the right
column 0 1 xmn_in {0.42 0.15} xmp_in {0.84 0.15} CLK VSS clkb VDD clkb

# Phase halves, mirrored about the axis
foreach {h side clock other} {1 -1 CLK PH2B 2 1 clkb PH1B} {
    set edge [column_half 0.15]
    foreach {n_name n_size p_name p_size gate n_inner n_outer p_inner p_outer} [columns $h $clock $other] {
        set half [column_half [expr {max([lindex $n_size 1], [lindex $p_size 1])}]]
        set x [expr {$side * ($edge + $gap + $half)}]
        column $x $side $n_name $n_size $p_name $p_size $gate $n_inner $n_outer $p_inner $p_outer
        set edge [expr {$edge + $gap + 2 * $half}]
    }
}
set outer_edge [expr {$edge + 0.265}]

puts "capmon_clkgen: routing"
set vss_via_y -0.12
set vdd_via_y [expr {$vdd_y + 0.12}]
foreach {item net} $pins {
    lassign $pin($item) x y
    set is_gate [string match *.gate $item]
    via [expr {$is_gate ? "gate" : 1}] $x $y
    switch $net {
        VSS { set end $vss_via_y }
        VDD { set end $vdd_via_y }
        default { set end [track_y $net] }
    }
    wire metal2 $x $y $x $end 0.2
    via [expr {$net in {VSS VDD} ? 1 : "track"}] $x $end
    lappend reach_x($net) $x
}

# Run each net along its track
foreach net [array names track_of] {
    set y [track_y $net]
    wire metal1 [tcl::mathfunc::min {*}$reach_x($net)] $y [tcl::mathfunc::max {*}$reach_x($net)] $y $track_width
}

# Rails over the guard rings' metal1 sides
rect metal1 -$edge [expr {-0.115 - $rail_width}] $edge 0.115
rect metal1 -$edge [expr {$vdd_y - 0.115}] $edge [expr {$vdd_y + 0.115 + $rail_width}]

# One n-well over the p row
set well_bottom [expr {$vdd_y - 2 * $tallest_p - 0.265}]
rect nwell -$outer_edge $well_bottom $outer_edge [expr {$vdd_y + 0.265}]

puts "capmon_clkgen: labelling ports"
proc port_label {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}
port_label VDD metal1 0 [expr {$vdd_y + 0.2}]
port_label VSS metal1 0 -0.2

# PH1 and PH2 have no run along their track, so they are labelled on the drain line above it
foreach net {CLK PH1 PH1B PH2 PH2B} {
    set low [tcl::mathfunc::min {*}$reach_x($net)]
    set high [tcl::mathfunc::max {*}$reach_x($net)]
    if {$low == $high} {
        port_label $net metal2 $low [expr {[track_y $net] + $pitch / 2.0}]
    } else {
        port_label $net metal1 [expr {($low + $high) / 2.0}] [track_y $net]
    }
}

puts "capmon_clkgen: writing build/layout/capmon_clkgen.gds"
select top cell
file mkdir build/layout
gds write build/layout/capmon_clkgen.gds
quit -noprompt
