* rufvga whole circuit: supply ramp, calibration, then every code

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
vrst rst_n 0 pwl(0 0 200n 0 200.1n {vdd})

* 50 MHz clock through 50 Ohm, stopped low after calibration
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 85)
rclk clksrc clk 50

* gain code k in the slot from 1.8 us + k*100 ns
vgain2 gain2 0 pwl(0 0 2200.0n 0 2200.1n {vdd})
vgain1 gain1 0 pwl(0 0 2000.0n 0 2000.1n {vdd} 2200.0n {vdd} 2200.1n 0 2400.0n 0 2400.1n {vdd})
vgain0 gain0 0 pwl(0 0 1900.0n 0 1900.1n {vdd} 2000.0n {vdd} 2000.1n 0 2100.0n 0 2100.1n {vdd} 2200.0n {vdd} 2200.1n 0 2300.0n 0 2300.1n {vdd} 2400.0n {vdd} 2400.1n 0 2500.0n 0 2500.1n {vdd})

* input shorted for the first half of each slot, then stepped for 100 mV differential out
vip sip vcmsrc pwl(0 0 1850.0n 0 1850.1n {0.05/1} 1900.0n {0.05/1} 1900.1n 0 1950.0n 0 1950.1n {0.05/2} 2000.0n {0.05/2} 2000.1n 0 2050.0n 0 2050.1n {0.05/3} 2100.0n {0.05/3} 2100.1n 0 2150.0n 0 2150.1n {0.05/4} 2200.0n {0.05/4} 2200.1n 0 2250.0n 0 2250.1n {0.05/5} 2300.0n {0.05/5} 2300.1n 0 2350.0n 0 2350.1n {0.05/6} 2400.0n {0.05/6} 2400.1n 0 2450.0n 0 2450.1n {0.05/7} 2500.0n {0.05/7} 2500.1n 0 2550.0n 0 2550.1n {0.05/8} 2600.0n {0.05/8} 2600.1n 0)
vin sin vcmsrc pwl(0 0 1850.0n 0 1850.1n {-0.05/1} 1900.0n {-0.05/1} 1900.1n 0 1950.0n 0 1950.1n {-0.05/2} 2000.0n {-0.05/2} 2000.1n 0 2050.0n 0 2050.1n {-0.05/3} 2100.0n {-0.05/3} 2100.1n 0 2150.0n 0 2150.1n {-0.05/4} 2200.0n {-0.05/4} 2200.1n 0 2250.0n 0 2250.1n {-0.05/5} 2300.0n {-0.05/5} 2300.1n 0 2350.0n 0 2350.1n {-0.05/6} 2400.0n {-0.05/6} 2400.1n 0 2450.0n 0 2450.1n {-0.05/7} 2500.0n {-0.05/7} 2500.1n 0 2550.0n 0 2550.1n {-0.05/8} 2600.0n {-0.05/8} 2600.1n 0)
rip sip inp 100
rin sin inn 100

* KLU solver, safe here because the supplies ramp from zero
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vvdd) v(vdd)
tran 0.1n 2.62u 0 0.2n

* calibration result
meas tran tcal when v(cal_done)=0.9 rise=1
let cal_done_ns = tcal*1e9
echo cal_done_ns = $&cal_done_ns
let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran trim_level find v(trim{$bit}) at=1.7u
  let trim_code = trim_code*2 + (trim_level gt 0.9)
end
echo trim_code = $&trim_code

* supply power after calibration, code 7 with the input shorted
meas tran idd avg i(vvdd) from=2.52u to=2.55u
meas tran vddavg avg v(vdd) from=2.52u to=2.55u
let power_mw = -idd*vddavg*1000
echo power_mw = $&power_mw

let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata whole.dat vin vout

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
