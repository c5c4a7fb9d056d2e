* rufvga StrongARM comparator
.subckt rufvga_comp inp inn clk cmp_en cmp vdd vss

* Gate the latch clock
* latchclk is high only while clk is low and cmp_en is high, so nothing toggles when disabled.
Xenbar cmp_en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xgate clk enb vss vss vdd vdd latchclk_raw sky130_fd_sc_hd__nor2_1
Xclkbuf latchclk_raw vss vss vdd vdd latchclk sky130_fd_sc_hd__buf_2

* Pass the inputs while enabled
* The pmos (2/0.15) carries the 1.1 V signal and settles a 50 mV step to 1 mV within 4 ns at ss_cold.
* The nmos conducts little at 1.1 V and is kept at minimum width for a small off capacitance.
Xtgpn inp cmp_en gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xtgpp inp enb gp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xtgnn inn cmp_en gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2
Xtgnp inn enb gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Preamplify the inputs
* A static stage keeps the latch kickback off the input switches. Without it, the kickback
* through the mismatched switches set most of the offset (sigma near 17 mV).
* 15 um2 of gate each side sets most of the remaining offset, a sigma near 1.2 mV of the
* 1.3 mV total.
Xpinp cn gp srcp vss sky130_fd_pr__nfet_01v8 w=20 l=0.75 nf=4 ad=5.8 as=5.8 pd=44.64 ps=44.64
Xpinn cp gn srcn vss sky130_fd_pr__nfet_01v8 w=20 l=0.75 nf=4 ad=5.8 as=5.8 pd=44.64 ps=44.64
* The split tail degenerates the pair and so lowers the gate capacitance that each input sees.
* Xdeg (10 kOhm) gives back part of the gain, for a gain near 4 and 46 fF at each enabled input.
Xdeg srcp srcn vss sky130_fd_pr__res_high_po_1p41 l=42
* 20 kOhm each for 20 uA a side. Tail, Xdeg and loads are of one resistor type, so gain and
* output common mode hold over corners. They are 1.41 um wide because at 0.69 um the loads and
* tails alone set a sigma near 0.8 mV.
Xtailp srcp pt vss sky130_fd_pr__res_high_po_1p41 l=87
Xtailn srcn pt vss sky130_fd_pr__res_high_po_1p41 l=87
Xpen pt cmp_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Cascodes on cmp_en remove the Miller capacitance from the input pins.
Xcasp pn cmp_en cn vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xcasn pp cmp_en cp vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
* 31 kOhm drop about 0.6 V and settle a 50 mV overdrive within the 10 ns high phase.
Xloadp vdd pn vss sky130_fd_pr__res_high_po_1p41 l=134
Xloadn vdd pp vss sky130_fd_pr__res_high_po_1p41 l=134

* Amplify again
* Strong inversion (4/1) holds the gain between 5 and 8 and the Miller load on the first stage small.
* The offset of this pair is divided by the first-stage gain.
Xqinp qn pp qs vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xqinn qp pn qs vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xqtail qs qt vss sky130_fd_pr__res_high_po_0p69 l=31
Xqen qt cmp_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 40 kOhm put the latch input near 1.25 V. With the latch input near 1.45 V, its input pair
* discharged xp and xn so fast that inputs of 5 to 8 mV were decided wrong at ss_cold.
Xqloadp vdd qn vss sky130_fd_pr__res_high_po_0p69 l=84
Xqloadn vdd qp vss sky130_fd_pr__res_high_po_0p69 l=84

* Switch the tail
* A single 4 um finger, because the ss model of the 2 um finger at L 0.18 fails its parameter check.
Xtail tail latchclk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Compare the inputs
* The preamplifier gain (18 to 33) divides the offset of this pair, so it is kept small
* to limit the kickback on the preamplifier outputs.
Xinp xp qp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xinn xn qn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32

* Regenerate
* 2 um devices keep the output nodes light. Their offset is divided by the preamplifier gain.
Xlnp op on xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xlnn on op xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xlpp op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xlpn on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Reset to vdd
* 1 um devices restore all four nodes well within the 10 ns high phase.
Xrop op latchclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xron on latchclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xrxp xp latchclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xrxn xn latchclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* Buffer the latch outputs
* Inverters are placed between the latch and the SR gates because the SR gates hold opposite
* states and would load op and on unequally in reset, which made 0.5 mV decisions repeat the last one.
Xbufp op vss vss vdd vdd set sky130_fd_sc_hd__inv_1
Xbufn on vss vss vdd vdd reset sky130_fd_sc_hd__inv_1

* Hold the decision
Xlatq reset qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
Xlatqb set q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
Xout q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

.ends rufvga_comp
