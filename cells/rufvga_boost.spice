* rufvga boost unit

.subckt rufvga_boost inp inn vcm sel selb outp outn vbn vbnc vdd vss

* input select, positive side
* A disabled unit parks its gates at vss, so the pair is off and its noise and the switches' noise
* never reach the output.
xsnp inp sel gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspp inp selb gp vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnq gp selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* input select, negative side
xsnn inn sel gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspn inn selb gn vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnr gn selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* steering gate drive, vbnc while disabled
* The gate sits on vbnc, below vocm plus a threshold, so the steering devices stay saturated at
* every corner. At vdd they entered triode at ff_cold and bridged the outputs.
xsgp steer sel vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgn steer sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* cascode gate drive, vss while disabled
* A disabled cascode left at vbnc sat at zero drain voltage in weak inversion and hung its source
* node on the output: 57 fF more across the outputs, and bw_c0 fell from 817 to 663 MHz at ss_hot.
xcgp casc selb vbnc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgn casc selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* degenerated pair, as in rufvga_gm
xm1 d1 gp s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xm2 d2 gn s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xrs s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=2.0

* tails
xt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

* cascodes
xc1 outn casc d1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xc2 outp casc d2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* steering pairs, each tail split into both outputs
* Tied gates make the tails', Rs's and the gate drive's noise common mode. Each steering device adds
* its own 4kT gamma gm across the outputs, so gm is kept low with a large overdrive: 0.21 to 0.34 mS
* at 88 uA, against 1.7 to 2.4 mS for the pair it replaces. W 4.5 L 2 puts the tail's drain at 0.21 to
* 0.29 V, near the enabled unit's 0.17 to 0.22 V, so the tail current moves by -0.7 to +5.4 % with
* the code. L 2 halves the outputs' conductance against L 1 (gain_c0 -0.26 dB at L 1, ss_hot).
xs1p outp steer s1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs1n outn steer s1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs2p outp steer s2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs2n outn steer s2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

.ends rufvga_boost
