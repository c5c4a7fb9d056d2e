* rufvga offset trim DAC
* Written by cells/rufvga_trim.py: change the script and run it again, not this file.
.subckt rufvga_trim outp outn t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 half halfb vbt vbtc vdd vss

* Sink bit 0 (1 unit)
* Unit sink 1.48/2.8 is 6 % wider than the bias cells, for 2.65 uA and the range at ss_cold with identical units.
* It keeps vdsat under 0.23 V with about 2.5 mV of threshold sigma.
* Unit cascode 0.42/0.5 is at minimum width for a light bus, and the cell keeps 1 % down to 0.42 V.
* Each bit is one device of 2^k unit fingers, with the gate area of 2^k units and so the
* same current mismatch under the kit's area scaling. One device in place of 2^k units
* cut the calibration deck from 74.9 to 52.0 s of CPU time at tt.
Xsink0 m0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc0 bus0 vbtc m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Sink bit 1 (2 units)
Xsink1 m1 vbt vss vss sky130_fd_pr__nfet_01v8 w=2.96 l=2.8 nf=2 ad=0.8584 as=0.8584 pd=8.24 ps=8.24
Xcasc1 bus1 vbtc m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=4.0 ps=4.0

* Sink bit 2 (4 units)
Xsink2 m2 vbt vss vss sky130_fd_pr__nfet_01v8 w=5.92 l=2.8 nf=4 ad=1.7168 as=1.7168 pd=16.48 ps=16.48
Xcasc2 bus2 vbtc m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=8.0 ps=8.0

* Sink bit 3 (8 units)
Xsink3 m3 vbt vss vss sky130_fd_pr__nfet_01v8 w=11.84 l=2.8 nf=8 ad=3.4336 as=3.4336 pd=32.96 ps=32.96
Xcasc3 bus3 vbtc m3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=8 ad=0.9744 as=0.9744 pd=16.0 ps=16.0

* Sink bit 4 (16 units)
Xsink4 m4 vbt vss vss sky130_fd_pr__nfet_01v8 w=23.68 l=2.8 nf=16 ad=6.8672 as=6.8672 pd=65.92 ps=65.92
Xcasc4 bus4 vbtc m4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=16 ad=1.9488 as=1.9488 pd=32.0 ps=32.0

* Sink bit 5 (32 units)
Xsink5 m5 vbt vss vss sky130_fd_pr__nfet_01v8 w=47.36 l=2.8 nf=32 ad=13.7344 as=13.7344 pd=131.84 ps=131.84
Xcasc5 bus5 vbtc m5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.8976 as=3.8976 pd=64.0 ps=64.0

* Sink the half cell
Xsinkh mh vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasch bush vbtc mh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Steer each bit, tk high to outn
* Widths follow the bit current from bit 3 up, which holds the bus above 0.58 V at 1.7 V.
* Bits 0 to 2 stay at the minimum width to keep outp and outn light.
Xswn0 outn t0 bus0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp0 outp tb0 bus0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn1 outn t1 bus1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp1 outp tb1 bus1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn2 outn t2 bus2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp2 outp tb2 bus2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn3 outn t3 bus3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp3 outp tb3 bus3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn4 outn t4 bus4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xswp4 outp tb4 bus4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xswn5 outn t5 bus5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
Xswp5 outp tb5 bus5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52

* Steer the half cell, half high to outp
* The idle half cell goes to vdd rather than off, so vbt and vbtc see a constant load.
Xswhp outp half bush vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswhd vdd halfb bush vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

.ends rufvga_trim
