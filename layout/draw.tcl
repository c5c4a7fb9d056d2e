# rufvga drawing procedures, sourced by every block's layout script
#
# A block's script sets its device sizes in the array size (key -> {nfet|pfet W L fingers},
# {res_0p35|res_0p69|res_1p41 L} or {mim W L}) and may override the settings below, then
# places kit devices with place or row, joins their terminals to tracks with hook, and
# draws the tracks with draw_tracks. Coordinates are in um.

# Devices drawn without their own guard ring, keys drawn with gate contacts on both ends,
# contact cover of a key's stripes in percent, and the share of each wide stripe that
# carries metal1, in percent
set bare_keys {}
set split_keys {}
array set contact_cover {}
set stripe_metal 40

# Routing pitches
set track_pitch 0.6
set column_pitch 0.8
set device_gap 1.2
set band_margin 0.3

# Nets whose tracks a shared band joins across the blocks of one row (see share_band), and
# nets whose trunks run on metal4
set row_nets {}
set high_trunks {}

set bands [dict create]
set reaches [dict create]
set pads [dict create]
set trunk_ys [dict create]

# Snap to the 5 nm grid
proc g {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Via with its metal pads, width and height of each
# The metal2 pads are exactly as tall as a track, so that pads and tracks leave no notches.
# Magic draws the cuts inside the painted contact, less its border: a via4 area of 1.18 um
# holds one 0.8 um cut, and a smaller one holds none.
proc via {level x y} {
    switch $level {
        1 {set cut 0.26; set low {metal1 0.26 0.32}; set high {metal2 0.32 0.30}; set type via1}
        2 {set cut 0.28; set low {metal2 0.40 0.30}; set high {metal3 0.40 0.40}; set type via2}
        3 {set cut 0.32; set low {metal3 0.40 0.40}; set high {metal4 0.40 0.40}; set type via3}
        4 {set cut 1.18; set low {metal4 1.20 1.20}; set high {metal5 1.60 1.60}; set type via4}
    }
    foreach pad [list $low $high] {
        lassign $pad layer w h
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }

    # A lone metal3 pad needs 0.24 um2
    if {$level == 2 || $level == 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    set h [expr {$cut / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias from level low up to level high, stacked at one point
proc stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {via $level $x $y}
}

# Wire widths by layer
array set wire_width {metal1 0.23 metal2 0.3 metal3 0.4 metal4 0.6 metal5 1.6}

proc hwire {layer y x1 x2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Read a generated device's contacts from its written cell
# Magic writes a cell at magscale 1 2 (200 units an um), or with no magscale line (100 units
# an um) where every size falls on the 10 nm grid (a W 1.07 device, for one).
proc read_device {def} {
    set file [open $def.mag]
    set layer {}
    set rects {}
    set fixed {}
    set unit 100.0
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {100.0 * $b / $a}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [expr {$x1 / $unit}] [expr {$y1 / $unit}] \
                [expr {$x2 / $unit}] [expr {$y2 / $unit}]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1 / $unit}] [expr {$y1 / $unit}] \
                [expr {$x2 / $unit}] [expr {$y2 / $unit}]]
        }
    }
    close $file

    # A device without a guard ring has no fixed box: take its drawn extent
    if {$fixed eq {}} {
        set fixed {1e9 1e9 -1e9 -1e9}
        foreach {layer x1 y1 x2 y2} $rects {
            if {$layer eq "checkpaint"} continue
            lassign $fixed fx1 fy1 fx2 fy2
            set fixed [list [expr {min($fx1, $x1)}] [expr {min($fy1, $y1)}] \
                [expr {max($fx2, $x2)}] [expr {max($fy2, $y2)}]]
        }
    }

    # Find the guard ring's left side; a bare device has none
    set ring_left 1e9
    set ring_bottom 1e9
    set ring_top -1e9
    foreach {layer x1 y1 x2 y2} $rects {
        if {$layer eq "psubdiffcont" || $layer eq "nsubdiffcont"} {
            if {$x1 < $ring_left} {set ring_left $x1}
            if {$y1 < $ring_bottom} {set ring_bottom $y1}
            if {$y2 > $ring_top} {set ring_top $y2}
        }
    }

    if {$ring_left > 1e8} {set ring_left -1e9}

    # Stripes from the diffusion contacts, gate contacts above or below them
    set stripes {}
    set top {}
    set bottom {}
    foreach {layer x1 y1 x2 y2} $rects {
        if {$layer eq "ndiffc" || $layer eq "pdiffc"} {
            lappend stripes [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        }
    }
    if {[llength $stripes] > 0} {
        set middle [expr {([lindex $stripes 0 1] + [lindex $stripes 0 2]) / 2.0}]
        foreach {layer x1 y1 x2 y2} $rects {
            if {$layer ne "polycont"} continue
            set contact [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            if {$y1 > $middle} {lappend top $contact} else {lappend bottom $contact}
        }
    } else {

        # Resistor ends
        foreach {layer x1 y1 x2 y2} $rects {
            if {$layer ne "viali" || $x1 <= $ring_left + 0.001} continue
            set contact [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            if {$y1 >= 0} {lappend top $contact} else {lappend bottom $contact}
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]

    # Bottom plate contact of a MIM capacitor
    set contact {}
    foreach {layer x1 y1 x2 y2} $rects {
        if {$layer eq "via3"} {set contact [list $x1 $y1 $x2 $y2]}
    }
    return [dict create fixed $fixed stripes $stripes top $top bottom $bottom \
        ring [list [expr {$ring_left + 0.085}] $ring_bottom $ring_top] contact $contact]
}

# Turn a device's contacts and box a quarter clockwise, as Magic turns the cell
proc turn_info {info} {
    lassign [dict get $info fixed] x1 y1 x2 y2
    dict set info fixed [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
    foreach end {top bottom} {
        set turned {}
        foreach contact [dict get $info $end] {
            lassign $contact x y
            lappend turned [list $y [expr {-$x}]]
        }
        dict set info $end $turned
    }
    return $info
}

# Place a device from the kit's generator, centred on x y, turned a quarter clockwise if asked
set device_cache [dict create]
proc place {name key x y {turn 0}} {
    global size device_cache device stripe_metal bare_keys contact_cover split_keys
    set entry $size($key)
    set kind [lindex $entry 0]
    switch $kind {
        nfet - pfet {
            lassign $entry kind width length fingers
            set finger [expr {$width / double($fingers)}]

            # Metal1 only on the lower part of each stripe, where the wires leave: full stripes
            # couple drain to source along every finger
            set cover 100
            if {$finger >= 2.0} {set cover +$stripe_metal}
            set params [list w $finger l $length nf $fingers botc 0 viagl 100 \
                viasrc $cover viadrn $cover]

            # Short fingers take gate contacts on both ends, so their wires run inside the device:
            # sources carry metal1 on the upper half and drains on the lower half. Keys in
            # split_keys are always drawn so, whatever their length.
            if {$key in $split_keys || ($length < 0.26 && $fingers > 1)} {
                set params [list w $finger l $length nf $fingers viagl 100 viasrc -45 viadrn +45]
            }
            set type sky130_fd_pr__${kind}_01v8
        }
        res_0p35 - res_0p69 - res_1p41 {
            set params [list l [lindex $entry 1] viagl 100]
            set type sky130_fd_pr__res_high_po_[string range $kind 4 end]
        }
        mim {
            set params [list w [lindex $entry 1] l [lindex $entry 2]]
            set type sky130_fd_pr__cap_mim_m3_1
        }
    }
    if {$key in $bare_keys} {lappend params guard 0}
    if {[info exists contact_cover($key)]} {lappend params diffcov $contact_cover($key)}
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    set def [instance list celldef $name]
    set id "$type $params"
    if {![dict exists $device_cache $id]} {
        writeall force $def
        dict set device_cache $id [read_device $def]
    }
    set info [dict get $device_cache $id]
    if {$turn} {
        select cell $name
        clockwise 90
        select clear
        set info [turn_info $info]
    }

    # Move the origin from the lower left of the fixed box to x y
    lassign [dict get $info fixed] fx1 fy1 fx2 fy2
    set dx [g [expr {$x + $fx1}]]
    set dy [g [expr {$y + $fy1}]]
    select cell $name
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
    set device($name) [dict merge $info [dict create x $x y $y]]
}

proc device_width {key} {
    global dims
    if {![info exists dims($key)]} {
        place probe_$key $key 0 0
        lassign [dict get $::device(probe_$key) fixed] x1 y1 x2 y2
        select cell probe_$key
        delete
        set dims($key) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
    }
    return $dims($key)
}

# Band of tracks: a net's track y in a band. A "-" leaves a track free, and a shared band name
# joins the row-bus nets of every unit in an array row.
proc band {name y0 nets {shared {}}} {
    global bands track_pitch band_margin
    set index 0
    foreach net $nets {
        dict set bands $name $net [g [expr {$y0 + $band_margin + ($index + 0.5) * $track_pitch}]]
        incr index
    }
    if {$shared ne {}} {share_band $name $shared}
    return [expr {$y0 + 2 * $band_margin + [llength $nets] * $track_pitch}]
}

proc track_y {band net} {
    return [dict get $::bands $band $net]
}

# Note a point on a track, so that the track is drawn through it
proc reach {band net x} {
    global reaches row_band row_nets
    if {$net in $row_nets && [info exists row_band($band)]} {set band $row_band($band)}
    dict lappend reaches "$band $net" $x
}

# Blocks of one row share the y of every band, so the tracks of the nets in row_nets run on
# through the row and are its buses
proc share_band {band shared} {
    global bands row_band
    set row_band($band) $shared
    dict for {net y} [dict get $bands $band] {dict set bands $shared $net $y}
}

# Take a terminal of a device down or up to a track, in metal1
proc hook {name terminal band net} {
    global device
    set info $device($name)
    set x0 [dict get $info x]
    set y0 [dict get $info y]
    set ty [track_y $band $net]
    set points {}
    set stripes [dict get $info stripes]
    set index [expr {$terminal eq "S" ? 1 : 0}]
    switch $terminal {
        D - S {
            for {set i $index} {$i < [llength $stripes]} {incr i 2} {
                lassign [lindex $stripes $i] x y1 y2
                lappend points [expr {$x0 + $x}] [expr {$y0 + $y1 + min(0.3, ($y2 - $y1) / 2.0)}]
            }
        }
        G - A {
            foreach contact [dict get $info top] {
                lassign $contact x yc y2
                lappend points [expr {$x0 + $x}] [expr {$y0 + $yc}]
            }
        }
        GB - B {
            foreach contact [dict get $info bottom] {
                lassign $contact x yc y2
                lappend points [expr {$x0 + $x}] [expr {$y0 + $yc}]
            }
        }
        R {
            lassign [dict get $info ring] x yb yt
            lappend points [expr {$x0 + $x}] [expr {$y0 + ($yb + $yt) / 2.0}]
        }
    }
    foreach {x y} $points {
        vwire metal1 $x $y $ty
        via 1 $x $ty
        reach $band $net $x
        dict lappend ::pads "$net $ty" $x
    }
}

# Draw every noted track from its first to its last point
proc draw_tracks {} {
    global reaches pads

    # Join via pads of one net that stand closer than metal1 spacing
    dict for {key xs} $pads {
        lassign $key net y
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.01 && $b - $a < 0.45} {
                rect metal1 [expr {$a - 0.13}] [expr {$y - 0.16}] [expr {$b + 0.13}] [expr {$y + 0.16}]
            }
        }
    }
    set pads [dict create]
    dict for {key xs} $reaches {
        lassign $key band net
        set xs [lsort -real $xs]
        set y [track_y $band $net]
        hwire metal2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
    }
    set reaches [dict create]
    set pads [dict create]
}

# Vertical metal3 column joining a net's tracks in the given bands
proc column {net x bands_list {y1 {}} {y2 {}}} {
    set ys {}
    foreach band $bands_list {
        set y [track_y $band $net]
        lappend ys $y
        via 2 $x $y
        reach $band $net $x
    }
    if {$y1 ne {}} {lappend ys $y1 $y2}
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Place a row of devices centred on x, bottom at y; returns the row's top
proc row {prefix x y names keys {gaps {}}} {
    global device_gap
    if {$gaps eq {}} {set gaps [lrepeat [expr {[llength $keys] - 1}] $device_gap]}
    set widths {}
    set height 0
    foreach key $keys {
        lassign [device_width $key] w h
        lappend widths $w
        if {$h > $height} {set height $h}
    }
    set total 0
    foreach w $widths {set total [expr {$total + $w}]}
    foreach gap $gaps {set total [expr {$total + $gap}]}
    set cursor [expr {$x - $total / 2.0}]
    foreach name $names key $keys w $widths gap [concat $gaps 0] {
        lassign [device_width $key] w h fx1 fy1
        place $prefix$name $key [g [expr {$cursor - $fx1}]] [g [expr {$y + ($height - $h) / 2.0 - $fy1}]]
        set cursor [expr {$cursor + $w + $gap}]
    }
    return [expr {$y + $height}]
}

# Tie a tap ring to a track with a metal1 strap at x
proc tie {x y band net} {
    set h 0.085
    rect viali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set ty [track_y $band $net]
    vwire metal1 $x [expr {min($y, $ty) - 0.15}] [expr {max($y, $ty) + 0.15}]
    via 1 $x $ty
    reach $band $net $x
}

# Tap ring on the contact centrelines of a box, p (substrate) or n (well)
proc tap_ring {type x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    if {$type eq "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
}

proc row_width {keys {gaps {}}} {
    global device_gap
    if {$gaps eq {}} {set gaps [lrepeat [expr {[llength $keys] - 1}] $device_gap]}
    set total 0
    foreach gap $gaps {set total [expr {$total + $gap}]}
    foreach key $keys {set total [expr {$total + [lindex [device_width $key] 0]}]}
    return $total
}

# Metal2 bar inside a device across the stripes of one terminal, out to x
proc inbar {name terminal yrel xend} {
    global device
    set info $device($name)
    set x0 [dict get $info x]
    set y [g [expr {[dict get $info y] + $yrel}]]
    set stripes [dict get $info stripes]
    set index [expr {$terminal eq "D" ? 0 : 1}]
    set xs [list $xend]
    for {set i $index} {$i < [llength $stripes]} {incr i 2} {
        set x [expr {$x0 + [lindex $stripes $i 0]}]
        via 1 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hwire metal2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
    return $y
}

# Trunks: long vertical metal3 (or metal4, for nets in high_trunks) lines at trunk_x(net),
# drawn over the y extents that to_trunk and trunk_reach note
proc trunk_reach {net y} {
    global trunk_ys
    dict lappend trunk_ys $net $y
}

proc trunk_layer {net} {
    return [expr {$net in $::high_trunks ? "metal4" : "metal3"}]
}

proc draw_trunks {} {
    global trunk_ys trunk_x
    dict for {net ys} $trunk_ys {
        set ys [lsort -real $ys]
        set layer [trunk_layer $net]
        set width [expr {$layer eq "metal4" ? 0.3 : 0.4}]
        vwire $layer $trunk_x($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] $width
    }
}

# Drop a band track to a trunk
proc to_trunk {band net {key {}}} {
    global trunk_x
    if {$key eq {}} {set key $net}
    set x $trunk_x($key)
    set y [track_y $band $net]
    reach $band $net $x
    via 2 $x $y
    if {[trunk_layer $key] eq "metal4"} {via 3 $x $y}
    trunk_reach $key $y
}

# Label a port on a metal rectangle centred on x y, half-size h
proc pin {name layer x y {h 0.15}} {
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint $layer
    label $name c $layer
}

# Place a kit standard cell (sky130_fd_sc_hd) under an instance name, its origin at x y
proc stdcell {cell name x y} {
    global env
    box values 0 0 0 0
    getcell $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__$cell child 0 0 \
        parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $name
    select clear
}

# Write a block's GDS, its generated device cells renamed after the block
# The kit's generator names cells by a short random suffix, so two blocks can hold different
# devices under one name, and the top that reads both would take one for the other.
proc write_block {cell folder} {
    foreach child [cellname list allcells] {
        if {[string match sky130_fd_pr__* $child]} {cellname rename $child ${cell}_$child}
    }
    select top cell
    gds write $folder/$cell.gds
}
