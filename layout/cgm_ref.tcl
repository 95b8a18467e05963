source layout/primitives.tcl
layout_begin cgm_ref

# every metal2 and metal3 piece is booked with its net, and two nets on one
# layer closer than its spacing stop the script
array set spacing {metal2 0.14 metal3 0.3}
set booked {}
proc book {layer net x1 y1 x2 y2} {
    global booked spacing
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set gap [expr {$spacing($layer) - 0.001}]
    foreach piece $booked {
        lassign $piece other_layer other_net a1 b1 a2 b2
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            error "$net and $other_net too close on $layer near [format %.3f,%.3f $x1 $y1]"
        }
    }
    lappend booked [list $layer $net $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

# horizontal metal2 and vertical metal3 of one net
proc m2 {net y x1 x2} {
    book metal2 $net [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.14}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.14}]
}
proc m3 {net x y1 y2} {
    book metal3 $net [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}]
}

# vias of one net: metal1 to metal2, metal2 to metal3, or metal1 to metal3
proc v1 {net x y {lower v}} {
    via1 $x $y $lower h
    book metal2 $net [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {net x y} {
    via2 $x $y h v
    book metal2 $net [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    book metal3 $net [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}
proc v12 {net x y {lower v}} {
    v1 $net $x $y $lower
    v2 $net $x $y
}

# terminal up to metal3 and along a vertical to a metal2 bus
proc drop {net x y bus_y {lower v}} {
    v12 $net $x $y $lower
    m3 $net $x $y $bus_y
    v2 $net $x $bus_y
}

# sizes: finger width, length, fingers
array set size {
    core     {10 0.5 2}
    ncascode {1 0.5 2}
    pcascode {2 0.5 2}
    mirror   {11 1 1}
    quarter  {2.75 1 1}
    vbn_sink {0.5 12 1}
    nd_diode {5 1 1}
    injector {0.42 1 1}
    vbp_load {0.6 4 1}
    pullup   {0.42 20 1}
    sense    {10 0.5 1}
    vbp_kick {1 1 1}
}
proc fet {model name x y args} {
    lassign $::size($name) w l nf
    return [place sky130_fd_pr__$model $w $l $x $y nf $nf {*}$args]
}

# core array: xmn1 in the centre of the eight k units, in a ring of dummies
set core_pitch_x 3.0
set core_pitch_y 11.38
set core_columns 5
set core_rows 5
set core_width [expr {$core_columns * $core_pitch_x}]
set core_height [expr {$core_rows * $core_pitch_y + 0.47}]
set tie_x $core_pitch_x
set gutter(ns) 17.0
set gutter(n2) 17.7
set gutter(n1) 18.4

for {set row 0} {$row <= $core_rows} {incr row} {
    tap p 0.2 [expr {$core_width - 0.2}] [expr {$row * $core_pitch_y + 0.235}]
}
set gate_pads {}
for {set row 0} {$row < $core_rows} {incr row} {
    set band [expr {$row * $core_pitch_y}]
    set gate_y [expr {$band + 5.735}]
    for {set column 0} {$column < $core_columns} {incr column} {
        set x [expr {($column + 0.5) * $core_pitch_x}]
        set ring [expr {$row == 0 || $column == 0 || $row == $core_rows - 1 || $column == $core_columns - 1}]
        if {$ring} {
            set unit [fet nfet_01v8 core $x $gate_y topc 1 botc 0 viagate 0]
            tie_gate $unit right
            foreach strip [dict get $unit strips] {metal1_strip $strip [expr {$band + 0.3}] [dict get $unit top]}
            continue
        }
        set unit [fet nfet_01v8 core $x $gate_y topc 1 botc 0]
        lassign [dict get $unit strips] left middle right
        if {$row == 2 && $column == 2} {
            metal1_strip $left [expr {$band + 0.3}] [dict get $unit top]
            metal1_strip $right [expr {$band + 0.3}] [dict get $unit top]
            v1 n1 $middle [expr {$gate_y + 0.5}]
        } else {
            v1 ns $left [expr {$gate_y - 3.0}]
            v1 ns $right [expr {$gate_y - 3.0}]
            v1 n2 $middle [expr {$gate_y - 1.5}]
        }
        set last $unit
    }
    if {$row == 0 || $row == $core_rows - 1} continue

    # row tracks out to the gutter
    set first_x [expr {1.5 * $core_pitch_x}]
    m2 ns [expr {$gate_y - 3.0}] [expr {$first_x - 0.79}] $gutter(ns)
    v2 ns $gutter(ns) [expr {$gate_y - 3.0}]
    m2 n2 [expr {$gate_y - 1.5}] $first_x $gutter(n2)
    v2 n2 $gutter(n2) [expr {$gate_y - 1.5}]
    if {$row == 2} {
        m2 n1 [expr {$gate_y + 0.5}] [expr {2.5 * $core_pitch_x}] $gutter(n1)
        v2 n1 $gutter(n1) [expr {$gate_y + 0.5}]
    }
    set track_y($row) $gate_y

    # gate line, tied at the edge of the left dummy column
    lassign [dict get $last pad] -> pad_y1 -> pad_y2
    set pad_y [expr {($pad_y1 + $pad_y2) / 2.0}]
    rect metal1 [expr {$tie_x - 0.16}] $pad_y1 [expr {($core_columns - 1.5) * $core_pitch_x + 0.645}] $pad_y2
    v12 ng $tie_x $pad_y h
    lappend gate_pads $pad_y
}
m3 ng $tie_x [lindex $gate_pads 0] [lindex $gate_pads end]

# ground straps on both sides of the array
for {set row 0} {$row <= $core_rows} {incr row} {
    set y [expr {$row * $core_pitch_y + 0.235}]
    rect metal1 -1.4 [expr {$y - 0.235}] 0.3 [expr {$y + 0.235}]
    rect metal1 [expr {$core_width - 0.3}] [expr {$y - 0.235}] [expr {$core_width + 1.4}] [expr {$y + 0.235}]
}
rect metal1 -1.4 0 -0.6 $core_height
rect metal1 [expr {$core_width + 0.6}] 0 [expr {$core_width + 1.4}] $core_height
set strap_x [expr {$core_width + 0.6}]

# right region: source resistor, cascodes and bias, the pmos well on top
set right_x 20.0
set right_edge 55.0
set ground_x1 54.2

# source resistor: four units in series, then four in parallel; the series
# and parallel groups share the row's centre
set res_pitch 2.4
set res_y 9.0
set res_order {dummy p s1 s2 p p s3 s4 p dummy}
set res_x0 21.0
set head_low [expr {$res_y - 6.9}]
set head_high [expr {$res_y + 6.9}]
set level_a [expr {$res_y - 7.5}]
set level_b [expr {$res_y - 6.4}]
tap p $strap_x $right_edge 0.235
tap p $strap_x $right_edge 18.8
set parallel {}
foreach kind $res_order {
    set index [llength [array names res_at]]
    set x [expr {$res_x0 + $index * $res_pitch}]
    set res_at($index) $x
    place_device sky130_fd_pr__res_high_po_1p41 $x $res_y none w 1.41 l 11.82
    switch $kind {
        dummy {
            rect metal1 [expr {$x - 0.3}] 0.3 [expr {$x + 0.3}] [expr {$head_low + 0.3}]
            rect metal1 [expr {$x - 0.3}] [expr {$head_high - 0.3}] [expr {$x + 0.3}] 18.7
        }
        p {
            rect metal1 [expr {$x - 0.3}] [expr {$head_high - 0.3}] [expr {$x + 0.3}] 18.7
            v1 r4 $x $level_a
            lappend parallel $x
        }
        default {set series($kind) $x}
    }
}
rect metal1 $series(s1) [expr {$head_high - 0.5}] $series(s2) [expr {$head_high + 0.5}]
rect metal1 $series(s3) [expr {$head_high - 0.5}] $series(s4) [expr {$head_high + 0.5}]
label_port r1 metal1 $series(s1) [expr {$head_high - 0.5}] $series(s2) [expr {$head_high + 0.5}] 0
label_port r3 metal1 $series(s3) [expr {$head_high - 0.5}] $series(s4) [expr {$head_high + 0.5}] 0
v1 r4 $series(s4) $level_a
lappend parallel $series(s4)
m2 r4 $level_a [tcl::mathfunc::min {*}$parallel] [tcl::mathfunc::max {*}$parallel]
label_port r4 metal2 $series(s4) [expr {$level_a - 0.14}] [expr {$series(s4) + 0.4}] [expr {$level_a + 0.14}] 0
v1 r2 $series(s2) $level_b
v1 r2 $series(s3) $level_b
m2 r2 $level_b $series(s2) $series(s3)
label_port r2 metal2 $series(s2) [expr {$level_b - 0.14}] [expr {$series(s2) + 0.4}] [expr {$level_b + 0.14}] 0
v1 ns $series(s1) $level_b
m2 ns $level_b $gutter(ns) $series(s1)
v2 ns $gutter(ns) $level_b
m3 ns $gutter(ns) $level_b [expr {$track_y(3) - 3.0}]
label_port ns metal3 [expr {$gutter(ns) - 0.15}] 10.0 [expr {$gutter(ns) + 0.15}] 10.4 0

# channel under the bias row: the cascode sources back to the gutter
set bus_n1 19.6
set bus_n2 20.15
m3 n1 $gutter(n1) $bus_n1 [expr {$track_y(2) + 0.5}]
v2 n1 $gutter(n1) $bus_n1
m3 n2 $gutter(n2) [expr {$track_y(1) - 1.5}] [expr {$track_y(3) - 1.5}]
v2 n2 $gutter(n2) $bus_n2

# bias row: nmos, gates aligned at the top under the well
set bias_band 20.95
set bias_top [expr {$bias_band + 0.235 + 0.265 + 5.0}]
tap p $strap_x $right_edge $bias_band
proc top_aligned {model name x args} {
    lassign $::size($name) w
    return [fet $model $name $x [expr {$::bias_top - $w / 2.0}] topc 1 botc 0 {*}$args]
}
set x1 36.0
set x2 38.6
set x3 41.2
set vbn_x 30.0
set nd_x 45.0
set su_x 49.9
set ng_x 51.0
set vbp_x 52.355

set mbn [top_aligned nfet_01v8 vbn_sink 27.3]
set mn1c [top_aligned nfet_01v8 ncascode $x1]
set mn2c [top_aligned nfet_01v8 ncascode $x2]
set md [top_aligned nfet_01v8 nd_diode 41.2]
set mn3 [top_aligned nfet_01v8 nd_diode 43.8]
set ms1 [top_aligned nfet_01v8 injector $su_x]
set bias_pad_y [lindex [pad_centre $mn1c] 1]
lassign [dict get $mn1c pad] -> pad_y1 -> pad_y2
set ground_y [expr {$bias_band + 0.2}]

# vbn: sink diode, cascode gates, up to the mirror row
lassign [dict get $mbn strips] left right
rect metal1 [expr {$left - 0.115}] [dict get $mbn bottom] [expr {$left + 0.115}] $pad_y2
metal1_strip $right $ground_y [dict get $mbn top]
rect metal1 [expr {$left - 0.115}] $pad_y1 [lindex [dict get $mn2c pad] 2] $pad_y2
v12 vbn $vbn_x $bias_pad_y h

# cascode sources down to the channel, drains up to the pmos cascodes
foreach device [list $mn1c $mn2c] source {n1 n2} drain {ng pg} source_bus [list $bus_n1 $bus_n2] {
    lassign [dict get $device strips] left middle right
    set y [dict get $device y]
    drop $source $left $y $source_bus
    drop $source $right $y $source_bus
    v12 $drain $middle $y
    set rise($drain) [list $middle $y]
}
m2 n1 $bus_n1 $gutter(n1) [lindex [dict get $mn1c strips] end]
m2 n2 $bus_n2 $gutter(n2) [lindex [dict get $mn2c strips] end]

# nd: diode and its copy, up to the mirror row
lassign [dict get $md strips] left right
rect metal1 [expr {$left - 0.115}] [dict get $md bottom] [expr {$left + 0.115}] $pad_y2
metal1_strip $right $ground_y [dict get $md top]
rect metal1 [expr {$left - 0.115}] $pad_y1 [expr {$nd_x + 0.16}] $pad_y2
v12 nd $nd_x $bias_pad_y h
lassign [dict get $mn3 strips] left right
metal1_strip $right $ground_y [dict get $mn3 top]
v12 vbp $left [dict get $mn3 y]
set rise(vbp) [list $left [dict get $mn3 y]]

# injector into pg, gate from the start-up leg above
lassign [dict get $ms1 strips] left right
metal1_strip $right $ground_y [dict get $ms1 top]
set pg_stub_y [expr {$pad_y2 + 0.5}]
drop pg $left [dict get $ms1 y] $pg_stub_y
m2 pg $pg_stub_y $x2 $left
v12 su $su_x $bias_pad_y h

# pmos well: cascode row with its pads at the bottom, bus channel, mirror row
set well_y1 27.3
set cascode_band 27.9
tap n 19.2 48.6 $cascode_band
set cascode_bottom [expr {$cascode_band + 0.235 + 0.3 + 0.435}]
proc bottom_aligned {name x} {
    lassign $::size($name) w
    return [fet pfet_01v8 $name $x [expr {$::cascode_bottom + $w / 2.0}] topc 0 botc 1]
}
set mp1c [bottom_aligned pcascode $x1]
set mp2c [bottom_aligned pcascode $x2]
set moc [bottom_aligned pcascode $x3]
set mbp [bottom_aligned vbp_load 45.3]
set cascode_top [dict get $mp1c top]

# channel buses, from the bottom
set bus_y0 31.4
set bus_names {ng pg iref p1 p2 po vbn nd}
foreach net $bus_names {set bus($net) [expr {$bus_y0 + [lsearch $bus_names $net] * 0.5}]}

# cascode strips up into the channel
foreach device [list $mp1c $mp2c $moc] source {p1 p2 po} drain {ng pg iref} {
    lassign [dict get $device strips] left middle right
    foreach strip [list $left $right] {
        metal1_strip $strip [dict get $device bottom] [expr {$bus($source) + 0.16}]
        v1 $source $strip $bus($source)
        lappend bus_span($source) $strip
    }
    metal1_strip $middle [dict get $device bottom] [expr {$bus($drain) + 0.16}]
    v1 $drain $middle $bus($drain)
    lappend bus_span($drain) $middle
}
foreach net {ng pg} {
    lassign $rise($net) x y
    m3 $net $x $y $bus($net)
    v2 $net $x $bus($net)
}
m3 pg $x2 $pg_stub_y $bus(pg)
v2 pg $x2 $pg_stub_y

# vbp: cascode gate line, load diode, the copy from md and the start-up kick
lassign [dict get $mp1c pad] pad_x1 pad_y1 -> pad_y2
set vbp_y [expr {($pad_y1 + $pad_y2) / 2.0}]
rect metal1 $pad_x1 $pad_y1 [expr {$vbp_x + 0.16}] $pad_y2
lassign [dict get $mbp strips] left right
rect metal1 [expr {$left - 0.115}] $pad_y1 [expr {$left + 0.115}] [dict get $mbp top]
lassign $rise(vbp) x y
m3 vbp $x $y $vbp_y
v12 vbp $x $vbp_y h
v12 vbp $vbp_x $vbp_y h
label_port vbp metal1 [expr {$vbp_x - 0.5}] $pad_y1 [expr {$vbp_x - 0.2}] $pad_y2 0

# mirror row: p3 p1a o1 p2a o2 p2b o3 p1b p4 between dummies, gates aligned
# at the top; each drain sits midway between two cascode strips
set mirror_pitch 2.6
set mirror_x0 21.055
set mirror_top 46.5
set mirror_order {dummy vbn p1 po p2 po p2 po p1 nd dummy}
set plate_y1 35.6
set mirror_pads {}
foreach net $mirror_order {
    set index [llength $mirror_pads]
    set x [expr {$mirror_x0 + $index * $mirror_pitch}]
    set name [expr {$net in {vbn nd} ? "quarter" : "mirror"}]
    lassign $size($name) w
    set unit [fet pfet_01v8 $name $x [expr {$mirror_top - $w / 2.0}] topc 1 botc 0 viagate [expr {$net eq "dummy" ? 0 : 100}]]
    lappend mirror_pads [dict get $unit pad]
    lassign [dict get $unit strips] left right
    set bottom [dict get $unit bottom]
    if {$net eq "dummy"} {
        tie_gate $unit left
        strip_stack $left [expr {$bottom + 0.3}] [expr {$mirror_top - 0.3}]
        strip_stack $right [expr {$bottom + 0.3}] [expr {$mirror_top - 0.3}]
        continue
    }
    strip_stack $left [expr {max($bottom, $plate_y1) + 0.3}] [expr {$mirror_top - 0.3}]
    metal1_strip $right [expr {$bus($net) - 0.16}] $bottom
    v1 $net $right $bus($net)
    lappend bus_span($net) $right
}
lappend bus_span(vbn) $vbn_x
lappend bus_span(nd) $nd_x
v2 vbn $vbn_x $bus(vbn)
m3 vbn $vbn_x $bias_pad_y $bus(vbn)
v2 nd $nd_x $bus(nd)
m3 nd $nd_x $bias_pad_y $bus(nd)

# pg: gate line over the mirror pads, down the well's left edge to the channel
# pg stays over the well, so its wire load goes to vdd. each ff from pg to vss moves iref by
# about 0.003% under 10 mv of 1 mhz ripple at ss_cold
set pg_x 19.5
lassign [lindex $mirror_pads 1] -> pg_y1 -> pg_y2
set pg_y [expr {($pg_y1 + $pg_y2) / 2.0}]
rect metal1 [expr {$pg_x - 0.16}] $pg_y1 [lindex [lindex $mirror_pads end-1] 2] $pg_y2
v12 pg $pg_x $pg_y h
m3 pg $pg_x $pg_y $bus(pg)
v2 pg $pg_x $bus(pg)
lappend bus_span(pg) $pg_x
label_port pg metal3 [expr {$pg_x - 0.15}] 40.0 [expr {$pg_x + 0.15}] 40.4 0

# ng: the bus runs left over the array to the gate tie
lappend bus_span(ng) $tie_x $ng_x
v2 ng $tie_x $bus(ng)
v2 ng $ng_x $bus(ng)
lappend bus_span(iref) [expr {$right_edge + 0.5}]

foreach net $bus_names {
    m2 $net $bus($net) [tcl::mathfunc::min {*}$bus_span($net)] [tcl::mathfunc::max {*}$bus_span($net)]
}
foreach net {ng p1 p2 po vbn nd} {
    set x [expr {[tcl::mathfunc::min {*}$bus_span($net)] + 0.2}]
    label_port $net metal2 $x [expr {$bus($net) - 0.14}] [expr {$x + 0.4}] [expr {$bus($net) + 0.14}] 0
}
label_port n1 metal2 $gutter(n1) [expr {$bus_n1 - 0.14}] [expr {$gutter(n1) + 0.4}] [expr {$bus_n1 + 0.14}] 0
label_port n2 metal2 $gutter(n2) [expr {$bus_n2 - 0.14}] [expr {$gutter(n2) + 0.4}] [expr {$bus_n2 + 0.14}] 0

# vdd plate over the mirror row, shielding the pg line; tied to the top
# well tie, to the cascode well tie and to the load's source
set top_band [expr {$pg_y2 + 0.3 + 0.235}]
tap n 19.2 48.6 $top_band
set plate_x1 20.1
set plate_x2 47.9
book metal3 vdd $plate_x1 $plate_y1 $plate_x2 [expr {$top_band + 0.2}]
for {set x 21.0} {$x < 48.0} {set x [expr {$x + 2.6}]} {
    via1 $x $top_band h h
    via2 $x $top_band h h
}
set vdd_x [lindex [dict get $mbp strips] 1]
v12 vdd $vdd_x [dict get $mbp y]
v12 vdd $vdd_x $cascode_band h
m3 vdd $vdd_x $cascode_band $plate_y1

# start-up leg: two weak pull-ups in series on top, sense and kick devices
# beside them
set pullup_x 32.0
set ms2a [fet pfet_01v8 pullup $pullup_x [expr {$top_band + 1.15}] topc 1 botc 0]
set ms2b [fet pfet_01v8 pullup $pullup_x [expr {$top_band + 2.55}] topc 1 botc 0]
lassign [dict get $ms2a strips] left right
metal1_strip $right [expr {$top_band + 0.1}] [dict get $ms2a top]
v1 sx $left [dict get $ms2a y]
v1 sx $left [dict get $ms2b y]
book metal2 sx [expr {$left - 0.14}] [dict get $ms2a y] [expr {$left + 0.14}] [dict get $ms2b y]
label_port sx metal2 [expr {$left - 0.14}] [dict get $ms2a y] [expr {$left + 0.14}] [dict get $ms2b y] 0
set su_y [expr {[dict get $ms2b y] + 0.1}]
v1 su [lindex [dict get $ms2b strips] 1] $su_y

set startup_band [expr {$top_band + 0.75}]
tap p 49.3 $right_edge $startup_band
set startup_bottom [expr {$startup_band + 0.7}]
set ms3 [fet nfet_01v8 sense $ng_x [expr {$startup_bottom + 5.0}] topc 1 botc 0]
set ms4 [fet nfet_01v8 vbp_kick 53.0 [expr {$startup_bottom + 0.5}] topc 1 botc 0]
lassign [dict get $ms3 strips] left right
metal1_strip $right [expr {$startup_band + 0.1}] [dict get $ms3 top]
v1 su $left $su_y
lassign [pad_centre $ms3] x y
v12 ng $x $y h
m3 ng $ng_x $bus(ng) $y
lassign [dict get $ms4 strips] left right
metal1_strip $right [expr {$startup_band + 0.1}] [dict get $ms4 top]
drop vbp $left [dict get $ms4 y] $vbp_y
lassign [pad_centre $ms4] x y
v1 su $x $y h
m2 su $su_y [lindex [dict get $ms2b strips] 1] $x
v2 su $su_x $su_y
m3 su $su_x $bias_pad_y $su_y
label_port su metal2 [expr {$su_x + 0.3}] [expr {$su_y - 0.14}] [expr {$su_x + 0.6}] [expr {$su_y + 0.14}] 0

# pull-up gates to ground
set ground_link_x 43.0
foreach device [list $ms2a $ms2b] {
    lassign [dict get $device pad] -> y1 x2 y2
    rect metal1 $x2 $y1 [expr {$ground_link_x + 0.3}] $y2
}
lassign [dict get $ms2a pad] -> y1 -> y2
rect metal1 $ground_link_x $y1 [expr {$ground_link_x + 0.3}] [lindex [dict get $ms2b pad] 3]
rect metal1 $ground_link_x $y1 49.6 $y2
rect metal1 49.3 [expr {$startup_band - 0.2}] 49.6 $y2

# wells
rect nwell 18.9 $well_y1 48.9 [expr {$top_band + 0.4}]
rect nwell 20.9 [expr {$top_band - 0.4}] 43.3 [expr {[dict get $ms2b top] + 0.6}]

# ground strap on the right edge, and the right region's bands to the array
rect metal1 $ground_x1 0 $right_edge [expr {$startup_band + 0.235}]
foreach y [list 0.235 18.8 $bias_band] {
    rect metal1 $strap_x [expr {$y - 0.235}] $right_edge [expr {$y + 0.235}]
}

# ports
label_port vss metal1 -1.4 0.5 -0.6 0.9
label_port vdd metal1 24.0 [expr {$top_band - 0.2}] 24.4 [expr {$top_band + 0.2}]
label_port iref metal2 [expr {$right_edge + 0.1}] [expr {$bus(iref) - 0.14}] [expr {$right_edge + 0.5}] [expr {$bus(iref) + 0.14}]

report_area
layout_end build/layout
