* rufvga equaliser trim DAC
* Written by cells/rufvga_trim.py: change the script and run it again, not this file.
.subckt rufvga_eq_trim outp outn t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 half halfb vbt vbtc vdd vss

* Sink each bit, 2^k unit fingers in one device
* Unit sink 0.84/8 gives about a fifth of the amplifier's unit, so one step moves the
* equaliser's output by about 1 mV against its two load units.
Xsink0 m0 vbt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xcasc0 bus0 vbtc m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink1 m1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=8 nf=2 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
Xcasc1 bus1 vbtc m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.2436 as=0.2436 pd=4.0 ps=4.0
Xsink2 m2 vbt vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=8 nf=4 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
Xcasc2 bus2 vbtc m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.4872 as=0.4872 pd=8.0 ps=8.0
Xsink3 m3 vbt vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=8 nf=8 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Xcasc3 bus3 vbtc m3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=8 ad=0.9744 as=0.9744 pd=16.0 ps=16.0
Xsink4 m4 vbt vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=8 nf=16 ad=3.8976 as=3.8976 pd=45.44 ps=45.44
Xcasc4 bus4 vbtc m4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=16 ad=1.9488 as=1.9488 pd=32.0 ps=32.0
Xsink5 m5 vbt vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=8 nf=32 ad=7.7952 as=7.7952 pd=90.88 ps=90.88
Xcasc5 bus5 vbtc m5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 nf=32 ad=3.8976 as=3.8976 pd=64.0 ps=64.0

* Sink the half cell
Xsinkh mh vbt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xcasch bush vbtc mh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Steer each bit, tk high to outn
Xswn0 outn t0 bus0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp0 outp tb0 bus0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn1 outn t1 bus1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp1 outp tb1 bus1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn2 outn t2 bus2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp2 outp tb2 bus2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn3 outn t3 bus3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp3 outp tb3 bus3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn4 outn t4 bus4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp4 outp tb4 bus4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswn5 outn t5 bus5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswp5 outp tb5 bus5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Steer the half cell, half high to outp
Xswhp outp half bush vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xswhd vdd halfb bush vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

.ends rufvga_eq_trim
