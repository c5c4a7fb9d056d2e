* rufvga output loads and common-mode feedback

.subckt rufvga_cmfb outp outn sensep sensen vcm vbp vbpc vbd vdd vss

* fixed loads, positive side
* W 300 L 0.5 is 30 times the replica in the bias, about 79 % of the 1.43 mA a side.
* L stays at 0.5 because pfet_01v8 has |Vth| near 1 V and would need W above 1 mm at L 2; the cascode hides its ro.
xlfp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.2 pd=620 ps=630
* trim part, about 11 %, gate held by the slow loop
* W 100 keeps vslow above 0.4 V at ss_cold, so the slow DDA below it stays saturated.
xltp xp vslow vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.2 pd=203 ps=213
* short cascode at L 0.25 for gm/gds; its drain is on the output, so shared drains keep it near 60 fF
xlcp outp vbpc xp vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=30 ad=21.8 as=22.5 pd=315 ps=325

* fixed loads, negative side
xlfn xn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.2 pd=620 ps=630
xltn xn vslow vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.2 pd=203 ps=213
xlcn outn vbpc xn vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=30 ad=21.8 as=22.5 pd=315 ps=325

* fast loads, about 10 %, mirrors of the fast DDA diode
xlqp outp vfast vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.1 pd=63 ps=73
xlqn outn vfast vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.1 pd=63 ps=73

* fast DDA: outp and outn each against vcm
xfa1 fx sensep fsa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfa2 vfast vcm fsa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb1 fx sensen fsb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb2 vfast vcm fsb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tails 75 uA each, 7.5 times the reference mirror
xfta fsa vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
xftb fsb vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
* diode loads: vfast mirrors 1.9 times its diode into each fast load
xfdx fx fx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.78 pd=19.2 ps=24.3
xfdy vfast vfast vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.78 pd=19.2 ps=24.3

* slow DDA: same sense, mirror load, integrates on the MIM capacitors
* W 0.5 L 2 gates put a few fF on each output; L 2 keeps their sources low enough for the tails
xsa1 sx sensep ssa vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa2 vslow vcm ssa vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb1 sx sensen ssb vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb2 vslow vcm ssb vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tails near 1 uA each: low gm sets the slow loop below 2 MHz
xsta ssa vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb ssb vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmx sx sx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmy vslow sx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* integrating capacitor split to vdd and vss so vslow powers up near its working point
xci1 vdd vslow sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci2 vslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=30

.ends rufvga_cmfb
