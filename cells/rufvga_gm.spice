* rufvga degenerated transconductor

.subckt rufvga_gm gp gn outp outn s1 s2 vbnc vss

* degenerated pair
* W 12 L 0.18: gm near 1.9 mS at 150 uA; L 0.15 has a threshold near 0.7 V in this kit
xm1 d1 gp s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xm2 d2 gn s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
* The tails and the source resistor sit in the unit and the load unit, which size them apart

* cascodes
* L 0.8 for ro, since nine cascoded units set part of G_out; shared drains on the outputs
xc1 outn vbnc d1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.8 nf=2 ad=2.32 as=2.78 pd=18.6 ps=21.2
xc2 outp vbnc d2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.8 nf=2 ad=2.32 as=2.78 pd=18.6 ps=21.2

.ends rufvga_gm
