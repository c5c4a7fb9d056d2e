* rufvga input transconductor

.subckt rufvga_gm_in inp inn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 outp outn vbn vbnc vdd vss
xu0 inp inn vcm sel0 selb0 outp outn vbn vbnc vdd vss rufvga_unit
xu1 inp inn vcm sel1 selb1 outp outn vbn vbnc vdd vss rufvga_unit
xu2 inp inn vcm sel2 selb2 outp outn vbn vbnc vdd vss rufvga_unit
xu3 inp inn vcm sel3 selb3 outp outn vbn vbnc vdd vss rufvga_unit
xu4 inp inn vcm sel4 selb4 outp outn vbn vbnc vdd vss rufvga_unit
xu5 inp inn vcm sel5 selb5 outp outn vbn vbnc vdd vss rufvga_unit
xu6 inp inn vcm sel6 selb6 outp outn vbn vbnc vdd vss rufvga_unit
xu7 inp inn vcm sel7 selb7 outp outn vbn vbnc vdd vss rufvga_unit
.ends rufvga_gm_in
