* rufvga load unit

.subckt rufvga_load inp inn outp outn vbn vbnc vss rl=10

* gate resistors in place of the select switch
* About 9 kOhm with the gate capacitance lags the load current, so the load's conductance falls near
* the output pole and the bandwidth rises. 11 kOhm widened it further, but on the extracted core code 0
* then peaked by 0.32 dB at ss_cold and the model missed its 0.3 dB there. rl is their length in um.
xrgp inp gp vss sky130_fd_pr__res_high_po_0p35 l={rl}
xrgn inn gn vss sky130_fd_pr__res_high_po_0p35 l={rl}

* transconductor, the same cell as the input units
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_load
