* rufvga trim range at code 7

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

.param code=7 trimcode=32 halfon=1 cmpon=0 vid=0

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* DC differential input
vip sip vcmsrc dc {vid/2}
vin sin vcmsrc dc {-vid/2}
rip sip inp 100
rin sin inn 100

.control
set num_threads=1

* gain at code 7 from a 20 mV DC step, trim balanced
alterparam vid = 0.01
reset
op
let vout = v(outp) - v(outn)
set vplus = "$&vout"
alterparam vid = -0.01
reset
op
let vout = v(outp) - v(outn)
set vminus = "$&vout"
let gain7 = (($vplus) - ($vminus))/0.02
set gain = "$&gain7"

* output at the balanced code and at both ends, half off
* Each op is a new plot, so results are carried in variables.
alterparam vid = 0
reset
op
let vout = v(outp) - v(outn)
set vmid = "$&vout"
alterparam halfon = 0
alterparam trimcode = 0
reset
op
let vout = v(outp) - v(outn)
set vlow = "$&vout"
alterparam trimcode = 63
reset
op
let vout = v(outp) - v(outn)
set vhigh = "$&vout"

* input-referred range, smaller sign
let gain7 = $gain
let range_up = (($vhigh) - ($vmid))/gain7*1000
let range_down = (($vmid) - ($vlow))/gain7*1000
let step_uv = (($vhigh) - ($vlow))/63/gain7*1e6
echo gain7_vv = $&gain7
echo range_up_mv = $&range_up
echo range_down_mv = $&range_down
echo step_uv = $&step_uv
if range_up < range_down
  echo range_mv = $&range_up
else
  echo range_mv = $&range_down
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
