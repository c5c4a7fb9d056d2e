* rufvga model third harmonic at code 7

.include $CARD
.include $ROOT/benches/static.inc
.param vdd=$VDD
.param amp=0.02 code=7 trimcode=32 halfon=1 cmpon=0

* references of the bench fixture
* The next stage is left out, because the fitted pole pair already holds its load.
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 10meg
rvcm vcmsrc vcm 1k

* amplifier model
ndut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp $MODEL

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* differential tone, amp is the peak differential input
vip sip vcmsrc dc 0 ac 0.5 sin(0 {amp/2} $FREQUENCY)
vin sin vcmsrc dc 0 ac 0.5 180 sin(0 {-amp/2} $FREQUENCY)
rip sip inp 100
rin sin inn 100

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames

* set the input for the wanted peak differential output from the gain at the tone
ac lin 1 $FREQUENCY $FREQUENCY
let gain_tone = mag(v(outp) - v(outn))
let amp_in = $VOUT_PEAK/gain_tone
let in_peak_mv = amp_in*1000
echo in_peak_mv = $&in_peak_mv
alterparam amp = $&amp_in
reset

tran $STEP $STOP 0 $STEP
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata hd3.dat vin vout

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
