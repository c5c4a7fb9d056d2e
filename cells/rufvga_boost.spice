* rufvga boost unit

.subckt rufvga_boost inp inn vcm sel selb outp outn vbn vbnc vdd vss wst=3 lst=1

* input select, positive side
xsnp inp sel gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspp inp selb gp vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnq gp selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* input select, negative side
xsnn inn sel gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16
xspn inn selb gn vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnr gn selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* steering gate drive, vbnc while disabled
xsgp steer sel vbnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgn steer sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* cascode gate drive, vss while disabled
xcgp casc selb vbnc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgn casc selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=2.16 ps=2.16

* degenerated pair
xm1 d1 gp s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xm2 d2 gn s2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xrs s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=2.0

* tails
xt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

* cascodes
xc1 outn casc d1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xc2 outp casc d2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* steering pairs
xs1p outp steer s1 vss sky130_fd_pr__nfet_01v8 w={wst} l={lst} nf=1 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
xs1n outn steer s1 vss sky130_fd_pr__nfet_01v8 w={wst} l={lst} nf=1 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
xs2p outp steer s2 vss sky130_fd_pr__nfet_01v8 w={wst} l={lst} nf=1 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}
xs2n outn steer s2 vss sky130_fd_pr__nfet_01v8 w={wst} l={lst} nf=1 ad={0.29*wst} as={0.29*wst} pd={2*wst+0.58} ps={2*wst+0.58}

.ends rufvga_boost
