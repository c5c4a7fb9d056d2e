* rufvga third harmonic at full scale, 20 MHz, code 7

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

.param amp=0.02 code=7 trimcode=32 halfon=1 cmpon=0

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* differential tone, amp is the peak differential input
vip sip vcmsrc dc 0 ac 0.5 sin(0 {amp/2} 20e6)
vin sin vcmsrc dc 0 ac 0.5 180 sin(0 {-amp/2} 20e6)
rip sip inp 100
rin sin inn 100

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(inp) v(inn) v(outp) v(outn)

* set the input for 150 mV peak differential output from the gain at 20 MHz
ac lin 1 20e6 20e6
let gain20 = mag(v(outp) - v(outn))
let amp_in = 0.15/gain20
let in_peak_mv = amp_in*1000
echo in_peak_mv = $&in_peak_mv
alterparam amp = $&amp_in
reset

tran 0.1n 400n 0 0.1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata hd3.dat vin vout

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
