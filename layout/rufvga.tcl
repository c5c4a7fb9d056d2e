# rufvga top layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set work [pwd]
set blocks {rufvga_core rufvga_bias rufvga_trim rufvga_comp}
source $work/../pins.tcl
foreach cell $blocks {gds read $work/../$cell.gds}
load rufvga -silent
snap internal

# Metal3 tracks are 0.4 wide and metal4 verticals 0.3, on a 1 um pitch
set pitch 1.0

proc pin_of {cell name} {
    return [dict get $::pins $cell $name]
}

# Place a block so that its outline's lower left corner lands at x y, and note its offset
proc block {cell x y} {
    lassign [dict get $::pins $cell outline] x1 y1
    set dx [g [expr {$x - $x1}]]
    set dy [g [expr {$y - $y1}]]
    setbox $dx $dy $dx $dy
    getcell $cell child 0 0
    dict set ::placed $cell [list $dx $dy]
}

# A block's port in top coordinates: layer, centre x y, extent
proc pin_at {cell name} {
    lassign [dict get $::placed $cell] dx dy
    lassign [pin_of $cell $name] layer x y x1 y1 x2 y2
    return [list $layer [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc outline {cell} {
    lassign [dict get $::placed $cell] dx dy
    lassign [dict get $::pins $cell outline] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Channel route: metal4 down from (x1, y1) to a metal3 track at y, along it to x2, and metal4
# on to y2; a via3 at each corner
proc channel {x1 y1 y x2 y2} {
    vwire metal4 $x1 [expr {min($y1, $y) - 0.2}] [expr {max($y1, $y) + 0.2}] 0.3
    vwire metal4 $x2 [expr {min($y2, $y) - 0.2}] [expr {max($y2, $y) + 0.2}] 0.3
    via 3 $x1 $y
    via 3 $x2 $y
    hwire metal3 $y [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}]
}

# Metal3 from (x1, y1) along y1 to x2, then along x2 to y2
proc lwire {x1 y1 x2 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect metal3 [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    rect metal3 [expr {$x2 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x2 + $h}] [expr {max($y1, $y2) + $h}]
}

# Reach a metal3 pin from above or below with a via3, and a metal2 track with via2 and via3
proc land {layer x y} {
    if {$layer eq "metal2"} {via 2 $x $y}
    via 3 $x $y
}

# Row of kit cells from x at y: a tap before every inverter, and one at the end
# Returns, for each inverter, the x of its origin.
proc inverter_row {prefix x y count} {
    set origins {}
    for {set i 0} {$i < $count} {incr i} {
        stdcell tapvpwrvgnd_1 ${prefix}tap$i $x $y
        lappend origins [expr {$x + 0.46}]
        stdcell inv_1 ${prefix}inv$i [expr {$x + 0.46}] $y
        set x [expr {$x + 1.84}]
    }
    stdcell tapvpwrvgnd_1 ${prefix}tap$count $x $y
    return $origins
}

# Contact from the local interconnect of a kit cell's pin up to metal1
proc li_contact {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# Driver pairs of a row: A of the first inverter, the first's output (the complement) and the
# second's (the true line), with the first's output jumpered to the second's input in metal1.
# Each output goes up to metal4 at its own pin; each input leaves on metal1 into the tap cell on
# its left, clear of the metal2 of the previous pair's via stack.
proc driver_pairs {origins y} {
    set pairs {}
    foreach {first second} $origins {
        set a [expr {$first + 0.445}]
        set yb [expr {$first + 0.905}]
        set yt [expr {$second + 0.905}]
        set pin [expr {$y + 1.19}]
        set high [expr {$y + 1.5}]
        li_contact $a $pin
        li_contact $yb $pin
        li_contact [expr {$second + 0.445}] $pin
        li_contact $yt $high
        hwire metal1 $pin $yb [expr {$second + 0.445}]
        rect metal1 [expr {$yb - 0.145}] [expr {$pin - 0.115}] [expr {$yb + 0.145}] [expr {$high + 0.16}]
        set ain [expr {$first - 0.4}]
        hwire metal1 $pin $ain $a 0.29
        stack 1 4 $yb $high
        stack 1 4 $yt $high
        lappend pairs [list $ain $pin $yb $yt $high]
    }
    return $pairs
}

# Rails of a row out to the left on metal1, and up to metal level at x
proc row_rails {x0 y x level} {
    foreach rail {0 2.72} {
        set yr [expr {$y + $rail}]
        hwire metal1 $yr $x $x0 0.48
        stack 1 $level $x $yr
    }
}

# Label a port of the top on metal and make it a LEF pin
proc top_pin {name layer x y {h 0.3}} {
    pin $name $layer $x $y $h
    port make
}

# Place the core and the blocks
lassign [dict get $pins rufvga_core outline] core_left core_bottom core_right core_top
block rufvga_core $core_left $core_bottom
puts "rufvga: core placed"

# Select line drivers above the core, right of the units so that their verticals and the
# units' never share an x
set row_y [expr {$core_top + 19.0}]
set row_x 32.0
set sel_pairs [driver_pairs [inverter_row sel_ $row_x $row_y 16] $row_y]
set top_edge [expr {$row_y + 8.0}]

# Each unit's select tracks are reached at an x of its own: its label's x, less 4.5 um in the array's
# bottom row and 3 um more a row up, so that no two units' verticals share an x
set rows [lsort -real -unique [lmap k {0 1 2 3 4 5 6 7} {lindex [pin_of rufvga_core sel$k] 2}]]

# The core's lines that each pair drives, from the first inverter's output and the second's
array set driven {
    0 {selb0 sel0} 1 {selb1 sel1} 2 {selb2 sel2} 3 {selb3 sel3}
    4 {selb4 sel4} 5 {selb5 sel5} 6 {selb6 sel6} 7 {selb7 sel7}
}

# Route each pair's outputs down to its unit, and its input up to the pin
set track [expr {$core_top + 1.6}]
foreach k {0 1 2 3 4 5 6 7} pair $sel_pairs {
    lassign $pair ain pin yb yt high
    lassign [pin_of rufvga_core sel$k] layer ox oy
    set r [lsearch -exact $rows $oy]
    foreach net $driven($k) from [list $yb $yt] {
        lassign [pin_of rufvga_core $net] layer x y
        set offset [expr {[string match selb* $net] ? 1.0 : 0.0}]
        set x [g [expr {$ox - 4.5 + 3.0 * $r + $offset}]]
        land $layer $x $y
        channel $from $high $track $x $y
        set track [expr {$track + $pitch}]
    }
    via 1 $ain $pin
    vwire metal2 $ain [expr {$pin - 0.15}] $top_edge
    top_pin sel$k metal2 $ain [expr {$top_edge - 0.15}] 0.15
}
row_rails $row_x $row_y [expr {$row_x - 3.0}] 4
puts "rufvga: select drivers"

# Inputs up to the top edge on metal5
foreach net {inn inp} {
    lassign [pin_of rufvga_core $net] layer x
    via 4 $x 180.0
    vwire metal5 $x 179.2 $top_edge
    top_pin $net metal5 $x [expr {$top_edge - 0.8}] 0.8
}

# Outputs carry on down from their trunks' lower ends on metal4 of the trunks' width
foreach net {outn outp} {
    lassign [pin_of rufvga_core $net] layer x y x1 y1
    set out_x($net) $x
    set out_end($net) [expr {$y1 + 0.3}]
}

# Common-mode sense inputs of the loops from the outputs' trunks
# The negative side crosses the positive output on metal5.
lassign [pin_of rufvga_core sensep] layer xs ys
hwire metal4 80.0 $out_x(outp) 66.0 0.4
vwire metal4 66.0 79.8 [expr {$ys + 0.2}] 0.3
land $layer 66.0 $ys
lassign [pin_of rufvga_core sensen] layer xs ys
via 4 $out_x(outn) 70.0
via 4 68.0 70.0
hwire metal5 70.0 $out_x(outn) 68.0
vwire metal4 68.0 70.0 [expr {$ys + 0.2}] 0.3
land $layer 68.0 $ys
puts "rufvga: core signals"

# Supply spines left of the core, vss inside, 2 um of metal4 each
# The core's vdd taps cross the vss spine on metal5; the vss spine stops below the drivers'
# vdd rail, which passes above its end to reach the vdd spine.
set gap 9.0
set trim_w [expr {[lindex [dict get $pins rufvga_trim outline] 2] - [lindex [dict get $pins rufvga_trim outline] 0]}]
set bias_w [expr {[lindex [dict get $pins rufvga_bias outline] 2] - [lindex [dict get $pins rufvga_bias outline] 0]}]
set bias_x [g [expr {-$trim_w / 2.0 - $gap - $bias_w}]]
set vss_x [expr {min($core_left, $bias_x) - 6.0}]
set vdd_x [expr {$vss_x - 3.5}]
foreach y {60.0 130.0 200.0} {
    lassign [pin_of rufvga_core vss] layer x
    via 3 $x $y
    hwire metal4 $y $vss_x $x 0.6
}
foreach y {20.0 120.0 230.0} {
    lassign [pin_of rufvga_core vdd] layer x
    stack 3 5 $x $y
    via 4 $vdd_x $y
    hwire metal5 $y $vdd_x $x 1.6
}
hwire metal4 $row_y $vss_x [expr {$row_x - 3.0}] 0.6
hwire metal4 [expr {$row_y + 2.72}] $vdd_x [expr {$row_x - 3.0}] 0.6
puts "rufvga: supplies"

# Blocks below the core: the trim DAC centred under the outputs, the bias on its left, the
# trim drivers below them and the comparator at the bottom
set channel_top [expr {$core_bottom - 1.2}]
set tap_y [expr {$channel_top - 6 * $pitch - 0.6}]
lassign [dict get $pins rufvga_trim outline] x1 y1 x2 y2
block rufvga_trim [g [expr {-$trim_w / 2.0}]] [g [expr {$tap_y - 2.0 - ($y2 - $y1)}]]
lassign [outline rufvga_trim] trim_left trim_bottom trim_right trim_top
lassign [dict get $pins rufvga_bias outline] x1 y1 x2 y2
block rufvga_bias $bias_x [g [expr {$trim_top - ($y2 - $y1)}]]
lassign [outline rufvga_bias] bias_left bias_bottom bias_right bias_top
puts "rufvga: blocks placed"

# Bias lines from the core's trunks down to the bias block, one channel track each
# Each line leaves its metal3 trunk just above the trunk's lower end, and vbd its metal2 track right of
# the amplifiers' columns; the points are the drawn core's, so LVS fails if the core moves them.
set drops [dict create \
    vbn  [list -12.08 71.6] vbnc [list -13.08 90.6] vbp [list 43.44 18.8] \
    vbpc [list 46.44 40.5] vbd [list 70.0 83.98]]
set track $channel_top
dict for {net at} $drops {
    lassign $at x y
    lassign [pin_of rufvga_core $net] layer
    land $layer $x $y
    lassign [pin_at rufvga_bias $net] layer xp yp
    land $layer $xp $yp
    channel $x $y $track $xp $yp
    set track [expr {$track - $pitch}]
}

# vcm from the core's strap to the bias block's left side and the left edge
set left_edge [expr {$vdd_x - 4.0}]
lassign [pin_at rufvga_bias vcm] layer xp yp
set xv [expr {$bias_left - 2.0}]
channel 30.0 62.52 $track $xv $yp
hwire metal3 $yp $left_edge $xp
via 3 $xv $yp
top_pin vcm metal3 [expr {$left_edge + 0.3}] $yp
lassign [pin_at rufvga_bias iref] layer xp yp
hwire metal3 $yp $left_edge $xp
top_pin iref metal3 [expr {$left_edge + 0.3}] $yp

# Supplies of the bias block, straight to the spines
foreach net {vdd vss} {
    lassign [pin_at rufvga_bias $net] layer xp yp
    hwire metal3 $yp [set ${net}_x] $xp 1.0
    via 3 [set ${net}_x] $yp
}

# Trim bias lines and the trim DAC's supplies across the gap between the blocks
set xj [expr {$bias_right + 1.5}]
foreach net {vbt vbtc} {
    lassign [pin_at rufvga_bias $net] layer xb yb
    lassign [pin_at rufvga_trim $net] layer xt yt
    if {abs($yb - $yt) < 0.6} {
        hwire metal3 $yt $xb $xt
    } else {
        hwire metal3 $yb $xb $xj
        vwire metal4 $xj [expr {min($yb, $yt) - 0.2}] [expr {max($yb, $yt) + 0.2}] 0.3
        via 3 $xj $yb
        via 3 $xj $yt
        hwire metal3 $yt $xj $xt
    }
    set xj [expr {$xj + $pitch * 1.5}]
}
set supply_y [expr {$bias_bottom - 2.0}]
foreach net {vdd vss} {
    lassign [pin_at rufvga_trim $net] layer xt yt
    hwire metal3 $yt $xj $xt 1.0
    vwire metal4 $xj $supply_y [expr {$yt + 0.5}] 1.0
    via 3 $xj $yt
    via 3 $xj $supply_y
    hwire metal3 $supply_y [set ${net}_x] $xj 1.0
    via 3 [set ${net}_x] $supply_y
    set xj [expr {$xj + 2.0}]
    set supply_y [expr {$supply_y - 2.0}]
}

# Outputs to the trim DAC's top pins, mirrored about the centre
foreach net {outn outp} {
    lassign [pin_at rufvga_trim $net] layer xt yt
    via 3 $out_x($net) $tap_y
    lwire $out_x($net) $tap_y $xt $yt
}
puts "rufvga: bias and trim wired"

# Trim drivers below the blocks, shifted until none of their verticals comes near a pin's
set pins_below {t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 half halfb}
set row3_y [expr {min($trim_bottom - 3.0 - [llength $pins_below] * $pitch, $supply_y) - 5.0}]
set pin_xs {}
foreach net $pins_below {lappend pin_xs [lindex [pin_at rufvga_trim $net] 1]}
set row3_x [expr {-7 * 3.68 / 2.0}]
for {set clear 0} {!$clear} {set row3_x [expr {$row3_x + 0.1}]} {
    set clear 1
    for {set i 0} {$i < 14} {incr i} {
        set base [expr {$row3_x + ($i / 2) * 3.68 + ($i % 2) * 1.84}]
        foreach x [list [expr {$base + 0.46 + 0.905}] [expr {$base + 0.46 - 0.4}]] {
            foreach p [concat $pin_xs $out_x(outn) $out_x(outp)] {
                if {abs($x - $p) < 1.4} {set clear 0}
            }
        }
    }
}
set trim_pairs [driver_pairs [inverter_row trim_ $row3_x $row3_y 14] $row3_y]
row_rails $row3_x $row3_y [expr {$row3_x - 3.0}] 3
foreach yr [list $row3_y [expr {$row3_y + 2.72}]] net {vss vdd} {
    hwire metal3 $yr [set ${net}_x] [expr {$row3_x - 3.0}] 0.6
    via 3 [set ${net}_x] $yr
}

# Comparator below the drivers, centred under the outputs
lassign [dict get $pins rufvga_comp outline] x1 y1 x2 y2
set comp_top [expr {$row3_y - 6.0}]
block rufvga_comp [g [expr {-($x2 - $x1) / 2.0}]] [g [expr {$comp_top - ($y2 - $y1)}]]
lassign [outline rufvga_comp] comp_left comp_bottom comp_right comp_top
set bottom_edge [expr {$comp_bottom - 6.0}]

# Trim lines up to the DAC, and the drivers' inputs down to the bottom edge
set track [expr {$trim_bottom - 1.5}]
foreach name {0 1 2 3 4 5 h} pair $trim_pairs {
    lassign $pair ain pin yb yt high
    set true [expr {$name eq "h" ? "half" : "t$name"}]
    set complement [expr {$name eq "h" ? "halfb" : "tb$name"}]
    foreach net [list $complement $true] from [list $yb $yt] {
        lassign [pin_at rufvga_trim $net] layer xp yp
        land $layer $xp $yp
        channel $from $high $track $xp $yp
        set track [expr {$track - $pitch}]
    }
    set below [expr {$row3_y - 1.5}]
    via 1 $ain $pin
    vwire metal2 $ain $below $pin
    stack 2 4 $ain $below
    vwire metal4 $ain $bottom_edge $below 0.3
    set input [expr {$name eq "h" ? "half" : "trim$name"}]
    top_pin $input metal4 $ain [expr {$bottom_edge + 0.3}] 0.15
}
puts "rufvga: trim drivers"

# Outputs on to the comparator and the bottom edge
foreach net {outn outp} input {inn inp} {
    lassign [pin_at rufvga_comp $input] layer xc yc
    set y [expr {$comp_top + 1.5}]
    via 3 $out_x($net) $y
    lwire $out_x($net) $y $xc $yc
    vwire metal4 $out_x($net) $bottom_edge $out_end($net) 0.3
    top_pin $net metal4 $out_x($net) [expr {$bottom_edge + 0.3}] 0.15
}

# Comparator's clock, enable and decision to the bottom edge, its supplies to the spines
foreach net {clk cmp_en cmp} {
    lassign [pin_at rufvga_comp $net] layer xc yc
    vwire metal3 $xc $bottom_edge $yc
    top_pin $net metal3 $xc [expr {$bottom_edge + 0.3}]
}
foreach net {vdd vss} {
    lassign [pin_at rufvga_comp $net] layer xc yc
    hwire metal3 $yc [set ${net}_x] $xc 1.0
    via 3 [set ${net}_x] $yc
}
vwire metal4 $vss_x $bottom_edge [expr {$row_y + 1.0}] 2.0
vwire metal4 $vdd_x $bottom_edge [expr {$row_y + 3.72}] 2.0
foreach net {vdd vss} use {power ground} {
    top_pin $net metal4 [set ${net}_x] [expr {$bottom_edge + 1.0}] 1.0
    port use $use
}
puts "rufvga: comparator"

# Write the layout and its abstract
select top cell
puts "rufvga: bounding box [box values]"
gds write $work/rufvga.gds
puts "rufvga: wrote $work/rufvga.gds"
lef write $work/rufvga.lef -hide
puts "rufvga: wrote $work/rufvga.lef"
quit -noprompt
