# shared by every layout script: geometry in um on the 5 nm grid, the kit's
# generator devices, vias, wires and port labels

proc on_grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# the top cell that devices are placed in, and its GDS
proc layout_begin {name} {
    set ::top $name
    load $name
}

proc layout_end {directory} {
    load $::top
    gds write $directory/$::top.gds
    quit -noprompt
}

# straight wire on one metal between two points on a line, of width w, with
# square ends reaching half a width past each point
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set half [expr {$w / 2.0}]
    if {abs($y1 - $y2) < 1e-6} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-6} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
    }
}

# vias centred on a point; the lower and upper metals take their extra
# enclosure along h or v, which should be the direction of their wires
proc via1 {x y {lower v} {upper h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer along} [list metal1 $lower metal2 $upper] {
        if {$along eq "h"} {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
}

proc via2 {x y {lower h} {upper v}} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$lower eq "h"} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    } else {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    }
    if {$upper eq "h"} {
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    } else {
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    }
}

proc via3 {x y {lower v}} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    if {$lower eq "h"} {
        rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    } else {
        rect metal3 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    }
}

# local interconnect to metal1, enclosed for a wire along h or v
proc mcon {x y {along v}} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$along eq "h"} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.085}] [expr {$x + 0.145}] [expr {$y + 0.085}]
    } else {
        rect metal1 [expr {$x - 0.085}] [expr {$y - 0.145}] [expr {$x + 0.085}] [expr {$y + 0.145}]
    }
}

# via stack at a point from one conductor to another (locali, metal1 to metal4),
# each metal's enclosure along the direction given
proc via_stack {x y from to {along v}} {
    set levels {locali metal1 metal2 metal3 metal4}
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low < 0 || $high < 0 || $low >= $high} {error "no via stack from $from to $to"}
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            0 {mcon $x $y $along}
            1 {via1 $x $y $along $along}
            2 {via2 $x $y $along $along}
            3 {via3 $x $y $along}
        }
    }
}

# tall via areas along a vertical metal1 strip, up to metal3
proc strip_stack {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    rect metal2 [expr {$x - 0.14}] [expr {$y1 - 0.045}] [expr {$x + 0.14}] [expr {$y2 + 0.045}]
    rect metal3 [expr {$x - 0.165}] [expr {$y1 - 0.025}] [expr {$x + 0.165}] [expr {$y2 + 0.025}]
}

# substrate or well tie along x, centred on y, strapped in metal1
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y - 0.235}] [expr {$x2 - 0.06}] [expr {$y + 0.235}]
}

# a port, or with port 0 a label that names an inner net for the extraction
proc label_port {name layer x1 y1 x2 y2 {port 1}} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    if {$port} {port make}
}

# bounding box of one layer inside a window of the open cell, in um
proc probe {layer x1 y1 x2 y2} {
    set unit [cif scale out]
    select top cell
    box values [expr {round($x1 / $unit)}] [expr {round($y1 / $unit)}] [expr {round($x2 / $unit)}] [expr {round($y2 / $unit)}]
    select clear
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {$x2 - $x1 <= 1} {return {}}
    return [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
}

# a kit generator cell, made once for each model and parameter set, with the
# boxes that place addresses it by: the cell's box, and for a transistor its
# gate and the gate contact above (or else below) it
array set gate_layer {
    nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt
}
proc device {model args} {
    set key [list $model {*}$args]
    if {[info exists ::devices($key)]} {return $::devices($key)}
    set cell [magic::gencell_makecell sky130::$model m 1 guard 0 {*}$args]
    load $cell
    set record [dict create cell $cell box [probe * -1000 -1000 1000 1000]]
    set kind [string range $model 14 end]
    if {[info exists ::gate_layer($kind)]} {
        set gate [probe $::gate_layer($kind) -1000 -1000 1000 1000]
        lassign $gate gx1 gy1 gx2 gy2
        set pad [probe polycont -1000 $gy2 1000 1000]
        if {$pad eq {}} {set pad [probe polycont -1000 -1000 1000 $gy1]}
        if {$gate eq {} || $pad eq {}} {error "no gate or gate contact found in $cell"}
        dict set record gate $gate
        dict set record contact $pad
    }
    load $::top
    set ::devices($key) $record
    return $record
}

# a point of the generator cell after Magic's orientation (none, h for a mirror
# about the vertical axis, v about the horizontal one, or 180)
proc oriented {orientation x y} {
    switch $orientation {
        none {return [list $x $y]}
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        default {error "orientation $orientation is not one of none h v 180"}
    }
}
proc oriented_box {orientation box} {
    lassign $box x1 y1 x2 y2
    lassign [oriented $orientation $x1 $y1] ax ay
    lassign [oriented $orientation $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}
proc shifted_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# a placed generator cell, addressed by its gate centre (a transistor) or its
# box centre (anything else); the returned boxes are where it landed
proc place_device {model x y orientation args} {
    set record [device $model {*}$args]
    set anchor [expr {[dict exists $record gate] ? [dict get $record gate] : [dict get $record box]}]
    lassign [oriented_box $orientation $anchor] ax1 ay1 ax2 ay2
    set cx [on_grid [expr {$x - ($ax1 + $ax2) / 2.0}]]
    set cy [on_grid [expr {$y - ($ay1 + $ay2) / 2.0}]]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    if {$orientation eq "none"} {
        getcell [dict get $record cell] child 0 0
    } else {
        getcell [dict get $record cell] $orientation child 0 0
    }
    set placed [dict create x $x y $y cell [dict get $record cell]]
    foreach name {box gate contact} {
        if {[dict exists $record $name]} {
            dict set placed $name [shifted_box [oriented_box $orientation [dict get $record $name]] $cx $cy]
        }
    }
    return $placed
}

# a placed transistor, addressed by its gate centre, with its source and drain
# strips from left to right, its gate pad and the edges of its channel
proc place {model w l x y args} {
    set orientation none
    if {[dict exists $args orientation]} {
        set orientation [dict get $args orientation]
        dict unset args orientation
    }
    set placed [place_device $model $x $y $orientation w $w l $l nf 1 {*}$args]
    lassign [dict get $placed gate] gx1 gy1 gx2 gy2
    set fingers [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set finger_l [expr {($gx2 - $gx1 - ($fingers - 1) * 0.29) / $fingers}]
    set half_l [expr {($gx2 - $gx1) / 2.0}]
    set half_w [expr {($gy2 - $gy1) / 2.0}]
    set strips {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend strips [expr {$x - $half_l - 0.145 + $strip * ($finger_l + 0.29)}]
    }
    lassign [dict get $placed contact] px1 py1 px2 py2
    return [dict merge $placed [dict create l $half_l w $half_w \
        left [expr {$x - $half_l - 0.145}] right [expr {$x + $half_l + 0.145}] \
        bottom [expr {$y - $half_w}] top [expr {$y + $half_w}] strips $strips \
        pad [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]] \
        contact [list $px1 $py1 $px2 $py2]]]
}

# metal1 over a source or drain strip at x, between two heights
proc metal1_strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# metal1 from a source or drain strip out to y
proc strip_to {device side y} {
    set from [dict get $device [expr {$y < [dict get $device y] ? "top" : "bottom"}]]
    metal1_strip [dict get $device $side] $from $y
}

# centre of a placed transistor's gate pad
proc pad_centre {device} {
    lassign [dict get $device pad] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a dummy's gates tied through local interconnect to one of its strips
proc tie_gate {device side} {
    lassign [dict get $device contact] cx1 cy1 cx2 cy2
    rect locali [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
    set x [dict get $device $side]
    set y1 [expr {min($cy1, [dict get $device y])}]
    set y2 [expr {max($cy2, [dict get $device y])}]
    if {$side eq "right"} {
        rect locali [expr {$cx2 - 0.1}] $y1 [expr {$x + 0.085}] $y2
    } else {
        rect locali [expr {$x - 0.085}] $y1 [expr {$cx1 + 0.1}] $y2
    }
}

# the drawn cell's size, printed for the build log and the datasheet
proc report_area {} {
    load $::top
    select top cell
    lassign [box values] x1 y1 x2 y2
    set unit [cif scale out]
    set width [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    puts [format "area: %.1f x %.1f um, %.0f um2" $width $height [expr {$width * $height}]]
}
