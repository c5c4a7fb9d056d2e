* rufvga bias

.subckt rufvga_bias iref vcm vbn vbnc vbp vbpc vbd vbt vbtc vdd vss

* reference diode
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror from iref
xnpm vpm iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppm vpm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DDA tail line, its own diode so the iref pin sees no DDA
xpbd vbd vpm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica half-unit for vbn at 37.5 uA: its tail is a fifth of the unit's W 30 tail, its pair device a quarter
* the pair drain drives the tail gate, so the tail sinks this current near the unit's own tail Vds; the
* pair device runs a little below the unit's current density, and the slow loop takes up what is left
xpra vbn vpm vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
xnra vbn vcm sra vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
xnta sra vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica half-unit under a replica load for vbp
* cascode-diode PMOS at 1/36 of the fixed load, and a cascode at the load cascode's current density,
* so both sit at the load's own Vsd. The load cascode carries the fixed, trim and fast loads' current.
xprb xrb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45.8 l=0.5 nf=6 ad=6.641 as=8.8547 pd=47.54 ps=63.39
xpcb vbp vbpc xrb vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.25 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xnrb vbp vcm srb vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=7.16 ps=7.16
xntb srb vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* unit cascode bias: 10 uA through 50 kOhm puts the pair drains near 0.5 V
* The diode is the unit cascode at L 1 and the unit's current density, scaled to 10 uA.
xpnc vbnc vpm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnnc vbnc vbnc dnc vss sky130_fd_pr__nfet_01v8 w=1.07 l=1 nf=1 ad=0.31 as=0.31 pd=2.7 ps=2.7
xrnc dnc vss vss sky130_fd_pr__res_high_po_0p35 l=52

* load cascode bias: 10 uA through about 25 kOhm leaves near 0.21 V across the fixed loads (tt and ss_cold),
* the rest of the 0.525 V to the cascode
xrpc vdd dpc vss sky130_fd_pr__res_high_po_0p35 l=26
xppc vbpc vbpc dpc vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.41 as=0.41 pd=3.4 ps=3.4
xnpc vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim DAC wide-swing bias: 10 uA into vbtc, four unit cells below it
* The resistor lifts vbtc about 0.37 V above vbt, which keeps the unit sinks saturated under their cascodes.
xptr vbtc vpm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrimr vbtc vbt vss sky130_fd_pr__res_high_po_0p35 l=36
xtrimc0 vbt vbtc tbm0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
xtrimc1 vbt vbtc tbm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
xtrimc2 vbt vbtc tbm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
xtrimc3 vbt vbtc tbm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
xtrims0 tbm0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 nf=1 ad=0.406 as=0.406 pd=3.96 ps=3.96
xtrims1 tbm1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 nf=1 ad=0.406 as=0.406 pd=3.96 ps=3.96
xtrims2 tbm2 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 nf=1 ad=0.406 as=0.406 pd=3.96 ps=3.96
xtrims3 tbm3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2.8 nf=1 ad=0.406 as=0.406 pd=3.96 ps=3.96

.ends rufvga_bias
