* rufvga output loads and common-mode feedback

.subckt rufvga_cmfb outp outn sensep sensen vcm vbp vbpc vbd vdd vss

* fixed loads, positive side
* W 1650 L 0.5 is 36 times the replica in the bias, about 73 % of the 1.63 mA a side at tt.
* Load, cascode and the 0.15 V swing share 0.525 V at 1.7 V, so the load sits near 0.21 V, close
* to its Vdsat, where gds is high. W 1650 lowers Vdsat to about 0.11 V and so gds to 0.39 mS at tt;
* L 1 at W 1100, the same Vdsat as L 0.5 at W 550, gave 0.66 mS.
xlfp xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1650 l=0.5 nf=110 ad=239.25 as=243.6 pd=1681.9 ps=1712.48
* trim part, about 20 %, gate held by the slow loop
* W 435 at the fixed load's W/L keeps vslow near 0.51 V at ss_cold, so the slow DDA below it stays saturated,
* and leaves the trim load itself out of triode at ff_cold, where vslow sits near 0.74 V.
xltp xp vslow vdd vdd sky130_fd_pr__pfet_01v8 w=435 l=0.5 nf=29 ad=65.25 as=65.25 pd=458.7 ps=458.7
* short cascode at L 0.25 for gm/gds, W 244 for a small Vdsat at the whole side current;
* its drain is on the output, so the fingers share drains to keep that capacitance down
xlcp outp vbpc xp vdd sky130_fd_pr__pfet_01v8 w=244 l=0.25 nf=36 ad=35.38 as=37.35 pd=254.44 ps=268.58

* fixed loads, negative side
xlfn xn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1650 l=0.5 nf=110 ad=239.25 as=243.6 pd=1681.9 ps=1712.48
xltn xn vslow vdd vdd sky130_fd_pr__pfet_01v8 w=435 l=0.5 nf=29 ad=65.25 as=65.25 pd=458.7 ps=458.7
xlcn outn vbpc xn vdd sky130_fd_pr__pfet_01v8 w=244 l=0.25 nf=36 ad=35.38 as=37.35 pd=254.44 ps=268.58

* fast loads, about 7 %, mirrors of the fast DDA diode
* Drains on the cascodes' sources, not the outputs: their conductance is hidden by the cascode and
* their drain capacitance leaves the outputs. At about 0.2 V Vsd there they need the fixed loads'
* current density.
xlqp xp vfast vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xlqn xn vfast vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64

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
xfdy vfast vfast vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=0.5 nf=8 ad=5.365 as=6.7063 pd=40.32 ps=50.4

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
* integrating capacitors both to vss
* The trim loads' gates couple vslow to vdd at power-up; with a capacitor to vdd as well, vslow came
* up near 1 V, the trim loads stayed off and the slow loop took 1.07 us at ss_cold to slew it down.
xci1 vslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci2 vslow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=30

.ends rufvga_cmfb
