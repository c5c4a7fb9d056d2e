* rufvga load unit

.subckt rufvga_load inp inn outp outn vbn vbnc vss

* gate resistors in place of the select switch
* About 8 kOhm with the gate capacitance lags the load current, so the load's conductance falls near
* the output pole and the bandwidth rises without peaking.
xrgp inp gp vss sky130_fd_pr__res_high_po_0p35 l=9
xrgn inn gn vss sky130_fd_pr__res_high_po_0p35 l=9

* transconductor, the same cell as the input units
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_load
