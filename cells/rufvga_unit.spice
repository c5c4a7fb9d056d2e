* rufvga transconductor unit

.subckt rufvga_unit inp inn vcm sel selb outp outn vbn vbnc vdd vss

* input select, positive side
* The pfet carries the 1.1 V signal; the nfet is nearly off at 1.1 V and 1.7 V, so it stays small.
* The switches of the load unit and of the next stage are a large part of the output capacitance,
* while a weak pfet lets HD3 rise at ss_cold: 3 um is the balance.
xsnp inp sel gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspp inp selb gp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnq vcm selb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspq vcm sel gp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input select, negative side
xsnn inn sel gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspn inn selb gn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnr vcm selb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspr vcm sel gn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* transconductor
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_unit
