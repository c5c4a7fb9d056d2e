* rufvga start-up with vcm 100 ns behind the inputs

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

* every unit at vcm, trim at its reset code
.param code=-1 trimcode=32 halfon=1 cmpon=0

* amplifier, its vcm pin through an ammeter
xdut vdd vss inp inn outp outn vcmpin iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga
vwell vcm vcmpin 0

* supply and inputs ramp together in 100 ns, vcm follows 100 ns later
vvdd vdd 0 pwl(0 0 100n {vdd})
vin insrc 0 pwl(0 0 100n 1.1)
vvcm vcmsrc 0 pwl(0 0 100n 0 200n 1.1)

* inputs driven by their own source
rip insrc inp 100
rin insrc inn 100

* KLU solver, safe here because the supplies ramp from zero
.option klu

.control
set num_threads=1
save i(vwell)
tran 0.2n 500n 0 1n

* Read the current that leaves the vcm pin, because the select pfets' input-side junctions
* forward-bias into their wells while vcm lags, and the well ties carry that current out.
let well_out = -i(vwell)
let well_peak_ua = vecmax(well_out)*1e6
echo well_peak_ua = $&well_peak_ua

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
