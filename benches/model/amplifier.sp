* rufvga transistor runs for the model fit

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

.param code=7 trimcode=32 halfon=1 cmpon=0 amp=0 itest=0

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* differential input: 1 V ac across the pair, amp is the peak of the 20 MHz tone
vip sip vcmsrc dc 0 ac 0.5 sin(0 {amp/2} 20e6)
vin sin vcmsrc dc 0 ac 0.5 180 sin(0 {-amp/2} 20e6)
rip sip inp 100
rin sin inn 100

* differential test current into the outputs
itestp 0 outp dc {itest}
itestn outn 0 dc {itest}

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output at the balanced trim word, inputs shorted
op
let vd = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn))/2 - v(vcm)
let supply = -i(vvdd)
echo dc_vd_mid = $&vd
echo dc_vcm_shift = $&vcmout
echo dc_idd = $&supply

* trim ends, half off
alterparam halfon = 0
alterparam trimcode = 0
reset
op
let vd = v(outp) - v(outn)
echo dc_vd_trim0 = $&vd
alterparam trimcode = 63
reset
op
let vd = v(outp) - v(outn)
echo dc_vd_trim63 = $&vd

* output resistance from 10 uA into outp and out of outn
alterparam halfon = 1
alterparam trimcode = 32
alterparam itest = 10e-6
reset
op
let vd = v(outp) - v(outn)
echo dc_vd_itest = $&vd
alterparam itest = 0

* response at every code
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 50 1e5 1e10
  let vout = v(outp) - v(outn)
  set datafile = "amp_ac_c{$k}.dat"
  wrdata $datafile vout
end

* third harmonic at 150 mV peak differential output, 20 MHz, code 7
alterparam code = 7
reset
ac lin 1 20e6 20e6
let gain20 = mag(v(outp) - v(outn))
let amp_in = 0.15/gain20
alterparam amp = $&amp_in
reset
tran 0.1n 400n 0 0.1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata amp_hd3.dat vin vout
echo done = 1

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
