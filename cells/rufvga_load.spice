* rufvga load unit

.subckt rufvga_load inp inn outp outn vbn vbnc vss

* gate resistors in place of the select switch
* About 11 kOhm with the gate capacitance lags the load current, so the load's conductance falls near
* the output pole and the bandwidth rises. 8 kOhm gave 402 MHz at ss_hot on the schematic and 11 kOhm
* 443 MHz, with under 0.05 dB of peaking at the four corners.
xrgp inp gp vss sky130_fd_pr__res_high_po_0p35 l=10
xrgn inn gn vss sky130_fd_pr__res_high_po_0p35 l=10

* transconductor, the same cell as the input units
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_load
