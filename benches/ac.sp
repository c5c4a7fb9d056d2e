* rufvga ac response at every code

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

.param code=0 trimcode=32 halfon=1 cmpon=0

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and common mode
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* Turn one more unit on each code with alter, because alterparam and reset reload the whole netlist
foreach k 0 1 2 3 4 5 6 7
  if $k > 0
    alter esel{$k} gain = 1
  end
  ac dec 40 1e5 10e9
  let vout = v(outp) - v(outn)
  set datafile = "ac_c{$k}.dat"
  wrdata $datafile vout
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
