source layout/primitives.tcl
layout_begin divider

# segment lengths (um), two series segments for each unit of l = 172
array set segment_l {
    T 86
    M 86
    B 86
    F 86
    dummy 86
}
set segment_w 1.41
set pitch 3.0
set cap_side 22.4

# matched row, left to right: segment, unit, length
set row [list \
    dummy_left dummy $segment_l(dummy) \
    m1 M $segment_l(M) \
    b1 B $segment_l(B) \
    t1 T $segment_l(T) \
    t2 T $segment_l(T) \
    b2 B $segment_l(B) \
    m2 M $segment_l(M) \
    dummy_right dummy $segment_l(dummy) \
]

# segment hung from the row's top edge, with the centres of its two metal1 heads
set row_top 45.0
proc segment {name x l} {
    lassign [dict get [device sky130_fd_pr__res_high_po_1p41 w $::segment_w l $l] box] -> y1 -> y2
    set placed [place_device sky130_fd_pr__res_high_po_1p41 $x [expr {$::row_top - ($y2 - $y1) / 2.0}] none w $::segment_w l $l]
    lassign [dict get $placed box] x1 y1 x2 y2
    set ::head_x($name) $x
    set ::head_top($name) [expr {$y2 - 1.08}]
    set ::head_bottom($name) [expr {$y1 + 1.08}]
    set ::bottom_edge($name) $y1
}

# matched row
set index 0
foreach {name unit l} $row {
    segment $name [expr {$index * $pitch}] $l
    incr index
}
set row_x1 [expr {-$pitch / 2.0}]
set row_x2 [expr {($index - 0.5) * $pitch}]

# filter unit beside the row
set filter_x [expr {$row_x2 + 3.0}]
segment f1 [expr {$filter_x + 0.5 * $pitch}] $segment_l(F)
segment f2 [expr {$filter_x + 1.5 * $pitch}] $segment_l(F)

set top_y $head_top(t1)
foreach name [array names head_top] {
    if {abs($head_top($name) - $top_y) > 1e-3} {error "segment $name has its top head off the row's"}
}
set low_y [tcl::mathfunc::min {*}[lmap name [array names bottom_edge] {set bottom_edge($name)}]]

# substrate tie along the top, also the vss rail
set tie_y [expr {$row_top + 1.9}]
set cap_x [expr {$filter_x + 2 * $pitch + 3.0 + $cap_side / 2.0 + 0.3}]
set block_x2 [expr {$cap_x + $cap_side / 2.0 + 1.5}]
tap p [expr {$row_x1 - 1.0}] $block_x2 $tie_y

# bottom heads: series joins inside each unit, nested about the row's centre
set join_pitch 1.2
foreach {first second} {t1 t2 b1 b2 m1 m2 f1 f2} level {1 2 3 1} {
    set y [expr {$low_y - 0.5 - $level * $join_pitch}]
    foreach name [list $first $second] {wire metal1 $head_x($name) $head_bottom($name) $head_x($name) $y 0.6}
    wire metal1 $head_x($first) $y $head_x($second) $y 0.6
}

# dummies: both heads on vss through a strap over the body
foreach name {dummy_left dummy_right} {
    via1 $head_x($name) $head_bottom($name) v v
    via1 $head_x($name) $top_y v v
    wire metal2 $head_x($name) $head_bottom($name) $head_x($name) $top_y 0.6
    wire metal1 $head_x($name) $top_y $head_x($name) $tie_y 0.6
}

# top heads
wire metal1 $head_x(b1) $top_y $head_x(b1) $tie_y 0.6
foreach name {m1 t1} {via1 $head_x($name) $top_y h h}
wire metal2 $head_x(m1) $top_y $head_x(t1) $top_y 0.6
foreach name {b2 m2} {via1 $head_x($name) $top_y h h}
wire metal2 $head_x(b2) $top_y $head_x(m2) $top_y 0.6

# vdd out to the left edge in metal2
set vdd_y [expr {$tie_y + 1.6}]
via1 $head_x(t2) $top_y v v
wire metal2 $head_x(t2) $top_y $head_x(t2) $vdd_y 0.6
wire metal2 [expr {$row_x1 - 1.0}] $vdd_y $head_x(t2) $vdd_y 0.6

# vtap over to the filter unit in metal3
set vtap_y [expr {$vdd_y + 1.2}]
set vtap_x [expr {($head_x(m1) + $head_x(t1)) / 2.0}]
via2 $vtap_x $top_y v v
wire metal3 $vtap_x $top_y $vtap_x $vtap_y 0.6
via1 $head_x(f1) $top_y v v
via2 $head_x(f1) $top_y v v
wire metal3 $head_x(f1) $top_y $head_x(f1) $vtap_y 0.6
wire metal3 [expr {$row_x1 - 1.0}] $vtap_y $head_x(f1) $vtap_y 0.6

# filter capacitor: top plate vgate, bottom plate vss
set cap [place_device sky130_fd_pr__cap_mim_m3_1 $cap_x 0 none w $cap_side l $cap_side]
lassign [dict get $cap box] cap_x1 cap_y1 cap_x2 cap_y2
set plate_x [expr {$cap_x - 1.0}]
set gate_via_y [expr {$cap_y2 + 4.0}]
rect metal4 [expr {$plate_x - 1.0}] [expr {$cap_y2 - 2.0}] [expr {$plate_x + 1.0}] [expr {$gate_via_y + 0.3}]
via3 $plate_x $gate_via_y v
wire metal3 $plate_x $gate_via_y $plate_x $top_y 0.6
via1 $head_x(f2) $top_y v v
via2 $head_x(f2) $top_y h h
wire metal3 $head_x(f2) $top_y $plate_x $top_y 0.6

set ground_x [expr {$cap_x2 - 0.4}]
wire metal3 $ground_x $cap_y2 $ground_x $tie_y 0.6
via2 $ground_x $tie_y v h
via1 $ground_x $tie_y h v

# ports and inner nets
set port_x [expr {$row_x1 - 1.0}]
label_port vdd metal2 $port_x [expr {$vdd_y - 0.3}] [expr {$port_x + 0.6}] [expr {$vdd_y + 0.3}]
label_port vtap metal3 $port_x [expr {$vtap_y - 0.3}] [expr {$port_x + 0.6}] [expr {$vtap_y + 0.3}]
label_port vss metal1 $port_x [expr {$tie_y - 0.2}] [expr {$port_x + 0.6}] [expr {$tie_y + 0.2}]
label_port vgate metal3 [expr {$plate_x - 0.3}] [expr {$gate_via_y + 0.6}] [expr {$plate_x + 0.3}] [expr {$gate_via_y + 1.2}]
label_port mid metal2 [expr {$head_x(b2) + 0.5}] [expr {$top_y - 0.3}] [expr {$head_x(m2) - 0.5}] [expr {$top_y + 0.3}] 0

report_area
layout_end build/layout
