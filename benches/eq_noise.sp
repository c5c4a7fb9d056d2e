* rufvga equaliser input-referred noise at every boost code

.include $ROOT/cells/rufvga_core.spice
.include $ROOT/cells/rufvga_eq.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/eq_static.inc

.param boost=0 eqcal=0 eqocode=32 eqohalf=1 eqlcode=32 eqlhalf=1

* equaliser, loaded by a drawn core at code 7
xeq vdd vss inp inn outp outn vcm iref bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_eq

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* one floating source across the inputs, so inoise is referred to the differential input
vdiff sip sin dc 0 ac 1
vsin sin vcmsrc 0
rip sip inp 100
rin sin inn 100

* The default Sparse solver stays, because .noise refuses to run with KLU

.control
set num_threads=1

* input-referred noise at 10 MHz at boost codes 1 and 2
* The plots are dropped before each run, so a run that makes no plot leaves no stale file behind.
set sqrnoise
set filetype=ascii
foreach k 1 2
  destroy all
  alterparam boost = $k
  reset
  noise v(outp,outn) vdiff lin 1 10e6 10e6
  set datafile = "eq_noise_c{$k}.raw"
  write $datafile inoise_spectrum onoise_spectrum
end

* every device's contribution as well at codes 0 and 3, squared
foreach k 0 3
  destroy all
  alterparam boost = $k
  reset
  noise v(outp,outn) vdiff lin 1 10e6 10e6 1
  set datafile = "eq_noise_c{$k}.raw"
  write $datafile
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
