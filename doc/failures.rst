Design failures
===============

Each failure met while the first cut was brought up, with its cause and its fix. Figures are from the schematic,
run by ``signoff sim`` at the corner named.

Amplifier
---------

Outputs stuck at 0.27 V
   The first core simulation had both outputs near 0.27 V at tt. The DDA tail line vbd had no driver in the
   bias block, so neither CMFB loop had current. vbd now has its own diode fed from the PMOS mirror, which also
   keeps the DDAs off the iref pin.

Gain 1.5 dB low at code 0
   At tt the gain at code 0 was -1.46 dB. The fixed PMOS load sat at Vsd 0.2 V, at the edge of saturation, and
   its L 0.15 cascode had a gm/gds near 7, so the load stack alone gave G_out near 16 % of Gm_u. The cascode
   went to L 0.25 and the cascode bias now leaves 0.35 V across the fixed load, which brought the gain at code
   0 to -0.30 dB.

Bandwidth 254 MHz at ss_hot
   With the copy of the input stage at code 7 as the load, the -3 dB bandwidth at ss_hot was 254 MHz. Removing
   the copy raised it to 678 MHz, so the copy's input, its select switches above all, was more than half of the
   output capacitance. The select pfet went from 4 um to 3 um and the nfet from 2 um to 0.5 um (the nfet
   hardly conducts at 1.1 V), and Rs was lowered from about 0.97 to 0.85 kOhm. The bandwidth at ss_hot is now
   315 MHz.

HD3 at ss_cold
   With 2 um select pfets the third harmonic at ss_cold was -34.0 dBc, against -35. The weak pfet of the load
   unit's select switch, in series with the gate, adds distortion at the cold corner. A 3 um pfet gives -35.7
   dBc. Larger pfets or a larger Rs trade directly against the bandwidth at ss_hot.

Headroom at the slow corners
   The headroom row (smallest Vds - Vdsat of the units, loads and DDAs at code 0 with 75 mV a side) is missed
   at ss_hot, where the PMOS load cascode leaves saturation at +75 mV because the fixed load and its cascode
   share 0.525 V at 1.7 V, and at ss_cold, where the slow DDA pairs and tails leave it. Three attempts were
   run on ss_hot, with the ac and headroom benches at tt and ss_hot. As built, with 0.35 V across the fixed
   load: -62 mV at ss_hot, +29 mV at tt. With 0.30 V across it: -23 mV at ss_hot, but the fixed load then
   leaves saturation at tt (-22 mV) and the gain at code 0 falls to -0.51 dB. With 0.30 V, the fixed load
   widened from 300 to 450 um and the cascode from 150 to 200 um: -6.7 mV at ss_hot and +2.8 mV at tt, but
   the bandwidth at ss_hot falls to 303 MHz. None was adopted, and the row stays on the pending list.

Pair threshold at L 0.15
   nfet_01v8 at L 0.15 and 3 um fingers has a threshold near 0.7 V and carried less than half the expected
   current, which left no headroom for the tails at the 1.1 V common mode. The pair and its replicas use L
   0.18.

Comparator
----------

Decision memory
   0.5 mV decisions repeated the previous result. The SR latch gates were loaded straight on the latch
   outputs, holding opposite states, so they loaded the two nodes unequally in reset. Inverters now buffer the
   latch outputs into a NOR SR latch.

Model check failure at ss
   An nfet of W 4 um with two 2 um fingers at L 0.18 stopped the ss run with "Drout is negative". The tail is a
   single 4 um finger.

Slow input settling at ss_cold
   With a 1 um input pfet the comparator input was 2 mV off 5 ns after a 50 mV step at ss_cold. A 2 um pfet
   gives 0.8 mV.

Offset under mismatch
   The first cut, a bare StrongARM behind its input switches, had an estimated offset sigma of 2 mV. A
   mismatch run of the comparator alone with the kit's tt_mm models gave offsets from -32 to +11.5 mV over six
   seeds, and the cal bench missed 1.5 mV on 27 of 80 samples. Shifting each device by 10 mV showed the cause:
   at the start of each evaluation the latch pulls the input gates down by about 350 mV, and that disturbance
   still flows through the two input switches when the decision is made, so the switches' mismatch (the
   minimum nfet near threshold above all) becomes offset. A two-stage resistor-loaded preamplifier, switched
   off with cmp_en, now keeps the kickback off the switches, and the offset sigma is 1.4 to 1.7 mV over the
   corners.

Preamplifier stages
   One preamplifier stage driving the latch was not enough: the latch kickback pushed its cascodes out of
   saturation and the offset stayed near 2.4 mV sigma. With a slow second stage, a 0.5 mV input right after
   50 mV of the other sign was decided wrong. With the latch input near 1.45 V, inputs of 5 to 8 mV were decided
   wrong at ss_cold, which only a slow ramp showed. The second stage has a smaller strong-inversion pair, twice
   the first-stage current, and 40 kOhm loads that put the latch input near 1.25 V.

Trim DAC
--------

Unit current from the bias mirror
   With an ideal 10 uA the trim unit cell carries 2.50 uA at every corner, but the PMOS mirror of the bias
   block delivers 9.6 uA at tt and 9.2 uA at ss_cold into the trim branch, so the unit is 4 to 8 % low. The
   trim range still meets 16 mV at every corner (20.6 mV at ss_cold). The mirror has not been mended yet.

Switch coupling
   The trim switches sit in saturation and couple about 10 % of the bit bus capacitance to the outputs, so a
   fully steered DAC adds 8 to 10 fF on one side instead of 5 fF. Longer switches or smaller cascodes helped
   little and cost headroom. The extra capacitance is inside the bandwidth figures above.

Calibration logic and benches
-----------------------------

Reset seen only on a clock edge
   Under d_cosim, Icarus sees no falling edge of an rst_n that is low from time 0, so the outputs read 0 until
   the first rising clock edge applies the reset. The benches run the clock from 10 ns, and rst_n is held low
   until 200 ns.

One transient per co-simulation
   A second transient in the same ngspice process, after ``reset``, leaves the d_cosim outputs stuck at 0. The
   whole and cal benches run one transient each.

Icarus unknown test
   ``$isunknown`` in Icarus 13 returns 1 on a concatenation of known values. The reset test uses an XOR
   reduction compared with x instead.

Comparison in a control block
   ``let x = a > b`` in an ngspice control block is read as output redirection. The benches use ``gt``.

Start-up time printed without settling
   The first start-up deck took the last fall of the common-mode error through 25 mV as the settling time,
   so a loop that ran to a rail still printed a time below 1000 ns. It now prints settle_ns only when the
   common mode ends inside 25 mV of vcm, and the slow-loop sign fault fails the vocm row at every corner.

Results across operating points
   Each ``op`` in a control block starts a new plot, so a vector from the previous one is no longer visible.
   The trim bench carries its results in variables.

Cubic test signal
   In a behavioural source ngspice computes ``x^3`` as ``|x|^3``, which has no third harmonic. The HD3 tests
   write ``x*x*x``.
