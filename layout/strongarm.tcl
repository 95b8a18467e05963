source layout/primitives.tcl
layout_begin strongarm

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

# mirrored drawing: every shape is given for the right half (inn, first_p,
# outp) and drawn again reflected about x = 0 for the left half
proc mx {x} {return [expr {-$x}]}

proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mx $x2] $y1 [mx $x1] $y2
}

proc mvia {kind x y args} {
    $kind $x $y {*}$args
    $kind [mx $x] $y {*}$args
}

proc mstack {x y from to {along v}} {
    via_stack $x $y $from $to $along
    via_stack [mx $x] $y $from $to $along
}

# a device and its mirror image; returns the right one and keeps the left
# one in ::image
proc pair {model w l x y args} {
    set ::image [place $model $w $l [mx $x] $y {*}$args orientation h]
    return [place $model $w $l $x $y {*}$args]
}

# dummy pair: every terminal on vss through its gate tie and strips
proc dummy_pair {model w l x y args} {
    set device [pair $model $w $l $x $y {*}$args viagate 0]
    tie_gate $device left
    tie_gate $::image right
    return $device
}

proc strip {device index} {return [lindex [dict get $device strips] $index]}
proc pad_y {device} {return [lindex [pad_centre $device] 1]}

# a metal1 strip between two heights
proc mstrip {x y1 y2} {mrect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}

# vertical tracks and horizontal lines of the core
proc mtrack {x y1 y2} {mrect metal3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]}
proc mline {x1 x2 y} {mrect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.14}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.14}]}

# rows
set tap_low 0.235
set tail_y 1.735
set input_bottom 3.6
set bar_y 10.15
set latch_bottom 10.7
set cross_outp 19.6
set cross_outn 20.1
set well_bottom 19.5
set pmos_bottom 21.8
set pmos_y 22.3
set tap_well 24.4
set tap_high 25.3
set shield_low 19.1
set shield_high 20.6
set out_top [expr {$tap_well + 0.4}]

# columns
set tail_x 0.8
set pair_x 2.6
set cancel_x 6.0
set outer_dummy_x 8.6
set inner_dummy_x 4.3
set precharge_first_x 1.1
set precharge_out_x 3.75
set first_x 1.32
set out_x 4.4
set sense_x 6.0
set sense_out_x 6.8
set ground_x 7.5
set supply_x 8.1
set input_via_x 9.4
set half_width 35.4

# substrate and well ties
tap p -$half_width $half_width $tap_low
tap p -9.3 -3.75 $bar_y
tap p 3.75 9.3 $bar_y
tap n -8.5 8.5 $tap_well
tap p -8.5 8.5 $tap_high
rect nwell -8.8 $well_bottom 8.8 [expr {$tap_well + 0.4}]

# tail, split in two mirrored devices with their drains toward the axis
set tail [pair $nfet 2 0.15 $tail_x $tail_y topc 1 botc 0]
mstrip [strip $tail 1] [expr {$tap_low + 0.1}] [dict get $tail bottom]
lassign [dict get $tail pad] -> y1 -> y2
rect metal1 [mx [lindex [dict get $tail pad] 2]] $y1 [lindex [dict get $tail pad] 2] $y2
set tail_pad_y [pad_y $tail]
via_stack 0 $tail_pad_y metal1 metal3 h

# input pair, drain first_p between the two fingers, source tail outside
set input_y [expr {$input_bottom + 3.0}]
set input [pair $nfet 6 0.5 $pair_x $input_y nf 2 topc 0 botc 1]
set cancel [pair $nfet 5.5 0.5 $cancel_x [expr {$input_bottom + 2.75}] nf 2 topc 0 botc 1]
set dummy [dummy_pair $nfet 6 0.5 $outer_dummy_x $input_y topc 0 botc 1]
foreach side {left right} {mstrip [dict get $dummy $side] [dict get $dummy top] [expr {$bar_y - 0.1}]}

# tail from the tail drains to the pair's sources
set tail_drain [strip $tail 0]
mvia via1 $tail_drain $tail_y v v
mrect metal2 [expr {$tail_drain - 0.14}] $tail_y [expr {$tail_drain + 0.14}] $input_y
mline [mx [strip $input 2]] [strip $input 2] $input_y
mline $tail_drain $tail_drain $input_y
mvia via1 [strip $input 0] $input_y v h
mvia via1 [strip $input 2] $input_y v h

# inputs: pair and kickback gates, out to the capacitor
set input_pad_y [pad_y $input]
lassign [dict get $input pad] x1 y1 x2 y2
mrect metal1 $x1 $y1 [expr {$input_via_x + 0.2}] $y2
mstack $input_via_x $input_pad_y metal1 metal4 h
mrect metal3 [expr {$input_via_x - 0.3}] [expr {$input_pad_y - 0.25}] [expr {$input_via_x + 0.3}] [expr {$input_pad_y + 0.25}]

# strobe to the kickback devices
set strobe_cancel_y [expr {$input_y + 1.8}]
mline 0 [strip $cancel 2] $strobe_cancel_y
foreach index {0 1 2} {mvia via1 [strip $cancel $index] $strobe_cancel_y v h}
via2 0 $strobe_cancel_y h v

# latch, drain outp between the fingers, source first_p outside
set latch_y [expr {$latch_bottom + 4.0}]
set latch [pair $nfet 8 0.3 $pair_x $latch_y nf 2 topc 1 botc 0]
set inner_dummy [dummy_pair $nfet 8 0.3 $inner_dummy_x $latch_y topc 1 botc 0]
foreach side {left right} {mstrip [dict get $inner_dummy $side] [expr {$bar_y + 0.1}] [dict get $inner_dummy bottom]}

# first_p bar under the latch
mrect metal1 [expr {[strip $latch 0] - 0.115}] [expr {$bar_y - 0.2}] [expr {[strip $latch 2] + 0.115}] [expr {$bar_y + 0.2}]
mstrip [strip $input 1] [dict get $input top] $bar_y
mstrip [strip $latch 0] $bar_y [dict get $latch bottom]
mstrip [strip $latch 2] $bar_y [dict get $latch bottom]
set bar_via_x [expr {[strip $latch 0] + 0.09}]
mvia via1 $bar_via_x $bar_y h h
mline $first_x $bar_via_x $bar_y
mvia via2 $first_x $bar_y h v

# latch drain to its track
mvia via1 [strip $latch 1] $latch_y v h
mline [strip $latch 1] $out_x $latch_y
mvia via2 $out_x $latch_y h v

# sense inverters
set sense_n [pair $nfet 0.5 0.15 $sense_x [expr {$latch_bottom + 0.25}] topc 1 botc 0]
mstrip [dict get $sense_n left] [expr {$bar_y + 0.1}] [dict get $sense_n bottom]
set sense_n_y [dict get $sense_n y]
mvia via1 [dict get $sense_n right] $sense_n_y v h
mline [dict get $sense_n right] $sense_out_x $sense_n_y
mvia via2 $sense_out_x $sense_n_y h v
set sense_gate_y [expr {$latch_bottom + 2.3}]

# precharge, latch pmos and sense pmos, gates below
set pmos_args {topc 0 botc 1}
set pre_first [pair $pfet 1 0.15 $precharge_first_x [expr {$pmos_bottom + 0.5}] {*}$pmos_args]
set latch_p [pair $pfet 2 0.3 $pair_x [expr {$pmos_bottom + 1.0}] {*}$pmos_args]
set pre_out [pair $pfet 1 0.15 $precharge_out_x [expr {$pmos_bottom + 0.5}] {*}$pmos_args]
set sense_p [pair $pfet 1 0.15 $sense_x [expr {$pmos_bottom + 0.5}] {*}$pmos_args]
foreach device [list $pre_first $latch_p $pre_out $sense_p] {
    mstrip [dict get $device left] [dict get $device top] [expr {$tap_well - 0.1}]
}

# strobe to the precharge gates
set strobe_pre_y [pad_y $pre_first]
mline [dict get $pre_out x] [mx [dict get $pre_out x]] $strobe_pre_y
mvia via1 [dict get $pre_first x] $strobe_pre_y h h
mvia via1 [dict get $pre_out x] $strobe_pre_y h h
via2 0 $strobe_pre_y h v

# first_p up to its precharge device
mtrack $first_x $bar_y $pmos_y
mstack $first_x $pmos_y metal1 metal3 v

# outp onto its track, up to the latch capacitor
mvia via1 [dict get $latch_p right] $pmos_y v h
mvia via1 [dict get $pre_out right] $pmos_y v h
mline [dict get $latch_p right] $out_x $pmos_y
mvia via2 $out_x $pmos_y h v
mtrack $out_x $sense_gate_y $out_top
mvia via3 $out_x $out_top v

# sense inverter gates and output
lassign [dict get $sense_n pad] -> -> -> gate_low
lassign [dict get $sense_p pad] -> gate_high
mrect metal1 [expr {$sense_x - 0.145}] [expr {$gate_low - 0.05}] [expr {$sense_x + 0.145}] [expr {$gate_high + 0.05}]
mvia via1 $sense_x $sense_gate_y v h
mline $out_x $sense_x $sense_gate_y
mvia via2 $out_x $sense_gate_y h v
mvia via1 [dict get $sense_p right] $pmos_y v h
mline [dict get $sense_p right] $sense_out_x $pmos_y
mvia via2 $sense_out_x $pmos_y h v

# cross-coupled gates: latch nmos pad up to the latch pmos pad
lassign [dict get $latch pad] x1 gate_low x2 y2
mrect metal1 $x1 $gate_low $x2 $y2
lassign [dict get $latch_p pad] -> -> -> gate_high
mrect metal1 [expr {$pair_x - 0.145}] $gate_low [expr {$pair_x + 0.145}] $gate_high

# the two crossings over the axis are a translated pair, not a mirrored one,
# so each net takes the same length and the same crossings
wire metal2 $out_x $cross_outp [mx $pair_x] $cross_outp 0.28
via2 $out_x $cross_outp h v
via1 [mx $pair_x] $cross_outp v h
wire metal2 [mx $out_x] $cross_outn $pair_x $cross_outn 0.28
via2 [mx $out_x] $cross_outn h v
via1 $pair_x $cross_outn v h

# ground lines, with a shield on each side of the two crossings so that
# both see vss outside and each other inside
wire metal2 [mx $ground_x] $shield_low $ground_x $shield_low 0.28
wire metal2 [mx $ground_x] $shield_high $ground_x $shield_high 0.28
mrect metal2 [expr {$ground_x - 0.14}] $tap_low [expr {$ground_x + 0.14}] $tap_high
foreach y [list $tap_low $bar_y $tap_high] {mvia via1 $ground_x $y v v}

# latch capacitors above the well, bottom plate to ground
set cap_x 4.4
set cap_y [expr {$tap_high + 3.9}]
set out_cap [place_device $mim $cap_x $cap_y none w 5 l 5]
place_device $mim [mx $cap_x] $cap_y h w 5 l 5
lassign [dict get $out_cap box] -> cap_low
mrect metal3 1.2 [expr {$tap_high - 0.2}] 2.6 [expr {$cap_low + 0.5}]
mstack 1.9 $tap_high metal1 metal3 h
mrect metal4 [expr {$out_x - 0.165}] [expr {$out_top - 0.2}] [expr {$out_x + 0.165}] [expr {$cap_low + 1.0}]

# input capacitors beside the core, bottom plate to ground
set input_cap_x [expr {$input_via_x + 1.6 + 12.13}]
set input_cap [place_device $mim $input_cap_x 12.0 none w 22.4 l 22.4]
place_device $mim [mx $input_cap_x] 12.0 h w 22.4 l 22.4
lassign [dict get $input_cap box] cap_left cap_low
mrect metal4 [expr {$input_via_x - 0.2}] [expr {$input_pad_y - 0.2}] [expr {$cap_left + 1.5}] [expr {$input_pad_y + 0.2}]
foreach x {14.0 18.0 22.0 26.0} {
    mrect metal3 [expr {$x - 0.6}] [expr {$tap_low - 0.2}] [expr {$x + 0.6}] [expr {$cap_low + 0.5}]
    mstack $x $tap_low metal1 metal3 h
}

# set-reset latch and output buffer, off the axis below the tail: nmos under
# the ground tie, gate columns between, pmos above a well tie at the bottom
set logic_n_top -0.5
set logic_p_top -4.6
set logic_tap -7.2
tap n -8.5 11.2 $logic_tap
rect nwell -8.8 -7.6 11.5 -3.0

array set logic_track {outn_b -2.3 outp_b -2.8 held -3.3 held_b -3.8 held_n -3.8}
set logic_columns {
    set_a 1.8 outp_b {0.5 vss held} {2 vdd set_mid}
    set_b 3.0 held_b {0.5 held vss} {2 set_mid held}
    reset_b 4.2 held {0.5 vss held_b} {2 held_b reset_mid}
    reset_a 5.4 outn_b {0.5 held_b vss} {2 reset_mid vdd}
    buffer_1 9.4 held {0.5 vss held_n} {1 vdd held_n}
    buffer_2 10.6 held_n {1 vss cmp} {2 vdd cmp}
}
foreach {name x gate n_spec p_spec} $logic_columns {
    lassign $n_spec n_w n_left n_right
    lassign $p_spec p_w p_left p_right
    set logic_n($name) [place $nfet $n_w 0.15 $x [expr {$logic_n_top - $n_w / 2.0}] topc 0 botc 1]
    set logic_p($name) [place $pfet $p_w 0.15 $x [expr {$logic_p_top - $p_w / 2.0}] topc 1 botc 0]
    lassign [dict get $logic_n($name) pad] -> -> -> pad_top
    lassign [dict get $logic_p($name) pad] -> pad_bottom
    rect metal1 [expr {$x - 0.145}] $pad_bottom [expr {$x + 0.145}] $pad_top
    via1 $x $logic_track($gate) v h
    foreach {side net} [list left $n_left right $n_right] {
        if {$net eq "vss"} {
            set strip_x [dict get $logic_n($name) $side]
            rect metal1 [expr {$strip_x - 0.115}] [dict get $logic_n($name) y] [expr {$strip_x + 0.115}] [expr {$tap_low - 0.1}]
        }
    }
    foreach {side net} [list left $p_left right $p_right] {
        if {$net eq "vdd"} {strip_to $logic_p($name) $side [expr {$logic_tap + 0.1}]}
    }
}

# strip onto a track through a metal3 drop
proc drop {x y track_y} {
    via1 $x $y v v
    via2 $x $y v v
    rect metal3 [expr {$x - 0.165}] [expr {min($y, $track_y) - 0.19}] [expr {$x + 0.165}] [expr {max($y, $track_y) + 0.19}]
    via2 $x $track_y h v
}
proc jumper {left right} {
    set y [dict get $left y]
    rect metal1 [expr {[dict get $left right] - 0.115}] [expr {$y - 0.18}] [expr {[dict get $right left] + 0.115}] [expr {$y + 0.18}]
    return [expr {([dict get $left right] + [dict get $right left]) / 2.0}]
}
proc track_line {net x1 x2} {
    set y $::logic_track($net)
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.14}] [expr {$x2 + 0.16}] [expr {$y + 0.14}]
}

set held_x [jumper $logic_n(set_a) $logic_n(set_b)]
drop $held_x [dict get $logic_n(set_a) y] $logic_track(held)
drop [dict get $logic_p(set_b) right] [dict get $logic_p(set_b) y] $logic_track(held)
set set_mid_x [jumper $logic_p(set_a) $logic_p(set_b)]
set held_b_x [jumper $logic_n(reset_b) $logic_n(reset_a)]
drop $held_b_x [dict get $logic_n(reset_b) y] $logic_track(held_b)
drop [dict get $logic_p(reset_b) left] [dict get $logic_p(reset_b) y] $logic_track(held_b)
set reset_mid_x [jumper $logic_p(reset_b) $logic_p(reset_a)]
track_line held $held_x 9.4
track_line held_b 3.0 $held_b_x

set held_n_x [dict get $logic_n(buffer_1) right]
drop $held_n_x [dict get $logic_n(buffer_1) y] $logic_track(held_n)
drop $held_n_x [dict get $logic_p(buffer_1) y] $logic_track(held_n)
track_line held_n $held_n_x 10.6
set cmp_x [dict get $logic_n(buffer_2) right]
drop $cmp_x [dict get $logic_n(buffer_2) y] [dict get $logic_p(buffer_2) y]
via1 $cmp_x [dict get $logic_p(buffer_2) y] v v
via2 $cmp_x [dict get $logic_p(buffer_2) y] v v

# sense outputs down to the latch, equal on both sides
mtrack $sense_out_x $logic_track(outp_b) $pmos_y
track_line outp_b 1.8 $sense_out_x
track_line outn_b [mx $sense_out_x] 5.4
via2 $sense_out_x $logic_track(outp_b) h v
via2 [mx $sense_out_x] $logic_track(outn_b) h v

# strobe along the axis
set strobe_bottom [expr {$logic_tap - 0.4}]
rect metal3 -0.19 $strobe_bottom 0.19 [expr {$strobe_pre_y + 0.19}]

# supply lines on both sides, from the logic's well tie to the core's
mtrack $supply_x $logic_tap $tap_well
mstack $supply_x $logic_tap metal1 metal3 h
mstack $supply_x $tap_well metal1 metal3 h

# ports
label_port vdd metal1 -6.0 [expr {$tap_well - 0.2}] -5.0 [expr {$tap_well + 0.2}]
label_port vss metal1 -30.0 [expr {$tap_low - 0.2}] -29.0 [expr {$tap_low + 0.2}]
label_port strobe metal3 -0.19 $strobe_bottom 0.19 [expr {$strobe_bottom + 0.4}]
label_port inp metal4 [expr {[mx $input_cap_x] - 0.5}] 11.5 [expr {[mx $input_cap_x] + 0.5}] 12.5
label_port inn metal4 [expr {$input_cap_x - 0.5}] 11.5 [expr {$input_cap_x + 0.5}] 12.5
set cmp_y [expr {($logic_p_top + $logic_n_top) / 2.0 - 0.6}]
label_port cmp metal3 [expr {$cmp_x - 0.165}] [expr {$cmp_y - 0.2}] [expr {$cmp_x + 0.165}] [expr {$cmp_y + 0.2}]

# inner nets named for the extraction
proc name_net {net layer x y} {
    label_port $net $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}] 0
}
name_net tail metal2 0 $input_y
name_net first_p metal1 [strip $latch 1] $bar_y
name_net first_n metal1 [mx [strip $latch 1]] $bar_y
name_net outp metal3 $out_x 16.0
name_net outn metal3 [mx $out_x] 16.0
name_net outp_b metal3 $sense_out_x 16.0
name_net outn_b metal3 [mx $sense_out_x] 16.0
name_net held metal2 6.0 $logic_track(held)
name_net held_b metal2 3.5 $logic_track(held_b)
name_net held_n metal2 10.0 $logic_track(held_n)
name_net set_mid metal1 $set_mid_x [dict get $logic_p(set_a) y]
name_net reset_mid metal1 $reset_mid_x [dict get $logic_p(reset_a) y]

report_area
layout_end build/layout
