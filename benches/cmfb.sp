* rufvga common-mode loop gain, both loops closed

.include $ROOT/cells/rufvga_core.spice
.include $ROOT/cells/rufvga_bias.spice
.include $ROOT/cells/rufvga_trim.spice
.include $ROOT/cells/rufvga_comp.spice
.include $ROOT/build/layout/rufvga_wiring.spice
.include $ROOT/benches/fixture.inc

.param vinject=1 iinject=0

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* inputs shorted to vcm through the source resistance
rip vcmsrc inp 100
rin vcmsrc inn 100

* the top's blocks, with the sense pins of the loop brought out
* The drawn top joins the sense pins to the outputs inside its flat extraction, so the deck assembles
* the blocks itself, with the top's extracted output wiring (make layout writes it) on the outputs.
xbias iref vcm vbn vbnc vbp vbpc vbd vbt vbtc vdd vss rufvga_bias
xcore inp inn vcm vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss outp outn sensep sensen vbn vbnc vbp vbpc vbd vdd vss rufvga_core
xtrim outp outn vss vss vss vss vss vdd vdd vdd vdd vdd vdd vss vdd vss vbt vbtc vdd vss rufvga_trim
xcomp outp outn vdd vss cmp vdd vss rufvga_comp
xwire outp outn vss rufvga_wiring

* Tian probes in both sense wires, driven alike, so they break the common-mode loop only
* The post reads both sides and takes their means, because mismatch puts a differential part on each side.
vtianp outp sensep dc 0 ac {vinject}
itianp 0 outp dc 0 ac {iinject}
vtiann outn sensen dc 0 ac {vinject}
itiann 0 outn dc 0 ac {iinject}

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1e3 10e9
let vprobep = v(outp)
let vproben = v(outn)
let iprobep = i(vtianp)
let iproben = i(vtiann)
wrdata cmfb_v.dat vprobep vproben iprobep iproben

* current injection
alterparam vinject = 0
alterparam iinject = 1
reset
ac dec 20 1e3 10e9
let vprobep = v(outp)
let vproben = v(outn)
let iprobep = i(vtianp)
let iproben = i(vtiann)
wrdata cmfb_i.dat vprobep vproben iprobep iproben

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
