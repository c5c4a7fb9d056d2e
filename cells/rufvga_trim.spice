* rufvga offset trim DAC
* Written by cells/rufvga_trim.py: change the script and run it again, not this file.
.subckt rufvga_trim outp outn t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 half halfb vbt vbtc vdd vss

* Sink bit 0 (1 unit)
* Unit sink 1.48/2.8 is 6 % wider than the bias cells, for 2.65 uA and the range at ss_cold with identical units.
* It keeps vdsat under 0.23 V with about 2.5 mV of threshold sigma.
* Unit cascode 0.42/0.5 is at minimum width for a light bus, and the cell keeps 1 % down to 0.42 V.
Xsink0_0 m0_0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc0_0 bus0 vbtc m0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Sink bit 1 (2 units)
Xsink1_0 m1_0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc1_0 bus1 vbtc m1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink1_1 m1_1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc1_1 bus1 vbtc m1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Sink bit 2 (4 units)
Xsink2_0 m2_0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc2_0 bus2 vbtc m2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink2_1 m2_1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc2_1 bus2 vbtc m2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink2_2 m2_2 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc2_2 bus2 vbtc m2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink2_3 m2_3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc2_3 bus2 vbtc m2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Sink bit 3 (8 units)
Xsink3_0 m3_0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_0 bus3 vbtc m3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_1 m3_1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_1 bus3 vbtc m3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_2 m3_2 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_2 bus3 vbtc m3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_3 m3_3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_3 bus3 vbtc m3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_4 m3_4 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_4 bus3 vbtc m3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_5 m3_5 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_5 bus3 vbtc m3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_6 m3_6 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_6 bus3 vbtc m3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink3_7 m3_7 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc3_7 bus3 vbtc m3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Sink bit 4 (16 units)
Xsink4_0 m4_0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_0 bus4 vbtc m4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_1 m4_1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_1 bus4 vbtc m4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_2 m4_2 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_2 bus4 vbtc m4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_3 m4_3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_3 bus4 vbtc m4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_4 m4_4 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_4 bus4 vbtc m4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_5 m4_5 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_5 bus4 vbtc m4_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_6 m4_6 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_6 bus4 vbtc m4_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_7 m4_7 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_7 bus4 vbtc m4_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_8 m4_8 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_8 bus4 vbtc m4_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_9 m4_9 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_9 bus4 vbtc m4_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_10 m4_10 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_10 bus4 vbtc m4_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_11 m4_11 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_11 bus4 vbtc m4_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_12 m4_12 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_12 bus4 vbtc m4_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_13 m4_13 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_13 bus4 vbtc m4_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_14 m4_14 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_14 bus4 vbtc m4_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink4_15 m4_15 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc4_15 bus4 vbtc m4_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

* Sink bit 5 (32 units)
Xsink5_0 m5_0 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_0 bus5 vbtc m5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_1 m5_1 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_1 bus5 vbtc m5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_2 m5_2 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_2 bus5 vbtc m5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_3 m5_3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_3 bus5 vbtc m5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_4 m5_4 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_4 bus5 vbtc m5_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_5 m5_5 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_5 bus5 vbtc m5_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_6 m5_6 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_6 bus5 vbtc m5_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_7 m5_7 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_7 bus5 vbtc m5_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_8 m5_8 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_8 bus5 vbtc m5_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_9 m5_9 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_9 bus5 vbtc m5_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_10 m5_10 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_10 bus5 vbtc m5_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_11 m5_11 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_11 bus5 vbtc m5_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_12 m5_12 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_12 bus5 vbtc m5_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_13 m5_13 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_13 bus5 vbtc m5_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_14 m5_14 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_14 bus5 vbtc m5_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_15 m5_15 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_15 bus5 vbtc m5_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_16 m5_16 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_16 bus5 vbtc m5_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_17 m5_17 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_17 bus5 vbtc m5_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_18 m5_18 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_18 bus5 vbtc m5_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_19 m5_19 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_19 bus5 vbtc m5_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_20 m5_20 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_20 bus5 vbtc m5_20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_21 m5_21 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_21 bus5 vbtc m5_21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_22 m5_22 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_22 bus5 vbtc m5_22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_23 m5_23 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_23 bus5 vbtc m5_23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_24 m5_24 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_24 bus5 vbtc m5_24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_25 m5_25 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_25 bus5 vbtc m5_25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_26 m5_26 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_26 bus5 vbtc m5_26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_27 m5_27 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_27 bus5 vbtc m5_27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_28 m5_28 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_28 bus5 vbtc m5_28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_29 m5_29 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_29 bus5 vbtc m5_29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_30 m5_30 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_30 bus5 vbtc m5_30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
Xsink5_31 m5_31 vbt vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=2.8 nf=1 ad=0.4292 as=0.4292 pd=4.12 ps=4.12
Xcasc5_31 bus5 vbtc m5_31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0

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
