* rufvga receive path ac response and noise at every boost code

.include $ROOT/cells/rufvga.spice
.include $ROOT/cells/rufvga_rx.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc
.include $ROOT/benches/eq_static.inc

.param code=7 trimcode=32 halfon=1 cmpon=0
.param boost=0 eqcal=0 eqocode=32 eqohalf=1 eqlcode=32 eqlhalf=1

* receive path, loaded by a drawn core at code 7
xrx vdd vss inp inn outp outn vcm iref ieq clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_rx
iieq 0 ieq 10u

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* balanced differential input from one source, 100 Ohm a side
* The two halves are noiseless controlled sources, so inoise is referred to the differential input.
vdrv drv 0 dc 0 ac 1
eip sip vcmsrc drv 0 0.5
ein sin vcmsrc drv 0 -0.5
rip sip inp 100
rin sin inn 100

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.
* The noise runs below refuse KLU in any case.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xrx.xeq.bpp) v(xrx.xeq.bpn)

* ac response at every boost code
foreach k 0 1 2 3
  alterparam boost = $k
  reset
  ac dec 40 1e5 10e9
  let vout = v(outp) - v(outn)
  let vbp = v(xrx.xeq.bpp) - v(xrx.xeq.bpn)
  set datafile = "rx_ac_c{$k}.dat"
  wrdata $datafile vout vbp
end

* input-referred noise at 10 MHz, boost codes 0 and 3
* The plots are dropped before each run, so a run that makes no plot leaves no stale file behind.
foreach k 0 3
  destroy all
  alterparam boost = $k
  reset
  noise v(outp,outn) vdrv lin 1 10e6 10e6
  set datafile = "rx_noise_c{$k}.raw"
  set filetype=ascii
  write $datafile inoise_spectrum onoise_spectrum
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
