# rufvga bias layout

# Device sizes, as in the schematic. The replica mirror xpra (W 15, three fingers) is drawn as
# three W 5 devices, so that its fingers interleave with the other mirror outputs.
array set size {
    pmirror  {pfet 4    1    1}
    pmirror5 {pfet 5    1    1}
    preplica {pfet 45.8 0.5  6}
    pcasc    {pfet 5.4  0.25 1}
    pdiode   {pfet 1.4  0.25 1}
    nmirror  {nfet 2    1    1}
    ndiode   {nfet 1.07 1    1}
    npair    {nfet 3    0.18 1}
    ntail    {nfet 6    0.5  1}
    tsink    {nfet 1.4  2.8  1}
    tcasc    {nfet 0.42 0.5  1}
    rnc      {res_0p35 52}
    rpc      {res_0p35 26}
    rtrim    {res_0p35 36}
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set bare_keys {pmirror pmirror5 preplica pcasc pdiode nmirror ndiode npair ntail tsink tcasc}

# Label a pin on a metal3 rectangle
proc edge_pin {name x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
}

# Take a band's track out to a pin on the left or right edge
proc side_pin {name band x half} {
    set y [track_y $band $name]
    reach $band $name $x
    reach $band $name $::trunk_x($name)
    via 2 $x $y
    edge_pin $name [expr {$x - 0.4}] [expr {$y - $half}] [expr {$x + 0.4}] [expr {$y + $half}]
}

# Join a trunk to a pin on the left edge in metal2, at a height where no track runs
proc stub_pin {name y} {
    global trunk_x
    hwire metal2 $y 0.2 [expr {$trunk_x($name) + 0.2}]
    via 2 0.4 $y
    via 2 $trunk_x($name) $y
    trunk_reach $name $y
    edge_pin $name 0.0 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}]
}

# Place a row of bare devices between two bands in one tap ring; returns the ring's top
proc ring_row {p type cx y names keys gaps below above tie_net} {
    set half [expr {[row_width $keys $gaps] / 2.0 + 0.8}]
    set bottom $y
    set y [band ${p}_b [expr {$y + 0.3}] $below]
    set y [row $p $cx $y $names $keys $gaps]
    set y [band ${p}_a $y $above]
    set top [expr {$y + 0.3}]
    tap_ring $type [expr {$cx - $half}] $bottom [expr {$cx + $half}] $top
    tie [expr {$cx - $half}] $bottom ${p}_b $tie_net
    tie [expr {$cx + $half}] $bottom ${p}_b $tie_net
    return $top
}

# Hook up a row: left stripes, right stripes and gates
proc hook_row {p names drains sources gates} {
    foreach name $names drain $drains source $sources gate $gates {
        hook $p$name D ${p}_b $drain
        hook $p$name S ${p}_b $source
        hook $p$name G ${p}_a $gate
    }
}

# Lay a resistor flat above a band of its end nets, and tie its guard ring up to vss
proc resistor_row {name key cx y left right} {
    global device
    lassign [device_width $key] w h
    set y [band ${name}_b $y [list $left $right]]
    place $name $key $cx [g [expr {$y + 0.3 + $w / 2.0}]] 1
    hook $name B ${name}_b $left
    hook $name A ${name}_b $right
    set top [expr {$y + 0.3 + $w}]
    set y [band ${name}_a [expr {$top + 0.1}] {vss}]

    # Tie the ring on its upper side, the only one with metal1
    set ring_y [expr {[dict get $device($name) y] + $w / 2.0}]
    foreach x [list [expr {$cx - 6.0}] [expr {$cx + 6.0}]] {
        vwire metal1 $x $ring_y [track_y ${name}_a vss]
        via 1 $x [track_y ${name}_a vss]
        reach ${name}_a vss $x
    }
    return $y
}

# Draw the bias

set work [pwd]
load rufvga_bias -silent
snap internal


# Set the trunks on the left, those of the top pins 2 um apart
set index 0
foreach net {vss vdd iref vcm dnc vbn dpc vbnc vpm vbp vbt vbpc vbtc vbd} {
    set trunk_x($net) [g [expr {1.6 + $index * 1.0}]]
    incr index
}
set cx 37.0
set rx 30.0

# Place the poly resistors flat, the longest at the bottom
puts "rufvga_bias: resistors"
set y [resistor_row rnc rnc $rx -0.3 dnc vss]
set y [resistor_row rtr rtrim $rx $y vbt vbtc]
set y [resistor_row rpc rpc $rx $y dpc vdd]
foreach {band nets} {rnc_b {dnc vss} rnc_a vss rtr_b {vbt vbtc} rtr_a vss rpc_b {dpc vdd} rpc_a vss} {
    foreach net $nets {to_trunk $band $net}
}
draw_tracks

# Place the trim bias unit cells, each sink beside its cascode, dummies at the ends
puts "rufvga_bias: trim cells"
set names {dl s0 c0 s1 c1 s2 c2 s3 c3 dr}
set keys {tsink tsink tcasc tsink tcasc tsink tcasc tsink tcasc tsink}
set y [ring_row t p $cx [expr {$y + 0.6}] $names $keys [lrepeat 9 0.6] \
    {vss tbm0 tbm1 tbm2 tbm3 vbt} {vbt vbtc vss} vss]
hook_row t $names \
    {vss vss tbm0 vss tbm1 vss tbm2 vss tbm3 vss} \
    {vss tbm0 vbt tbm1 vbt tbm2 vbt tbm3 vbt vss} \
    {vss vbt vbtc vbt vbtc vbt vbtc vbt vbtc vss}
foreach {band net} {t_b vss t_b vbt t_a vbt t_a vbtc t_a vss} {to_trunk $band $net}
draw_tracks

# Interdigitate the reference mirror between dummies; the DDA tail and cascode diodes follow
puts "rufvga_bias: nmos mirror"
set names {dl npm nref npc dr nbd nnc}
set keys {nmirror nmirror nmirror nmirror nmirror nmirror ndiode}
set y [ring_row m p $cx [expr {$y + 0.6}] $names $keys {0.6 0.6 0.6 0.6 1.2 1.2} \
    {vss iref vpm vbpc vbd vbnc dnc} {iref vbd vbnc vss} vss]
hook_row m $names \
    {vss vpm iref vbpc vss vbd vbnc} \
    {vss vss vss vss vss vss dnc} \
    {vss iref iref iref vss vbd vbnc}
foreach net {vss iref vpm vbpc vbd vbnc dnc} {to_trunk m_b $net}
foreach net {iref vbd vbnc vss} {to_trunk m_a $net}
draw_tracks

# Place the replica half-units mirrored about the centre, dummies at the ends
puts "rufvga_bias: replicas"
set names {dl nta nra nrb ntb dr}
set keys {ntail ntail npair npair ntail ntail}
set y [ring_row r p $cx [expr {$y + 0.6}] $names $keys [lrepeat 5 0.6] \
    {vss sra srb vbn vbp} {vbn vcm vss} vss]
hook_row r $names \
    {vss vss sra vbp srb vss} \
    {vss sra vbn srb vss vss} \
    {vss vbn vcm vcm vbn vss}
foreach net {vss vbn vbp} {to_trunk r_b $net}
foreach net {vbn vcm vss} {to_trunk r_a $net}
draw_tracks

# Spread the replica mirror's three fingers over the PMOS mirror row
puts "rufvga_bias: pmos mirror"
set well_bottom [expr {$y + 1.8 - 0.265}]
set names {dl ra1 pbd ppm ra2 pnc ptr ra3 dr}
set keys {pmirror pmirror5 pmirror pmirror pmirror5 pmirror pmirror pmirror5 pmirror}
set well_half [expr {[row_width $keys [lrepeat 8 0.6]] / 2.0 + 0.8}]
set y [ring_row q n $cx [expr {$y + 1.8}] $names $keys [lrepeat 8 0.6] \
    {vdd vpm vbn vbd vbnc vbtc} {vpm vdd} vdd]
hook_row q $names \
    {vdd vbn vbd vpm vbn vbnc vbtc vbn vdd} \
    {vdd vdd vdd vdd vdd vdd vdd vdd vdd} \
    {vdd vpm vpm vpm vpm vpm vpm vpm vdd}
foreach net {vdd vpm vbn vbd vbnc vbtc} {to_trunk q_b $net}
foreach net {vpm vdd} {to_trunk q_a $net}
draw_tracks

# Place the replica load under its cascode, and the load cascode's diode
puts "rufvga_bias: replica load"
set names {prb pcb ppc}
set keys {preplica pcasc pdiode}
set y [ring_row s n $cx [expr {$y + 0.6}] $names $keys {1.2 1.2} \
    {vdd xrb vbp vbpc dpc} {vbp vbpc} vdd]
hook_row s $names {vdd xrb dpc} {xrb vbp vbpc} {vbp vbpc vbpc}
foreach net {vdd vbp vbpc dpc} {to_trunk s_b $net}
foreach net {vbp vbpc} {to_trunk s_a $net}
draw_tracks

# Join the wells of both PMOS rows; the mirror row is the wider
rect nwell [expr {$cx - $well_half - 0.265}] $well_bottom [expr {$cx + $well_half + 0.265}] [expr {$y + 0.265}]

# Put the supply pins on their tracks, and iref and vcm beside the replica load, where no track
# comes near the left edge
side_pin vss rnc_a 0.4 1.0
side_pin vdd s_b 0.4 1.0
draw_tracks
set y_iref [track_y s_a vbp]
stub_pin iref $y_iref
stub_pin vcm [expr {$y_iref - 2.4}]

# Put the top and right pins on the bounding box
select top cell
lassign [box values] bx1 by1 bx2 by2
set top [g [expr {$by2 / 200.0 + 0.3}]]
set right [g [expr {$bx2 / 200.0}]]
foreach net {vbn vbnc vbp vbpc vbd} {
    trunk_reach $net [expr {$top - 0.3}]
    edge_pin $net [expr {$trunk_x($net) - 0.3}] [expr {$top - 0.6}] [expr {$trunk_x($net) + 0.3}] $top
}
foreach net {vbt vbtc} band {t_a rtr_b} {
    side_pin $net $band [expr {$right - 0.4}] 0.3
}
draw_tracks
draw_trunks

# Write the layout
select top cell
puts "rufvga_bias: bounding box [box values]"
write_block rufvga_bias $work
puts "rufvga_bias: wrote $work/rufvga_bias.gds"
quit -noprompt
