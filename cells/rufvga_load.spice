* rufvga load unit

.subckt rufvga_load inp inn outp outn vbn vbnc vss

* gate resistors in place of the select switch
* A switch here carried the whole output swing and set HD3 at ss_cold. The poly keeps the small lag
* of the load current that the switch gave, which peaks the response a little and is worth about
* 50 fF of output capacitance.
xrgp inp gp vss sky130_fd_pr__res_high_po_0p35 l=4.4
xrgn inn gn vss sky130_fd_pr__res_high_po_0p35 l=4.4

* transconductor
xgm gp gn outp outn vbn vbnc vss rufvga_gm

.ends rufvga_load
