* rufvga receive path offset after calibration through the equaliser

.include $ROOT/cells/rufvga.spice
.include $ROOT/cells/rufvga_rx.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/rx_logic.inc
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rufvga_cal.vvp"] delay=50p

* receive path, the equaliser on its own reference
xrx vdd vss inp inn outp outn vcm iref ieq clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_rx
iieq 0 ieq 10u

* supply and vcm ramp together in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvcm vcmsrc 0 pwl(0 0 100n 1.1)

* reset held low until the supply, vcm and both references are valid
vrst rst_n 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 200n 0 200.1n {vdd})

* 50 MHz clock through 50 Ohm
.param clock_start=10n
.param late={clock_start-10n}
.csparam late={late}
vclk clksrc 0 pulse(0 {vdd} {clock_start} 100p 100p 9.9n 20n 150)
rclk clksrc clk 50

* calibration through the equaliser
ethrough through 0 vdd 0 1

* gain code k in the slot from 2.15 us + k*50 ns at boost code 0, and from 2.55 us at boost code 3
vgain2 gain2 0 pwl(0 0 2350.0n 0 2350.1n {vdd} 2550.0n {vdd} 2550.1n 0 2750.0n 0 2750.1n {vdd}) td={late}
vgain1 gain1 0 pwl(0 0 2250.0n 0 2250.1n {vdd} 2350.0n {vdd} 2350.1n 0 2450.0n 0 2450.1n {vdd} 2550.0n {vdd} 2550.1n 0 2650.0n 0 2650.1n {vdd} 2750.0n {vdd} 2750.1n 0 2850.0n 0 2850.1n {vdd}) td={late}
vgain0 gain0 0 pwl(0 0 2200.0n 0 2200.1n {vdd} 2250.0n {vdd} 2250.1n 0 2300.0n 0 2300.1n {vdd} 2350.0n {vdd} 2350.1n 0 2400.0n 0 2400.1n {vdd} 2450.0n {vdd} 2450.1n 0 2500.0n 0 2500.1n {vdd} 2550.0n {vdd} 2550.1n 0 2600.0n 0 2600.1n {vdd} 2650.0n {vdd} 2650.1n 0 2700.0n 0 2700.1n {vdd} 2750.0n {vdd} 2750.1n 0 2800.0n 0 2800.1n {vdd} 2850.0n {vdd} 2850.1n 0 2900.0n 0 2900.1n {vdd}) td={late}
vboost1 boost1 0 pwl(0 0 2550.0n 0 2550.1n {vdd}) td={late}
vboost0 boost0 0 pwl(0 0 2550.0n 0 2550.1n {vdd}) td={late}

* inputs shorted to vcm through the source resistance
rip vcmsrc inp 100
rin vcmsrc inn 100

* KLU solver, safe here because the supplies ramp from zero
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(eqo5) v(eqo4) v(eqo3) v(eqo2) v(eqo1) v(eqo0) v(eql5) v(eql4) v(eql3) v(eql2) v(eql1) v(eql0)
let tstop = 2.95u + late
tran 0.1n $&tstop 0 0.5n

* calibration result, every word read after the searches
meas tran tcal when v(cal_done)=0.9 rise=1
let cal_done_ns = tcal*1e9
echo cal_done_ns = $&cal_done_ns
let tread = 2.1u + late
let trim_code = 0
let eqo_code = 0
let eql_code = 0
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim{$bit}) at=$&tread
  let trim_code = trim_code*2 + (trim_level gt 0.9)
  meas tran eqo_level find v(eqo{$bit}) at=$&tread
  let eqo_code = eqo_code*2 + (eqo_level gt 0.9)
  meas tran eql_level find v(eql{$bit}) at=$&tread
  let eql_code = eql_code*2 + (eql_level gt 0.9)
end
echo trim_code = $&trim_code
echo eqo_code = $&eqo_code
echo eql_code = $&eql_code

let vout = v(outp) - v(outn)
wrdata rx_cal.dat vout

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
