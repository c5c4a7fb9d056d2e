# rufvga core layout

# Device sizes, as in the schematics: MOS total width, length and fingers, resistor length,
# MIM width and length. The pair is drawn one finger a device so that its halves interleave.
# The load unit is the input units' transconductor too, so both take the same tail and Rs.
array set size {
    pair      {nfet 12   0.18 4}
    tail      {nfet 30   0.5  5}
    cascode   {nfet 20   1    2}
    rs        {res_1p41 2.0}
    sel_n     {nfet 0.5  0.15 1}
    sel_p     {pfet 4    0.15 1}
    sel_q     {pfet 1.5  0.15 1}
    rgate     {res_0p35 10}
    load_fix  {pfet 1650 0.5  110}
    load_trim {pfet 435  0.5  29}
    load_casc {pfet 244  0.25 36}
    load_fast {pfet 70   0.5  14}
    fast_in   {nfet 6    0.5  2}
    fast_tail {nfet 15   1    3}
    fast_load {pfet 37   0.5  8}
    fast_dio  {pfet 24   0.5  6}
    slow_in   {nfet 0.5  2    1}
    slow_tail {nfet 1    5    1}
    slow_load {pfet 8    1    1}
    cap_1     {mim 20 20}
    cap_2     {mim 20 30}
    dummy     {nfet 3    0.18 1}
}

# Derive one finger of the pair
lassign $size(pair) kind width length fingers
set size(pair_finger) [list $kind [expr {$width / double($fingers)}] $length 1]

# Derive half of the fixed load, drawn in two rows so that the loads keep the array's width
lassign $size(load_fix) kind width length fingers
if {$fingers % 2} {error "load_fix needs an even finger count"}
set size(load_fix_half) [list $kind [expr {$width / 2.0}] $length [expr {$fingers / 2}]]

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Devices of the array go without their own guard rings: each unit has one tap ring
set bare_keys {pair_finger tail cascode rs sel_n sel_p sel_q rgate}

# Share of each source and drain stripe that carries metal1, in percent
set stripe_metal 40

# Contacts and local interconnect on the middle part of the cascodes' stripes only, in percent.
# Full stripes couple each output to the cascode's gate and source along every finger. The
# uncontacted stripe ends add a little series resistance (an estimated 1 to 2 mV at the load
# current), which c-only extraction does not show.
array set contact_cover {cascode 50 load_casc 70}

# The load cascode takes gate contacts on both ends, whatever its length
set split_keys {load_casc}

# Units of one array row share their buses; the output and input trunks go up on metal4,
# minimum width, above the metal3 trunks beside them
set row_nets {vss vbn vbnc outn outp inp inn vcm vdd}
set high_trunks {outp outn inp inn}

# Inner columns of a unit, from its left and right edges; the load unit takes its crossed
# gate leads down on the outermost pair
set unit_left  {outn gp s1}
set unit_right {outp gn s2}
set unit_width 0
set unit_margin 0.5

proc unit_column {net ox} {
    global unit_left unit_right unit_width column_pitch unit_margin
    set index [lsearch $unit_left $net]
    if {$index >= 0} {
        return [g [expr {$ox - $unit_width / 2.0 + $unit_margin + 0.3 + $index * $column_pitch}]]
    }
    set index [lsearch $unit_right $net]
    return [g [expr {$ox + $unit_width / 2.0 - $unit_margin - 0.3 - $index * $column_pitch}]]
}

# Switch row: nfets at the ends, the four pfets in one well between them
set switch_names {snp snq spp spq spr spn snr snn}
set switch_keys {sel_n sel_n sel_p sel_q sel_q sel_p sel_n sel_n}
set switch_gaps {0.5 1.6 0.5 0.5 0.5 1.6 0.5}

# Draw one input unit or the load unit of array row r, centred on ox, bottom at oy; returns its top
proc draw_unit {p kind ox oy r} {
    global device unit_width unit_margin switch_names switch_keys switch_gaps pair_keys pair_gaps
    set left [expr {$ox - $unit_width / 2.0}]
    set right [expr {$ox + $unit_width / 2.0}]
    set ring_y [expr {$oy + $unit_margin}]

    # Tails with the source resistor between them
    set y [band ${p}T_b [expr {$ring_y + 0.3}] {vss s1 s2} r${r}T_b]
    set y [row $p $ox $y {t1 rs t2} {tail rs tail} {0.9 0.9}]
    set y [band ${p}T_a $y {vbn} r${r}T_a]

    # The node that must stay small takes the inner, shared stripes
    foreach name {t1 t2} side {s1 s2} {
        hook $p$name S ${p}T_b $side
        hook $p$name D ${p}T_b vss
        hook $p$name G ${p}T_a vbn
    }
    hook ${p}rs B ${p}T_b s2

    # Pair, one finger a device, interleaved ABBAABBA between the cascodes
    # Free tracks keep the output buses off the bias bus below and the unit's own nodes.
    set y [band ${p}P_b $y {- outn - s1 d1 d2 s2 - outp} r${r}P_b]
    hook ${p}rs A ${p}P_b s1
    set names {c1 m0 m1 m2 m3 m4 m5 m6 m7 c2}
    set y [row $p $ox $y $names $pair_keys $pair_gaps]
    set y [band ${p}P_a $y {gp gn vbnc} r${r}P_a]
    foreach name [lrange $names 1 end-1] side {1 2 2 1 1 2 2 1} {
        set gate [expr {$side == 1 ? "gp" : "gn"}]
        hook $p$name D ${p}P_b d$side
        hook $p$name S ${p}P_b s$side
        hook $p$name G ${p}P_a $gate
    }
    foreach name {c1 c2} out {outn outp} side {d1 d2} {
        hook $p$name S ${p}P_b $out
        hook $p$name D ${p}P_b $side
        hook $p$name G ${p}P_a vbnc
    }

    # Select switches, or the gate resistors of the load unit. Free tracks keep the input buses
    # off their neighbours.
    set y [band ${p}S_b $y {gp - inp - vcm - inn - gn} r${r}S_b]
    if {$kind eq "unit"} {
        set row_bottom [expr {$y + 0.9}]
        set y [row $p $ox $row_bottom $switch_names $switch_keys $switch_gaps]

        # Put one well and its tap ring round the four pfets, tied to vcm
        # The well sits at the signal's common mode, so the signal pfets keep their overdrive at
        # high vdd and cold, where a well at vdd starved them.
        set xl [expr {[dict get $device(${p}spp) x] + [lindex [dict get $device(${p}spp) fixed] 0] - 0.55}]
        set xr [expr {[dict get $device(${p}spn) x] + [lindex [dict get $device(${p}spn) fixed] 2] + 0.55}]
        set yb [expr {$row_bottom - 0.55}]
        set yt [expr {$y + 0.55}]
        tap_ring n $xl $yb $xr $yt
        set y [band ${p}S_a [expr {$yt + 0.3}] {sel selb}]
        tie $xl $yb ${p}S_b vcm
        tie $xr $yb ${p}S_b vcm

        # Hook up the switches
        foreach name $switch_names input {inp vcm inp vcm vcm inn vcm inn} \
            output {gp gp gp gp gn gn gn gn} gate {sel selb selb sel sel selb selb sel} {
            hook $p$name D ${p}S_b $input
            hook $p$name S ${p}S_b $output
            hook $p$name G ${p}S_a $gate
        }

        # Label the unit's select pins on their tracks
        set k [string range $p 1 end-1]
        foreach pin {sel selb} {
            reach ${p}S_a $pin $ox
            set ty [track_y ${p}S_a $pin]
            setbox [expr {$ox - 0.15}] [expr {$ty - 0.15}] [expr {$ox + 0.15}] [expr {$ty + 0.15}]
            label $pin$k c metal2
        }
    } else {
        # Gate resistors laid flat and staggered, so that each end's lead passes the other's body
        set yp [expr {$y + 0.5}]
        set yn [expr {$yp + 1.2}]
        place ${p}rgp rgate [g [expr {$ox - 1.0}]] [g $yp] 1
        place ${p}rgn rgate [g [expr {$ox + 1.0}]] [g $yn] 1
        set y [band ${p}S_a [expr {$yn + 0.5}] {outn outp}]
        hook ${p}rgp B ${p}S_b gp
        hook ${p}rgn B ${p}S_b gn

        # Gates crossed onto the outputs, so that each side is a grounded 1/Gm
        foreach name {rgp rgn} out {outn outp} {
            hook ${p}$name A ${p}S_a $out
        }
        foreach out {outn outp} {
            column $out [unit_column $out $ox] [list ${p}S_a ${p}P_b]
        }
    }
    set top [expr {$y + 0.3 + $unit_margin}]

    # Tap ring round the unit, tied to the tails' vss track
    tap_ring p [expr {$left + $unit_margin}] $ring_y [expr {$right - $unit_margin}] [expr {$top - $unit_margin}]
    tie [expr {$left + $unit_margin}] $ring_y ${p}T_b vss
    tie [expr {$right - $unit_margin}] $ring_y ${p}T_b vss

    # Internal columns
    column s1 [unit_column s1 $ox] [list ${p}T_b ${p}P_b]
    column s2 [unit_column s2 $ox] [list ${p}T_b ${p}P_b]
    column gp [unit_column gp $ox] [list ${p}P_a ${p}S_b]
    column gn [unit_column gn $ox] [list ${p}P_a ${p}S_b]

    return $top
}

# Far rows of the loads: the fixed load in two halves, one beside the trim load and one beside
# the fast load, each row with its names, size keys and gates. Every drain is the cascode's source.
set far_rows {
    F1 {{lf1 lt} {load_fix_half load_trim} {vbp vslow}}
    F2 {{lf2 lq} {load_fix_half load_fast} {vbp vfast}}
}

proc far_width {} {
    set width 0
    dict for {part row} $::far_rows {
        set width [expr {max($width, [row_width [lindex $row 1]])}]
    }
    return $width
}

# Load rows of one side, far rows and cascode, stacked from y in the given order
proc draw_loads {side out cx y order} {
    global device far_rows
    set inner xp
    if {$side eq "n"} {set inner xn}
    set bottom $y
    foreach part $order {
        if {$part ne "C"} {
            lassign [dict get $far_rows $part] names keys gates
            set y [band ${side}${part}_b $y [list $inner vdd]]

            # The negative side is the positive one turned about the centre
            if {$side eq "n"} {
                set y [row $side $cx $y [lreverse $names] [lreverse $keys]]
            } else {
                set y [row $side $cx $y $names $keys]
            }
            set y [band ${side}${part}_a $y $gates]
            foreach name $names gate $gates {
                hook $side$name S ${side}${part}_b $inner
                hook $side$name D ${side}${part}_b vdd
                hook $side$name G ${side}${part}_a $gate
                hook $side$name R ${side}${part}_b vdd
            }
        } else {
            set y [band ${side}C_b $y {vbpc vdd}]
            set y [row $side $cx $y {lc} {load_casc}]
            set y [band ${side}C_a $y [list vbpc $out $inner]]
            hook ${side}lc G ${side}C_a vbpc
            hook ${side}lc GB ${side}C_b vbpc
            hook ${side}lc R ${side}C_b vdd

            # Alternating gate contacts leave no room under the stripes: bars inside the device
            set info $device(${side}lc)
            lassign [dict get $info fixed] fx1 fy1 fx2 fy2
            # The columns leave on the side of the output's own trunk
            set sign [expr {$side eq "n" ? -1 : 1}]
            set edge [expr {$side eq "n" ? $fx1 : $fx2}]
            set column_out [expr {[dict get $info x] + $edge + $sign * 0.8}]
            set column_inner [expr {$column_out + $sign * 1.0}]
            set height [expr {[lindex [dict get $info stripes] 0 2] - [lindex [dict get $info stripes] 0 1]}]
            set y_out [inbar ${side}lc S [expr {$height / 4.0}] $column_out]
            set y_inner [inbar ${side}lc D [expr {-$height / 4.0}] $column_inner]
            via 2 $column_out $y_out
            via 2 $column_inner $y_inner
            vwire metal3 $column_out $y_out [track_y ${side}C_a $out]
            vwire metal3 $column_inner $y_inner [track_y ${side}C_a $inner]
            via 2 $column_out [track_y ${side}C_a $out]
            via 2 $column_inner [track_y ${side}C_a $inner]
            reach ${side}C_a $out $column_out
            reach ${side}C_a $inner $column_inner
        }
    }

    # One well over all rows
    set half [expr {[far_width] / 2.0 + 0.8}]
    rect nwell [expr {$cx - $half}] [expr {$bottom + 0.2}] [expr {$cx + $half}] [expr {$y - 0.2}]
    return $y
}

# Common-mode amplifiers and the integrating capacitors, left edge x0, bottom y0
proc draw_dda {x0 y0} {
    global device

    # Input pairs and tails
    set names {fa1 fa2 fb1 fb2 fta ftb sa1 sa2 sb1 sb2 sta stb}
    set keys {fast_in fast_in fast_in fast_in fast_tail fast_tail slow_in slow_in slow_in slow_in slow_tail slow_tail}
    set cx [expr {$x0 + 6 + [row_width $keys] / 2.0}]
    set y [band N_b $y0 {vss fsa fsb ssa ssb fx vfast sx vslow}]
    set y [row d $cx $y $names $keys]
    set y [band N_a $y {vbd vcm sensep sensen}]
    foreach name $names \
        drain {fx vfast fx vfast fsa fsb sx vslow sx vslow ssa ssb} \
        gate {sensep vcm sensen vcm vbd vbd sensep vcm sensen vcm vbd vbd} \
        source {fsa fsa fsb fsb vss vss ssa ssa ssb ssb vss vss} {
        hook d$name D N_b $drain
        hook d$name S N_b $source
        hook d$name G N_a $gate
        hook d$name R N_b vss
    }

    # Diode and mirror loads
    set names {fdx fdy smx smy}
    set keys {fast_dio fast_load slow_load slow_load}
    set y [expr {$y + 1.0}]
    set well_bottom $y
    set y [band P_b $y {vdd fx vfast sx vslow}]
    set y [row d $cx $y $names $keys]
    set y [band P_a $y {fx vfast sx}]
    foreach name $names drain {fx vfast sx vslow} gate {fx vfast sx sx} {
        hook d$name D P_b $drain
        hook d$name S P_b vdd
        hook d$name G P_a $gate
        hook d$name R P_b vdd
    }
    set half [expr {[row_width $keys] / 2.0 + 0.8}]
    rect nwell [expr {$cx - $half}] [expr {$well_bottom + 0.2}] [expr {$cx + $half}] [expr {$y - 0.2}]

    # Join the bands and reach the trunks
    column fx [expr {$x0 + 1}] {N_b P_b P_a}
    column vfast [expr {$x0 + 2}] {N_b P_b P_a}
    column sx [expr {$x0 + 3}] {N_b P_b P_a}
    column vslow [expr {$x0 + 4}] {N_b P_b}
    to_trunk N_b vss vss_r
    to_trunk N_a vcm vcm_r
    to_trunk P_b vdd vdd_r
    to_trunk P_a vfast
    to_trunk P_b vslow

    # Port labels of the sense inputs and the tail bias
    foreach net {sensep sensen vbd} {
        set ty [track_y N_a $net]
        set xl [expr {$x0 + 5.0}]
        reach N_a $net $xl
        setbox $xl [expr {$ty - 0.15}] [expr {$xl + 0.3}] [expr {$ty + 0.15}]
        label $net c metal2
    }
    draw_tracks

    # Integrating capacitors, both from vslow to vss
    set y [expr {$y + 3.0}]
    foreach name {ci2 ci1} key {cap_2 cap_1} top {vslow vslow} bottom {vss_r vss_r} {
        device_width $key
        set info $device(probe_$key)
        lassign [dict get $info fixed] fx1 fy1 fx2 fy2
        set cxp [g [expr {$x0 + 8 - $fx1}]]
        set cyp [g [expr {$y - $fy1}]]
        place $name $key $cxp $cyp
        set ymid [g [expr {$cyp + ($fy1 + $fy2) / 4.0}]]
        set xleft [expr {$cxp + $fx1 + 0.5}]
        hwire metal4 $ymid $::trunk_x($top) $xleft 1.0
        via 3 $::trunk_x($top) $ymid
        trunk_reach $top $ymid
        lassign [dict get $info contact] kx1 ky1 kx2 ky2
        set kx [expr {$cxp + ($kx1 + $kx2) / 2.0}]
        set yabove [expr {$cyp + $fy2 + 1.5}]
        vwire metal4 $kx [expr {$cyp + $ky2 - 0.5}] [expr {$yabove + 0.5}] 0.6
        hwire metal4 $yabove $::trunk_x($bottom) [expr {$kx + 0.3}] 1.0
        via 3 $::trunk_x($bottom) $yabove
        trunk_reach $bottom $yabove
        set y [expr {$yabove + 3.0}]
    }
    return $y
}

# Dummy row of shorted devices along the array, tied to vss at a trunk
proc draw_dummies {p cx y count {column {}} {also {}}} {
    set names {}
    set keys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names dm$i
        lappend keys dummy
    }
    set y [band ${p}b $y {vss}]
    set y [row $p $cx $y $names $keys]
    set y [band ${p}a $y {vss}]
    foreach name $names {
        hook $p$name D ${p}b vss
        hook $p$name S ${p}b vss
        hook $p$name R ${p}b vss
        hook $p$name G ${p}a vss
    }
    if {$column eq {}} {
        to_trunk ${p}b vss
        to_trunk ${p}a vss
        if {$also ne {}} {to_trunk ${p}b vss $also}
    } else {
        reach ${p}b vss $column
        reach ${p}a vss $column
    }
    draw_tracks
    return $y
}

# Draw the core

set work [pwd]
load rufvga_core -silent
snap internal

# Array geometry: unit width from its widest row, with room for the inner columns
set pair_keys [concat cascode [lrepeat 8 pair_finger] cascode]
set pair_gaps [concat 0.6 [lrepeat 7 0.4] 0.6]
# The load unit's gate resistors lie flat, 1 um off the centre each way, and keep the tap ring's
# poly-to-diffusion spacing, so a longer resistor widens every unit
set widest [expr {max([row_width $pair_keys $pair_gaps], [row_width $switch_keys $switch_gaps],
    [row_width {tail rs tail} {0.9 0.9}], [lindex [device_width rgate] 1] + 1.8)}]
set unit_width [g [expr {$widest + 2 * ($unit_margin + 0.8)}]]
set trunk_pitch 1.0
set cell_gap [expr {6 * $trunk_pitch + 0.6}]
set array_width [expr {3 * $unit_width + 2 * $cell_gap}]
set cx 0.0
set array_left [expr {$cx - $array_width / 2.0}]
set array_right [expr {$cx + $array_width / 2.0}]

# Trunks in the two gaps of the array, each output nearest the centre with a free track beside
# it, and the amplifiers' trunks right of the array
set index 0
foreach left {outn {} vbn vbnc {} inn} right {outp {} vcm {} {} inp} {
    set offset [expr {$unit_width / 2.0 + 0.8 + $trunk_pitch * $index}]
    if {$left ne {}} {set trunk_x($left) [g [expr {$cx - $offset}]]}
    if {$right ne {}} {set trunk_x($right) [g [expr {$cx + $offset}]]}
    incr index
}

# The load biases run the whole height, so the supplies go between them and the loop nodes
set index 0
foreach key {vbp vss_r vbpc vdd_r vslow vcm_r vfast} {
    set trunk_x($key) [g [expr {$array_right + 9.0 + $index * 1.5}]]
    incr index
}

# Supply trunks along the left edge of the array, inside the side dummies, joined to the
# amplifiers' trunks below the array
set trunk_x(vss) [g [expr {$array_left - 0.7}]]
set trunk_x(vdd) [g [expr {$array_left - 1.7}]]

# Loads of the negative side, cascode row nearest the array
puts "rufvga_core: loads, negative side"
set y [draw_loads n outn $cx 0.0 {F2 F1 C}]
column xn [expr {$cx + [far_width] / 2.0 + 2.0}] {nF1_b nF2_b nC_a}
foreach band {nF1_b nF2_b nC_b} {to_trunk $band vdd}
foreach band {nF1_b nF2_b} {to_trunk $band vdd vdd_r}
to_trunk nC_a outn
foreach band {nC_a nC_b} {to_trunk $band vbpc}
foreach band {nF1_a nF2_a} {to_trunk $band vbp}
to_trunk nF1_a vslow
to_trunk nF2_a vfast
draw_tracks

# Dummies below the array
puts "rufvga_core: dummies"
lassign [device_width dummy] dummy_width dummy_height
set dummy_count [expr {int(ceil(($array_width + 16.0) / ($dummy_width + $device_gap)))}]
set y [draw_dummies db $cx [expr {$y + 1.0}] $dummy_count {} vss_r]

# Input units about the centre: codes 1, 3, 5 and 7 have their centroid on the load unit
array set position {
    0 {0 1} 1 {2 1} 2 {1 0} 3 {1 2} 4 {0 0} 5 {2 2} 6 {2 0} 7 {0 2}
}
set y [expr {$y + 1.0}]
set array_bottom $y
for {set r 0} {$r < 3} {incr r} {
    puts "rufvga_core: array row $r"
    set top $y
    for {set c 0} {$c < 3} {incr c} {
        set ox [expr {$array_left + $unit_width / 2.0 + $c * ($unit_width + $cell_gap)}]
        set p ld_
        set kind load
        foreach k {0 1 2 3 4 5 6 7} {
            if {$position($k) eq [list $c $r]} {set p u${k}_; set kind unit}
        }
        set top [expr {max($top, [draw_unit $p $kind $ox $y $r])}]
    }

    # Take each row bus to its trunk
    foreach net {vss vbn outn outp vbnc inp inn vcm} band {T_b T_a P_b P_b P_a S_b S_b S_b} {
        to_trunk r$r$band $net
    }

    # Strap vcm to the amplifiers' trunk in metal4 below the input trunks' ends
    if {$r == 0} {
        set ys [track_y r0T_b vss]
        hwire metal4 $ys $trunk_x(vcm) $trunk_x(vcm_r) 0.4
        foreach key {vcm vcm_r} {
            via 3 $trunk_x($key) $ys
            trunk_reach $key $ys
        }
    }
    draw_tracks
    set y [expr {$top + 0.2}]
}

# Dummies above the array
set array_top $y
set y [draw_dummies dt $cx $y $dummy_count]

# Dummies up both sides of the array, one a row, each side on its own vss column
puts "rufvga_core: side dummies"
foreach side {l r} sign {-1 1} {
    set xd [expr {$cx + $sign * ($array_width / 2.0 + 3.5)}]
    set xcol [expr {$cx + $sign * ($array_width / 2.0 + 6.5)}]
    set yd [expr {$array_bottom + 1.0}]
    set column_bands {dbb dba dtb dta}
    set k 0
    while {$yd + 8.0 < $array_top} {
        set yd [draw_dummies s$side${k}_ $xd $yd 1 $xcol]
        lappend column_bands s$side${k}_b s$side${k}_a
        incr k
    }
    foreach band {dbb dba dtb dta} {reach $band vss $cx}
    column vss $xcol $column_bands
}
draw_tracks

# Loads of the positive side, mirrored
puts "rufvga_core: loads, positive side"
set y [draw_loads p outp $cx [expr {$y + 1.0}] {C F1 F2}]
# The xp column stays left of the vdd trunk, which comes up to these bands too
column xp [expr {min($cx - [far_width] / 2.0 - 2.0, $trunk_x(vdd) - 1.0)}] {pF1_b pF2_b pC_a}
foreach band {pF1_b pF2_b pC_b} {to_trunk $band vdd}
to_trunk pC_a outp
foreach band {pC_a pC_b} {to_trunk $band vbpc}
foreach band {pF1_a pF2_a} {to_trunk $band vbp}
to_trunk pF1_a vslow
to_trunk pF2_a vfast
draw_tracks

# Common-mode amplifiers beside the right trunks, drawn last
# The capacitor wires cross the right trunks in metal4, so the block stays above the vcm strap.
puts "rufvga_core: common-mode amplifiers"
draw_dda [expr {$trunk_x(vfast) + 4.0}] [expr {$array_bottom + 10.0}]

draw_trunks

# Label the ports on their trunks
foreach key {inp inn vcm vbn vbnc vbp vbpc vdd vss outp outn} {
    set ys [lsort -real [dict get $trunk_ys $key]]
    set ym [g [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
    setbox [expr {$trunk_x($key) - 0.15}] [expr {$ym - 0.15}] [expr {$trunk_x($key) + 0.15}] [expr {$ym + 0.15}]
    label $key c [trunk_layer $key]
}

# Write the layout
select top cell
puts "rufvga_core: bounding box [box values]"
write_block rufvga_core $work
puts "rufvga_core: wrote $work/rufvga_core.gds"
quit -noprompt
