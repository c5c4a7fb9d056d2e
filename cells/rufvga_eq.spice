* rufvga equaliser

.include rufvga_eq_core.spice
.include rufvga_eq_trim.spice
.include rufvga_bias.spice

.subckt rufvga_eq vdd vss inp inn outp outn vcm iref bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh

* select and calibration line drivers, both polarities
xib0 bsel0 vss vss vdd vdd bb0 sky130_fd_sc_hd__inv_1
xit0 bb0 vss vss vdd vdd bt0 sky130_fd_sc_hd__inv_1
xib1 bsel1 vss vss vdd vdd bb1 sky130_fd_sc_hd__inv_1
xit1 bb1 vss vss vdd vdd bt1 sky130_fd_sc_hd__inv_1
xib2 bsel2 vss vss vdd vdd bb2 sky130_fd_sc_hd__inv_1
xit2 bb2 vss vss vdd vdd bt2 sky130_fd_sc_hd__inv_1
xicb eq_cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_1
xict calb vss vss vdd vdd calt sky130_fd_sc_hd__inv_1

* output trim line drivers
xio0 eqo0 vss vss vdd vdd ob0 sky130_fd_sc_hd__inv_1
xjo0 ob0 vss vss vdd vdd ot0 sky130_fd_sc_hd__inv_1
xio1 eqo1 vss vss vdd vdd ob1 sky130_fd_sc_hd__inv_1
xjo1 ob1 vss vss vdd vdd ot1 sky130_fd_sc_hd__inv_1
xio2 eqo2 vss vss vdd vdd ob2 sky130_fd_sc_hd__inv_1
xjo2 ob2 vss vss vdd vdd ot2 sky130_fd_sc_hd__inv_1
xio3 eqo3 vss vss vdd vdd ob3 sky130_fd_sc_hd__inv_1
xjo3 ob3 vss vss vdd vdd ot3 sky130_fd_sc_hd__inv_1
xio4 eqo4 vss vss vdd vdd ob4 sky130_fd_sc_hd__inv_1
xjo4 ob4 vss vss vdd vdd ot4 sky130_fd_sc_hd__inv_1
xio5 eqo5 vss vss vdd vdd ob5 sky130_fd_sc_hd__inv_1
xjo5 ob5 vss vss vdd vdd ot5 sky130_fd_sc_hd__inv_1
xioh eqoh vss vss vdd vdd obh sky130_fd_sc_hd__inv_1
xjoh obh vss vss vdd vdd oth sky130_fd_sc_hd__inv_1

* LP trim line drivers
xil0 eql0 vss vss vdd vdd lb0 sky130_fd_sc_hd__inv_1
xjl0 lb0 vss vss vdd vdd lt0 sky130_fd_sc_hd__inv_1
xil1 eql1 vss vss vdd vdd lb1 sky130_fd_sc_hd__inv_1
xjl1 lb1 vss vss vdd vdd lt1 sky130_fd_sc_hd__inv_1
xil2 eql2 vss vss vdd vdd lb2 sky130_fd_sc_hd__inv_1
xjl2 lb2 vss vss vdd vdd lt2 sky130_fd_sc_hd__inv_1
xil3 eql3 vss vss vdd vdd lb3 sky130_fd_sc_hd__inv_1
xjl3 lb3 vss vss vdd vdd lt3 sky130_fd_sc_hd__inv_1
xil4 eql4 vss vss vdd vdd lb4 sky130_fd_sc_hd__inv_1
xjl4 lb4 vss vss vdd vdd lt4 sky130_fd_sc_hd__inv_1
xil5 eql5 vss vss vdd vdd lb5 sky130_fd_sc_hd__inv_1
xjl5 lb5 vss vss vdd vdd lt5 sky130_fd_sc_hd__inv_1
xilh eqlh vss vss vdd vdd lbh sky130_fd_sc_hd__inv_1
xjlh lbh vss vss vdd vdd lth sky130_fd_sc_hd__inv_1

* own bias from its own 10 uA reference
xbias iref vcm vbn vbnc vbp vbpc vbd vbt vbtc vdd vss rufvga_bias

* equaliser core, sense pins on their nodes
xcore inp inn vcm calt calb bt0 bt1 bt2 bb0 bb1 bb2 outp outn outp outn bpp bpn bpp bpn lpp lpn lpp lpn vbn vbnc vbp vbpc vbd vdd vss rufvga_eq_core

* output and LP-node trim DACs, the amplifier's trim cells at a fifth of its step
* The amplifier's own step would move this output by 5.4 mV, because two load units hold it.
xtrimo outp outn ot0 ot1 ot2 ot3 ot4 ot5 ob0 ob1 ob2 ob3 ob4 ob5 oth obh vbt vbtc vdd vss rufvga_eq_trim
xtriml lpp lpn lt0 lt1 lt2 lt3 lt4 lt5 lb0 lb1 lb2 lb3 lb4 lb5 lth lbh vbt vbtc vdd vss rufvga_eq_trim

.ends rufvga_eq
