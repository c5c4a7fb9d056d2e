* rufvga model response at every code

.include $ROOT/benches/static.inc

.param code=7 trimcode=32 halfon=1 cmpon=0

* model of the whole amplifier, fitted with the fixture's load in place
ndut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp $MODEL

* references as in the fixture, without the next stage
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 10meg
rvcm vcmsrc vcm 1k
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* differential input, 1 V ac across the pair
vip sip vcmsrc dc 0 ac 0.5
vin sin vcmsrc dc 0 ac 0.5 180
rip sip inp 100
rin sin inn 100

* Sparse solver, not KLU
* This deck solves its operating point at full supply, where KLU lost a mismatch sample that Sparse solves.

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 50 1e5 1e10
  let vout = v(outp) - v(outn)
  set datafile = "model_ac_c{$k}.dat"
  wrdata $datafile vout
end
echo done = 1

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
