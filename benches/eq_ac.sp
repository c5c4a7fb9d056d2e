* rufvga equaliser ac response at every boost code

.include $ROOT/cells/rufvga_core.spice
.include $ROOT/cells/rufvga_eq.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/eq_static.inc

.param boost=0 eqcal=0 eqocode=32 eqohalf=1 eqlcode=32 eqlhalf=1

* equaliser, loaded by a drawn core at code 7
xeq vdd vss inp inn outp outn vcm ieq bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_eq
iieq 0 ieq 10u

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* differential input, 1 V ac across the pair, from 100 Ohm a side
vip sip vcmsrc dc 0 ac 0.5
vin sin vcmsrc dc 0 ac 0.5 180
rip sip inp 100
rin sin inn 100

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3
  alterparam boost = $k
  reset
  ac dec 40 1e5 10e9
  let vout = v(outp) - v(outn)
  let vbp = v(xeq.bpp) - v(xeq.bpn)
  set datafile = "eq_ac_c{$k}.dat"
  wrdata $datafile vout vbp
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
