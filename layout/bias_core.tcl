# unit counts and sizes: total w, l (um) and fingers
array set size {
    dac_unit    {0.42 6 1}
    mirror      {12 2.5 1}
    cascode     {48 0.5 4}
    switch      {1 0.15 1}
    inverter_n  {0.42 0.15 1}
    inverter_p  {0.84 0.15 1}
    bias_feed   {12 2.5 1}
    bias_sink   {10 2 1}
    bias_diode  {7 2.5 1}
    dump_unit   {0.42 2.5 1}
}
set dump_widest 12
array set count {
    dac_master 9  dac_base 27  dac_half 2  dac_probe 2
    bank_master 2  bank_output 4  bank_replica 2
}
set dac_rows 13
set bank_rows 2
set outputs 8
set bits 6

source layout/primitives.tcl
set out_dir build/layout

# point-symmetric placement: every group takes positions in pairs mirrored
# through the array centre, interleaved from the centre outward so that each
# group spreads over the whole array. The smallest odd group takes the centre,
# the odd units of two other groups share a pair, and a lead group takes the
# innermost pairs.
proc centroid {rows columns pitch_x pitch_y groups {lead {}}} {
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set partner_row [expr {$rows - 1 - $row}]
            set partner_column [expr {$columns - 1 - $column}]
            if {$row * $columns + $column >= $partner_row * $columns + $partner_column} continue
            set distance [expr {hypot(($column - $centre_column) * $pitch_x, ($row - $centre_row) * $pitch_y)}]
            lappend pairs [list $distance $row $column $partner_row $partner_column]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]

    set pattern [dict create]
    set odd {}
    foreach {name units} $groups {
        set index($name) 0
        if {$units % 2} {lappend odd [list $name $units]}
    }
    set odd [lsort -integer -index 1 $odd]
    if {[llength $odd] && $rows % 2 == 1 && $columns % 2 == 1} {
        set name [lindex $odd 0 0]
        dict set pattern "[expr {int($centre_row)}],[expr {int($centre_column)}]" [list $name 0]
        incr index($name)
        set odd [lrange $odd 1 end]
    }
    set wanted {}
    foreach {name units} $groups {
        lappend wanted [list $name] [expr {($units - $index($name)) / 2}]
    }
    foreach {first second} $odd {
        lappend wanted [list [lindex $first 0] [lindex $second 0]] 1
    }

    set total 0
    foreach {entry count} $wanted {incr total $count}
    if {$total > [llength $pairs]} {error "array of $rows x $columns is too small for $groups"}
    foreach {entry count} $wanted {set taken($entry) 0}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best {}
        set best_deficit -1e9
        foreach {entry count} $wanted {
            if {$taken($entry) >= $count} continue
            if {$entry eq $lead} {
                set best $entry
                break
            }
            set deficit [expr {($slot + 1.0) * $count / $total - $taken($entry)}]
            if {$deficit > $best_deficit + 1e-9} {
                set best $entry
                set best_deficit $deficit
            } elseif {abs($deficit - $best_deficit) <= 1e-9 && $taken($entry) % 2 == 1} {
                set best $entry
            }
        }
        incr taken($best)
        lassign [lrange [lindex $pairs $slot] 1 end] row column partner_row partner_column
        set owners [expr {[llength $best] == 2 ? $best : [list $best $best]}]
        foreach {r c} [list $row $column $partner_row $partner_column] owner $owners {
            if {$owner eq ""} continue
            dict set pattern "$r,$c" [list $owner $index($owner)]
            incr index($owner)
        }
    }
    return $pattern
}

layout_begin bias_core

# trim DAC unit array
lassign $size(dac_unit) dac_w dac_l
set dac_groups [list master $count(dac_master) base $count(dac_base)]
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend dac_groups b$bit [expr {1 << $bit}]
}
lappend dac_groups half $count(dac_half)
set dac_units $count(dac_probe)
foreach {name units} $dac_groups {incr dac_units $units}
if {$dac_rows % 2 == 0} {error "the DAC array needs an odd number of rows for its centre unit"}
set dac_columns [expr {int(ceil(double($dac_units) / $dac_rows))}]
if {$dac_columns % 2 == 0} {incr dac_columns}

set dac_nets [list iref base]
for {set bit 0} {$bit < $bits} {incr bit} {lappend dac_nets c$bit}
lappend dac_nets ch hmid cu cd

# Column track slots. iref has none, and the first slot is left empty to
# keep drain tracks away from the iref tie beside the first column. The probe
# nets share the half cell's slots, which is checked once the units are placed.
set dac_slots [list {} base c0 c1 c2 c3 c4 c5 {ch cu} {hmid cd}]
foreach entry $dac_slots {
    foreach net $entry {set slot($net) [lsearch $dac_slots $entry]}
}
set track_pitch 0.7
set dac_px [expr {max($dac_l + 1.38, [llength $dac_slots] * $track_pitch + 0.4)}]
set dac_py [expr {$dac_w + 1.38}]
set dac_pattern [centroid $dac_rows $dac_columns $dac_px $dac_py $dac_groups]

# probe units on the innermost spare pair, mirrored through the centre,
# which leaves every other group where the centroid put it
proc spare_pair {rows columns pitch_x pitch_y pattern names} {
    set best {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set partner "[expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}]"
            if {[dict exists $pattern "$row,$column"] || [dict exists $pattern $partner] || "$row,$column" eq $partner} continue
            set distance [expr {hypot(($column - ($columns - 1) / 2.0) * $pitch_x, ($row - ($rows - 1) / 2.0) * $pitch_y)}]
            if {$best eq {} || $distance < [lindex $best 0] - 1e-9} {set best [list $distance "$row,$column" $partner]}
        }
    }
    if {$best eq {}} {error "no spare pair left for $names"}
    foreach key [lrange $best 1 end] name $names {dict set pattern $key [list $name 0]}
    return $pattern
}
if {$count(dac_probe) != 2} {error "the probe units must be one mirrored pair"}
set dac_pattern [spare_pair $dac_rows $dac_columns $dac_px $dac_py $dac_pattern {up down}]

set dac_x0 0.0
set dac_y0 0.0
set dac_width [expr {($dac_columns + 2) * $dac_px}]
set dac_height [expr {($dac_rows + 2) * $dac_py + 0.47}]

proc dac_nets {group index} {
    switch -glob $group {
        master {return {iref vss}}
        base {return {base vss}}
        b* {return [list c[string range $group 1 end] vss]}
        half {return [expr {$index == 0 ? {ch hmid} : {hmid vss}}]}
        up {return {cu vss}}
        down {return {cd vss}}
    }
}

array unset track_span

# iref tie between the left dummies' gate pads and the first unit column
set tie_x [expr {$dac_x0 + $dac_px - 0.28}]
set tie_span {}
for {set row 0} {$row < $dac_rows + 2} {incr row} {
    set band [expr {$dac_y0 + $row * $dac_py}]
    tap p [expr {$dac_x0 + 0.2}] [expr {$dac_x0 + $dac_width - 0.2}] [expr {$band + 0.235}]
    set gate_y [expr {$band + 0.735 + $dac_w / 2.0}]
    for {set column 0} {$column < $dac_columns + 2} {incr column} {
        set left_edge [expr {$dac_x0 + $column * $dac_px}]
        set x [expr {$left_edge + $dac_px / 2.0}]
        set key "[expr {$row - 1}],[expr {$column - 1}]"
        if {$row == 0 || $column == 0 || $row > $dac_rows || $column > $dac_columns || ![dict exists $dac_pattern $key]} {
            set unit [place sky130_fd_pr__nfet_01v8 $dac_w $dac_l $x $gate_y topc 1 botc 0 viagate 0]
            tie_gate $unit right
            strip_to $unit left [expr {$band + 0.3}]
            strip_to $unit right [expr {$band + 0.3}]
            continue
        }
        lassign [dict get $dac_pattern $key] group index
        lassign [dac_nets $group $index] drain source
        set unit [place sky130_fd_pr__nfet_01v8 $dac_w $dac_l $x $gate_y topc 1 botc 0]
        foreach {side net} [list left $drain right $source] {
            if {$net eq "vss"} {
                strip_to $unit $side [expr {$band + 0.3}]
                continue
            }
            if {$net eq "iref"} {
                # master diode onto its own gate line
                strip_to $unit $side [lindex [dict get $unit pad] 3]
                continue
            }
            set from [dict get $unit $side]
            set to [expr {$left_edge + 0.55 + $slot($net) * $track_pitch}]
            via1 $from $gate_y v h
            rect metal2 [expr {min($from, $to) - 0.16}] [expr {$gate_y - 0.14}] [expr {max($from, $to) + 0.16}] [expr {$gate_y + 0.14}]
            via2 $to $gate_y h v
            lappend track_span($column,$net) $gate_y
        }
        set gate_pad [dict get $unit pad]

        # metal1 over the channel, tied to the source strip, keeps the drain
        # stubs and tracks above it off the iref gate
        rect metal1 [expr {[dict get $unit left] + 0.3}] [expr {$gate_y - $dac_w / 2.0}] \
            [dict get $unit right] [expr {$gate_y + $dac_w / 2.0}]
    }

    # gate line, tied to a track at the edge of the left dummy column, which
    # no drain track passes
    if {$row >= 1 && $row <= $dac_rows} {
        lassign $gate_pad -> pad_y1 -> pad_y2
        set tie_y [expr {($pad_y1 + $pad_y2) / 2.0}]
        set line_x2 [expr {$dac_x0 + ($dac_columns + 0.5) * $dac_px + $dac_l / 2.0}]
        rect metal1 [expr {$tie_x - 0.16}] $pad_y1 $line_x2 $pad_y2
        via1 $tie_x $tie_y h h
        via2 $tie_x $tie_y h v
        lappend tie_span $tie_y

        # metal2 over the gate line, grounded on the right strap, keeps the
        # drain tracks crossing it off iref
        rect metal2 [expr {$tie_x + 0.33}] $pad_y1 [expr {$dac_x0 + $dac_width + 1.16}] $pad_y2
        via1 [expr {$dac_x0 + $dac_width + 1.0}] $tie_y h h
    }
}

# iref tie track, column tracks and bus heights above the array
set bus_y0 [expr {$dac_y0 + $dac_height + 0.6}]
set bus_pitch 0.8
foreach net $dac_nets {
    set bus_y($net) [expr {$bus_y0 + [lsearch $dac_nets $net] * $bus_pitch}]
}
rect metal3 [expr {$tie_x - 0.19}] [expr {[tcl::mathfunc::min {*}$tie_span] - 0.19}] [expr {$tie_x + 0.19}] [expr {$bus_y(iref) + 0.19}]
via2 $tie_x $bus_y(iref) h v
foreach key [array names track_span] {
    lassign [split $key ,] column net
    if {[info exists holder($column,$slot($net))]} {
        error "column $column holds $holder($column,$slot($net)) and $net on one track"
    }
    set holder($column,$slot($net)) $net
    set x [expr {$dac_x0 + $column * $dac_px + 0.55 + $slot($net) * $track_pitch}]
    set low [tcl::mathfunc::min {*}$track_span($key)]
    rect metal3 [expr {$x - 0.19}] [expr {$low - 0.19}] [expr {$x + 0.19}] [expr {$bus_y($net) + 0.19}]
    via2 $x $bus_y($net) h v
}
set bus_top [expr {$bus_y0 + ([llength $dac_nets] - 1) * $bus_pitch + 0.2}]

# ground straps on both sides of the array
set rail_count [expr {$dac_rows + 3}]
foreach {x1 x2} [list [expr {$dac_x0 - 1.4}] [expr {$dac_x0 + 0.3}] [expr {$dac_x0 + $dac_width - 0.3}] [expr {$dac_x0 + $dac_width + 1.4}]] {
    for {set row 0} {$row < $rail_count} {incr row} {
        set y [expr {$dac_y0 + $row * $dac_py + 0.235}]
        rect metal1 $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    }
}
rect metal1 [expr {$dac_x0 - 1.4}] $dac_y0 [expr {$dac_x0 - 0.6}] $dac_height
rect metal1 [expr {$dac_x0 + $dac_width + 0.6}] $dac_y0 [expr {$dac_x0 + $dac_width + 1.4}] $dac_height

# steering switches, complement inverters and cascode bias
# rows from the bottom: A switches to isum or a probe target, B switches to
# vdd, C inverter nfets and bias sinks over a ground tie, D inverter and bias
# pfets in a well
lassign $size(switch) switch_w switch_l
lassign $size(inverter_n) inverter_nw inverter_nl
lassign $size(inverter_p) inverter_pw inverter_pl
lassign $size(bias_feed) bias_pw bias_pl
lassign $size(bias_sink) bias_sw bias_sl
lassign $size(bias_diode) bias_dw bias_dl

set cells {}
for {set bit 0} {$bit < $bits} {incr bit} {lappend cells [list c$bit b$bit b${bit}n isum]}
lappend cells {ch half halfn isum} {cu probe_up probe_upn probe_load} {cd probe_down probe_downn irep}
set bias_l [expr {max($bias_sl, $bias_pl, $bias_dl)}]
set bias_x [expr {$dac_x0 + 1.5 + $bias_l / 2.0}]
set bias_pitch [expr {$bias_l + 1.6}]
set nbias_x [expr {$bias_x + $bias_pitch + $bias_l / 2.0 + 0.9}]
set vcp_x [expr {$nbias_x + $track_pitch}]
set isum_x [expr {$nbias_x + 2 * $track_pitch}]

# Each switch column sits over a DAC column or past the array's right edge,
# with its track for the steered node on that column's second track position.
# Below a bus only the tracks of lower buses can run there, so the switch
# tracks meet no DAC track.
set base_x [expr {$dac_x0 + ceil(($isum_x + 0.8 - $dac_x0) / $dac_px) * $dac_px}]
set bit_x0 [expr {$base_x + $dac_px}]
set block_x0 [expr {$dac_x0 + 0.5}]
set block_x1 [expr {$bit_x0 + [llength $cells] * $dac_px}]

# buses from the first unit column, so that none runs beside the iref bus,
# out to the last switch column
foreach net [lsearch -all -inline -not $dac_nets iref] {
    rect metal2 [expr {$dac_x0 + $dac_px}] [expr {$bus_y($net) - 0.2}] [expr {max($dac_x0 + $dac_width, $block_x1)}] [expr {$bus_y($net) + 0.2}]
}

proc row_top {band widths pad} {
    return [expr {$band + 0.735 + [tcl::mathfunc::max {*}$widths] + $pad + 0.2}]
}
set row_a [expr {$bus_top + 0.6}]
set row_b [row_top $row_a [list $switch_w] 0.39]
set row_c [row_top $row_b [list $switch_w] 0.39]
set row_d [expr {[row_top $row_c [list $inverter_nw $bias_sw] 0.39] + 0.5}]
set block_top [row_top $row_d [list $inverter_pw $bias_pw $bias_dw $dump_widest] 0.435]

foreach band [list $row_a $row_b $row_c $row_d] {
    if {$band == $row_c} {
        tap p [expr {$block_x0 - 0.5}] [expr {$block_x1 + 0.5}] [expr {$band + 0.235}]
    } elseif {$band == $row_d} {
        tap n [expr {$block_x0 - 0.5}] [expr {$block_x1 + 0.5}] [expr {$band + 0.235}]
    } else {
        rect metal1 [expr {$block_x0 - 0.44}] $band [expr {$block_x1 + 0.44}] [expr {$band + 0.47}]
    }
}
rect nwell [expr {$block_x0 - 0.7}] [expr {$row_d - 0.2}] [expr {$block_x1 + 0.7}] [expr {$block_top + 0.1}]

# dump diode of one bit at the unit's density, its length cut where the width
# would pass the row's height
proc dump_size {bit} {
    lassign $::size(dump_unit) unit_w unit_l
    set w [expr {$unit_w * (1 << $bit)}]
    set l $unit_l
    if {$w > $::dump_widest} {
        set l [expr {round(100.0 * $unit_l * $::dump_widest / $w) / 100.0}]
        set w $::dump_widest
    }
    return [list $w $l]
}

# device whose strips bottom out 0.735 above the band
proc row_device {model w l x band args} {
    return [place $model $w $l $x [expr {$band + 0.735 + $w / 2.0}] topc 1 botc 0 {*}$args]
}

# strip or gate pad to a vertical track through a metal2 stub
proc to_track {device what track_x {offset 0}} {
    if {$what eq "pad"} {
        lassign [pad_centre $device] x y
        via1 $x $y h h
    } else {
        set x [dict get $device $what]
        set y [expr {[dict get $device y] + $offset}]
        via1 $x $y v h
    }
    rect metal2 [expr {min($x, $track_x) - 0.16}] [expr {$y - 0.14}] [expr {max($x, $track_x) + 0.16}] [expr {$y + 0.14}]
    via2 $track_x $y h v
    return $y
}

# diode: strip tied to the gate pad in metal1
proc diode {device side} {
    lassign [dict get $device pad] x1 y1 x2 y2
    set x [dict get $device $side]
    if {$side eq "left"} {
        rect metal1 [expr {$x - 0.115}] [dict get $device bottom] [expr {$x1 + 0.3}] $y2
    } else {
        rect metal1 [expr {$x2 - 0.3}] [dict get $device bottom] [expr {$x + 0.115}] $y2
    }
}

# vertical metal3 track, never shorter than its minimum area allows
proc track {x y1 y2} {
    if {abs($y2 - $y1) < 0.4} {
        set y1 [expr {($y1 + $y2) / 2.0 - 0.2}]
        set y2 [expr {$y1 + 0.4}]
    }
    rect metal3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
}

set port_line_y0 [expr {$block_top + 0.8}]
set port_line_pitch 0.9
set port_lines {}
set targets {}

foreach cell $cells {
    lassign $cell steered gate -> target
    set left_edge [expr {$bit_x0 + [lsearch $cells $cell] * $dac_px}]
    set x [expr {$left_edge + 0.6}]
    set c_x [expr {$left_edge + 0.55 + $track_pitch}]
    set b_x [expr {$left_edge + 0.55 + 2 * $track_pitch}]
    set bn_x [expr {$left_edge + 0.55 + 3 * $track_pitch}]

    # a probe switch leaves the isum rail and takes a track of its own
    set to_isum [row_device sky130_fd_pr__nfet_01v8 $switch_w $switch_l $x $row_a]
    if {$target eq "isum"} {
        strip_to $to_isum left [expr {$row_a + 0.2}]
        to_track $to_isum right $c_x
    } else {
        set t_x [expr {$left_edge + 0.55 + 4 * $track_pitch}]
        lappend targets $target $t_x [to_track $to_isum left $t_x 0.25]
        to_track $to_isum right $c_x -0.25
    }
    set pa [to_track $to_isum pad $b_x]

    # a bit parks in a dump diode of its own at the right of its column, the
    # half cell and the probes on the vdd rail
    set to_vdd [row_device sky130_fd_pr__nfet_01v8 $switch_w $switch_l $x $row_b]
    set bit [string range $steered 1 end]
    if {[string is digit -strict $bit]} {
        set d_x [expr {$left_edge + 0.55 + 4 * $track_pitch}]
        set yr [to_track $to_vdd left $d_x 0.25]
        set yb [to_track $to_vdd right $c_x -0.25]
    } else {
        strip_to $to_vdd left [expr {$row_b + 0.2}]
        set yb [to_track $to_vdd right $c_x]
    }
    set pb [to_track $to_vdd pad $bn_x]

    set inverter_n [row_device sky130_fd_pr__nfet_01v8 $inverter_nw $inverter_nl $x $row_c]
    strip_to $inverter_n right [expr {$row_c + 0.2}]
    to_track $inverter_n left $bn_x
    to_track $inverter_n pad $b_x

    set inverter_p [row_device sky130_fd_pr__pfet_01v8 $inverter_pw $inverter_pl $x $row_d]
    strip_to $inverter_p right [expr {$row_d + 0.2}]
    set yd [to_track $inverter_p left $bn_x]
    to_track $inverter_p pad $b_x

    if {[string is digit -strict $bit]} {
        lassign [dump_size $bit] dump_w dump_l
        set dump_x [expr {$d_x + 0.8 + $dump_l / 2.0}]
        set dump [row_device sky130_fd_pr__pfet_01v8_lvt $dump_w $dump_l $dump_x $row_d]
        strip_to $dump right [expr {$row_d + 0.2}]
        diode $dump left
        track $d_x $yr [to_track $dump left $d_x]
    }

    track $c_x $bus_y($steered) $yb
    via2 $c_x $bus_y($steered) h v
    track $bn_x $pb $yd
    set line_y [expr {$port_line_y0 + [llength $port_lines] * $port_line_pitch}]
    track $b_x $pa $line_y
    via3 $b_x $line_y v
    lappend port_lines [list $gate $b_x $line_y]
}

# probe targets go up to metal4 lines out to the verticals beside the bank,
# on the heights of the first port lines, which end far to the left
set target_lines {}
foreach {net x y} $targets {
    lassign [lindex $port_lines [llength $target_lines]] -> port_x line_y
    if {$port_x > $x - 1.0} {error "the $net line would meet a port line"}
    track $x $y $line_y
    via3 $x $line_y v
    lappend target_lines [list $net $x $line_y]
}

# base switch, always on
set base_switch [row_device sky130_fd_pr__nfet_01v8 $switch_w $switch_l [expr {$base_x + 0.6}] $row_a]
strip_to $base_switch left [expr {$row_a + 0.2}]
set y [to_track $base_switch right [expr {$base_x + 0.55}]]
track [expr {$base_x + 0.55}] $bus_y(base) $y
via2 [expr {$base_x + 0.55}] $bus_y(base) h v
lassign [dict get $base_switch pad] x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 [expr {$row_b + 0.3}]

# cascode bias
set sink_diode [row_device sky130_fd_pr__nfet_01v8 $bias_sw $bias_sl $bias_x $row_c]
strip_to $sink_diode right [expr {$row_c + 0.2}]
diode $sink_diode left
set nd_y [to_track $sink_diode left $nbias_x [expr {0.16 - $bias_sw / 2.0}]]

set sink [row_device sky130_fd_pr__nfet_01v8 $bias_sw $bias_sl [expr {$bias_x + $bias_pitch}] $row_c]
strip_to $sink right [expr {$row_c + 0.2}]
set ns_y [to_track $sink left $vcp_x [expr {$bias_sw / 2.0 - 0.16}]]
set ns_pad [to_track $sink pad $nbias_x]

set feed [row_device sky130_fd_pr__pfet_01v8_lvt $bias_pw $bias_pl $bias_x $row_d]
strip_to $feed right [expr {$row_d + 0.2}]
set pb_y [to_track $feed left $nbias_x]
to_track $feed pad $isum_x

set cascode_diode [row_device sky130_fd_pr__pfet_01v8_lvt $bias_dw $bias_dl [expr {$bias_x + $bias_pitch}] $row_d]
strip_to $cascode_diode right [expr {$row_d + 0.2}]
diode $cascode_diode left
set pc_y [to_track $cascode_diode left $vcp_x]

track $nbias_x $nd_y $pb_y
track $nbias_x $ns_pad $pb_y
set rail_a_y [expr {$row_a + 0.235}]
via1 $isum_x $rail_a_y h h
via2 $isum_x $rail_a_y h v

# bank of cascoded mirror units, each a fingered mirror device under its
# cascode; the metal1 bar between the two devices is the unit's own mid node
lassign $size(mirror) mirror_w mirror_l mirror_nf
lassign $size(cascode) cascode_w cascode_l cascode_nf
set mirror_finger [expr {double($mirror_w) / $mirror_nf}]
set cascode_finger [expr {double($cascode_w) / $cascode_nf}]
set bank_groups [list master $count(bank_master)]
for {set output 0} {$output < $outputs} {incr output} {lappend bank_groups o$output $count(bank_output)}
lappend bank_groups rep $count(bank_replica)
array set bank_net {master {master isum} rep {srep irep}}
for {set output 0} {$output < $outputs} {incr output} {set bank_net(o$output) [list s$output iout$output]}

set needed 0
foreach {name units} $bank_groups {incr needed $units}
set bank_columns [expr {int(ceil(double($needed) / $bank_rows))}]
if {($bank_rows * $bank_columns - $needed) % 2 && ($bank_rows % 2 == 0 || $bank_columns % 2 == 0)} {incr bank_columns}

set mirror_span [expr {$mirror_nf * $mirror_l + ($mirror_nf - 1) * 0.29 + 0.58}]
set cascode_span [expr {$cascode_nf * $cascode_l + ($cascode_nf - 1) * 0.29 + 0.58}]
set bank_px [expr {max($mirror_span, $cascode_span) + 0.8}]
set bank_py [expr {$mirror_finger + $cascode_finger + 2.34}]
set bank_pattern [centroid $bank_rows $bank_columns $bank_px $bank_py $bank_groups master]

set left_nets {isum vcp}
foreach {name units} $bank_groups {
    if {$units > 1} {lappend left_nets [lindex $bank_net($name) 0]}
}
set right_nets {}
foreach {name units} $bank_groups {
    if {$name ne "master"} {lappend right_nets [lindex $bank_net($name) 1]}
}
lappend right_nets probe_load

set bank_x0 [expr {$isum_x + 0.6}]
set bank_y0 [expr {$port_line_y0 + [llength $port_lines] * $port_line_pitch + 1.5}]
set bank_width [expr {($bank_columns + 2) * $bank_px}]
set bank_rows_all [expr {$bank_rows + 2}]
set bank_height [expr {$bank_rows_all * $bank_py + 0.47}]
set bank_x1 [expr {$bank_x0 + $bank_width}]
foreach net $left_nets {
    set vertical($net) [expr {$bank_x0 - 0.6 - [lsearch $left_nets $net] * $track_pitch}]
}

# a vdd vertical between the outputs and the replica feed, which carries the
# - probe's steps
set right_columns [linsert $right_nets [lsearch $right_nets irep] shield]
foreach net $right_columns {
    set vertical($net) [expr {$bank_x1 + 0.6 + [lsearch $right_columns $net] * $track_pitch}]
}
array unset vertical_span
foreach line $target_lines {
    lassign $line net x y
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$vertical($net) + 0.165}] [expr {$y + 0.2}]
    via3 $vertical($net) $y v
    lappend vertical_span($net) $y
}

proc bank_track {net y} {
    global left_nets right_nets vertical vertical_span bank_x0 bank_x1
    set x1 [expr {$net in $left_nets ? $vertical($net) - 0.2 : $bank_x0}]
    set x2 [expr {$net in $right_nets ? $vertical($net) + 0.2 : $bank_x1}]
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    via2 $vertical($net) $y h v
    lappend vertical_span($net) $y
}

# vdd track, tied to the plate above in every column and to the shield vertical
proc shield_track {y} {
    global vertical bank_x0 bank_px bank_columns
    rect metal2 $bank_x0 [expr {$y - 0.14}] [expr {$vertical(shield) + 0.2}] [expr {$y + 0.14}]
    for {set column 0} {$column < $bank_columns + 2} {incr column} {
        via2 [expr {$bank_x0 + ($column + 0.5) * $bank_px}] $y h h
    }
    via2 $vertical(shield) $y h v
}

for {set row 0} {$row < $bank_rows_all} {incr row} {
    set band [expr {$bank_y0 + $row * $bank_py}]
    set mirror_y [expr {$band + 1.105 + $mirror_finger / 2.0}]
    set cascode_y [expr {$band + 1.105 + $mirror_finger + 0.6 + $cascode_finger / 2.0}]
    set bar_y1 [expr {$band + 1.105 + $mirror_finger + 0.15}]
    set bar_y2 [expr {$bar_y1 + 0.3}]
    set supply_y1 [expr {$mirror_y - $mirror_finger / 2.0 + 0.1}]
    set supply_y2 [expr {$supply_y1 + 1.1}]
    set active [expr {$row >= 1 && $row <= $bank_rows}]

    # mid-node tracks over the mirrors, output tracks over the cascodes
    array unset track_y
    if {$active} {
        set mid_nets {}
        set out_nets {}
        for {set column 1} {$column <= $bank_columns} {incr column} {
            set key "[expr {$row - 1}],[expr {$column - 1}]"
            if {![dict exists $bank_pattern $key]} continue
            set group [lindex [dict get $bank_pattern $key] 0]
            lassign $bank_net($group) mid_net out_net
            if {[dict get $bank_groups $group] > 1 && $mid_net ni $mid_nets} {lappend mid_nets $mid_net}
            if {$out_net ni $out_nets} {lappend out_nets $out_net}
        }

        # irep goes last, between two vdd tracks, so the - probe's steps on it
        # stay off the output tracks
        if {"irep" in $out_nets} {
            set out_nets [concat [lsearch -all -inline -not $out_nets irep] shield irep shield]
        }
        set mid_y0 [expr {$supply_y2 + 0.045 + 0.28}]
        set mid_room [expr {int(($mirror_y + $mirror_finger / 2.0 - 0.16 - $mid_y0) / 0.48) + 1}]
        set out_y0 [expr {$cascode_y - $cascode_finger / 2.0 + 0.3}]
        set out_room [expr {int(($cascode_y + $cascode_finger / 2.0 - 0.3 - $out_y0) / 0.48) + 1}]
        if {[llength $mid_nets] > $mid_room || [llength $out_nets] > $out_room} {
            error "bank row $row needs [llength $mid_nets] and [llength $out_nets] tracks, its units hold $mid_room and $out_room"
        }
        foreach net $mid_nets {
            set track_y($net) [expr {$mid_y0 + [lsearch $mid_nets $net] * 0.48}]
            bank_track $net $track_y($net)
        }
        set out_y $out_y0
        foreach net $out_nets {
            if {$net eq "shield"} {
                shield_track $out_y
            } else {
                set track_y($net) $out_y
                bank_track $net $out_y
            }
            set out_y [expr {$out_y + 0.48}]
        }
    }

    for {set column 0} {$column < $bank_columns + 2} {incr column} {
        set x [expr {$bank_x0 + ($column + 0.5) * $bank_px}]
        set key "[expr {$row - 1}],[expr {$column - 1}]"
        set dummy [expr {!$active || $column == 0 || $column > $bank_columns || ![dict exists $bank_pattern $key]}]
        set gate_vias [expr {$dummy ? 0 : 100}]
        set mirror [place sky130_fd_pr__pfet_01v8_lvt $mirror_finger $mirror_l $x $mirror_y nf $mirror_nf topc 0 botc 1 viagate $gate_vias]
        set cascode [place sky130_fd_pr__pfet_01v8_lvt $cascode_finger $cascode_l $x $cascode_y nf $cascode_nf topc 1 botc 0 viagate $gate_vias]
        set mirror_strips [dict get $mirror strips]
        set cascode_strips [dict get $cascode strips]
        set bar_x1 [expr {min([lindex $mirror_strips 0], [lindex $cascode_strips 0]) - 0.115}]
        set bar_x2 [expr {max([lindex $mirror_strips end], [lindex $cascode_strips end]) + 0.115}]
        rect metal1 $bar_x1 $bar_y1 $bar_x2 $bar_y2
        foreach strip $mirror_strips {
            if {[lsearch $mirror_strips $strip] % 2 == 0 || $dummy} {
                rect metal1 [expr {$strip - 0.115}] [expr {$mirror_y + $mirror_finger / 2.0 - 0.1}] [expr {$strip + 0.115}] $bar_y2
            }
            if {[lsearch $mirror_strips $strip] % 2 == 1} {
                strip_stack $strip $supply_y1 $supply_y2
            }
        }
        foreach strip $cascode_strips {
            if {[lsearch $cascode_strips $strip] % 2 == 0 || $dummy} {
                rect metal1 [expr {$strip - 0.115}] $bar_y1 [expr {$strip + 0.115}] [expr {$cascode_y - $cascode_finger / 2.0 + 0.1}]
            }
        }
        if {$dummy} {
            tie_gate $cascode left
            tie_gate $mirror left
            continue
        }
        lassign [dict get $bank_pattern $key] group index
        lassign $bank_net($group) mid_net out_net
        if {[dict get $bank_groups $group] > 1} {
            foreach strip $mirror_strips {
                if {[lsearch $mirror_strips $strip] % 2 == 0} {via1 $strip $track_y($mid_net) v h}
            }
        }
        foreach strip $cascode_strips {
            if {[lsearch $cascode_strips $strip] % 2 == 1} {via1 $strip $track_y($out_net) v h}
        }
    }

    if {$active} {
        lassign [dict get $mirror pad] -> y1 -> y2
        rect metal1 [expr {$vertical(isum) - 0.2}] $y1 $bank_x1 $y2
        via1 $vertical(isum) [expr {($y1 + $y2) / 2.0}] h h
        via2 $vertical(isum) [expr {($y1 + $y2) / 2.0}] h v
        lappend vertical_span(isum) [expr {($y1 + $y2) / 2.0}]
        lassign [dict get $cascode pad] -> y1 -> y2
        rect metal1 [expr {$vertical(vcp) - 0.2}] $y1 $bank_x1 $y2
        via1 $vertical(vcp) [expr {($y1 + $y2) / 2.0}] h h
        via2 $vertical(vcp) [expr {($y1 + $y2) / 2.0}] h v
        lappend vertical_span(vcp) [expr {($y1 + $y2) / 2.0}]
    }
}

# well ties between rows, strapped to the supply plate
for {set row 0} {$row <= $bank_rows_all} {incr row} {
    set y [expr {$bank_y0 + $row * $bank_py + 0.235}]
    tap n [expr {$bank_x0 + 0.2}] [expr {$bank_x1 - 0.2}] $y
    for {set column 0} {$column < $bank_columns + 2} {incr column} {
        set x [expr {$bank_x0 + ($column + 0.5) * $bank_px}]
        via1 $x $y h h
        via2 $x $y h h
    }
}
rect nwell [expr {$bank_x0 - 0.2}] [expr {$bank_y0 - 0.2}] [expr {$bank_x1 + 0.2}] [expr {$bank_y0 + $bank_height + 0.2}]
set plate [list $bank_x0 $bank_y0 $bank_x1 [expr {$bank_y0 + $bank_height}]]
rect metal3 {*}$plate

# verticals beside the bank
set core_top [expr {$bank_y0 + $bank_height + 1.5}]
foreach net $right_nets {
    track $vertical($net) [tcl::mathfunc::min {*}$vertical_span($net)] $core_top
}
track $vertical(shield) [tcl::mathfunc::min {*}$vertical_span(irep)] $core_top
foreach net $left_nets {
    if {$net in {isum vcp}} continue
    track $vertical($net) [tcl::mathfunc::min {*}$vertical_span($net)] [tcl::mathfunc::max {*}$vertical_span($net)]
}

# isum and vcp straight down to the bias devices
track $isum_x $rail_a_y [tcl::mathfunc::max {*}$vertical_span(isum)]
track $vcp_x [expr {min($ns_y, $pc_y)}] [tcl::mathfunc::max {*}$vertical_span(vcp)]

# supplies of the switch rows
set strap_x [expr {max($block_x1, $vertical([lindex $right_nets end])) + 1.0}]
foreach band [list $row_b $row_d] {
    set y [expr {$band + 0.235}]
    rect metal1 [expr {$block_x1 + 0.3}] [expr {$y - 0.235}] [expr {$strap_x + 0.3}] [expr {$y + 0.235}]
    via1 $strap_x $y h h
    via2 $strap_x $y h v
}
set y [expr {$bank_y0 + 1.0}]
track $strap_x [expr {$row_b + 0.235}] $y
via3 $strap_x $y v
via3 [expr {$bank_x1 - 1.0}] $y v
via3 $vertical(shield) $y v
rect metal4 [expr {$bank_x1 - 1.2}] [expr {$y - 0.2}] [expr {$strap_x + 0.2}] [expr {$y + 0.2}]
set ground_x [expr {$dac_x0 - 1.0}]
set y [expr {$row_c + 0.235}]
rect metal1 [expr {$ground_x - 0.3}] [expr {$y - 0.235}] [expr {$block_x0 - 0.3}] [expr {$y + 0.235}]
via1 $ground_x $y h h
via2 $ground_x $y h v
via1 $ground_x [expr {$dac_height - 0.6}] v h
via2 $ground_x [expr {$dac_height - 0.6}] h v
track $ground_x [expr {$dac_height - 0.6}] $y

# ports
set cell_x0 [expr {$dac_x0 - 3.0}]
foreach line $port_lines {
    lassign $line name x y
    rect metal4 $cell_x0 [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
    label_port $name metal4 $cell_x0 [expr {$y - 0.2}] [expr {$cell_x0 + 0.4}] [expr {$y + 0.2}]
}
rect metal2 $cell_x0 [expr {$bus_y(iref) - 0.2}] [expr {$tie_x + 0.185}] [expr {$bus_y(iref) + 0.2}]
label_port iref metal2 $cell_x0 [expr {$bus_y(iref) - 0.2}] [expr {$cell_x0 + 0.4}] [expr {$bus_y(iref) + 0.2}]
foreach net $right_nets {
    label_port $net metal3 [expr {$vertical($net) - 0.19}] [expr {$core_top - 0.2}] [expr {$vertical($net) + 0.19}] [expr {$core_top + 0.19}]
}
lassign $plate x1 y1 x2 y2
set plate_x [expr {($x1 + $x2) / 2.0}]
set plate_y [expr {($y1 + $y2) / 2.0}]
label_port vdd metal3 [expr {$plate_x - 0.2}] [expr {$plate_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$plate_y + 0.2}]
label_port vss metal1 [expr {$dac_x0 - 1.4}] [expr {$dac_y0 + 0.5}] [expr {$dac_x0 - 0.6}] [expr {$dac_y0 + 0.9}]

# summary
proc pattern_map {rows columns pattern names} {
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set line "   "
        for {set column 0} {$column < $columns} {incr column} {
            set mark .
            if {[dict exists $pattern "$row,$column"]} {
                set mark [dict get $names [lindex [dict get $pattern "$row,$column"] 0]]
            }
            append line " $mark"
        }
        puts $line
    }
}
select top cell
lassign [box values] x1 y1 x2 y2
set unit [cif scale out]
set core_width [expr {($x2 - $x1) * $unit}]
set core_height [expr {($y2 - $y1) * $unit}]
puts [format "dac: %d x %d units of %s/%s in a ring of %d dummies, %d spare inside" $dac_rows $dac_columns $dac_w $dac_l \
    [expr {2 * ($dac_rows + $dac_columns) + 4}] [expr {$dac_rows * $dac_columns - [dict size $dac_pattern]}]]
pattern_map $dac_rows $dac_columns $dac_pattern {master M base B b5 5 b4 4 b3 3 b2 2 b1 1 b0 0 half H up U down D}
puts [format "bank: %d x %d units (mirror %s/%s nf %d under cascode %s/%s nf %d) in a ring of %d dummies, %d spare inside" \
    $bank_rows $bank_columns $mirror_w $mirror_l $mirror_nf $cascode_w $cascode_l $cascode_nf \
    [expr {2 * ($bank_rows + $bank_columns) + 4}] [expr {$bank_rows * $bank_columns - [dict size $bank_pattern]}]]
set names {master M rep R}
for {set output 0} {$output < $outputs} {incr output} {lappend names o$output $output}
pattern_map $bank_rows $bank_columns $bank_pattern $names
puts [format "area: %.1f x %.1f um, %.0f um2" $core_width $core_height [expr {$core_width * $core_height}]]

layout_end $out_dir
