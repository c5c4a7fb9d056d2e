* rufvga equaliser loads and common-mode feedback

* The amplifier's loads and loops, with the four load groups set by finger counts so that each node
* pair gets them at the amplifier's current density: nl fixed, nt trim, nc cascode and nq fast fingers.
* The DDAs and the fast diode are the amplifier's own. The slow loop's capacitors are the amplifier's
* 1000 um2 scaled by cs, for a node whose trim loads are few against its fast loads.
.subckt rufvga_eq_cm outp outn sensep sensen vcm vbp vbpc vbd vdd vss nl=110 nt=29 nc=36 nq=14 cs=1

* fixed loads, 15 um fingers at L 0.5
xlfp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={15*nl} l=0.5 nf={nl} ad={2.2*nl} as={2.2*nl} pd={15.3*nl} ps={15.3*nl}
xlfn xn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={15*nl} l=0.5 nf={nl} ad={2.2*nl} as={2.2*nl} pd={15.3*nl} ps={15.3*nl}

* trim loads, gate held by the slow loop
xltp xp vslow vdd vdd sky130_fd_pr__pfet_01v8 w={15*nt} l=0.5 nf={nt} ad={2.2*nt} as={2.2*nt} pd={15.3*nt} ps={15.3*nt}
xltn xn vslow vdd vdd sky130_fd_pr__pfet_01v8 w={15*nt} l=0.5 nf={nt} ad={2.2*nt} as={2.2*nt} pd={15.3*nt} ps={15.3*nt}

* load cascodes, 6.78 um fingers at L 0.25, shared drains on the node
xlcp outp vbpc xp vdd sky130_fd_pr__pfet_01v8 w={6.78*nc} l=0.25 nf={nc} ad={0.98*nc} as={1.04*nc} pd={7.07*nc} ps={7.46*nc}
xlcn outn vbpc xn vdd sky130_fd_pr__pfet_01v8 w={6.78*nc} l=0.25 nf={nc} ad={0.98*nc} as={1.04*nc} pd={7.07*nc} ps={7.46*nc}

* fast loads on the cascodes' sources, 5 um fingers
xlqp xp vfast vdd vdd sky130_fd_pr__pfet_01v8 w={5*nq} l=0.5 nf={nq} ad={0.73*nq} as={0.83*nq} pd={5.3*nq} ps={6.05*nq}
xlqn xn vfast vdd vdd sky130_fd_pr__pfet_01v8 w={5*nq} l=0.5 nf={nq} ad={0.73*nq} as={0.83*nq} pd={5.3*nq} ps={6.05*nq}

* fast DDA, each side against vcm
xfa1 fx sensep fsa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfa2 vfast vcm fsa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfb1 fx sensen fsb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfb2 vfast vcm fsb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfta fsa vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
xftb fsb vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
xfdx fx fx vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.18 pd=28.8 ps=36.5
xfdy vfast vfast vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=0.5 nf=8 ad=5.365 as=6.7063 pd=40.32 ps=50.4

* slow DDA, integrating on the MIM capacitors
xsa1 sx sensep ssa vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa2 vslow vcm ssa vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1 sx sensen ssb vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb2 vslow vcm ssb vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta ssa vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb ssb vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmx sx sx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmy vslow sx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xci1 vslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l={20*cs}
xci2 vslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l={30*cs}

.ends rufvga_eq_cm
