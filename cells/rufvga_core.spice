* rufvga core

.include rufvga_gm.spice
.include rufvga_unit.spice
.include rufvga_load.spice
.include rufvga_gm_in.spice
.include rufvga_cmfb.spice

.subckt rufvga_core inp inn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 outp outn sensep sensen vbn vbnc vbp vbpc vbd vdd vss

* input transconductor
xgm inp inn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 outp outn vbn vbnc vdd vss rufvga_gm_in

* load unit, gates crossed onto the outputs so that each side is a grounded 1/Gm
xload outn outp outp outn vbn vbnc vss rufvga_load

* loads and common-mode feedback, sensing on their own pins so a loop probe can be placed
xcm outp outn sensep sensen vcm vbp vbpc vbd vdd vss rufvga_cmfb

.ends rufvga_core
