* rufvga bias line currents against the reference

* reference and common mode, as in the amplifier's fixture
vvss vss 0 0
vvdd vdd 0 {vdd}
iiref 0 iref 10u
rref iref 0 10meg
vvcm vcmsrc 0 1.1
rvcm vcmsrc vcm 1k

xdut iref vcm vbn vbnc vbp vbpc vbd vbt vbtc vdd vss rufvga_bias

* outputs of the loads held at the amplifier's output common mode
vout out 0 1.1

* vbn and vbnc: half of a transconductor unit, tail, pair device and cascode
xut us vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xup ud vcmsrc us vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=2.09 pd=15.16 ps=19.16
xuc ucd vbnc ud vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vun out ucd 0

* vbp and vbpc: one side's fixed load under its cascode
vlp vdd ls 0
xlf xp vbp ls vdd sky130_fd_pr__pfet_01v8 w=1650 l=0.5 nf=110 ad=239.25 as=243.6 pd=1681.9 ps=1712.48
xlc out vbpc xp vdd sky130_fd_pr__pfet_01v8 w=244 l=0.25 nf=36 ad=35.38 as=37.35 pd=254.44 ps=268.58

* vbd: a fast DDA tail under its pair, and a slow one
xfa1 out vcmsrc fs vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfa2 out vcmsrc fs vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xfta ftd vbd vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.18 as=2.61 pd=18.5 ps=22.5
vfd fs ftd 0
xsa1 out vcmsrc ss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa2 out vcmsrc ss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsta std vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsd ss std 0

* vbt and vbtc: one trim DAC unit cell
xtc tcd vbtc tm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
xts tm vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
vtd out tcd 0

* nodes and currents that the figures read
.save v(iref) v(ud) v(xp) v(tm) i(vun) i(vlp) i(vfd) i(vtd) i(vsd)

.control
set num_threads=1
op

* Ratios to the current into iref
let iin = 10e-6 - v(iref)/10e6
let r_vbn = i(vun)/iin
let r_vbp = i(vlp)/iin
let r_vbd = i(vfd)/iin
let r_vbt = i(vtd)/iin
let r_slow = i(vsd)/iin

* Design ratios: the schematic's own at tt. The widths alone give 18.75, 135.1, 7.5 and 0.264. The
* schematic sits 3 to 10 % below them, from the drain voltages of the mirrors against their diodes
* and, on vbp, from the replica load's fingers, half as wide as the fixed load's. The corners move
* each line by 5 % or less from these values.
let d_vbn = 17.38
let d_vbp = 121.4
let d_vbd = 7.117
let d_vbt = 0.2557
let e_vbn = 100*abs(r_vbn/d_vbn - 1)
let e_vbp = 100*abs(r_vbp/d_vbp - 1)
let e_vbd = 100*abs(r_vbd/d_vbd - 1)
let e_vbt = 100*abs(r_vbt/d_vbt - 1)
let worst = max(max(e_vbn, e_vbp), max(e_vbd, e_vbt))

echo ratio_vbn = $&r_vbn
echo ratio_vbp = $&r_vbp
echo ratio_vbd = $&r_vbd
echo ratio_vbt = $&r_vbt
echo ratio_slow_tail = $&r_slow
let vd = v(ud)
echo pair_drain_v = $&vd
let vx = v(xp)
echo load_drain_v = $&vx
let vtm = v(tm)
echo trim_sink_v = $&vtm
echo line_error_pct = $&worst

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
