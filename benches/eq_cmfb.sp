* rufvga equaliser common-mode loop gains, every loop closed

.include $ROOT/cells/rufvga_core.spice
.include $ROOT/cells/rufvga_eq_core.spice
.include $ROOT/cells/rufvga_eq_trim.spice
.include $ROOT/cells/rufvga_bias.spice
.include $ROOT/benches/fixture.inc

.param boost=3 vout=0 iout=0 vbp=0 ibp=0 vlp=0 ilp=0

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* inputs shorted to vcm through the source resistance
rip vcmsrc inp 100
rin vcmsrc inn 100

* static select lines, eq_cal low
* Every boost unit is enabled at code 3, so its gates load the band-pass node.
ecalt calt 0 vdd 0 0
ecalb calb 0 vdd 0 1
ebsel0 bsel0 0 vdd 0 {boost>=1}
ebsel1 bsel1 0 vdd 0 {boost>=2}
ebsel2 bsel2 0 vdd 0 {boost>=3}
ebselb0 bselb0 0 vdd 0 {boost<1}
ebselb1 bselb1 0 vdd 0 {boost<2}
ebselb2 bselb2 0 vdd 0 {boost<3}

* the equaliser's blocks, with the sense pins of its three loops brought out
xbias iref vcm vbn vbnc vbp vbpc vbd vbt vbtc vdd vss rufvga_bias
xcore inp inn vcm calt calb bsel0 bsel1 bsel2 bselb0 bselb1 bselb2 outp outn senseop senseon bpp bpn sensebp sensebn lpp lpn senselp senseln vbn vbnc vbp vbpc vbd vdd vss rufvga_eq_core
xtrimo outp outn vss vss vss vss vss vdd vdd vdd vdd vdd vdd vss vdd vss vbt vbtc vdd vss rufvga_eq_trim
xtriml lpp lpn vss vss vss vss vss vdd vdd vdd vdd vdd vdd vss vdd vss vbt vbtc vdd vss rufvga_eq_trim

* Tian probes in both sense wires of each pair, driven alike, so they break one common-mode loop only
* Only one pair's probes are driven in a run, so the other two loops stay closed.
vtianop outp senseop dc 0 ac {vout}
itianop 0 outp dc 0 ac {iout}
vtianon outn senseon dc 0 ac {vout}
itianon 0 outn dc 0 ac {iout}
vtianbp bpp sensebp dc 0 ac {vbp}
itianbp 0 bpp dc 0 ac {ibp}
vtianbn bpn sensebn dc 0 ac {vbp}
itianbn 0 bpn dc 0 ac {ibp}
vtianlp lpp senselp dc 0 ac {vlp}
itianlp 0 lpp dc 0 ac {ilp}
vtianln lpn senseln dc 0 ac {vlp}
itianln 0 lpn dc 0 ac {ilp}

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output pair, voltage then current injection
alterparam vout = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(outp)
let vproben = v(outn)
let iprobep = i(vtianop)
let iproben = i(vtianon)
wrdata eq_cmfb_out_v.dat vprobep vproben iprobep iproben
alterparam vout = 0
alterparam iout = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(outp)
let vproben = v(outn)
let iprobep = i(vtianop)
let iproben = i(vtianon)
wrdata eq_cmfb_out_i.dat vprobep vproben iprobep iproben
alterparam iout = 0

* band-pass pair
alterparam vbp = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(bpp)
let vproben = v(bpn)
let iprobep = i(vtianbp)
let iproben = i(vtianbn)
wrdata eq_cmfb_bp_v.dat vprobep vproben iprobep iproben
alterparam vbp = 0
alterparam ibp = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(bpp)
let vproben = v(bpn)
let iprobep = i(vtianbp)
let iproben = i(vtianbn)
wrdata eq_cmfb_bp_i.dat vprobep vproben iprobep iproben
alterparam ibp = 0

* low-pass pair
alterparam vlp = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(lpp)
let vproben = v(lpn)
let iprobep = i(vtianlp)
let iproben = i(vtianln)
wrdata eq_cmfb_lp_v.dat vprobep vproben iprobep iproben
alterparam vlp = 0
alterparam ilp = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(lpp)
let vproben = v(lpn)
let iprobep = i(vtianlp)
let iproben = i(vtianln)
wrdata eq_cmfb_lp_i.dat vprobep vproben iprobep iproben

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
