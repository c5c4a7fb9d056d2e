Design failures
===============

Each failure met while the circuit and its layout were brought up, with its cause and its fix. Figures are from
the schematic, run by ``signoff sim`` at the corner named, unless they say that they come from the extracted core.

Amplifier
---------

Outputs stuck at 0.27 V
   The first core simulation had both outputs near 0.27 V at tt. The DDA tail line vbd had no driver in the
   bias block, so neither CMFB loop had current. vbd now has its own diode fed from the PMOS mirror, which also
   keeps the DDAs off the iref pin.

Gain 1.5 dB low at code 0
   At tt the gain at code 0 was -1.46 dB. The fixed PMOS load sat at Vsd 0.2 V, at the edge of saturation, and
   its L 0.15 cascode had a gm/gds near 7, so the load stack alone gave G_out near 16 % of Gm_u. The cascode
   went to L 0.25 and the cascode bias now leaves 0.35 V across the fixed load, which brought the gain at code
   0 to -0.30 dB.

Bandwidth 254 MHz at ss_hot
   With the copy of the input stage at code 7 as the load, the -3 dB bandwidth at ss_hot was 254 MHz. Removing
   the copy raised it to 678 MHz, so the copy's input, its select switches above all, was more than half of the
   output capacitance. The select pfet went from 4 um to 3 um and the nfet from 2 um to 0.5 um (the nfet
   hardly conducts at 1.1 V), and Rs was lowered from about 0.97 to 0.85 kOhm. The bandwidth at ss_hot is now
   315 MHz.

HD3 at ss_cold
   With 2 um select pfets the third harmonic at ss_cold was -34.0 dBc, against -35. The weak pfet of the load
   unit's select switch, in series with the gate, adds distortion at the cold corner. A 3 um pfet gives -35.7
   dBc. Larger pfets or a larger Rs trade directly against the bandwidth at ss_hot.

Headroom at the slow corners
   The headroom row (smallest Vds - Vdsat of the units, loads and DDAs at code 0 with 75 mV a side) is missed
   at ss_hot, where the PMOS load cascode leaves saturation at +75 mV because the fixed load and its cascode
   share 0.525 V at 1.7 V, and at ss_cold, where the slow DDA pairs and tails leave it. Three attempts were
   run on ss_hot, with the ac and headroom benches at tt and ss_hot. As built, with 0.35 V across the fixed
   load: -62 mV at ss_hot, +29 mV at tt. With 0.30 V across it: -23 mV at ss_hot, but the fixed load then
   leaves saturation at tt (-22 mV) and the gain at code 0 falls to -0.51 dB. With 0.30 V, the fixed load
   widened from 300 to 450 um and the cascode from 150 to 200 um: -6.7 mV at ss_hot and +2.8 mV at tt, but
   the bandwidth at ss_hot falls to 303 MHz. None was adopted then, and the row stayed on the pending list. After the repairs of the
   slow DDA the row reads -63.1 mV at ss_hot (the load cascode) and -21.7 mV at ss_cold (the slow DDA's input),
   from the CI run at commit 72d43a4. The fourth attempt came after the select switches moved into their vcm
   well, which gave back the bandwidth that the third had cost. The fixed load went to W 450 and the cascode
   to W 200 with their replica in the bias scaled alike, and the cascode bias resistor from 36.7 to 26 um
   (near 0.21 V across the fixed load at tt and ss_cold). The fast DDA's inputs went to W 6 in two fingers,
   so the tails keep their Vds at ss_hot, its fx diode to W 24, and the slow DDA's mirror to W 8 L 1, so the
   sense inputs stay saturated at ss_cold; the trim load went to W 120, which keeps it out of triode at
   ff_cold. The row then reads 33.8 mV at tt, 21.6 mV at ss_hot, 32.5 mV at ss_cold and 16.9 mV at ff_cold
   (``signoff sim`` of the headroom bench at the four corners), and on the extracted core the lowest
   bandwidth is 344.1 MHz at ss_hot and 385.2 MHz at ss_cold, HD3 at ff_cold -40.4 dBc and the noise at code 7
   at ss_hot 8.35 nV/rtHz (``signoff sim`` of the ac, hd3 and noise benches at single corners).

Low-threshold mirror in the slow DDA
   Between the third and the fourth headroom attempt the slow DDA's mirror was tried with pfet_01v8_lvt
   devices, whose low Vsg kept the sense inputs saturated at ss_cold. The mirror then differed in device type
   from the loads it compares against, and the output common mode after start-up sat about 10 mV low
   (1.088 V at ss_cold against near 1.101 V). A regular pfet of W 8 L 1 gives the same headroom without the
   offset, and was kept.

Headroom bench after the tails moved
   When the tails and the source resistor moved from the transconductor into the unit and the load unit, the
   headroom bench still probed the tails under the transconductor's instance, where they no longer are. The
   bench now walks the units and probes the pair and cascodes under ``xgm`` and the tails in the unit itself.

Slow DDA out of saturation at ss_cold
   At ss_cold the trim part of the PMOS load (W 40) needed 1.35 V of Vsg, which held the slow loop's control
   node at 0.35 V. The L 4 input pair had its sources at 0.27 V, which left 80 mV across ``xsa2`` against a
   Vdsat of 136 mV. The DC loop gain was 29.5 dB, and under mismatch the output common mode fell below
   1.075 V on 4 of 20 seeds at ss_cold. The trim part is now W 100, which raises the node to 0.445 V, and
   the slow DDA has W 0.5 L 2 inputs and a W 2 L 2 mirror: 52.8 dB, and 1.0944 to 1.1150 V over 20 seeds.

Load unit select switch
   The always-on transmission gate in series with each gate of the load unit carried the whole output swing
   and set HD3 at ss_cold (-35.7 dBc). It is replaced by a res_high_po_0p35 in each gate lead. The
   resistor's lag of the load current raises the bandwidth, so it was lengthened from 4.4 to 9 um (about
   8 kOhm) once the real next-stage load was in place, with no peaking at any corner or code.

Bandwidth lost to the real next-stage load
   Loading the outputs with a second core, with its input bus, and adding 15 fF a side for the top's output
   wiring took the schematic bandwidth at ss_hot from 327.6 to 304.0 MHz. The longer gate resistor of the
   load unit brought it back to 362 MHz.

ss_cold as the slowest corner
   With 3 um select pfets the bandwidth at ss_cold fell to 309.5 MHz once the load unit's switch was gone,
   because the signal pfet at 1.1 V is near its threshold there and its on-resistance with the pair's gate
   makes a pole. The vcm pfets, which only hold an idle gate, went to 1 um (326 MHz) and the signal pfets to
   4 um (345 MHz on the schematic, at a cost of 12 MHz at ss_hot). Narrower unit cascodes and a 1.5 um
   pfet both lost bandwidth, and a shorter Rs bought bandwidth for 3 dB of HD3, so neither was kept.

Bandwidth at ss_cold with the drawn core
   With the extracted core and a second extracted core as the load, the bandwidth at ss_cold fell to 270 MHz at
   code 7, against 345 MHz on the schematic, because the drawn wiring is two to three times the schematic's
   estimate and the select pfet's on-resistance is highest at that corner. Code 0 also peaked by 0.68 dB at
   126 MHz. The disabled units' gates, held at vcm by 1 um pfets that are near threshold at ss_cold, picked up
   the input bus through about 2.4 fF of wiring each. Signal pfets of 5 um, vcm pfets of 2 um and Rs of 1.9 um
   give 304 MHz at ss_cold, 339 MHz at ss_hot and 0.15 dB of peaking on the extracted core, for 1.7 dB of HD3
   at ff_cold (-37.2 dBc). A 6 um signal pfet gave 311 MHz at ss_cold but only 329 MHz at ss_hot, and a 3 um
   vcm pfet removed the peaking but cost 11 MHz at ss_cold.

Select pfets' wells at vdd
   ``make crossings`` at commit 9603985 gave 261.6 MHz of bandwidth at ss, 1.9 V, -40 C, against 300 MHz, and
   the extracted core read 304.5 MHz at ss_cold. The signal pfet of each select switch passes 1.1 V with its
   n-well at vdd, so at 1.9 V the body effect raised its threshold while its gate drive stayed at 1.1 V, and
   its on-resistance with the pair's gate made the pole. With the 32 select pfets' bulk moved to vcm in the
   extracted netlist alone, the bandwidth there was 410.6 MHz. The pfets now sit in an n-well tied to vcm in
   the schematic and the layout script, and shrank to 4 um (signal) and 1.5 um (vcm), since the pole they
   were sized against is gone: 398.6 MHz at ss, 1.9 V, -40 C and 385.2 MHz at ss_cold on the extracted core
   (``signoff sim`` of the ac bench, commit 71debd5). vcm now carries the wells, 168.5 fF on the net.

Gain under mismatch at the 1.7 V, 100 C crossings
   At commit 9603985 the worst gain error over five seeds was 1.0052 dB at ff, 1.7 V, 100 C and 1.0183 dB at
   ss, 1.7 V, 100 C with low passives, against 1.0 dB, and 0.986 dB at ss_hot over 20 seeds. The error was
   mostly systematic, -0.33 dB at tt and -0.63 dB at ss_hot, from the output conductance against Gm_u. The
   load unit, which carries the whole output swing, now has a quarter more tail current and a longer Rs at
   about the same Gm, and the input units a shorter Rs, which centres the error. With the fourth headroom
   attempt also in place, the worst seed reads at most 0.242 dB at tt and ss_hot and
   0.617 dB at ff, 1.7 V, 100 C over 20 seeds (``signoff sim`` of the ac bench, commit 71debd5), and 0.336 dB at
   ss, 1.7 V, 100 C with low passives over five (``make crossings``, commit 71debd5).

Pair threshold at L 0.15
   nfet_01v8 at L 0.15 and 3 um fingers has a threshold near 0.7 V and carried less than half the expected
   current, which left no headroom for the tails at the 1.1 V common mode. The pair and its replicas use L
   0.18.

Load unit sized apart from the input units
   Centring the gain error with a load unit of its own sizing (see the failure above) made the gain a ratio
   of two different transconductors, whose degeneration differs, so the ratio followed gm and Rs over the
   corners: the gain at code 7 moved by 0.305 dB over the four corners on the schematic, where one cell for
   all nine moves by 0.13 to 0.17 dB. All nine units are now one cell with the load unit's former tails (W 30)
   and Rs of 2.0 um, which holds HD3, and the error is made small instead of centred, by halving the output
   conductance (the failures below).

Longer fixed loads against the output conductance
   The fixed and trim loads went from L 0.5 to L 1 with W doubled to keep Vdsat (W 1100 and 290 for the
   raised current), but their gds at tt was 0.79 mS against 0.75 mS for the old loads at 22 % less current, and the
   output conductance a side was still 31 uS. The loads sit at about 0.21 V of Vsd, within 35 mV of their
   Vdsat, where gds comes from the edge of saturation and not from channel-length modulation. At L 0.5 a
   wider load (W 1650) lowers Vdsat to 0.11 V and its gds to 0.41 mS, which brought the PMOS stack under the
   cascode to 14.3 uS (``make gout``, schematic, tt). A PMOS cascode at L 0.3 for more gm/gds was also tried
   and gave no gain, because it lowered its own Vsd margin; it stays at L 0.25.

Start-up slowed by the trim loads' gates
   With the trim loads raised to W 435, their gate area coupled vslow towards vdd at power-up. The
   integrating capacitor, split between vdd and vss, then let vslow come up near 1.0 V at ss_cold, the trim
   loads stayed off, the outputs fell to 0.1 to 0.3 V, and the slow loop took until 1067 ns to slew vslow to
   its working point, against 1000 ns. Both integrating capacitors now go to vss, so vslow comes up lower, and
   the start-up takes 370 to 504 ns at the four corners (``signoff sim`` of the startup bench, schematic).

Bandwidth with identical units
   All nine units at the load unit's sizing, with the PMOS cascode scaled to the larger current, gave 402 MHz
   at ss_hot on the schematic against 422 MHz for the release with the load unit sized apart, and the redrawn
   core gave 314 MHz at ss_hot against the 330 MHz target (``signoff run signoff/rufvga_core.toml`` on the
   first redraw). The unit cascodes went from W 16 L 0.8 to W 20 L 1, which lowers the impedance at the pair's
   drain, and the load unit's gate resistors were lengthened to lag its current more near the output pole. At
   12 um (about 11 kOhm) the extracted core reached 340 MHz at ss_hot, but code 0 peaked by 0.42 dB at ss_cold,
   and at 11.5 um by 0.32 dB, where the model bench missed its 0.3 dB (0.323 dB at ss_cold), because no pole
   pair fitted at the -3 dB frequency follows that rise. The gate resistors are now 10 um and Rs 2.0 um in
   place of 2.2 um, which raises Gm_u: 337.6 MHz at ss_hot, 0.14 dB of peaking at ss_cold, the model within
   0.218 dB and HD3 -40.1 dBc at ff_cold (CI run at d9a974e).

Comparator
----------

Decision memory
   0.5 mV decisions repeated the previous result. The SR latch gates were loaded straight on the latch
   outputs, holding opposite states, so they loaded the two nodes unequally in reset. Inverters now buffer the
   latch outputs into a NOR SR latch.

Model check failure at ss
   An nfet of W 4 um with two 2 um fingers at L 0.18 stopped the ss run with "Drout is negative". The tail is a
   single 4 um finger.

Slow input settling at ss_cold
   With a 1 um input pfet the comparator input was 2 mV off 5 ns after a 50 mV step at ss_cold. A 2 um pfet
   gives 0.8 mV.

Offset under mismatch
   The first cut, a bare StrongARM behind its input switches, had an estimated offset sigma of 2 mV. A
   mismatch run of the comparator alone with the kit's tt_mm models gave offsets from -32 to +11.5 mV over six
   seeds, and the cal bench missed 1.5 mV on 27 of 80 samples. Shifting each device by 10 mV showed the cause:
   at the start of each evaluation the latch pulls the input gates down by about 350 mV, and that disturbance
   still flows through the two input switches when the decision is made, so the switches' mismatch (the
   minimum nfet near threshold above all) becomes offset. A two-stage resistor-loaded preamplifier, switched
   off with cmp_en, now keeps the kickback off the switches, and the offset sigma is 1.4 to 1.7 mV over the
   corners.

Preamplifier stages
   One preamplifier stage driving the latch was not enough: the latch kickback pushed its cascodes out of
   saturation and the offset stayed near 2.4 mV sigma. With a slow second stage, a 0.5 mV input right after
   50 mV of the other sign was decided wrong. With the latch input near 1.45 V, inputs of 5 to 8 mV were decided
   wrong at ss_cold, which only a slow ramp showed. The second stage has a smaller strong-inversion pair, twice
   the first-stage current, and 40 kOhm loads that put the latch input near 1.25 V.

Offset of the drawn comparator
   Drawn and extracted, the comparator's offset over 20 seeds at tt ran from -6.47 to +3.41 mV (sigma 2.19 mV)
   against the project's 5 mV, and its schematic from -4.97 to +2.47 mV (sigma 1.89 mV). Runs with one device
   group's mismatch at a time showed that the 0.69 um resistors of the preamplifier (loads, tails and Xdeg)
   gave almost as much offset as the pair (0.58 and 0.57 mV sigma against 1.45 mV), because the degenerated
   pair refers a load's mismatch to the input through I/Gm, near 155 mV. Each chained segment of the drawn
   resistors also added its own contact head. The resistors went to 1.41 um at the same values, and the pair
   from 20/0.5 to 20/0.75, which gave -2.59 to +1.84 mV (sigma 1.30 mV) on the extracted comparator. Each
   enabled input now loads the outputs with 46 fF against 33 fF, only while cmp_en is high.

Trim DAC
--------

Whole bias block in the DAC's bench
   Every point of a DC sweep of the whole bias block fell back to gmin stepping, because its load cascode bias
   branch (xrpc, xppc, xnpc) fails Newton's first step, and the DAC's bench took 7.4 s a run. The bench now
   copies the block's trim branch line for line, and a test checks that the copy is the block's own.

Unit current from the bias mirror
   With an ideal 10 uA the trim unit cell carries 2.50 uA at every corner, but the PMOS mirror of the bias
   block delivers 9.6 uA at tt and 9.2 uA at ss_cold into the trim branch, so the unit is 4 to 8 % low. The
   trim range still meets 16 mV at every corner (20.6 mV at ss_cold). The mirror has not been mended yet.

Switch coupling
   The trim switches sit in saturation and couple about 10 % of the bit bus capacitance to the outputs, so a
   fully steered DAC adds 8 to 10 fF on one side instead of 5 fF. Longer switches or smaller cascodes helped
   little and cost headroom. The extra capacitance is inside the bandwidth figures above.

Layout
------

Interleaved pair shorted
   The pair was first drawn from its table entry, so each interleaved finger was itself a four-finger device.
   Below 0.26 um of length the generator puts the gate contacts alternately at the top and the bottom, and
   the wires leaving downward shorted d1, s1 and gp. Each interleaved device is now one finger.

Bias lines shorted at the trunks
   The 1.6 um metal4 pads of the via stacks down from metal5 trunks touched metal4 buses that crossed the
   trunks, and shorted vbn, vbnc and vdd. The trunks are now metal3 columns reached from metal2 by via2 only.

Port labels off their metal
   Labels of left-going select lines sat past the wire end, and the sensen and vbd labels on a stub 0.05 um
   short of its track, so netgen reported ports with no devices. Labels now sit inside their wires.

Minimum area and spacing
   Lone metal3 via pads were under 0.24 um2 (met3.6), a via2 pad beside via1 pads left notches under
   0.14 um (met2.2), and select lines at 0.7 um pitch broke metal4 spacing at the default width. Every via2
   and via3 now gets a 0.5 um metal3 pad, metal2 pads are as tall as a track, and the select lines are 0.3 um
   wide.

Schematic blocks beside a drawn core
   In the core's own configuration, listing the bias, trim DAC and comparator as cells without a layout made
   the row read as met on the schematic. They are included as SPICE instead, together with the kit's
   standard-cell netlist for the comparator's gates.

Magic without the kit's root
   sky130A.magicrc reads PDK_ROOT from the environment and fell back to a path that does not exist here, and
   Magic goes on after a script error. The Makefile passes PDK_ROOT, deletes the GDS first and checks that
   it exists afterwards.

Output wiring of the first floorplan
   The first drawn core spread each unit over about 60 x 70 um with a guard ring around every device. Its
   extracted wiring was 109 and 121 fF on outp and outn, 76 to 95 fF on the inputs and 148 fF on vcm, four to
   seven times what the schematic had allowed, and the extracted bandwidth at ss_cold was 203 MHz.

Simulation time of the extracted core
   Magic writes every finger as a device of its own, so the extracted core had 613 devices against 156 in the
   schematic, and with a second core as the load one cal run took 636 s instead of about 105 s. That would have
   made CI's 84 cal runs take nearly two hours. ``make layout`` now extracts the core again with parallel
   fingers merged and writes each merged device as the schematic does (total width and nf), so that the kit
   draws its mismatch for the whole device. A cal run takes about 165 s.

Hierarchical extraction
   The first merged extraction ran on the core's hierarchy and gave 339 MHz at tt against 409 MHz from
   signoff's flat extraction of the same layout, with the same capacitance on the port nets. Flattened first,
   as for LVS, the merged netlist gives 409.2 MHz against 409.5 MHz.

Device cells of one name in two blocks
   The kit's generator names each device cell by a short random suffix, so the core and the bias block each
   held a different device called sky130_fd_pr__nfet_01v8_PQMT4M. The top read both blocks' GDS, kept one
   cell for both, and showed hundreds of contact and implant errors inside the core. Every block's script now
   writes its GDS through ``write_block``, which renames its device cells after the block.

Via4 with no cut
   Magic draws a contact's cuts inside the painted area less a border, and a via4 painted at the 0.8 um cut
   size holds no cut. The top passed DRC, but LVS found the core's vdd and the outputs' metal5 open. The
   via4 area is now 1.18 um.

Device at half scale
   The bias block's W 1.07 diode came out at half its coordinates. Magic writes a device whose sizes all fall
   on the 10 nm grid with no magscale line, at 100 units an um, and the shared device reader took every cell
   at 200. It now reads the scale from the cell.

Ring tie of a turned resistor
   The shared ``hook R`` takes the ring position of the unturned device, and the resistor generator puts metal1
   on one side of its ring only, which is on top once the resistor is turned. The bias block ties each
   resistor ring by hand from that side.

Latch-up spacing in the trim array
   The first trim DAC array had 30 LU.2 errors, because its middle lay more than 15 um from the tap ring. A
   p-tap strip in every inner band of the array fixed it, and every unit now has the same strips above and
   below.

Trim outputs off the centre line
   Magic's box of the trim DAC came out 55 nm wider than its GDS, so the outn and outp pins sat 30 nm off the
   block's centre line. A vss track now ends the block on the right, on the 10 nm grid.

Kit cells missing from the comparator
   The first shared ``stdcell`` passed an instance name to ``getcell``, which refused it, so the comparator's
   GDS held none of its kit cells; it also placed a cell by its bounding box, wells included, not by its
   origin. It now places the cell's origin with ``getcell ... child 0 0``.

Columns drawn after their tracks
   A ``column`` or ``to_trunk`` call after the ``draw_tracks`` that draws its band leaves only a stub, so the
   comparator's cascode and enable gates lost cmp_en. The comparator draws its tracks once, at the end.

Comparator offset from its routing
   The first extracted comparator had a systematic offset of +1.2 to +2.1 mV, and decided +2 mV wrong at
   ss_hot. The latch clock ran beside op, xn ran beside vdd and the tail, and the common-centroid latch pair
   made xn's track longer than xp's. Every band was ordered mirror-symmetric with spare tracks, the latch clock
   goes up the axis, and the latch pair is mirrored, which left -0.03 to -1.03 mV.

Fractional dummies in the top's extraction
   Magic's merged extraction of the top joined dummies of unequal widths, all terminals on vss, into one
   device with M=103.333, which the netlist writer refused. Shorted dummies are now dropped, as LVS drops them.

Output wiring of the drawn top
   The top's schematic carried 15 fF a side for its output wiring. The drawn top, which takes the outputs from
   the core down past the trim DAC and the comparator to pins on the bottom edge, extracted at 66 and 71 fF a
   side with its first metal5 routes, 1.6 um wide, and at 58 and 62 fF with the routes on metal4 of the
   trunks' width (both counts less the core's own). The lowest bandwidth at ss_hot fell from 337.6 MHz to
   310.0 MHz, still above 300 MHz (``signoff sim`` of the ac bench at ss_hot, first routes).

Calibration logic and benches
-----------------------------

Reset seen only on a clock edge
   Under d_cosim, Icarus sees no falling edge of an rst_n that is low from time 0, so the outputs read 0 until
   the first rising clock edge applies the reset. The benches run the clock from 10 ns, and rst_n is held low
   until 200 ns.

One transient per co-simulation
   A second transient in the same ngspice process, after ``reset``, leaves the d_cosim outputs stuck at 0. The
   whole and cal benches run one transient each.

Icarus unknown test
   ``$isunknown`` in Icarus 13 returns 1 on a concatenation of known values. The reset test uses an XOR
   reduction compared with x instead.

Comparison in a control block
   ``let x = a > b`` in an ngspice control block is read as output redirection. The benches use ``gt``.

Start-up time printed without settling
   The first start-up deck took the last fall of the common-mode error through 25 mV as the settling time,
   so a loop that ran to a rail still printed a time below 1000 ns. It now prints settle_ns only when the
   common mode ends inside 25 mV of vcm, and the slow-loop sign fault fails the vocm row at every corner.

Results across operating points
   Each ``op`` in a control block starts a new plot, so a vector from the previous one is no longer visible.
   The trim bench carries its results in variables.

Cubic test signal
   In a behavioural source ngspice computes ``x^3`` as ``|x|^3``, which has no third harmonic. The HD3 tests
   write ``x*x*x``.

Loop gain read on one side
   The cmfb bench read its Tian probes on the outp side only, and its post failed on 2 of 5 seeds at the
   crossings ff, 1.7 V, 100 C and ss, 1.7 V, 100 C with low passives. The common-mode loop holds the common
   mode of the injection small but not the differential part that mismatch adds to each side, so one side
   alone can read the loop at 1 kHz with a phase near -180 degrees. Read again from the runs below, the outp
   side fails on seeds 2 and 3 (-179.4 and -114.7 degrees) and the outn side on seeds 1 and 5. The deck now
   writes both sides, and the post takes the means of the voltages and of the currents, which gives the
   common-mode loop gain: 119.1 to 124.0 degrees of phase margin over the five seeds at ff, 1.7 V, 100 C
   (``signoff sim`` at ff_cold with vdd 1.7 V and 100 C, extracted core, commit 1ac24fd).

Late clock never calibrated
   With the clock starting 500 ns after rst_n rose, cal_done never rose at any corner. d_cosim passes no event
   for a level that holds from time 0, so Icarus saw no falling edge of rst_n, and with no clock edge while
   rst_n was low the registers started unknown. The cal bench now holds rst_n high for the first 5 ns, which
   gives the logic its reset edge; with the late clock, calibration then ends at 2080 ns at tt.

One pole for the model
   A model with one pole at the -3 dB frequency missed the extracted core by up to 0.33 dB at ss_hot and
   0.48 dB at ss_cold (code 0) at 150 MHz, against 0.3 dB. The phase at the -3 dB point is -70 to -80 degrees,
   not -45, so the response is of second order. The model now has a pole pair at each code, whose natural
   frequency and Q follow from the -3 dB frequency and the slope of the gain there. Read off the CI run at
   commit 72d43a4 by a script, before the model bench existed.

Pole pair from the phase
   Fitting the pole pair from the phase at the -3 dB point in place of the slope left 0.35 dB at ss_cold
   (code 0), and adding a zero fitted from the phase made it 0.41 dB, on the same CI data. The phase there
   carries the excess phase of the poles above a gigahertz, which the magnitude hardly shows, so the slope
   of the magnitude is used instead. The bench itself leaves 0.298 dB at ss_cold code 0, where the
   transistors rise 0.14 dB above their 1 MHz gain near 100 MHz, which no pole pair fitted at the -3 dB point
   can follow.

Swept test frequencies
   ``ac lin 3 1e6 450e6 899.5e6`` in ngspice takes the first two frequencies as start and stop and drops the
   third, so a model test read the gain at 225 MHz as if at 450 MHz. The test now sweeps from 1 MHz to 899 MHz.

Wider vcm switches against the code-0 rise
   To take away the 0.14 dB rise of code 0 at ss_cold, which sets the model's worst comparison, the vcm
   pfets of every unit were widened from 2 to 4 um in a copy of the schematic and of the extracted netlist.
   The rise went (peaking 0 dB at ss_cold), but the lowest bandwidth at ss_cold fell from 304.5 to 293.2 MHz,
   below the specification's 300 MHz, because the wider drains load every unit's gate (``signoff sim`` of the
   ac bench at ss_cold and tt, commit 8636b28). Not adopted. The model's comparison is met at ss_cold with
   0.002 dB to spare.

Model stalled in the calibration deck
   The first model divided its ddt terms by the natural frequency of the code, which the select lines choose.
   OpenVAF turned those lines into implicit equations, and with the trtol of 1 that the logic's code models
   impose, 194 of 200 calibration runs on the model stopped with "Timestep too small" or stalled. Each line of
   the pole pair is now scaled by wn/wref, so ddt keeps a constant factor, and all 200 runs end without any
   change of tolerances.

Operating point lost with the KLU solver
   With ``.option klu`` in the ac deck, the CI run at commit a2e741f lost mismatch sample 13 at tt: at several
   codes gmin and source stepping failed, with singular-matrix warnings on the kit inverters' body nodes, and
   the transient operating point stopped with "timestep too small", so the gain_err_mismatch row had no value.
   The same deck on Sparse solved every code with gmin stepping. On sample 8 KLU needed source stepping at six
   codes and took 49 s of CPU time against 33 s on Sparse, and with 1e15 Ohm shunts on every node (``rshunt``)
   it fell back to a transient operating point at three codes and took 431 s. One ac run of the crossings at
   ff, 1.7 V, 100 C with high passives also fell back to a transient operating point on KLU. Every deck that
   solves its operating point at full supply (ac, cmfb, hd3 and the model bench's decks) is back on Sparse.
   KLU stays in the decks whose supplies ramp from zero (cal, whole, startup, startup_late and the model's
   calibration deck), which hold most of CI's CPU time.

Synthesis target read in picoseconds
   The stock flow passes the SDC's clock period to ABC as a target in picoseconds, so the 20 ns period of the
   calibration logic reached synthesis as 20 ps. flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 20000.

Release of rst_n without a synchroniser
   rst_n cleared the logic's registers directly, so a release near a rising clk edge could leave the state,
   count and trim registers split between reset and run, and no timing check in the analog top covered it.
   rst_n now reaches only a two-stage synchroniser, which asserts the reset at once and releases it on the
   second rising edge. The logic starts two clocks later, and the logic bench and the reset test count those
   edges.

Pair devices not found in the flat top
   With the top extracted flat, the noise bench's post found no pair device: it searched the drawn core's
   subcircuit under xdut.xcore, and the core's devices now sit right under xdut, among the comparator's and
   the bias's devices of the same length. It now searches the top first, by the pair's length and width.

Equaliser decks without the bias block
   Once the bias block left the configurations' schematic cells, the equaliser's decks stopped on "unknown
   subckt rufvga_bias", because rufvga_eq uses the amplifier's bias and never included it. The equaliser's
   schematic and the common-mode deck that assembles it now include it.

CI over 30 minutes with the drawn top
   The first CI run with the drawn top took 1861 s, with 12,776 s of ngspice CPU time against 12,096 s, as the
   drawn top made a cal run about 17 % longer (60.5 s against 51.7 s at tt). The ac, hd3 and start-up decks now
   save only the vectors that they read, the ac deck turns one more unit on with alter instead of reloading the
   netlist each code, the tests run beside the sign-off runs, and Magic draws the blocks side by side: the next
   runs took 1700 s and 1650 s with the same figures.

Equaliser
---------

Band-pass Q of 2.3
   gm3, the damping unit of the band-pass node, first took the load unit's connection with the load cell's
   gate resistors. At f0 those resistors lag the unit's current so far that its conductance fell to 0.22 mS a
   side from 0.49, and Q rose to 2.3 against the 0.55 to 0.9 window. gm3 now has its gates on the nodes
   directly, and Q is 0.72 to 0.76 over the corners (eq_ac).

Output pole at 664 MHz, then peaking of 1.7 dB
   With its two load units' gates straight on the outputs, the equaliser's output pole sat at 664 MHz at tt
   with the amplifier's input stage on it, against the plan's 1 GHz. The amplifier load's 9 kOhm gate
   resistors (res_high_po_0p35 l 10) lag the current enough to peak code 0 by 1.7 dB, because this pole lies
   near 1 GHz where the lag is larger. l 4 (about 4.9 kOhm) puts the pole at 1.0 GHz with no peaking at tt.

Common-mode loop of the LP node at 19 to 32 degrees
   With C2 as a floating pair, the LP node's common mode was as fast as the BP node's, and gm2 and gm4 couple
   the two common modes with the wrong sign, so eq_cmfb read a phase margin of 19 to 32 degrees on the LP
   loop with every loop closed. C2 now goes to vss on each side, which slows the LP loop to 27 to 43 MHz, and
   the LP node's fast loads went to 14 fingers against 21 fixed. The margin is 70 to 72 degrees.

Start-up of 1168 ns at ss_hot
   With the amplifier's slow-loop capacitor (1000 um2 on vslow) in the LP node's loop, the LP common mode was
   the last to settle, in 1168 ns at ss_hot against the locked 1000 ns. Its fast loads (14 fingers) outweigh
   its trim loads (8), so the slow loop that must make up the rest is weak there, and at start-up its DDA
   slews the large capacitor. The loop cell takes a scale cs for its capacitors, the LP node uses 0.35, and
   the start-up is 515 to 725 ns over the corners, with the LP loop's margin at 70 to 72 degrees.

Trim step of 5.4 mV at the equaliser's output
   The first equaliser trim DACs were copies of the amplifier's (2.65 uA unit). Against the equaliser's two
   load units a step moved its output by 5.4 mV, so half a step left 1.27 mV at boost code 0 and 3.1 mV at
   code 3 after calibration at tt, against 1 mV. The equaliser's DACs have a unit of about 0.53 uA (0.84/8),
   each bit one device of 2^k fingers, and the rx_cal bench at tt leaves 0.26 mV at code 0 and 0.65 mV at
   code 3.

Second operating point of the receive path at ss_cold
   The first rx_ac runs, with C2 floating and the earlier LP loop, lost the operating point at ss_cold at
   boost codes 1 and 2: gmin and source stepping failed, and ngspice's transient operating point settled with
   the BP node's common mode at 1.61 V and the LP node's at 0.16 V, so the lift had no value. With the present
   cells every corner solves, but at tt, ss_cold and ff_cold some of the whole receive path's operating points
   (3 to 6 of the six in a run) still come from ngspice's transient fallback, which signoff notes. Those runs
   read the same lift as the equaliser alone within 0.04 dB (rx_ac against eq_ac at tt), and the node voltages
   of the fallback match those of gmin stepping within 0.1 mV where both were run at tt. A gmin of 1e-15
   instead of 1e-12 was tried and left as many fallbacks (12 over the four corners), so it was not kept.
   Start-up from a supply ramp (eq_startup) reaches the intended state at every corner; no run isolated what
   held the second state, and the fallbacks stay open.

Steered boost units and the cascode bias line
   To cut the noise at code 0, a boost cell was tried that, when disabled, turned its pair and cascodes off
   and split each tail into both outputs through two long nfets (W 4.5, L 2) with tied gates, so that its
   tails' and Rs's noise became common mode. The noise at code 0 fell to 26.36 nV/rtHz at ss_hot, from 32.08,
   with the lift, f0, Q, start-up and loop margins held. With the cascodes' gates left at vbnc an idle cascode
   hung its source node on the output (57 fF, and the equaliser's code-0 bandwidth fell from 817 to 663 MHz
   at ss_hot), so they were pulled to vss. But the rx_cal bench then failed: on the switch from boost code 0
   to 3 the output swung by up to 192 mV and took over 150 ns to settle, and over the 8 seeds at tt the
   equaliser's offset after calibration reached 5.3 mV at code 3 (9.0 mV with the disabled gates at vcm
   instead of vss). Three enabled cascodes draw about 1 pC from vbnc, a line of about 3 pF behind roughly 60
   kOhm in the bias (10 uA through the diode and its 50 kOhm), so every cascode of the equaliser droops and
   recovers in about 200 ns, which the 4-clock wait before the LP-node search does not cover. The cell was
   dropped and the boost units are rufvga_unit again. A steered unit needs a cascode bias of its own with a
   low impedance, which is not built.

The common-mode bench with the amplifier's trim DACs
   The eq_cmfb deck builds the equaliser from its blocks to bring the loops' sense pins out, and it first
   took the amplifier's trim DAC for both of the equaliser's. That DAC sinks about five times the current of
   the equaliser's own at the mid code and has larger switches on the nodes, so the deck did not load the
   loops as the top does. It now uses rufvga_eq_trim.

Noise over 30 nV/rtHz
   With two feedthrough, two load and three boost units and gm2 and gm4 of two units each, the noise at 10
   MHz is 32.08 nV/rtHz at code 0 and 37.05 at code 3 at ss_hot, against 30. At code 0 the three disabled
   boost units give 39 % of the output noise power, their vcm switches about 5 % each, and the steered boost
   cell above met code 0 but broke the calibration. Code 3, where the boost units are on and carry the
   band-pass node's noise with a gain of 3/2, misses at every corner. Two attempts at it were not kept. gm2 of
   four units with gm4 of one (the same product, so f0 and Q hold), with the LP loads doubled, gave 33.70
   nV/rtHz at ss_hot at 9.80 mW, but the LP loop's margin fell to 54 to 57 degrees and the start-up at ss_hot
   to 927 ns, close to their locked limits. Halving the load units' gate resistors as well, with a 3 by 3 um
   MIM capacitor on each gate to keep their lag, gave 33.01. After both, the output node's own sources (the
   seven units on it and its loads) come to 29.3 nV/rtHz at ss_hot, and the feedthrough, boost and load units
   alone to about 25, so 30 at code 3 would take more feedthrough and load units than the 10 mW allows. Both
   rows stay on the pending list with the kept design's figures.
