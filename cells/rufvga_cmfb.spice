* rufvga output loads and common-mode feedback

.subckt rufvga_cmfb outp outn sensep sensen vcm vbp vbpc vbd vdd vss

* fixed loads, positive side
* W 450 L 0.5 is 30 times the replica in the bias, about 79 % of the 1.43 mA a side.
* Wide for a small Vdsat: load, cascode and the 0.15 V swing share 0.525 V at 1.7 V.
* L stays at 0.5 because pfet_01v8 has |Vth| near 1 V and would need W above 1 mm at L 2; the cascode hides its ro.
xlfp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=60 ad=65.25 as=66.3 pd=930 ps=945
* trim part, about 11 %, gate held by the slow loop
* W 120 holds vslow near 0.44 V at ss_cold, so the slow DDA below it stays saturated,
* and leaves the trim load itself out of triode at ff_cold, where vslow sits near 0.67 V.
xltp xp vslow vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.2 pd=244 ps=256
* short cascode at L 0.25 for gm/gds, W 200 for a small Vdsat; its drain is on the output,
* so the fingers share drains to keep that capacitance down
xlcp outp vbpc xp vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=30 ad=29.07 as=30 pd=420 ps=433

* fixed loads, negative side
xlfn xn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=60 ad=65.25 as=66.3 pd=930 ps=945
xltn xn vslow vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.2 pd=244 ps=256
xlcn outn vbpc xn vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=30 ad=29.07 as=30 pd=420 ps=433

* fast loads, about 10 %, mirrors of the fast DDA diode
xlqp outp vfast vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.1 pd=63 ps=73
xlqn outn vfast vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.1 pd=63 ps=73

* fast DDA: outp and outn each against vcm
* W 6 in two fingers: a lower Vgs leaves the 75 uA tails their Vds at ss_hot
xfa1 fx sensep fsa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfa2 vfast vcm fsa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfb1 fx sensen fsb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfb2 vfast vcm fsb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* tails 75 uA each, 7.5 times the reference mirror
xfta fsa vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
xftb fsb vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
* diode loads: vfast mirrors 1.9 times its diode into each fast load
* fx is only a sink: W 24 lowers its Vsg, so the sensep/sensen inputs stay saturated at ss_cold;
* the offset from the unequal diodes is taken up by the slow loop
xfdx fx fx vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.18 pd=28.8 ps=36.5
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
* mirror W 8 L 1, one device type on both drains so that the slow DDA adds no systematic offset to vocm;
* its low Vsg keeps sx high enough for the sensep/sensen inputs at ss_cold
xsmx sx sx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmy vslow sx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* integrating capacitor split to vdd and vss so vslow powers up near its working point
xci1 vdd vslow sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci2 vslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=30

.ends rufvga_cmfb
