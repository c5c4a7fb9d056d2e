* rufvga input-referred noise

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

.param code=7 trimcode=32 halfon=1 cmpon=0

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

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
noise v(outp,outn) vdiff dec 20 1e6 1e8
setplot noise1
* point 20 of a 20-a-decade sweep from 1 MHz is 10 MHz
let f10 = frequency[20]
let vn = inoise_spectrum[20]
if abs(f10 - 10e6) < 1
  let vn_nv = vn*1e9
  echo vn_nv = $&vn_nv
end

* per-device contributions at 10 MHz, squared, for the flicker share
set sqrnoise
noise v(outp,outn) vdiff lin 1 10e6 10e6 1
setplot noise3
set filetype=ascii
write noise_10mhz.raw

* input-referred noise at 10 MHz at every code
* The plots are dropped before each run, so a run that makes no plot leaves no stale file behind.
unset sqrnoise
foreach k 0 1 2 3 4 5 6 7
  destroy all
  alterparam code = $k
  reset
  noise v(outp,outn) vdiff lin 1 10e6 10e6
  set datafile = "noise_c{$k}.raw"
  write $datafile inoise_spectrum onoise_spectrum
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
