* rufvga top

.include rufvga_core.spice
.include rufvga_bias.spice
.include rufvga_trim.spice
.include rufvga_comp.spice

.subckt rufvga vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp

* select line drivers, both polarities from two inverters
xis0 sel0 vss vss vdd vdd sb0 sky130_fd_sc_hd__inv_1
xit0 sb0 vss vss vdd vdd st0 sky130_fd_sc_hd__inv_1
xis1 sel1 vss vss vdd vdd sb1 sky130_fd_sc_hd__inv_1
xit1 sb1 vss vss vdd vdd st1 sky130_fd_sc_hd__inv_1
xis2 sel2 vss vss vdd vdd sb2 sky130_fd_sc_hd__inv_1
xit2 sb2 vss vss vdd vdd st2 sky130_fd_sc_hd__inv_1
xis3 sel3 vss vss vdd vdd sb3 sky130_fd_sc_hd__inv_1
xit3 sb3 vss vss vdd vdd st3 sky130_fd_sc_hd__inv_1
xis4 sel4 vss vss vdd vdd sb4 sky130_fd_sc_hd__inv_1
xit4 sb4 vss vss vdd vdd st4 sky130_fd_sc_hd__inv_1
xis5 sel5 vss vss vdd vdd sb5 sky130_fd_sc_hd__inv_1
xit5 sb5 vss vss vdd vdd st5 sky130_fd_sc_hd__inv_1
xis6 sel6 vss vss vdd vdd sb6 sky130_fd_sc_hd__inv_1
xit6 sb6 vss vss vdd vdd st6 sky130_fd_sc_hd__inv_1
xis7 sel7 vss vss vdd vdd sb7 sky130_fd_sc_hd__inv_1
xit7 sb7 vss vss vdd vdd st7 sky130_fd_sc_hd__inv_1

* trim line drivers
xiq0 trim0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1
xir0 tb0 vss vss vdd vdd tt0 sky130_fd_sc_hd__inv_1
xiq1 trim1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1
xir1 tb1 vss vss vdd vdd tt1 sky130_fd_sc_hd__inv_1
xiq2 trim2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1
xir2 tb2 vss vss vdd vdd tt2 sky130_fd_sc_hd__inv_1
xiq3 trim3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xir3 tb3 vss vss vdd vdd tt3 sky130_fd_sc_hd__inv_1
xiq4 trim4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1
xir4 tb4 vss vss vdd vdd tt4 sky130_fd_sc_hd__inv_1
xiq5 trim5 vss vss vdd vdd tb5 sky130_fd_sc_hd__inv_1
xir5 tb5 vss vss vdd vdd tt5 sky130_fd_sc_hd__inv_1
xiqh half vss vss vdd vdd hb sky130_fd_sc_hd__inv_1
xirh hb vss vss vdd vdd ht sky130_fd_sc_hd__inv_1

* bias
xbias iref vcm vbn vbnc vbp vbpc vbd vbt vbtc vdd vss rufvga_bias

* amplifier core
xcore inp inn vcm st0 st1 st2 st3 st4 st5 st6 st7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 outp outn outp outn vbn vbnc vbp vbpc vbd vdd vss rufvga_core

* offset trim
xtrim outp outn tt0 tt1 tt2 tt3 tt4 tt5 tb0 tb1 tb2 tb3 tb4 tb5 ht hb vbt vbtc vdd vss rufvga_trim

* calibration comparator
xcomp outp outn clk cmp_en cmp vdd vss rufvga_comp

.ends rufvga
