* rufvga load unit

.subckt rufvga_load inp inn outp outn vbn vbnc vss

* gate resistors in place of the select switch
* About 8 kOhm with the gate capacitance lags the load current, so the load's conductance falls near
* the output pole and the bandwidth rises without peaking.
xrgp inp gp vss sky130_fd_pr__res_high_po_0p35 l=9
xrgn inn gn vss sky130_fd_pr__res_high_po_0p35 l=9

* transconductor
xgm gp gn outp outn s1 s2 vbnc vss rufvga_gm

* The load unit carries the whole output swing, eight times an input unit's at code 7, and sets HD3.
* A quarter more tail current (a fifth finger of the same height) with Rs about 0.72 kOhm keeps its Gm,
* and so the output pole, near the old equal unit's, with HD3 at ff_cold -40 dBc against -37.
xrs s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=2.2

* tails
xt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

.ends rufvga_load
