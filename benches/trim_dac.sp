* rufvga trim DAC step and linearity

* DAC with both outputs held at the common mode
xdut outp outn t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 half halfb vbt vbtc vdd vss rufvga_trim
vp outp 0 1.1
vn outn 0 1.1

* Bias the DAC from the bias block's own trim branch, 10 uA into iref
* The lines below are rufvga_bias's devices that set vbt and vbtc, by name and size. The whole
* block is not used, because its load cascode bias branch (xrpc, xppc, xnpc) fails Newton at every
* point of a DC sweep, and the gmin stepping that follows made each run five times longer.
.subckt trim_bias iref vbt vbtc vdd vss
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpm vpm iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppm vpm vpm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
.ends trim_bias
xbias iref vbt vbtc vdd vss trim_bias
iiref 0 iref 10u

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* code from a swept source, bit k high steers bit k to outn; half cell idle on vdd
* The sweep sits half a code above each integer, so floor never meets round-off.
vcode code 0 0
bt0 t0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
btb0 tb0 0 v = v(vdd) - v(t0)
btb1 tb1 0 v = v(vdd) - v(t1)
btb2 tb2 0 v = v(vdd) - v(t2)
btb3 tb3 0 v = v(vdd) - v(t3)
btb4 tb4 0 v = v(vdd) - v(t4)
btb5 tb5 0 v = v(vdd) - v(t5)
vhalf half 0 0
bhalfb halfb 0 v = v(vdd)

.save i(vp) i(vn)

.control
set num_threads=1

* sweep every code
dc vcode 0 63 1

* steering current, half the difference so that one code moves one unit
let idiff = (i(vp) - i(vn)) / 2
let steps = idiff[1,63] - idiff[0,62]
let lsb = (idiff[63] - idiff[0]) / 63
let dnl = steps / lsb - 1
let line = idiff[0] + lsb * vector(64)
let inl = (idiff - line) / lsb
let step_ua = lsb * 1e6
let step_min_ua = vecmin(steps) * 1e6
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
echo step_ua = $&step_ua
echo step_min_ua = $&step_min_ua
echo dnl_lsb = $&dnl_lsb
echo inl_lsb = $&inl_lsb

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
