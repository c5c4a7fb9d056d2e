* rufvga headroom at code 0, full swing
* The headroom command bench writes this deck with the corner's header and the schematics ahead of it.

.include $ROOT/cells/rufvga.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static.inc

.param code=0 trimcode=32 halfon=1 cmpon=0 vid=0.15

* amplifier
xdut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

* supply and common mode
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 1.1

* DC differential input, 75 mV a side
vip sip vcmsrc dc {vid/2}
vin sin vcmsrc dc {-vid/2}
rip sip inp 100
rin sin inn 100

.control
set num_threads=1

* both signs of the swing
foreach swing 0.15 -0.15
  alterparam vid = $swing
  reset
  op

  * input units and the load unit: pair, tails and cascodes
  foreach unit xgm.xu0 xgm.xu1 xgm.xu2 xgm.xu3 xgm.xu4 xgm.xu5 xgm.xu6 xgm.xu7 xload
    foreach dev xgm.xm1 xgm.xm2 xgm.xt1 xgm.xt2 xgm.xc1 xgm.xc2
      let vds = @m.xdut.xcore.{$unit}.{$dev}.msky130_fd_pr__nfet_01v8[vds]
      let vdsat = @m.xdut.xcore.{$unit}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      echo probe $swing xcore.{$unit}.{$dev} $&vds $&vdsat
    end
  end

  * PMOS loads and DDA loads
  foreach dev xlfp xlfn xltp xltn xlcp xlcn xlqp xlqn xfdx xfdy xsmx xsmy
    let vds = @m.xdut.xcore.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xcore.xcm.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    echo probe $swing xcore.xcm.{$dev} $&vds $&vdsat
  end

  * DDA pairs and tails
  foreach dev xfa1 xfa2 xfb1 xfb2 xfta xftb xsa1 xsa2 xsb1 xsb2 xsta xstb
    let vds = @m.xdut.xcore.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.xcore.xcm.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    echo probe $swing xcore.xcm.{$dev} $&vds $&vdsat
  end
end

* Print the CPU time of this run, the kernel's stat line of ngspice
* It goes to stderr, because ngspice buffers stdout into a pipe and could split a line around it.
shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
