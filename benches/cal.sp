* rufvga offset before and after calibration, shorted input at every code

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/logic.inc
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rufvga_cal.vvp"] delay=50p

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and vcm ramp together in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvcm vcmsrc 0 pwl(0 0 100n 1.1)

* reset held low until the supply, vcm and iref are valid
* A 5 ns high pulse at the start gives the logic a falling edge of rst_n. d_cosim passes no event for
* a level held from time 0, so with a late clock the logic would otherwise start unknown.
vrst rst_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 200n 0 200.1n {vdd})

* 50 MHz clock through 50 Ohm, stopped low after calibration
* A late-clock run raises clock_start, and every time after the start of the clock moves with it.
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let tstop = 2.15u + late
* A 0.5 ns step limit gave the same trim codes and offsets as 0.2 ns at tt and ss_cold, in 30 % less time.
tran 0.1n $&tstop 0 0.5n

* calibration result
meas tran tcal when v(cal_done)=0.9 rise=1
let cal_done_ns = tcal*1e9
echo cal_done_ns = $&cal_done_ns
let tread = 1.7u + late
let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim{$bit}) at=$&tread
  let trim_code = trim_code*2 + (trim_level gt 0.9)
end
echo trim_code = $&trim_code

* output common mode after calibration
let tcm = 2.1u + late
meas tran vocm_cal avg v(outp) from=$&tcm to=$&tstop
meas tran vocm_caln avg v(outn) from=$&tcm to=$&tstop
let vocm_v = (vocm_cal + vocm_caln)/2
echo vocm_v = $&vocm_v

let vout = v(outp) - v(outn)
wrdata cal.dat vout

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
