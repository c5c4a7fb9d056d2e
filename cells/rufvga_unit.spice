* rufvga transconductor unit

.subckt rufvga_unit inp inn vcm sel selb outp outn vbn vbnc vdd vss

* input select, positive side
* The pfet carries the 1.1 V signal; the nfet is nearly off at 1.1 V and 1.7 V, so it stays small.
* At ss_cold the pfet is close to its threshold, and its on-resistance with the pair's gate sets a
* pole: 4 um holds that corner's bandwidth. The vcm pfets only hold an idle gate, so 1 um.
xsnp inp sel gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspp inp selb gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnq vcm selb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspq vcm sel gp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input select, negative side
xsnn inn sel gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspn inn selb gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnr vcm selb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspr vcm sel gn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_unit
