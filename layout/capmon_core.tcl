# capmon core layout

# Device sizes
set unit_side 3.39
set mp_w 0.66
set mp_l 4
set mn_w 1
set mn_l 8
set logic_w 0.42
set logic_l 0.15
set select_n_w 0.42
set select_p_w 1
set select_p_l 0.18
set park_w 0.42
set park_l 0.5
set phase_w 0.42
set sense_w 1
set sense_l 8
set pullup_w 0.42
set pullup_l 16
set inject_w 0.42
set inject_l 1
set csa_side 19.21
set csb_side 15.66
set cp_side 8.51

# Length by which each LOW select track runs on towards the axis
# It is set from the extraction so that SEL_I and SELB_I each couple equally to T1 and T2.
set select_trim 0.7

# Floorplan
set inner_x 6.6
set outer_x 13.6
set column_x [list -$outer_x -$inner_x $inner_x $outer_x]
set lead_x 3.0
set dip_half 1.45
set row_offset {0 5.4 9.8 15.2}
set pitch 0.8
array set spine {VDD -24.6 VSS -25.4 S -26.2 VBP -27.0 VBN_R 24.6 VBP_R 25.4 VDD_R 26.2}

puts "capmon_core: generating devices"
load capmon_core -force -silent
box values 0um 0um 1um 1um
set per_um [lindex [box values] 2]

source layout/draw.tcl

# Draw a via with its metal pads
proc via {level x y} {
    switch $level {
        1 { set pads {metal1 0.13 0.16 metal2 0.13 0.16}; set cut {via1 0.13} }
        gate { set pads {metal1 0.16 0.13 metal2 0.16 0.13}; set cut {via1 0.13} }
        2 { set pads {metal2 0.14 0.185 metal3 0.2 0.2}; set cut {via2 0.14} }
        3 { set pads {metal3 0.25 0.25 metal4 0.2 0.2}; set cut {via3 0.16} }
    }
    foreach {layer hx hy} $pads {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    lassign $cut layer h
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Generate a kit device and centre its bounding box on x y
# The box is moved away first, since Magic drops a new copy that lands on an identical one.
proc generate {model name x y params {turn 0} {flip 0}} {
    global per_um
    box values 500um 500um 500um 500um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    if {$turn} { clockwise $turn }
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0 / $per_um}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0 / $per_um}]]
}

# Place a transistor and record its pins: b, s, d, g (top) and gb (bottom)
# A mirrored device has its body pin on the right.
proc device {name model w l x y {mirror 0}} {
    global pin
    generate $model $name $x $y [list w $w l $l nf 1 m 1 viagb 100]
    # Pin offsets follow the generator's one-finger device in its guard ring
    set p [string match pfet* $model]
    set gate_y [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    set ring_y [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
    set ring_x [expr {$l / 2.0 + 0.8}]
    set source_x [expr {$l / 2.0 + 0.145}]

    # Bring a short device's source and drain out clear of its gate via
    if {$l < 0.6} {
        set source_x 0.55
        rect metal1 [expr {$x - 0.68}] [expr {$y - 0.16}] [expr {$x - 0.2}] [expr {$y + 0.16}]
        rect metal1 [expr {$x + 0.2}] [expr {$y - 0.16}] [expr {$x + 0.68}] [expr {$y + 0.16}]
        foreach gy [list [expr {$y + $gate_y}] [expr {$y - $gate_y}]] {
            rect metal1 [expr {$x - 0.2}] [expr {$gy - 0.115}] [expr {$x + 0.2}] [expr {$gy + 0.115}]
        }
    }

    set side [expr {$mirror ? 1 : -1}]
    set body_x [expr {$x + $side * ($ring_x + 0.35)}]
    rect metal1 [expr {$body_x - $side * 0.13}] [expr {$y - $ring_y - 0.115}] [expr {$x + $side * ($ring_x - 0.3)}] [expr {$y - $ring_y + 0.115}]
    set pin($name.b) [list $body_x [expr {$y - $ring_y}]]
    set pin($name.s) [list [expr {$x - $source_x}] $y]
    set pin($name.d) [list [expr {$x + $source_x}] $y]
    set pin($name.g) [list $x [expr {$y + $gate_y}]]
    set pin($name.gb) [list $x [expr {$y - $gate_y}]]
}

# Route a net on a met3 track, with a met2 stub from each pin and a via at each =X
proc route {net y pins} {
    global pin
    set xs {}
    foreach item $pins {
        if {[string index $item 0] eq "="} {
            set x [string range $item 1 end]
        } else {
            lassign $pin($item) x pin_y
            via [expr {[string match *.g* $item] ? "gate" : 1}] $x $pin_y
            wire metal2 $x $pin_y $x $y 0.2
        }
        via 2 $x $y
        lappend xs $x
    }
    wire metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.4
}

# Label a port on its met3 track
proc port_label {net x y} {
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
    port make
}

# Stack rows and channels from the bottom
set y 0
proc row {name half} {
    global y row_y
    set row_y($name) [expr {$y + $half}]
    set y [expr {$y + 2 * $half}]
}
proc channel {name nets} {
    global y track pitch
    set y [expr {$y + 0.5}]
    foreach net $nets {
        set track($name.$net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.3}]
}

set select_half [expr {max($select_p_w, $park_w) / 2.0 + 1.3}]
row startup 1.7
channel startup {VSS SU VBN VDD VBP}
row mirror [expr {$mn_w / 2.0 + 1.3}]
channel mirror {VSS VBP VBN}
row pair [expr {$mp_w / 2.0 + 1.4}]
channel pair {VDD S VBN VBP}
row latch 1.5
channel latch {VDD VSS S PH2B PH1B PH1 SEL LD LQ LQB SELB_I SEL_I}
row phase [expr {$phase_w / 2.0 + 1.3}]
channel phase {VSS SELECT X}
row select_n [expr {$select_n_w / 2.0 + 1.2}]
set y [expr {$y + 0.6}]
row select_p $select_half
channel select {T LOW HIGH}
set plate_bottom [expr {$y - 0.2}]
set array_y [expr {$plate_bottom + 3.355}]

# Start-up leg
device xmsp pfet_01v8 $pullup_w $pullup_l -10 $row_y(startup)
device xmss nfet_01v8 $sense_w $sense_l 5 $row_y(startup)
device xmsi nfet_01v8 $inject_w $inject_l 14 $row_y(startup)

# NMOS mirror with dummies
foreach {name x} {mnd0 -15.9 xmn1 -5.3 xmn2 5.3 mnd1 15.9} {
    device $name nfet_01v8 $mn_w $mn_l $x $row_y(mirror)
}

# K-ratio pair in one well, MP1 at the centre
foreach {name x} {mpd0 -19.8 xmp2a -13.2 xmp2b -6.6 xmp1 0 xmp2c 6.6 xmp2d 13.2 mpd1 19.8} {
    device $name pfet_01v8_lvt $mp_w $mp_l $x $row_y(pair)
}
set half [expr {$mp_w / 2.0 + 1.1}]
rect nwell -22.8 [expr {$row_y(pair) - $half}] 22.8 [expr {$row_y(pair) + $half}]

# SEL latch and select drivers
foreach {name model x} {
    xmsa1 nfet_01v8 -20 xmsa2 pfet_01v8 -17 xmla1 nfet_01v8 -14 xmla2 pfet_01v8 -11
    xmlk1 nfet_01v8 -8 xmlk2 pfet_01v8 -5 xmli1 nfet_01v8 5 xmli2 pfet_01v8 8
    xmlf1 nfet_01v8 11 xmlf2 pfet_01v8 14 xmsb1 nfet_01v8 17 xmsb2 pfet_01v8 20
} {
    device $name $model $logic_w $logic_l $x $row_y(latch) [expr {$x > 0}]
}

# Phase switches, select gates and parking switches, mirrored about the axis
device xmps1 pfet_01v8 $phase_w $logic_l -2.6 $row_y(phase)
device xmps2 pfet_01v8 $phase_w $logic_l 2.6 $row_y(phase) 1
set half [expr {$phase_w / 2.0 + 1.2}]
rect nwell -3.66 [expr {$row_y(phase) - $half}] 3.66 [expr {$row_y(phase) + $half}]
device xmt1n nfet_01v8 $select_n_w $logic_l -2.6 $row_y(select_n)
device xmt2n nfet_01v8 $select_n_w $logic_l 2.6 $row_y(select_n) 1
device xmk1 pfet_01v8 $park_w $park_l -5.2 $row_y(select_p)
device xmt1p pfet_01v8 $select_p_w $select_p_l -2.6 $row_y(select_p)
device xmt2p pfet_01v8 $select_p_w $select_p_l 2.6 $row_y(select_p) 1
device xmk2 pfet_01v8 $park_w $park_l 5.2 $row_y(select_p) 1
set half [expr {$select_half - 0.1}]
rect nwell -6.26 [expr {$row_y(select_p) - $half}] 6.26 [expr {$row_y(select_p) + $half}]

puts "capmon_core: routing the bias"
route VSS $track(startup.VSS) "=$spine(VSS) xmss.b xmss.s xmsi.b xmsi.s"
route SU $track(startup.SU) "xmsp.d xmss.d xmsi.g"
route VBN $track(startup.VBN) "xmsp.g xmss.g =$spine(VBN_R)"
route VDD $track(startup.VDD) "=$spine(VDD) xmsp.b xmsp.s"
route VBP $track(startup.VBP) "xmsi.d =$spine(VBP_R)"

set dummies "mnd0.b mnd0.s mnd0.g mnd0.d mnd1.b mnd1.s mnd1.g mnd1.d"
route VSS $track(mirror.VSS) "=$spine(VSS) $dummies xmn1.b xmn1.s xmn2.b xmn2.d"
route VBP $track(mirror.VBP) "=$spine(VBP) xmn1.d =$spine(VBP_R)"
route VBN $track(mirror.VBN) "xmn1.g xmn2.s xmn2.g =$spine(VBN_R)"

set dummies "mpd0.b mpd0.s mpd0.g mpd0.d mpd1.b mpd1.s mpd1.g mpd1.d"
route VDD $track(pair.VDD) "=$spine(VDD) $dummies xmp2a.b xmp2b.b xmp1.b xmp1.s xmp2c.b xmp2d.b =$spine(VDD_R)"
route S $track(pair.S) "=$spine(S) xmp2a.s xmp2b.s xmp2c.d xmp2d.d"
route VBN $track(pair.VBN) "xmp2a.d xmp2b.d xmp2c.s xmp2d.s =$spine(VBN_R)"
route VBP $track(pair.VBP) "=$spine(VBP) xmp2a.g xmp2b.g xmp1.g xmp1.d xmp2c.g xmp2d.g =$spine(VBP_R)"

puts "capmon_core: routing the latch and switches"
set t latch
route VDD $track($t.VDD) "=$spine(VDD) xmsa2.b xmsa2.s xmla2.b xmlk2.b xmli2.b xmli2.s xmlf2.b xmlf2.s xmsb2.b xmsb2.s xmps1.b xmps1.s xmps2.b =$spine(VDD_R)"
route VSS $track($t.VSS) "=$spine(VSS) xmsa1.b xmsa1.s xmla1.b xmlk1.b xmli1.b xmli1.s xmlf1.b xmlf1.s xmsb1.b xmsb1.s"
route S $track($t.S) "=$spine(S) xmps2.d"
route PH2B $track($t.PH2B) "xmps2.gb"
wire metal3 2.6 $track($t.PH2B) 3.6 $track($t.PH2B) 0.4
route PH1B $track($t.PH1B) "xmla2.g xmlk1.g xmps1.gb"
route PH1 $track($t.PH1) "xmla1.g xmlk2.g"
route SEL $track($t.SEL) "xmla1.d xmla2.d"
route LD $track($t.LD) "xmla1.s xmla2.s xmlk1.s xmlk2.s xmli1.g xmli2.g"
route LQ $track($t.LQ) "xmsa1.g xmsa2.g xmlk1.d xmlk2.d xmlf1.d xmlf2.d"
route LQB $track($t.LQB) "xmli1.d xmli2.d xmlf1.g xmlf2.g xmsb1.g xmsb2.g"
route SELB_I $track($t.SELB_I) "xmsa1.d xmsa2.d =-7.0 =7.6"
route SEL_I $track($t.SEL_I) "=-7.6 xmsb1.d xmsb2.d =7.0"

route VSS $track(phase.VSS) "=$spine(VSS) xmt1n.b xmt2n.b"
route SELB_I $track(phase.SELECT) "=-7.0 xmt1n.gb"
route SEL_I $track(phase.SELECT) "xmt2n.gb =7.0"

# Swap the select tracks at the axis, so each plate sees the same pattern of lines
route SELB_I $track(select.LOW) "=-7.0 xmk1.g"
route SEL_I $track(select.LOW) "xmk2.g =7.0"
route SEL_I $track(select.HIGH) "=-7.6 xmt1p.g"
route SELB_I $track(select.HIGH) "xmt2p.g =7.6"

# Run the LOW tracks on towards the axis
wire metal3 -5.2 $track(select.LOW) [expr {$select_trim - 5.2}] $track(select.LOW) 0.4
wire metal3 5.2 $track(select.LOW) [expr {5.2 - $select_trim}] $track(select.LOW) 0.4

# Join X in the phase channel, clear of the T tracks
route X $track(phase.X) "xmps1.d xmt1n.d xmt1p.d xmps2.s xmt2n.s xmt2p.s"

# Join each plate's switches on its own track, the park switch by its inner end
route T1 $track(select.T) "xmk1.d xmt1p.s xmt1n.s"
route T2 $track(select.T) "xmk2.s xmt2p.d xmt2n.d"
wire metal3 -3.15 $track(select.T) -$lead_x $track(select.T) 0.4
wire metal3 3.15 $track(select.T) $lead_x $track(select.T) 0.4

# Feed the select row's well from both spines on the outer ends of the T track
# The pfets share that well, so the select gates take their body from it and need no VDD stubs near T1 and T2.
route VDD $track(select.T) "=$spine(VDD) xmk1.b"
route VDD $track(select.T) "xmk2.b =$spine(VDD_R)"
rect metal1 -5.85 [expr {$row_y(select_p) - 1.0}] -5.65 $row_y(select_p)
rect metal1 5.65 [expr {$row_y(select_p) - 1.0}] 5.85 $row_y(select_p)

# Select lines up beside the switches
wire metal2 -7.0 $track(latch.SELB_I) -7.0 $track(select.LOW) 0.2
wire metal2 7.0 $track(latch.SEL_I) 7.0 $track(select.LOW) 0.2
wire metal2 -7.6 $track(latch.SEL_I) -7.6 $track(select.HIGH) 0.2
wire metal2 7.6 $track(latch.SELB_I) 7.6 $track(select.HIGH) 0.2

# Spines
wire metal2 $spine(VDD) $track(startup.VDD) $spine(VDD) $track(select.T) 0.3
wire metal2 $spine(VSS) $track(startup.VSS) $spine(VSS) [expr {$array_y + 8}] 0.3
wire metal2 $spine(S) $track(pair.S) $spine(S) $row_y(select_n) 0.3
wire metal2 $spine(VBP) $track(mirror.VBP) $spine(VBP) $row_y(phase) 0.3
wire metal2 $spine(VBN_R) $track(startup.VBN) $spine(VBN_R) $track(pair.VBN) 0.3
wire metal2 $spine(VBP_R) $track(startup.VBP) $spine(VBP_R) $row_y(latch) 0.3
wire metal2 $spine(VDD_R) $row_y(mirror) $spine(VDD_R) $track(select.T) 0.3

puts "capmon_core: drawing the cap array"
set y1 [expr {$array_y + [lindex $row_offset 1]}]
set y2 [expr {$array_y + [lindex $row_offset 2]}]
set plate_top [expr {$array_y + [lindex $row_offset 3] + 3.355}]

# Bottom plates, one per column, joined on met4 along the top row
foreach x $column_x {
    rect metal3 [expr {$x - 1.895}] $plate_bottom [expr {$x + 1.895}] $plate_top
}
set edge [expr {$outer_x + 1.835}]
rect metal4 -$edge [expr {$plate_top - 0.5}] $edge [expr {$plate_top - 0.02}]

# Cross-quad C1 C2 / C2 C1 in a ring of dummies
# Each unit is turned so that its bottom-plate strip faces away from the centre rows.
# The capm square then sits 0.73 um off the centre of the cell, towards the centre rows.
array set quad {1,2 xc1a 2,2 xc2a 1,1 xc2b 2,1 xc1b}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$array_y + [lindex $row_offset $row]}]
    set up [expr {$row >= 2 ? 1 : -1}]
    for {set column 0} {$column < 4} {incr column} {
        set x [lindex $column_x $column]
        set dummy [expr {![info exists quad($column,$row)]}]
        set name [expr {$dummy ? "xcd$column$row" : $quad($column,$row)}]
        generate cap_mim_m3_1 $name $x [expr {$y + $up * 0.73}] [list w $unit_side l $unit_side nx 1 ny 1] [expr {$up > 0 ? 270 : 90}]
        if {$dummy} {
            rect metal4 [expr {$x - 0.5}] [expr {$y + $up * 1.4}] [expr {$x + 0.5}] [expr {$y + $up * 3.0}]
        }
    }
}

# Top-plate leads down the centre channel
# Each bottom-row unit is strapped across to its capacitor's lead, and the other lead dips to met3 under the strap.
# The dips must stay 1.34 um clear of every capm square (capm.11), which sets the width of the channel.
set plate_edge [expr {$inner_x - 1.0}]
set stub_y [expr {$y2 - 1.0}]
foreach {side strap_y dip_y} [list -1 [expr {$y1 + 1.3}] [expr {$y1 - 1.3}] 1 [expr {$y1 - 1.3}] [expr {$y1 + 1.3}]] {
    set x [expr {$side * $lead_x}]
    wire metal4 [expr {$side * $plate_edge}] $stub_y $x $stub_y 0.3
    wire metal4 [expr {-$side * $plate_edge}] $strap_y $x $strap_y 0.3
    set dip_top [expr {$dip_y + $dip_half}]
    set dip_bottom [expr {$dip_y - $dip_half}]
    wire metal4 $x $stub_y $x $dip_top 0.3
    via 3 $x $dip_top
    wire metal3 $x $dip_top $x $dip_bottom 0.3
    via 3 $x $dip_bottom
    wire metal4 $x $dip_bottom $x $track(select.T) 0.3
    via 3 $x $track(select.T)
}

# VSS sill between the inner bottom plates, under the leads
# The channel has no met4 shield between the leads. A shield took more from each plate to VSS than it
# saved between them, and removing the sill as well unbalanced the select lines' coupling to T1 and T2 by 5 aF.
rect metal3 [expr {1.4 - $inner_x}] [expr {$plate_bottom - 0.3}] [expr {$inner_x - 1.4}] [expr {$plate_bottom + 0.05}]

# Tie the plate to the VSS spine
set tie_y [expr {$array_y + 7}]
wire metal3 $spine(VSS) $tie_y [expr {-$outer_x - 1.6}] $tie_y 0.6
via 2 $spine(VSS) $tie_y

puts "capmon_core: drawing the reservoirs"

# Place a reservoir with its strip towards the spines, and tap both plates up to them
proc reservoir {name side edge bottom flip top_spine top_y bottom_spine bottom_y} {
    set sign [expr {$flip ? 1 : -1}]
    set x [expr {$edge + $sign * ($side / 2.0 - 0.73)}]
    generate cap_mim_m3_1 $name $x [expr {$bottom + $side / 2.0}] [list w $side l $side nx 1 ny 1] 0 $flip
    set strip [expr {$edge - $sign * 1.4}]
    set inner [expr {$edge + $sign * 1.0}]
    wire metal4 $strip $bottom_y $bottom_spine $bottom_y 0.4
    wire metal4 $inner [expr {$bottom + $side - 0.5}] $inner $top_y 0.4
    wire metal4 $inner $top_y $top_spine $top_y 0.4
    foreach {x y} [list $top_spine $top_y $bottom_spine $bottom_y] {
        via 3 $x $y
        via 2 $x $y
    }
}
reservoir xcsa $csa_side -30 2 0 $spine(S) $row_y(latch) $spine(VDD) $row_y(mirror)
reservoir xcsb $csb_side -30 26 0 $spine(S) $row_y(select_n) $spine(VBP) $row_y(phase)
reservoir xcp $cp_side 30 8 1 $spine(VBP_R) $row_y(latch) $spine(VDD_R) $row_y(mirror)

puts "capmon_core: labelling ports"
port_label VDD $spine(VDD) $track(pair.VDD)
port_label VSS $spine(VSS) $track(mirror.VSS)
port_label PH1 -14 $track(latch.PH1)
port_label PH1B -2.6 $track(latch.PH1B)
port_label PH2B 3.4 $track(latch.PH2B)
port_label SEL -13.45 $track(latch.SEL)
port_label VBP $spine(VBP_R) $track(pair.VBP)
port_label VBN $spine(VBN_R) $track(pair.VBN)

# PH2 drives nothing in the core, so its port is a lone pad
wire metal3 -23.5 $track(latch.PH2B) -22.5 $track(latch.PH2B) 0.4
port_label PH2 -23 $track(latch.PH2B)

puts "capmon_core: writing build/layout/capmon_core.gds"
select top cell
file mkdir build/layout
gds write build/layout/capmon_core.gds
quit -noprompt
