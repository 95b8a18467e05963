source layout/primitives.tcl
layout_begin replica

# device sizes: finger w, l (um) and fingers of each device
array set size {
    main    {8 2 16}
    cascode {8 0.25 6}
    input   {5 0.15 1}
}
set load_w 1.41
set load_l 11.8
set model sky130_fd_pr__nfet_01v8_lvt

# drain strips of the two main rows (A xm1 to nout, B xmi to nin), and the
# cascode islands (A xc1, B xci), each mirrored about the row's centre
set main_rows {{A B B A A B B A} {B A A B B A A B}}
set cascode_row {A B B A A B B A A B B A}
array set cascode_net {A {tail nout} B {vbn nin}}
array set main_net {A nout B nin}

# load row, left to right
set load_row {dummy_left xr1 xr2 xrb1 xrb2 xr3 xr4 dummy_right}

lassign $size(main) main_w main_l main_nf
lassign $size(cascode) cascode_w cascode_l cascode_nf
lassign $size(input) input_w input_l
if {[llength [lsearch -all [join $main_rows] A]] * 2 != $main_nf} {error "main rows do not give xm1 $main_nf fingers"}
if {[llength [lsearch -all $cascode_row A]] != $cascode_nf} {error "cascode row does not give xc1 $cascode_nf fingers"}

set main_fingers [expr {[llength [lindex $main_rows 0]] * 2}]
set main_span [expr {$main_fingers * $main_l + ($main_fingers - 1) * 0.29}]
set cascode_pitch 1.4
set cascode_count [expr {[llength $cascode_row] + 2}]
set block_x1 0.0
set column_pitch 0.8

# vertical metal3 columns left of the rows, and the tail column right of them
set left_columns {irep vbn nout nin}
foreach net $left_columns {
    set column($net) [expr {$block_x1 + 0.6 + [lsearch $left_columns $net] * $column_pitch}]
}
set dummy_offset [expr {$main_span / 2.0 + 0.79 + 0.29 + $main_l / 2.0}]
set main_half [expr {$dummy_offset + $main_l / 2.0 + 0.29 + 0.4}]
set row_x1 [expr {$column(nin) + 1.2}]
set main_x [expr {$row_x1 + $main_half}]
set row_x2 [expr {$main_x + $main_half}]
set cascode_x [expr {$main_x - ($cascode_count - 1) * $cascode_pitch / 2.0}]
set column(tail) [expr {$row_x2 + 0.8}]
set ground_x [expr {$row_x2 + 1.8}]
array unset span

# a column reached from a metal2 track at y
proc to_column {net x y} {
    global column span
    rect metal2 [expr {min($x, $column($net)) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $column($net)) + 0.2}] [expr {$y + 0.2}]
    via2 $column($net) $y h v
    lappend span($net) $y
}

# gate contacts on top of a row, joined in metal1 and taken to a column
proc gate_line {net devices} {
    set first [dict get [lindex $devices 0] pad]
    set last [dict get [lindex $devices end] pad]
    lassign $first x1 y1
    lassign $last -> -> x2 y2
    rect metal1 [expr {$x1 - 0.6}] $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via1 [expr {$x1 - 0.4}] $y h h
    to_column $net [expr {$x1 - 0.4}] $y
}

# dummy: gate on a strip, both strips down to the ground band
proc dummy {w l x y band} {
    set device [place $::model $w $l $x $y topc 1 botc 0 viagate 0]
    tie_gate $device left
    strip_to $device left $band
    strip_to $device right $band
}

# main rows over ground bands: xm1 and xmi on one diffusion a row, sources on vss
set band 0.0
foreach pattern $main_rows {
    set y [expr {$band + 1.0 + $main_w / 2.0}]
    tap p $row_x1 $row_x2 [expr {$band + 0.235}]
    set device [place $model $main_w $main_l $main_x $y nf $main_fingers topc 1 botc 0 viagate 100]
    set strips [dict get $device strips]
    set track(nout) [expr {$y + 2.4}]
    set track(nin) $y
    for {set strip 0} {$strip < [llength $strips]} {incr strip} {
        set x [lindex $strips $strip]
        if {$strip % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$band + 0.3}] [expr {$x + 0.115}] [expr {$y - $main_w / 2.0}]
        } else {
            via1 $x $track($main_net([lindex $pattern [expr {$strip / 2}]])) v h
        }
    }
    foreach net {nout nin} {to_column $net [lindex $strips end] $track($net)}
    gate_line vbn [list $device]
    dummy $main_w $main_l [expr {$main_x - $dummy_offset}] $y [expr {$band + 0.3}]
    dummy $main_w $main_l [expr {$main_x + $dummy_offset}] $y [expr {$band + 0.3}]
    set band [expr {[lindex [dict get $device pad] 3] + 0.6}]
}

# cascode row: one diffusion for each finger, sources outward from the centre
tap p $row_x1 $row_x2 [expr {$band + 0.235}]
set y [expr {$band + 1.0 + $cascode_w / 2.0}]
set track(tail) [expr {$y - 3.0}]
set track(nout) [expr {$y - 1.0}]
set track(vbn) [expr {$y + 1.0}]
set track(nin) [expr {$y + 3.0}]
set islands {}
set half [expr {[llength $cascode_row] / 2}]
for {set slot 0} {$slot < $cascode_count} {incr slot} {
    set x [expr {$cascode_x + $slot * $cascode_pitch}]
    if {$slot == 0 || $slot == $cascode_count - 1} {
        dummy $cascode_w $cascode_l $x $y [expr {$band + 0.3}]
        continue
    }
    set index [expr {$slot - 1}]
    set device [place $model $cascode_w $cascode_l $x $y topc 1 botc 0 viagate 100]
    lappend islands $device
    lassign $cascode_net([lindex $cascode_row $index]) drain source
    set sides [expr {$index < $half ? {right left} : {left right}}]
    foreach side $sides net [list $drain $source] {
        via1 [dict get $device $side] $track($net) v h
    }
}
set cascode_left [expr {$cascode_x + 0.5 * $cascode_pitch}]
set cascode_right [expr {$cascode_x + ($cascode_count - 1.5) * $cascode_pitch}]
foreach net {nout vbn nin} {to_column $net $cascode_right $track($net)}
rect metal2 $cascode_left [expr {$track(tail) - 0.2}] [expr {$column(tail) + 0.2}] [expr {$track(tail) + 0.2}]
via2 $column(tail) $track(tail) h v
lappend span(tail) $track(tail)
gate_line irep $islands
set band [expr {[lindex [dict get [lindex $islands 0] pad] 3] + 0.6}]

# load row above a ground band
set load_band $band
set load_pitch 3.0
tap p $row_x1 $row_x2 [expr {$band + 0.235}]
set load_x0 [expr {$row_x1 + 1.5}]
set index 0
foreach name $load_row {
    set x [expr {$load_x0 + $index * $load_pitch}]
    set record [device sky130_fd_pr__res_high_po_1p41 w $load_w l $load_l]
    lassign [dict get $record box] -> y1 -> y2
    set placed [place_device sky130_fd_pr__res_high_po_1p41 $x [expr {$band + 1.6 + ($y2 - $y1) / 2.0}] none w $load_w l $load_l]
    lassign [dict get $placed box] -> y1 -> y2
    set load_x($name) $x
    set head_top [expr {$y2 - 1.08}]
    set head_bottom [expr {$y1 + 1.08}]
    incr index
}
set load_x2 [expr {$load_x0 + ($index - 0.5) * $load_pitch}]

# bottom heads joined in pairs
foreach {first second} {xr1 xr2 xrb1 xrb2 xr3 xr4} {
    wire metal1 $load_x($first) $head_bottom $load_x($second) $head_bottom 1.0
}

# dummies on vss through straps down to the band
foreach name {dummy_left dummy_right} {
    via1 $load_x($name) $head_top v v
    via1 $load_x($name) $head_bottom v v
    wire metal2 $load_x($name) $head_bottom $load_x($name) $head_top 0.6
    wire metal1 $load_x($name) $head_bottom $load_x($name) [expr {$band + 0.235}] 0.6
}

# top heads: load2 across the bias units, irep and vbn out to their columns
foreach name {xr2 xr3} {via1 $load_x($name) $head_top h h}
wire metal2 $load_x(xr2) $head_top $load_x(xr3) $head_top 0.6
set irep_y [expr {$head_top + 1.6}]
set vbn_y [expr {$head_top + 2.6}]
set vdd_y [expr {$head_top + 3.8}]
foreach {name net y} [list xrb1 irep $irep_y xrb2 vbn $vbn_y] {
    wire metal1 $load_x($name) $head_top $load_x($name) $y 0.6
    via1 $load_x($name) $y v h
    to_column $net $load_x($name) $y
}
wire metal1 $load_x(xr1) $head_top $load_x(xr1) $vdd_y 0.6
via1 $load_x(xr1) $vdd_y v h

# input device in its own p-well inside a deep n-well, the ring on vdd
set well_x1 [expr {$load_x2 + 3.0}]
set well_y1 [expr {$load_band + 1.0}]
set hole_w 4.0
set hole_h [expr {$input_w + 3.7}]
set dx1 $well_x1
set dy1 $well_y1
set dx2 [expr {$well_x1 + $hole_w + 2.06}]
set dy2 [expr {$well_y1 + $hole_h + 2.06}]
rect dnwell $dx1 $dy1 $dx2 $dy2
set ring_x1 [expr {$dx1 - 0.4}]
set ring_y1 [expr {$dy1 - 0.4}]
set ring_x2 [expr {$dx2 + 0.4}]
set ring_y2 [expr {$dy2 + 0.4}]
foreach {x1 y1 x2 y2} [list \
    $ring_x1 $ring_y1 $ring_x2 [expr {$dy1 + 1.03}] \
    $ring_x1 [expr {$dy2 - 1.03}] $ring_x2 $ring_y2 \
    $ring_x1 $ring_y1 [expr {$dx1 + 1.03}] $ring_y2 \
    [expr {$dx2 - 1.03}] $ring_y1 $ring_x2 $ring_y2] {
    rect nwell $x1 $y1 $x2 $y2
}
set ring_tap_y [expr {$dy2 - 0.3}]
tap n [expr {$dx1 + 0.2}] [expr {$dx2 - 0.2}] $ring_tap_y

# gate contact below, p-well tie above the input device
set hole_x1 [expr {$dx1 + 1.03}]
set hole_y1 [expr {$dy1 + 1.03}]
set hole_x2 [expr {$dx2 - 1.03}]
set input_x [expr {($hole_x1 + $hole_x2) / 2.0}]
set input_y [expr {$hole_y1 + 1.5 + $input_w / 2.0}]
set input [place $model $input_w $input_l $input_x $input_y topc 0 botc 1 viagate 100]
set well_tap_y [expr {$input_y + $input_w / 2.0 + 0.9}]
tap p [expr {$hole_x1 + 0.5}] [expr {$hole_x2 - 0.5}] $well_tap_y
strip_to $input right $well_tap_y

# vrep from the last load unit down to the input drain
set vrep_x [expr {$load_x2 + 1.5}]
set vrep_top [expr {$head_top + 1.0}]
via1 $load_x(xr4) $head_top v v
wire metal2 $load_x(xr4) $head_top $load_x(xr4) $vrep_top 0.4
wire metal2 $load_x(xr4) $vrep_top $vrep_x $vrep_top 0.4
wire metal2 $vrep_x $vrep_top $vrep_x $input_y 0.4
wire metal2 $vrep_x $input_y [dict get $input left] $input_y 0.4
via1 [dict get $input left] $input_y v h

# vgate out to the right past the ring
lassign [dict get $input pad] px1 py1 px2 py2
set gate_y [expr {($py1 + $py2) / 2.0}]
set gate_via_x [expr {$hole_x2 - 0.4}]
rect metal1 $px1 $py1 [expr {$gate_via_x + 0.2}] $py2
via1 $gate_via_x $gate_y h h
set vgate_x [expr {$ring_x2 + 1.0}]
wire metal2 $gate_via_x $gate_y $vgate_x $gate_y 0.4

# tail column over to the p-well tie
set tail_x [expr {$hole_x1 + 0.8}]
via1 $tail_x $well_tap_y h h
via2 $tail_x $well_tap_y h h
wire metal3 $tail_x $well_tap_y $column(tail) $well_tap_y 0.4
lappend span(tail) $well_tap_y

# vdd rail from the first load unit over to the ring tie
rect metal2 [expr {$block_x1}] [expr {$vdd_y - 0.3}] [expr {$ring_x2}] [expr {$vdd_y + 0.3}]
set ring_via_x [expr {$dx2 - 0.8}]
via1 $ring_via_x $ring_tap_y v v
wire metal2 $ring_via_x $ring_tap_y $ring_via_x $vdd_y 0.4

# columns, and the ground strap joining the bands
foreach net [array names span] {
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [tcl::mathfunc::max {*}$span($net)]
    if {$net eq "irep"} {set high [expr {$vdd_y + 1.2}]}
    rect metal3 [expr {$column($net) - 0.2}] [expr {$low - 0.2}] [expr {$column($net) + 0.2}] [expr {$high + 0.2}]
}
rect metal1 [expr {$row_x2 - 0.15}] 0.0 [expr {$ground_x + 0.3}] [expr {$load_band + 0.47}]

# ports and inner nets
label_port vdd metal2 $block_x1 [expr {$vdd_y - 0.3}] [expr {$block_x1 + 0.6}] [expr {$vdd_y + 0.3}]
label_port vss metal1 [expr {$ground_x - 0.3}] 0.0 [expr {$ground_x + 0.3}] 0.47
label_port irep metal3 [expr {$column(irep) - 0.2}] [expr {$vdd_y + 0.8}] [expr {$column(irep) + 0.2}] [expr {$vdd_y + 1.4}]
label_port vgate metal2 [expr {$vgate_x - 0.4}] [expr {$gate_y - 0.2}] [expr {$vgate_x + 0.2}] [expr {$gate_y + 0.2}]
label_port vrep metal2 [expr {$vrep_x - 0.2}] [expr {$input_y + 0.5}] [expr {$vrep_x + 0.2}] [expr {$input_y + 1.1}]
foreach net {tail nout nin vbn} {
    set low [tcl::mathfunc::min {*}$span($net)]
    label_port $net metal3 [expr {$column($net) - 0.2}] [expr {$low - 0.2}] [expr {$column($net) + 0.2}] [expr {$low + 0.2}] 0
}
foreach {net first second} {load1 xr1 xr2 bias1 xrb1 xrb2 load3 xr3 xr4} {
    set x [expr {($load_x($first) + $load_x($second)) / 2.0}]
    label_port $net metal1 [expr {$x - 0.3}] [expr {$head_bottom - 0.3}] [expr {$x + 0.3}] [expr {$head_bottom + 0.3}] 0
}
set x [expr {($load_x(xrb1) + $load_x(xrb2)) / 2.0}]
label_port load2 metal2 [expr {$x - 0.3}] [expr {$head_top - 0.2}] [expr {$x + 0.3}] [expr {$head_top + 0.2}] 0

report_area
layout_end build/layout
