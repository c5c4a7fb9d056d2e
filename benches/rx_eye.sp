* rufvga receive path eye, PRBS-7 through an RC channel at every boost code

.include $ROOT/cells/rufvga.spice
.include $ROOT/cells/rufvga_rx.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc
.include $ROOT/benches/eq_static.inc
.include $ROOT/benches/prbs7.inc

* amp is the differential input in Vpp at the channel's input
* The amplifier's output stays near the 300 mVppd of its HD3 figure at boost code 3, where the lifted
* edges swing about 450 mVppd with 60 mVppd in. Code 0 gives 160 mVppd.
.param amp=0.04 code=3 trimcode=32 halfon=1 cmpon=0
.param boost=0 eqcal=0 eqocode=32 eqohalf=1 eqlcode=32 eqlhalf=1

* receive path, loaded by a drawn core at code 7
xrx vdd vss inp inn outp outn vcm iref ieq clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_rx
iieq 0 ieq 10u

* supply and common mode at full value from the start
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* balanced pattern from the unit PRBS-7 source, 100 Ohm a side
eip sip vcmsrc pat 0 {amp/4}
ein sin vcmsrc pat 0 {-amp/4}
rip sip chp 100
rin sin chn 100

* channel, one 250 MHz pole a side with the source resistance, DC gain 1 into the gates
* It stands for the transimpedance stage's roll-off. The receive path's own input capacitance adds
* a few percent to the shunt capacitors.
.param rch=900 cch={1/(2*3.14159265*250e6*(100+rch))}
rchp chp inp {rch}
rchn chn inn {rch}
cchp inp 0 {cch}
cchn inn 0 {cch}

* Sparse solver, not KLU
* Each run starts from an operating point at full supply, so the pattern meets a settled circuit
* without the microsecond of common-mode settling that a supply ramp would need at every code.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(pat)

* one pattern at every boost code
* The plots are dropped before each run, so a run that makes no plot leaves no stale file behind.
* The step limit stays at 30 ps, because a long PWL pattern stopped with 'timestep too small' at 20 ps.
foreach k 0 1 2 3
  destroy all
  alterparam boost = $k
  reset
  tran 10p 132n 0 30p
  let vout = v(outp) - v(outn)
  let vpat = v(pat)
  set datafile = "rx_eye_c{$k}.dat"
  wrdata $datafile vout vpat
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
