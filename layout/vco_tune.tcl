# Run from the project root (make layout); writes build/layout/vco_tune.mag and vco_tune.gds.
# Counts and sizes follow spice/vco_tune.spice, so change both together.

# varactor sets
set loop_count 3
set track_count 11
set varactor_w 24
set varactor_l 0.5
set varactor_nf 6

# bank
set bits 4
set unit_w 4.3
set unit_l 4.3
set switch_finger_w 10
set switch_l 0.15
set bias_w 0.35
set bias_l 54

# finger pitch that the kit's generator gives at these lengths
set varactor_pitch 0.79
set switch_pitch 0.48

# floorplan
set bus_width 3.0
set bus_gap 0.6
set column_space 1.2
set varactor_space 1.4
set switch_space 1.6
set lane_pitch 0.8
set center_half 9.0

file mkdir build/layout
cd build/layout

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via stack between two metals (1..4) on a square of side size centred at x y
proc stack {x y from to {size 0.6}} {
    set half [expr {$size / 2.0}]
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half - 0.1}] [expr {$y - $half - 0.1}] \
            [expr {$x + $half + 0.1}] [expr {$y + $half + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# place a cell with its bounding box's top left corner at x y; returns the box
proc place {cell x top {flip 0}} {
    box values 0 0 0 0
    getcell $cell
    if {$flip} { sideways }
    set b [box values]
    move to ${x}um [expr {$top - ([lindex $b 3] - [lindex $b 1])}]um
    return [box values]
}

proc label_on {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# device cells
set varactor_finger [expr {$varactor_w / double($varactor_nf)}]
set varactor [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $varactor_finger l $varactor_l nf $varactor_nf topc 0 botc 1 viagt 100 full_metal 1]
for {set bit 0} {$bit < $bits} {incr bit} {
    set units [expr {1 << $bit}]
    set column($bit) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $unit_w l $unit_l nx 1 ny $units]
    set switch($bit) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $switch_finger_w l $switch_l nf [expr {2 * $units}] viagl 100 full_metal 1]
}
set bias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $bias_w l [expr {$bias_l / 2.0}] viagb 100 full_metal 1]

load vco_tune
units microns

# the generator's unit is w + 1.86 wide, its bottom plate strip on the right
set column_width [expr {$unit_w + 1.86}]
set column_pitch [expr {$column_width + $column_space}]
set side_width [expr {$center_half + $bits * $column_pitch}]

# capacitor columns hang from the buses, bit 0 nearest the centre, bottom plate strips inward
set column_low 0
foreach side {-1 1} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set inner [expr {$center_half + $bit * $column_pitch}]
        set x [expr {$side < 0 ? -$inner - $column_width : $inner}]
        lassign [place $column($bit) $x [expr {-$bus_gap}] [expr {$side > 0}]] left low right high
        set column_low [expr {min($column_low, $low)}]
        if {$side < 0} {
            rect m4 [expr {$left + 0.395}] [expr {$high - 1.0}] [expr {$left + $unit_w + 0.005}] $bus_width
            set strip($side,$bit) [expr {$left + $unit_w + 1.6}]
        } else {
            rect m4 [expr {$right - $unit_w - 0.005}] [expr {$high - 1.0}] [expr {$right - 0.395}] $bus_width
            set strip($side,$bit) [expr {$right - $unit_w - 1.6}]
        }
        set strip_low($side,$bit) $low
    }
}

# switches stacked between the columns, bit 0 on top and left edges aligned, so that each
# bit's plate lines pass below the shorter columns nearer the centre
set switch_left [expr {-$center_half + 2.0}]
set top [expr {-$bus_gap - 0.4}]
set lane_base -1000
for {set bit 0} {$bit < $bits} {incr bit} {
    set sw($bit) [place $switch($bit) $switch_left $top]
    set lane_base [expr {max($lane_base, [lindex $sw($bit) 2])}]
    set top [expr {[lindex $sw($bit) 1] - $switch_space}]
}
set stack_low [expr {$top + $switch_space}]
set via_left [expr {$switch_left - 1.0}]
set via_right [expr {$lane_base + 1.0 + $bits * $lane_pitch + 0.6}]

# bias resistors under the columns, each as two halves in series joined at the top; the
# inner half sits under the bottom plate strip and its foot goes to the plate, the outer
# half's foot to vss
foreach side {-1 1} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set res_top [expr {$strip_low($side,$bit) - 1.0}]
        set inner $strip($side,$bit)
        set outer [expr {$inner + $side * 2.4}]
        set res($side,$bit) [place $bias [expr {$outer - 0.95}] $res_top]
        set half($side,$bit) [place $bias [expr {$inner - 0.95}] $res_top]
        lassign $res($side,$bit) left low right high
        rect m1 [expr {min($outer, $inner) - 0.2}] [expr {$high - 1.7}] [expr {max($outer, $inner) + 0.2}] [expr {$high - 1.3}]
        rect m1 [expr {min($outer, $inner) - 0.8}] [expr {$low + 0.125}] [expr {max($outer, $inner) + 0.8}] [expr {$low + 0.295}]
    }
}
set res_low $stack_low
foreach name [array names res] {
    set res_low [expr {min($res_low, [lindex $res($name) 1])}]
}
set vss_high [expr {$res_low - 1.0}]
set vss_low [expr {$vss_high - 1.5}]
set block_low [expr {$vss_low - 1.0}]

# resistor feet and the switch rings' spine down to the vss bar
foreach side {-1 1} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign $res($side,$bit) left low right high
        set x [expr {($left + $right) / 2.0}]
        rect m1 [expr {$x - 0.4}] [expr {$low + 0.125}] [expr {$x + 0.4}] [expr {$low + 1.4}]
        stack $x [expr {$low + 0.9}] 1 2
        rect m2 [expr {$x - 0.4}] $vss_low [expr {$x + 0.4}] [expr {$low + 0.9}]
    }
}
set spine [expr {$switch_left + 0.125}]
rect m1 $spine $vss_low [expr {$spine + 0.3}] [lindex $sw(0) 3]
stack [expr {$spine + 0.15}] [expr {$vss_low + 0.75}] 1 2

# switch wiring: drains to the left line, sources to the right line, gates to their lanes
for {set bit 0} {$bit < $bits} {incr bit} {
    lassign $sw($bit) left low right high
    set fingers [expr {2 << $bit}]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($low + $high) / 2.0}]
    set half_w [expr {$switch_finger_w / 2.0}]
    set drain_y [expr {$cy + $half_w / 2.0}]
    set source_y [expr {$cy - $half_w / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$cx + ($i - $fingers / 2.0) * $switch_pitch}]
        set y [expr {$i % 2 ? $drain_y : $source_y}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.35}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    }
    set first [expr {$cx - $fingers / 2.0 * $switch_pitch}]
    set last [expr {$cx + $fingers / 2.0 * $switch_pitch}]
    rect m2 [expr {$via_left - 0.4}] [expr {$drain_y - 0.3}] [expr {$last - $switch_pitch + 0.13}] [expr {$drain_y + 0.3}]
    rect m2 [expr {$first - 0.13}] [expr {$source_y - 0.3}] [expr {$via_right + 0.4}] [expr {$source_y + 0.3}]
    stack $via_left $drain_y 2 3
    stack $via_right $source_y 2 3
    set line_y(-1,$bit) $drain_y
    set line_y(1,$bit) $source_y

    set pad_left [expr {$cx - ($fingers - 1) / 2.0 * $switch_pitch - 0.145}]
    set join [expr {$right + 0.25}]
    set lane [expr {$lane_base + 1.0 + ($bits - 1 - $bit) * $lane_pitch}]
    rect m1 $pad_left [expr {$cy + $half_w + 0.16}] [expr {$join + 0.3}] [expr {$cy + $half_w + 0.39}]
    rect m1 $pad_left [expr {$cy - $half_w - 0.39}] [expr {$lane + 0.3}] [expr {$cy - $half_w - 0.16}]
    rect m1 $join [expr {$cy - $half_w - 0.39}] [expr {$join + 0.3}] [expr {$cy + $half_w + 0.39}]
    rect m1 $lane $block_low [expr {$lane + 0.3}] [expr {$cy - $half_w - 0.16}]
    label_on b$bit m1 $lane $block_low [expr {$lane + 0.3}] [expr {$block_low + 0.5}]
}

# plate lines on met3 from each switch out to its column's strip
foreach side {-1 1} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set y $line_y($side,$bit)
        set near [expr {$side < 0 ? $via_left : $via_right}]
        set far $strip($side,$bit)
        rect m3 [expr {min($near, $far) - 0.4}] [expr {$y - 0.3}] [expr {max($near, $far) + 0.4}] [expr {$y + 0.3}]
        for {set inner 0} {$inner < $bit} {incr inner} {
            if {$y > $strip_low($side,$inner) - 0.6} {
                error "the plate line of bit $bit crosses the column of bit $inner"
            }
        }
        # the resistor's stub meets the line under the strip, clear of the MIM; a line that
        # runs into its own column's plates needs no strip extension
        set x $strip($side,$bit)
        lassign $half($side,$bit) left low right high
        set foot [expr {$low + 1.9}]
        rect m1 [expr {$x - 0.2}] [expr {$low + 0.8}] [expr {$x + 0.2}] [expr {$low + 2.9}]
        stack $x $foot 1 2
        rect m2 [expr {$x - 0.4}] [expr {min($y, $foot) - 0.4}] [expr {$x + 0.4}] [expr {max($y, $foot) + 0.4}]
        if {$y < $strip_low($side,$bit) - 0.6} {
            rect m4 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$strip_low($side,$bit) + 0.5}]
            stack $x $y 2 4
        } else {
            stack $x $y 2 3
        }
    }
}

# varactors above the buses, loop set nearest the centre, gates dropped onto the buses
set row_low [expr {$bus_width + $bus_gap}]
set count [expr {$loop_count + $track_count}]
set row_high $row_low
foreach side {-1 1} {
    set x 1.0
    for {set k 0} {$k < $count} {incr k} {
        box values 0 0 0 0
        getcell $varactor
        lassign [box values] left low right high
        set width [expr {$right - $left}]
        set place_x [expr {$side < 0 ? -$x - $width : $x}]
        move to ${place_x}um ${row_low}um
        lassign [box values] left low right high
        set row_high $high
        set x [expr {$x + $width + $varactor_space}]
        set cx [expr {($left + $right) / 2.0}]
        set span [expr {($varactor_nf - 1) / 2.0 * $varactor_pitch + 0.23}]
        rect m1 [expr {$cx - $span}] [expr {$low + 0.66}] [expr {$cx + $span}] [expr {$low + 0.89}]
        rect m1 [expr {$cx - 0.4}] [expr {$bus_width / 2.0}] [expr {$cx + 0.4}] [expr {$low + 0.89}]
        stack $cx [expr {$bus_width / 2.0}] 1 4
        set stripe [expr {$varactor_nf / 2.0 * $varactor_pitch + 0.115}]
        rect m1 [expr {$cx - $stripe}] [expr {$low + 1.095 + $varactor_finger - 0.3}] [expr {$cx + $stripe}] [expr {$high - 0.18}]
        set well($side,$k) [list $cx $high]
    }
}
set track_y [expr {$row_high + 1.2}]
set loop_y [expr {$row_high + 2.8}]
foreach side {-1 1} {
    for {set k 0} {$k < $count} {incr k} {
        lassign $well($side,$k) cx high
        set y [expr {$k < $loop_count ? $loop_y : $track_y}]
        rect m1 [expr {$cx - 0.4}] [expr {$high - 0.5}] [expr {$cx + 0.4}] $y
        stack $cx $y 1 2
    }
}

# well bars and the vss bar across the whole width
set edge [expr {max($side_width, $x - $varactor_space)}]
rect m2 [expr {-$edge}] [expr {$track_y - 0.5}] $edge [expr {$track_y + 0.5}]
rect m2 [expr {-$edge}] [expr {$loop_y - 0.5}] $edge [expr {$loop_y + 0.5}]
rect m2 [expr {-$edge}] $vss_low $edge $vss_high

# tank buses on met4, tankp on the left half and tankn on the right
rect m4 [expr {-$edge}] 0 -0.5 $bus_width
rect m4 0.5 0 $edge $bus_width

# ports
label_on tankp m4 [expr {-$edge}] 0 [expr {-$edge + 1}] $bus_width
label_on tankn m4 [expr {$edge - 1}] 0 $edge $bus_width
label_on vctrl m2 [expr {-$edge}] [expr {$loop_y - 0.5}] [expr {-$edge + 1}] [expr {$loop_y + 0.5}]
label_on vtrack m2 [expr {-$edge}] [expr {$track_y - 0.5}] [expr {-$edge + 1}] [expr {$track_y + 0.5}]
label_on vss m2 [expr {-$edge}] $vss_low [expr {-$edge + 1}] $vss_high

select top cell
writeall force
gds write vco_tune.gds
quit -noprompt
