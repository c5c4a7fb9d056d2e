* rufvga degenerated transconductor

.subckt rufvga_gm gp gn outp outn vbn vbnc vss

* degenerated pair
* W 12 L 0.18 keeps the pair's gate area for flicker noise; L 0.15 has a threshold near 0.7 V in this kit
xm1 d1 gp s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xm2 d2 gn s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16

* Rs about 0.66 kOhm between the sources
* The load unit is this cell too and carries the whole output swing, eight times an input unit's
* at code 7. Rs at 2.0 um holds HD3 at ff_cold near -40 dBc on the extracted core, where 1.3 um gave
* -35 dBc; 2.2 um cost 2 % of the bandwidth at ss_hot for no HD3 that a corner needs.
xrs s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=2.0

* tails
* W 30 L 0.5, five fingers: about 190 uA each at tt, saturated near 0.2 V drain at ss_cold
xt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

* cascodes
* L 1 for ro, since nine cascoded units set part of G_out; W 20 lowers the pair drain's impedance,
* which took G_out from 6.8 to 5.7 uS a side and raised the bandwidth at ss_hot by 1 %; shared drains on the outputs
xc1 outn vbnc d1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xc2 outp vbnc d2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends rufvga_gm
