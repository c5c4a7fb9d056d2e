* rufvga start-up from a supply ramp, clock stopped

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

* every unit at vcm, trim at its reset code
.param code=-1 trimcode=32 halfon=1 cmpon=0

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and vcm ramp together in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvcm vcmsrc 0 pwl(0 0 100n 1.1)

* inputs held at vcm by the source
rip vcmsrc inp 100
rin vcmsrc inn 100

* KLU solver, safe here because the supplies ramp from zero
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 0.2n 2u 0 1n
let vocm_out = (v(outp) + v(outn))/2
let vocm_err = abs(vocm_out - v(vcm))
meas tran tsettle when vocm_err=0.025 fall=last
meas tran vocm_end avg vocm_out from=1.8u to=2u
meas tran vcm_end avg v(vcm) from=1.8u to=2u

* A settling time is printed only if the common mode ends inside the band.
if abs(vocm_end - vcm_end) < 0.025
  let settle_ns = tsettle*1e9
  echo settle_ns = $&settle_ns
else
  echo output common mode did not settle
end
echo vocm_v = $&vocm_end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
