# rufvga comparator layout

# Device sizes, as in the schematic, one finger a device so that pairs interleave
array set size {
    tg_n    {nfet 0.42 0.15 1}
    tg_p    {pfet 2    0.15 1}
    pre     {nfet 5    0.75 1}
    cas     {nfet 4    0.18 1}
    enable  {nfet 4    0.18 1}
    second  {nfet 4    1    1}
    latch_in {nfet 4   0.25 1}
    latch_n {nfet 2    0.18 1}
    latch_p {pfet 2    0.15 1}
    reset   {pfet 1    0.15 1}
    r_qload {res_0p69 10.5}
    r_load  {res_1p41 22.335}
    r_tail  {res_1p41 21.75}
    r_deg   {res_1p41 21}
    r_qtail {res_0p69 10.335}
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Resistors share one tap ring
set bare_keys {r_qload r_load r_tail r_deg r_qtail}

# Join the segments of a resistor in series, alternately at their top and bottom ends
# This belongs with the shared procedures once another block draws long resistors.
proc chain {names} {
    global device
    set end top
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set xa [expr {[dict get $device($a) x] + [lindex [dict get $device($a) $end] 0 0]}]
        set xb [expr {[dict get $device($b) x] + [lindex [dict get $device($b) $end] 0 0]}]
        set y [expr {[dict get $device($a) y] + [lindex [dict get $device($a) $end] 0 1]}]
        rect metal1 [expr {$xa - 0.15}] [expr {$y - 0.17}] [expr {$xb + 0.15}] [expr {$y + 0.17}]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}

# Hook a row of devices: each entry is name, drain, gate, source and ring net
proc hook_row {entries low high} {
    foreach {name drain gate source ring} $entries {
        hook $name D $low $drain
        hook $name S $low $source
        hook $name G $high $gate
        hook $name R $low $ring
    }
}

# Well over a row of pfets
proc row_well {first last} {
    global device
    set x1 [expr {[dict get $device($first) x] + [lindex [dict get $device($first) fixed] 0] - 0.3}]
    set x2 [expr {[dict get $device($last) x] + [lindex [dict get $device($last) fixed] 2] + 0.3}]
    set y1 [expr {[dict get $device($first) y] + [lindex [dict get $device($first) fixed] 1] - 0.3}]
    set y2 [expr {[dict get $device($first) y] + [lindex [dict get $device($first) fixed] 3] + 0.3}]
    rect nwell $x1 $y1 $x2 $y2
}

set work [pwd]
load rufvga_comp -silent
snap internal

# Columns: the inp side on the right, the inn side mirrored on the left
set index 0
foreach left {gn pp srcn qn xn qs} right {gp pn srcp qp xp pt} {
    set column_x($left) [expr {-29.5 - $index}]
    set column_x($right) [expr {29.5 + $index}]
    incr index
}
set column_x(qt) 35.5
set column_x(cmp_en) 37.75
set column_x(vss) -36.0
set column_x(vdd) -37.5
set left_edge -38.0

# Clock gating, output buffers and SR latch in one row of kit cells
# A tap cell stands between every two cells, so that the pins' columns keep metal3 spacing.
puts "rufvga_comp: kit cells"
set band_bottom [band BB 0.8 {cmp_en latchclk}]
set row_y 2.4
set row_x -9.685
set x $row_x
set cells {enbar inv_1 gate nor2_1 clkbuf buf_2 bufp inv_1 latqb nor2_1 latq nor2_1 bufn inv_1 out buf_2}
set widths {inv_1 1.38 nor2_1 1.38 buf_2 1.84}
set index 0
foreach {name cell} $cells {
    stdcell tapvpwrvgnd_1 tap$index $x $row_y
    set x [expr {$x + 0.46}]
    stdcell $cell $name $x $row_y
    set cell_x($name) $x
    set x [expr {$x + [dict get $widths $cell]}]
    incr index
}
stdcell tapvpwrvgnd_1 tap$index $x $row_y
set row_right [expr {$x + 0.46}]

# Tracks over the cells, between the rails
foreach track {s0 s1 s2} offset {0.7 1.3 1.9} {
    foreach net {cmp_en enb clk raw latchclk op set q qb reset on cmp} {
        dict set bands $track $net [g [expr {$row_y + $offset}]]
    }
}

# Pins of the kit cells (li1) to their tracks
foreach {name px py track net} {
    enbar 0.485 1.195 s1 cmp_en   enbar 0.935 1.185 s2 enb
    gate  0.26  1.2   s2 enb      gate  1.12  1.2   s1 clk      gate  0.68 0.6  s0 raw
    clkbuf 0.2625 1.17 s0 raw     clkbuf 1.23 1.2   s1 latchclk
    bufp  0.485 1.195 s2 op       bufp  0.935 1.185 s1 set
    latqb 0.26  1.2   s0 q        latqb 1.12  1.2   s1 set      latqb 0.68 0.6  s2 qb
    latq  0.26  1.2   s2 qb       latq  1.12  1.2   s1 reset    latq  0.68 0.6  s0 q
    bufn  0.485 1.195 s2 on       bufn  0.935 1.185 s1 reset
    out   0.2625 1.17 s0 q        out   1.23  1.2   s1 cmp
} {
    tie [g [expr {$cell_x($name) + $px}]] [g [expr {$row_y + $py}]] $track $net
}

# Kit cell exits: clock, enable and output down to the bottom edge, the rest up
set std_x(cmp_en) [g [expr {$cell_x(enbar) + 0.485}]]
set std_x(clk) [g [expr {$cell_x(gate) + 1.12}]]
set std_x(cmp) [g [expr {$cell_x(out) + 1.23}]]
set std_x(enb) [g [expr {$cell_x(gate) - 0.32}]]
set std_x(latchclk) [g [expr {$cell_x(clkbuf) + 1.23}]]
set std_x(op) [g [expr {$cell_x(bufp) + 0.485}]]
set std_x(on) [g [expr {$cell_x(bufn) + 0.485}]]
column cmp_en $std_x(cmp_en) {s1 BB} 0.2 0.2
column clk $std_x(clk) {s1} 0.2 0.2
column cmp $std_x(cmp) {s1} 0.2 0.2

# Rails to the supply trunks
set rail_top [expr {$row_y + 2.72}]
hwire metal1 $row_y $column_x(vss) $row_x 0.48
hwire metal1 $rail_top $column_x(vdd) $row_x 0.48
stack 1 3 $column_x(vss) $row_y
stack 1 3 $column_x(vdd) $rail_top

# Latch nmos: input pair mirrored about the tail, cross-coupled pair outside it
puts "rufvga_comp: latch"
set y [band L1_b [expr {$rail_top + 1.0}] {vss - xn on tail op xp}]
set y [row "" 0 $y {l1dl lnn inn0 inn1 tail inp0 inp1 lnp l1dr} \
    {latch_n latch_n latch_in latch_in enable latch_in latch_in latch_n latch_n}]
set y [band L1_a $y {qn on latchclk op qp - vss}]
hook_row {
    l1dl vss vss vss vss   lnn on op xn vss   inn0 xn qn tail vss   inp0 xp qp tail vss
    tail tail latchclk vss vss   inp1 xp qp tail vss   inn1 xn qn tail vss
    lnp op on xp vss   l1dr vss vss vss vss
} L1_b L1_a

# Latch pmos and reset switches, mirrored
set y [band L2_b [expr {$y + 0.6}] {vdd - xn on - op xp}]
set y [row "" 0 $y {l2dl rxn ron lpn lpp rop rxp l2dr} \
    {latch_p reset reset latch_p latch_p reset reset latch_p}]
set y [band L2_a $y {on latchclk op - vdd}]
hook_row {
    l2dl vdd vdd vdd vdd   rxn xn latchclk vdd vdd   ron on latchclk vdd vdd
    lpn on op vdd vdd   lpp op on vdd vdd   rop op latchclk vdd vdd
    rxp xp latchclk vdd vdd   l2dr vdd vdd vdd vdd
} L2_b L2_a
row_well l2dl l2dr

# Latch nodes and clock up from the kit cells
column op $std_x(op) {s2 L1_b L1_a L2_b L2_a}
column on $std_x(on) {s2 L1_b L1_a L2_b L2_a}
column latchclk $std_x(latchclk) {s1 BB}
column latchclk 0 {BB L1_a L2_a}

# Second stage, its pair mirrored between dummies, and the two enable switches
puts "rufvga_comp: second stage"
set y [band Q_b [expr {$y + 0.6}] {vss - qn qs qp - pt qt}]
set y [row "" 0 $y {pen qdl qinp qinn qdr qen} {enable second second second second enable} \
    {2.0 1.2 1.2 1.2 2.0}]
set y [band Q_a $y {vss - pp cmp_en pn}]
hook_row {
    pen pt cmp_en vss vss   qdl vss vss vss vss   qinp qn pp qs vss
    qinn qp pn qs vss   qdr vss vss vss vss   qen qt cmp_en vss vss
} Q_b Q_a

# Resistors: loads outside, tails inside, both mirrored about the second tail
puts "rufvga_comp: resistors"
set names {}
set keys {}
foreach {prefix key count} {qlp r_qload 8 ldn r_load 6 tln r_tail 4 dgl r_deg 1 qt r_qtail 3
                            dgr r_deg 1 tlp r_tail 4 ldp r_load 6 qln r_qload 8} {
    for {set i 0} {$i < $count} {incr i} {
        lappend names $prefix$i
        lappend keys $key
    }
}
set ring_bottom [expr {$y + 0.8}]
set y [band R_b [expr {$ring_bottom + 0.4}] {vss vdd qn pp srcn qs srcp pn qp pt}]
set y [row "" 0 [expr {$y + 0.6}] $names $keys [lrepeat [expr {[llength $names] - 1}] 0.6]]
set y [band R_a [expr {$y + 0.6}] {degm qt}]
set ring_top [expr {$y + 0.4}]
set ring_half [g [expr {[row_width $keys [lrepeat [expr {[llength $names] - 1}] 0.6]] / 2.0 + 1.2}]]
tap_ring p -$ring_half $ring_bottom $ring_half $ring_top
tie -$ring_half $ring_bottom R_b vss
tie $ring_half $ring_bottom R_b vss

foreach group {{qlp 8} {ldn 6} {tln 4} {qt 3} {tlp 4} {ldp 6} {qln 8}} {
    lassign $group prefix count
    set chain {}
    for {set i 0} {$i < $count} {incr i} {lappend chain $prefix$i}
    chain $chain
}
foreach {name end net} {
    qlp0 B vdd  qlp7 B qn  ldn0 B vdd  ldn5 B pp  tln0 B pt  tln3 B srcn  dgl0 B srcn  dgl0 A degm
    qt0 B qs  qt2 A qt
    dgr0 B srcp  dgr0 A degm  tlp0 B srcp  tlp3 B pt  ldp0 B pn  ldp5 B vdd  qln0 B qp  qln7 B vdd
} {
    hook $name $end [expr {$end eq "A" ? "R_a" : "R_b"}] $net
}

# Preamplifier: pair interleaved ABBAABBA between the cascodes, dummies at the ends
puts "rufvga_comp: preamplifier"
set y [band P_b [expr {$ring_top + 0.8}] {vss pp cp srcn - srcp cn pn}]
set y [row "" 0 $y {pdl cn0 cn1 m0 m1 m2 m3 m4 m5 m6 m7 cp0 cp1 pdr} \
    {pre cas cas pre pre pre pre pre pre pre pre cas cas pre}]
set y [band P_a $y {gn cmp_en gp vss}]
hook_row {
    pdl vss vss vss vss   cn0 pp cmp_en cp vss   cn1 pp cmp_en cp vss
    m0 cp gn srcn vss   m1 cn gp srcp vss   m2 cn gp srcp vss   m3 cp gn srcn vss
    m4 cp gn srcn vss   m5 cn gp srcp vss   m6 cn gp srcp vss   m7 cp gn srcn vss
    cp0 pn cmp_en cn vss   cp1 pn cmp_en cn vss   pdr vss vss vss vss
} P_b P_a

# Input switches, mirrored, pmos in one well
puts "rufvga_comp: input switches"
set y [band T_b [expr {$y + 0.6}] {vss vdd inn gn - gp inp}]
set y [row "" 0 $y {tgnn tgnp tgpp tgpn} {tg_n tg_p tg_p tg_n} {2.0 1.2 2.0}]
set y [band T_a $y {cmp_en enb}]
hook_row {
    tgnn inn cmp_en gn vss   tgnp inn enb gn vdd   tgpp inp enb gp vdd   tgpn inp cmp_en gp vss
} T_b T_a
row_well tgnp tgpp
set top [g [expr {$y + 1.0}]]

# Columns between the rows
foreach net {gn gp} {column $net $column_x($net) {T_b P_a}}
foreach net {pp pn} {column $net $column_x($net) {P_b R_b Q_a}}
foreach net {srcn srcp} {column $net $column_x($net) {P_b R_b}}
foreach net {qn qp} {column $net $column_x($net) {R_b Q_b L1_a}}
foreach net {xn xp} {column $net $column_x($net) {L1_b L2_b}}
column qs $column_x(qs) {Q_b R_b}
column pt $column_x(pt) {Q_b R_b}
column qt $column_x(qt) {Q_b R_a}
column cmp_en $column_x(cmp_en) {BB Q_a P_a T_a}
column enb $std_x(enb) {s2 T_a}
column inn -6.5 {T_b} [expr {$top - 0.2}] [expr {$top - 0.2}]
column inp 6.5 {T_b} [expr {$top - 0.2}] [expr {$top - 0.2}]

# Supply trunks
column vss $column_x(vss) {L1_b L1_a Q_b Q_a R_b P_b P_a T_b} $row_y $row_y
column vdd $column_x(vdd) {L2_b L2_a R_b T_b} $rail_top $rail_top
draw_tracks
vwire metal3 $column_x(vdd) [expr {$rail_top - 0.3}] [track_y T_b vdd] 1.0
vwire metal3 $column_x(vss) [expr {$row_y - 0.3}] [track_y T_b vss] 1.0

# Pins: inputs on the top edge, clock, enable and decision on the bottom edge, supplies on the left
puts "rufvga_comp: pins"
pin inn metal3 -6.5 [expr {$top - 0.3}] 0.3
pin inp metal3 6.5 [expr {$top - 0.3}] 0.3
foreach net {clk cmp_en cmp} {pin $net metal3 $std_x($net) 0.3 0.3}
rect metal3 $left_edge [expr {$row_y - 1.0}] [expr {$column_x(vss) + 0.5}] [expr {$row_y + 1.0}]
label vss c metal3
set middle [g [expr {($rail_top + $top) / 2.0}]]
rect metal3 $left_edge [expr {$middle - 1.0}] [expr {$column_x(vdd) + 0.5}] [expr {$middle + 1.0}]
label vdd c metal3

# Write the layout
select top cell
puts "rufvga_comp: bounding box [box values]"
write_block rufvga_comp $work
puts "rufvga_comp: wrote $work/rufvga_comp.gds"
quit -noprompt
