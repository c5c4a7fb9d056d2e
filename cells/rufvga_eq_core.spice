* rufvga equaliser core

.include rufvga_gm.spice
.include rufvga_unit.spice
.include rufvga_load.spice
.include rufvga_eq_cm.spice

.subckt rufvga_eq_core inp inn vcm calt calb bsel0 bsel1 bsel2 bselb0 bselb1 bselb2 outp outn senseop senseon bpp bpn sensebp sensebn lpp lpn senselp senseln vbn vbnc vbp vbpc vbd vdd vss

* Unit counts
* Two feedthrough and two load units halve the summer's noise against one of each and put its output
* pole near 1 GHz with the amplifier's input stage on it. gm1 = gm3 gives a band-pass gain b of 1, so
* one boost unit a code lifts f0 by 1 + k/2. gm2 and gm4 are two units each: the LP node's noise
* current reaches the BP node divided by gm2, and the boost units carry it to the output.

* feedthrough units, at vcm while eq_cal is high
xff1 inp inn vcm calb calt outp outn vbn vbnc vdd vss rufvga_unit
xff2 inp inn vcm calb calt outp outn vbn vbnc vdd vss rufvga_unit

* gm1, inputs crossed so the band-pass node is inverted
xgm1 inn inp vcm calb calt bpp bpn vbn vbnc vdd vss rufvga_unit

* gm3, in the load unit's connection, sets the band-pass damping
* Its gates sit on the nodes without the load cell's gate resistors. At f0 those resistors lag the
* unit's current so far that its conductance fell to 0.22 mS a side from 0.49, and Q rose to 2.3.
xgm3 bpn bpp bpp bpn vbn vbnc vss rufvga_gm

* gm2, BP into the LP integrator
xgm2a bpp bpn lpp lpn vbn vbnc vss rufvga_gm
xgm2b bpp bpn lpp lpn vbn vbnc vss rufvga_gm

* gm4, LP back into BP, crossed for negative feedback
xgm4a lpn lpp bpp bpn vbn vbnc vss rufvga_gm
xgm4b lpn lpp bpp bpn vbn vbnc vss rufvga_gm

* boost units, taking the inverted band-pass node crossed
* A disabled unit has its gates at vcm and keeps its tail, so the output's current and capacitance
* do not move with the boost code.
xbst0 bpn bpp vcm bsel0 bselb0 outp outn vbn vbnc vdd vss rufvga_unit
xbst1 bpn bpp vcm bsel1 bselb1 outp outn vbn vbnc vdd vss rufvga_unit
xbst2 bpn bpp vcm bsel2 bselb2 outp outn vbn vbnc vdd vss rufvga_unit

* load units, the amplifier's load cell with shorter gate resistors
* Without them the output pole sat at 664 MHz; the amplifier load's 9 kOhm lag peaked code 0 by
* 1.7 dB, because this pole lies near 1 GHz. About 4.9 kOhm (rl 4) gives 1.0 GHz with no peaking at tt.
xld1 outn outp outp outn vbn vbnc vss rufvga_load rl=4
xld2 outn outp outp outn vbn vbnc vss rufvga_load rl=4

* C1 as a floating pair with the plates swapped, so each side sees the same bottom plate
* C2 goes to vss on each side. Floating, it left the LP node's common mode as fast as the BP node's,
* and gm2 and gm4 couple the two common modes with the wrong sign: the LP loop's margin was 19 to 32
* degrees. Grounded, C2 slows that loop to 27 to 43 MHz, with 70 degrees or more.
* gm2 and gm4 each lag about 13 degrees at f0, which raises Q from the capacitor ratio's value.
* The ratio is set for about 0.55 without that lag, and the lag brings Q to near 0.72 at every
* corner. About half of C1 is the node's own devices, and C1 (one unit's damping) sets Q and f0.
* C2 at 36.7 um a side (about 2.7 pF) sets f0 near 413 MHz at tt, central in the 300 to 550 MHz
* window over the corners.
xc1a bpp bpn sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xc1b bpn bpp sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xc2p lpp vss sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7
xc2n lpn vss sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

* loads and common-mode loops of the three node pairs
* Finger counts follow each pair's current against the amplifier's 1.63 mA a side: the output
* carries seven units and a trim DAC (0.79), the BP node four units (0.42), the LP node two units
* and a trim DAC (0.26).
xcmo outp outn senseop senseon vcm vbp vbpc vbd vdd vss rufvga_eq_cm nl=87 nt=23 nc=28 nq=11
xcmb bpp bpn sensebp sensebn vcm vbp vbpc vbd vdd vss rufvga_eq_cm nl=46 nt=12 nc=15 nq=6
* The LP node's fast loads (nq 14) outweigh its trim loads (nt 8), which weakens its slow loop: with the
* amplifier's 1000 um2 on vslow its common mode settled in 1168 ns at ss_hot. A third of it (cs 0.35)
* settles it with the other two pairs.
xcml lpp lpn senselp senseln vcm vbp vbpc vbd vdd vss rufvga_eq_cm nl=21 nt=8 nc=9 nq=14 cs=0.35

.ends rufvga_eq_core
