* rufvga model, offset before and after calibration through the logic

.include $CARD
.include $ROOT/benches/logic.inc
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rufvga_cal.vvp"] delay=50p
.param vdd=$VDD

* references of the bench fixture
* The next stage is left out, because the fitted pole pair already holds its load.
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 10meg
rvcm vcmsrc vcm 1k

* amplifier model
ndut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp $MODEL

* supply and vcm ramp together in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvcm vcmsrc 0 pwl(0 0 100n 1.1)

* reset held low until the supply, vcm and iref are valid
vrst rst_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 200n 0 200.1n {vdd})

* 50 MHz clock through 50 Ohm, stopped low after calibration
.param clock_start=10n
.param late={clock_start-10n}
.csparam late={late}
vclk clksrc 0 pulse(0 {vdd} {clock_start} 100p 100p 9.9n 20n 85)
rclk clksrc clk 50

* gain code k in the slot from 1.75 us + k*50 ns
vgain2 gain2 0 pwl(0 0 1950.0n 0 1950.1n {vdd}) td={late}
vgain1 gain1 0 pwl(0 0 1850.0n 0 1850.1n {vdd} 1950.0n {vdd} 1950.1n 0 2050.0n 0 2050.1n {vdd}) td={late}
vgain0 gain0 0 pwl(0 0 1800.0n 0 1800.1n {vdd} 1850.0n {vdd} 1850.1n 0 1900.0n 0 1900.1n {vdd} 1950.0n {vdd} 1950.1n 0 2000.0n 0 2000.1n {vdd} 2050.0n {vdd} 2050.1n 0 2100.0n 0 2100.1n {vdd}) td={late}

* inputs shorted to vcm through the source resistance
rip vcmsrc inp 100
rin vcmsrc inn 100

* KLU solver, safe here because the supplies ramp from zero
.option klu

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
let tstop = 2.15u + late
tran 0.1n $&tstop 0 0.5n

* output and logic lines for the reading
let vout = v(outp) - v(outn)
let cal_done = v(cal_done)
let half = v(half)
let trim5 = v(trim5)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
wrdata cal.dat vout cal_done half trim5 trim4 trim3 trim2 trim1 trim0

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
