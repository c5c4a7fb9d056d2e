* rufvga transconductor unit

.subckt rufvga_unit inp inn vcm sel selb outp outn vbn vbnc vdd vss

* input select, positive side
* The pfet carries the 1.1 V signal; the nfet is nearly off at 1.1 V and 1.7 V, so it stays small.
* The pfets sit in an n-well tied to vcm. With the well at vdd their threshold rose by the body
* effect, and at ss, 1.9 V and -40 C their on-resistance with the pair's gate set the bandwidth.
* In the vcm well 4 um gives the pole that 5 um gave with the well at vdd, with smaller junctions on
* the gate: 346 MHz at ss_hot against 330 at 5 um, and 8.6 nV/rtHz at code 7 against 8.8 at 3 um.
* The vcm pfets hold an idle gate against the input bus's coupling onto it. At 1 um with the well at
* vdd the disabled units picked up the input at ss_cold and code 0 peaked by 0.7 dB; 1.5 um holds them.
xsnp inp sel gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspp inp selb gp vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnq vcm selb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspq vcm sel gp vcm sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input select, negative side
xsnn inn sel gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspn inn selb gn vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnr vcm selb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspr vcm sel gn vcm sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* transconductor
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_unit
