# rufvga trim DAC layout

# Device sizes, as in the schematic. Every unit sink is a one-finger device of its own, and each
# bit's cascode is one device of 2^k fingers.
array set size {
    sink  {nfet 1.48  2.8  1}
    casc0 {nfet 0.42  0.5  1}
    casc1 {nfet 0.84  0.5  2}
    casc2 {nfet 1.68  0.5  4}
    casc3 {nfet 3.36  0.5  8}
    casc4 {nfet 6.72  0.5  16}
    casc5 {nfet 13.44 0.5  32}
    sw    {nfet 0.42  0.15 1}
    sw4   {nfet 0.84  0.15 1}
    sw5   {nfet 1.68  0.15 1}
}
set size(casch) $size(casc0)

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Horizontal p-tap strip from x1 to x2, on its centreline y, drawn as the kit draws a guard ring side
proc tap_strip {x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Right edge of everything drawn so far
proc drawn_right {} {
    select top cell
    set right [expr {[lindex [box values] 2] / 200.0}]
    select clear
    return $right
}

set work [pwd]
load rufvga_trim -silent
snap internal

# Unit sinks share one tap ring round the array
set bare_keys {sink}

# Unit array, bottom row first: a bit number, or h for the half cell
# Rows 7 - r are rows r reversed, so the array is point-symmetric about its centre and every bit
# from 1 up has its centroid there. Bit 0 and the half cell take the two cells diagonal to the
# centre, each half a pitch off it in x and y.
set pattern {
    {5 4 5 3 2 5 4 5}
    {4 5 2 5 5 3 5 4}
    {5 3 5 4 4 5 1 5}
    {5 5 4 0 3 4 5 5}
    {5 5 4 3 h 4 5 5}
    {5 1 5 4 4 5 3 5}
    {4 5 3 5 5 2 5 4}
    {5 4 5 2 3 5 4 5}
}

# Array geometry: one ring of dummy units round the 8 x 8 units
lassign [device_width sink] unit_w unit_h
set pitch [g [expr {$unit_w + 0.6}]]
set across 10

# Columns left of the array, with the port pads at the left edge
set column_x(vss) 2.0
set column_x(vbt) 3.0
set index 0
foreach net {mh m0 m1 m2 m3 m4 m5} {
    set column_x($net) [expr {4.0 + $index}]
    incr index
}
set ring_left 11.5
set ring_bottom 1.4
set array_x0 [g [expr {$ring_left + 0.9 + $unit_w / 2.0}]]

# Net of array cell c in row j of the ringed array
proc cell_net {j c} {
    global pattern across
    if {$j == 0 || $c == 0 || $j == $across - 1 || $c == $across - 1} {return vss}
    set bit [lindex $pattern [expr {$j - 1}] [expr {$c - 1}]]
    return m$bit
}

# Draw the unit array, one band below each row
# A band holds the gate track of the row below it and the drain tracks of the row above.
puts "rufvga_trim: unit array"
set y [expr {$ring_bottom + 0.4}]
for {set j 0} {$j <= $across} {incr j} {
    set nets {}
    if {$j > 1 && $j < $across} {lappend nets vbt}
    lappend nets vss
    set drains {}
    if {$j < $across} {
        for {set c 0} {$c < $across} {incr c} {
            set net [cell_net $j $c]
            if {$net ne "vss" && $net ni $drains} {lappend drains $net}
        }
    }
    set nets [concat $nets [lsort $drains]]
    lappend strip_ys [expr {$y + 0.45}]
    set y [band A$j $y $nets]
    if {$j == $across} break
    set yc [g [expr {$y + $unit_h / 2.0}]]
    for {set c 0} {$c < $across} {incr c} {
        set name u${j}_$c
        set net [cell_net $j $c]
        place $name sink [g [expr {$array_x0 + $c * $pitch}]] $yc
        hook $name D A$j $net
        hook $name S A$j vss
    }
    set y [expr {$yc + $unit_h / 2.0}]
}
set ring_top [expr {$y + 0.4}]

# Hook the gates: vbt on units, vss on dummies
for {set j 0} {$j < $across} {incr j} {
    for {set c 0} {$c < $across} {incr c} {
        set gate [expr {[cell_net $j $c] eq "vss" ? "vss" : "vbt"}]
        hook u${j}_$c G A[expr {$j + 1}] $gate
    }
}

# Put the tap ring round the array, tied to every band's vss track
set ring_right [g [expr {$array_x0 + ($across - 1) * $pitch + $unit_w / 2.0 + 0.9}]]
tap_ring p $ring_left $ring_bottom $ring_right $ring_top

# Cross the array with a tap strip in every inner band, so that no unit is more than a row from
# a tap (LU.2 allows 15 um) and every unit sees the same strips above and below
foreach ys [lrange $strip_ys 1 end-1] {
    tap_strip $ring_left $ring_right $ys
}
for {set j 0} {$j <= $across} {incr j} {
    tie $ring_left [track_y A$j vss] A$j vss
    tie $ring_right [track_y A$j vss] A$j vss
}

# Cascodes in one row above the array, each with its own guard ring
puts "rufvga_trim: cascodes"
set casc_names {casc5 casc4 casc3 casc2 casc1 casc0 casch}
set casc_left $ring_left
set casc_width [row_width $casc_names]
set y [band CB [expr {$ring_top + 0.6}] {m5 m4 m3 m2 m1 m0 mh vss bus5 bus4 bus3 bus2 bus1 bus0 bush}]
set y [row x [expr {$casc_left + $casc_width / 2.0}] $y $casc_names $casc_names]
set y [band CG $y {vbtc}]
foreach name $casc_names suffix {5 4 3 2 1 0 h} {
    hook x$name S CB m$suffix
    hook x$name D CB bus$suffix
    hook x$name G CG vbtc
    hook x$name R CB vss
}

# The cascodes' vss track ends the block on the right, a little past every generated cell's box,
# on the 10 nm grid, so that the centre line is exact and Magic and the GDS agree on the box
set block_right [expr {ceil(([drawn_right] + 0.3) * 100) / 100.0}]
reach CB vss [expr {$block_right - 0.2}]
set cx [g [expr {$block_right / 2.0}]]

# Switch row centred on the block, outn switches left and outp switches right of the centre
# The output columns take the wide gap at the centre, so the outputs stay mirror images.
puts "rufvga_trim: switches"
set switch_pitch 2.2
set switches {}
for {set k 0} {$k < 6} {incr k} {
    set key [lindex {sw sw sw sw sw4 sw5} $k]
    lappend switches swn$k $key [expr {$cx - $switch_pitch * (6 - $k)}] outn t$k bus$k
}
for {set k 0} {$k < 6} {incr k} {
    set key [lindex {sw sw sw sw sw4 sw5} $k]
    lappend switches swp$k $key [expr {$cx + $switch_pitch * ($k + 1)}] outp tb$k bus$k
}
lappend switches swhp sw [expr {$cx + $switch_pitch * 7}] outp half bush
lappend switches swhd sw [expr {$cx + $switch_pitch * 8}] vdd halfb bush

set y [band SB $y {vss bus5 bus4 bus3 bus2 bus1 bus0 bush outn outp vdd}]
set switch_bottom [expr {$y + 0.3}]
set switch_top $switch_bottom
foreach {name key x drain gate source} $switches {
    lassign [device_width $key] w h fx1 fy1
    place $name $key [g $x] [g [expr {$switch_bottom - $fy1}]]
    set switch_top [expr {max($switch_top, $switch_bottom + $h)}]
    hook $name D SB $drain
    hook $name S SB $source
    hook $name R SB vss
}

# Take each switch gate up to a landing and down to its pin on the bottom edge
set landing [g [expr {$switch_top + 0.5}]]
foreach {name key x drain gate source} $switches {
    set info $device($name)
    lassign [lindex [dict get $info top] 0] gx gy
    set gx [g [expr {[dict get $info x] + $gx}]]
    vwire metal1 $gx [expr {[dict get $info y] + $gy}] $landing
    stack 1 3 $gx $landing
    vwire metal3 $gx 0 [expr {$landing + 0.2}]
    pin $gate metal3 $gx 0.3 0.3
}

# Bus columns from the cascodes up to the switches, between the gate columns
set bus_x(bus5) [expr {$cx - $switch_pitch * 6.5}]
for {set k 0} {$k < 5} {incr k} {
    set bus_x(bus$k) [expr {$cx - $switch_pitch * (5.5 - $k)}]
}
set bus_x(bush) [expr {$cx + $switch_pitch * 6.5}]
foreach net {bus0 bus1 bus2 bus3 bus4 bus5 bush} {
    column $net [g $bus_x($net)] {CB SB}
}

# Join the array's bands and the cascodes' in the left columns
set vss_bands {CB SB}
set vbt_bands {}
for {set j 0} {$j <= $across} {incr j} {
    lappend vss_bands A$j
    if {[dict exists $bands A$j vbt]} {lappend vbt_bands A$j}
    foreach net {mh m0 m1 m2 m3 m4 m5} {
        if {[dict exists $bands A$j $net]} {lappend m_bands($net) A$j}
    }
}
column vss $column_x(vss) $vss_bands
column vbt $column_x(vbt) $vbt_bands
foreach net {mh m0 m1 m2 m3 m4 m5} {
    column $net $column_x($net) [concat $m_bands($net) CB]
}

# Output columns up to the top edge, symmetric about the block's centre line
set top [g [expr {$landing + 1.2}]]
foreach net {outn outp} sign {-1 1} {
    set x [g [expr {$cx + $sign * $switch_pitch / 2.0}]]
    set ty [track_y SB $net]
    via 2 $x $ty
    reach SB $net $x
    vwire metal3 $x [expr {$ty - 0.2}] $top
    pin $net metal3 $x [expr {$top - 0.3}] 0.3
}

# Left edge pads on their tracks: bias lines, supply and ground
foreach net {vbt vss vbtc vdd} band {A5 A6 CG SB} half {0.4 1.1 0.4 1.1} {
    set ty [track_y $band $net]
    reach $band $net 0.5
    via 2 0.5 $ty
    setbox 0 [expr {$ty - $half}] 1.0 [expr {$ty + $half}]
    paint metal3
    label $net c metal3
}

draw_tracks

# Write the layout
select top cell
puts "rufvga_trim: bounding box [box values] centre $cx"
write_block rufvga_trim $work
puts "rufvga_trim: wrote $work/rufvga_trim.gds"
quit -noprompt
