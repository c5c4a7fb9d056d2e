* rufvga equaliser start-up from a supply ramp

.include $ROOT/cells/rufvga_core.spice
.include $ROOT/cells/rufvga_eq.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/eq_static.inc

* every boost unit on the band-pass node, trims at their mid codes
.param boost=3 eqcal=0 eqocode=32 eqohalf=1 eqlcode=32 eqlhalf=1

* equaliser, loaded by a drawn core at code 7
xeq vdd vss inp inn outp outn vcm iref bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_eq

* supply and vcm ramp together in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vvcm vcmsrc 0 pwl(0 0 100n 1.1)

* inputs held at vcm by the source
rip vcmsrc inp 100
rin vcmsrc inn 100

.save v(vdd) v(vcm) v(outp) v(outn) v(xeq.bpp) v(xeq.bpn) v(xeq.lpp) v(xeq.lpn) i(vvdd)

* KLU solver, safe here because the supplies ramp from zero
.option klu

.control
set num_threads=1
tran 0.2n 2u 0 1n

* common mode of each pair against vcm, and the worst of the three
let cm_out = (v(outp) + v(outn))/2
let cm_bp = (v(xeq.bpp) + v(xeq.bpn))/2
let cm_lp = (v(xeq.lpp) + v(xeq.lpn))/2
let err_out = abs(cm_out - v(vcm))
let err_bp = abs(cm_bp - v(vcm))
let err_lp = abs(cm_lp - v(vcm))
let err_pair = (err_out + err_bp + abs(err_out - err_bp))/2
let err_all = (err_pair + err_lp + abs(err_pair - err_lp))/2
meas tran tsettle when err_all=0.025 fall=last
meas tran vocm_end avg cm_out from=1.8u to=2u
meas tran vbp_end avg cm_bp from=1.8u to=2u
meas tran vlp_end avg cm_lp from=1.8u to=2u
meas tran err_end max err_all from=1.8u to=2u
let supply = -v(vdd)*i(vvdd)
meas tran supply_end avg supply from=1.8u to=2u

* A settling time is printed only if every common mode ends inside the band.
if err_end < 0.025
  let settle_ns = tsettle*1e9
  echo settle_ns = $&settle_ns
else
  echo a common mode did not settle
end
let power_mw = supply_end*1000
echo vocm_v = $&vocm_end
echo vcm_bp_v = $&vbp_end
echo vcm_lp_v = $&vlp_end
echo power_mw = $&power_mw

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
