rufvga datasheet
================

rufvga is a differential variable-gain amplifier with gains of 1 to 8 V/V in eight codes, for the receive path
of an optical link on SKY130. Its gain is the ratio of N identical source-degenerated NMOS transconductors to
one more of the same kind wired as a grounded resistor, so the gain is set by device matching and not by the
absolute value of any device, and it holds over the corners without trim. Common-mode feedback holds the outputs
at vcm, and a 6-bit trim DAC, a StrongARM comparator and a calibration SAR null the offset after power-up.

You get four views of it. The transistor netlists are the reference: the whole amplifier (the core of nine
units and common-mode loops, the bias, the trim DAC, the comparator and the kit inverters of the top) is drawn
and extracted flat, and a LEF abstract of the top is there to place it. A Verilog-A model
(model/rufvga.va) with a card for each corner stands in for the transistors in system simulation. The
calibration logic is SystemVerilog (rtl/rufvga_cal.sv) and has been taken through the kit's stock OpenROAD
flow. Each figure below says which of these it comes from.

rufvga_eq, a second-order gm-C equaliser built from the same unit, can sit ahead of the amplifier in the
receive path, and the same logic calibrates both; it is described, as schematics, in Equaliser and receive path.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     -
   * - inp, inn
     - input
     - common mode 1.1 V
     - from the transimpedance stage
   * - outp, outn
     - output
     - common mode 1.1 V, 300 mVppd full scale
     - drives a copy of the input stage
   * - vcm
     - input
     - 1.1 V
     - gates and the select pfets' n-wells, no DC current; 169.8 fF on the net in the extracted core at
       commit 5087f23, against 97.1 fF with the wells at vdd at commit 683c30f. Let it rise no later than inp and inn, or the wells forward-bias from
       the input bus and drive a current out of the pin, which grows as the vcm source's impedance falls.
   * - iref
     - input
     - 10 uA into the pin
     - from a source of 10 MOhm or more
   * - clk
     - input
     - 50 MHz, 1.8 V logic
     - can be stopped once cal_done is high
   * - rst_n
     - input
     - low active
     - hold low until vdd is at least 1.7 V and vcm and iref are valid, then release at any time against clk; take
       it low and release it again to calibrate after the temperature or supply has moved
   * - gain[2:0]
     - input
     - code k gives N = k + 1
     - applied once cal_done is high, without the clock
   * - cal_done
     - output
     - high when the trim is held
     -
   * - through
     - input
     - static, set before rst_n is released
     - high also calibrates the gm-C equaliser (logic only)
   * - boost[1:0]
     - input
     - static code
     - decoded to bsel once cal_done is high, without the clock (logic only)
   * - eq_cal
     - output
     - high while the equaliser is calibrated
     - holds the equaliser's input units at vcm (logic only)
   * - bsel[2:0]
     - output
     - thermometer code of boost
     - boost 1 gives 001, 2 gives 011 and 3 gives 111 (logic only)
   * - eqo_trim[5:0], eqo_half
     - output
     - as trim and half
     - the equaliser's output-node trim DAC (logic only)
   * - eql_trim[5:0], eql_half
     - output
     - as trim and half
     - the equaliser's LP-node trim DAC (logic only)

The analog top ``rufvga`` brings the logic's lines out as pins (sel0 to sel7, trim0 to trim5, half, cmp_en and
the comparator decision cmp), and the model has exactly these pins. The rows marked logic only are lines of the
calibration logic for the receive path's equaliser, and ``rufvga`` has no pins for them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 100 C
   * - Input and output common mode
     - 1.1 V (vcm)
   * - Reference current
     - 10 uA into iref, from 10 MOhm or more
   * - Calibration clock
     - 50 MHz, 1.8 V logic, may be stopped after cal_done
   * - Load
     - a copy of the input stage at code 7, with its input wiring
   * - Source
     - 100 Ohm a side, as in every bench. The bandwidth is measured from the source and falls as the source
       resistance rises; with 300 Ohm a side it falls below 300 MHz at ff, 1.7 V, 100 C with low passives
       (292.1 MHz at code 7 against 303.7 MHz with 100 Ohm: the ac deck of that crossing run by hand with its
       source resistors changed, on the top's flat extraction at commit fb9abf1).

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 100 C, high resistance and capacitance), ss_cold (ss, 1.7
V, -40 C, high) and ff_cold (ff, 1.9 V, -40 C, low).

Results
-------

The figures are from the CI run on a clean clone at commit cf5d569 (``signoff run signoff/rufvga.toml``), which
ended SIGNOFF PASS. The amplifier's figures are simulated on the top's flat extraction, with a second extracted
core at code 7 as the load. The common-mode loop bench assembles the drawn core with the schematics of the bias,
trim DAC and comparator and the top's extracted output wiring, because it breaks the loop at the sense pins that
the drawn top joins inside its extraction; signoff marks its rows as met on the schematic. The headroom row runs
on the schematics, because it probes devices by name, and reads an operating point, which wiring does not move.
The model rows compare the model with the transistor runs, and the logic rows come from Icarus and from the
routed logic. The tt column holds the typical value (for rows with mismatch, the worst of the 20 seeds at tt),
and the worst is taken over the four corners and their seeds. The gain spread at each code is the highest less
the lowest gain over the four corners, against the specification's 1 dB and the project's own 0.2 dB. The table
is written by ``doc/results_table.py`` from that run's values.

Against the previous release, with the drawn core and 15 fF of estimated output wiring, the lowest bandwidth
fell from 411.6 to 381.8 MHz at tt and from 337.6 to 314.3 MHz at ss_hot, because the drawn top puts 59 and 63 fF
of wiring on outp and outn. HD3 (-42.34 dBc at tt, -40.06 dBc at ff_cold) and the noise at code 7 (8.236 and
8.974 nV/rtHz) are unchanged to the last digit shown, and the offset after calibration at code 7 fell from 0.786
to 0.636 mV at worst, with the comparator's lower offset.

.. include:: results.rst

Gain and bandwidth
------------------

.. image:: ac_gain_tt.png

The gain at each code at tt, from the ac bench on the extracted amplifier with a second extracted core at code 7
as the load (solid), and the model fitted in the model bench at tt (dashed). The dotted lines are the model's
comparison points, 10 MHz and 150 MHz. The output pole is Gm_u/C_out at every code, but the drawn core's wiring
couples the input bus onto the gates of disabled units, so at the lower codes the response is a little wider
(421.9 MHz at code 0 against 381.8 MHz at code 7 at tt in the CI run at cf5d569; the ratio is printed at every
corner, up to 1.25 at ss_cold, where the worst code peaks by 0.06 dB).

The gain at tt lies about 0.19 dB below 20 log10(N) at every code. The nine units are identical, so the gain is N·Gm_u/(Gm_u + G_out), and the error is the output conductance G_out against Gm_u.
The table gives G_out a side by source, from an operating point of the schematic at tt and code 0 (``make
gout``, commit a2e741f), with each device's small-signal conductance referred to the output through the
cascode above it.

.. list-table::
   :header-rows: 1

   * - Source, a side
     - G_out (uS)
   * - Fixed and trim PMOS loads, under the L 0.25 cascode
     - 14.4
   * - Fast PMOS loads, on the cascode's source
     - 1.9
   * - Nine unit cascodes over their degenerated pairs
     - 5.9
   * - Sum
     - 22.2
   * - Gm_u of the load unit, the measured conductance less the sum
     - 983

22.2 uS against 983 uS gives 0.194 dB, and the ac bench reads -0.194 dB at code 0 on the same schematic. In the
release with the load unit sized apart the output conductance was about 53 uS a side, and the error was centred
by giving the load unit more current and a longer Rs, at the cost of a gain that followed two different
transconductors over the corners. With identical units the gain moves by 0.094 dB over the four corners at every code
(CI run at d9a974e), against 0.31 dB in that release.

The curves are drawn by ``doc/plots.py`` from the runs of ``make plots`` at commit 4b91b64.

Linearity
---------

.. image:: hd3_model.png

HD3 at code 7 against the output amplitude at 20 MHz and against frequency at 300 mVppd, from the model with the
tt card (``make model-records`` at commit 4b91b64, with the card fitted on the drawn amplifier). On the
transistors HD3 at 300 mVppd and 20 MHz is -42.34 dBc at tt and -40.06 dBc at ff_cold, the worst corner, in the
CI run at cf5d569, against -42.41 dBc for the model at tt. The fitted a3 is positive at every corner, so the output
expands: at 300 mVppd set from the small-signal gain the model reads 307 mVppd. HD3 stays below the
specification's -35 dBc up to about 450 mVppd at tt. Above 50 MHz the pole pair filters the third harmonic, and
HD3 falls.

Noise against the code
----------------------

Input-referred noise at 10 MHz, from the noise bench with the extracted core in the CI run at commit d9a974e
(nV/rtHz; code 7 is the specification's row, the other codes are printed rows of the project):

.. list-table::
   :header-rows: 1

   * - Code (N)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0 (1)
     - 69.91
     - 76.28
     - 71.63
     - 65.08
   * - 1 (2)
     - 34.60
     - 37.75
     - 35.30
     - 32.24
   * - 2 (3)
     - 22.85
     - 24.92
     - 23.19
     - 21.30
   * - 3 (4)
     - 16.98
     - 18.51
     - 17.15
     - 15.84
   * - 4 (5)
     - 13.47
     - 14.68
     - 13.52
     - 12.57
   * - 5 (6)
     - 11.14
     - 12.14
     - 11.11
     - 10.40
   * - 6 (7)
     - 9.48
     - 10.32
     - 9.39
     - 8.85
   * - 7 (8)
     - 8.24
     - 8.97
     - 8.11
     - 7.70

The output noise is nearly the same at every code, because every unit stays biased and the disabled units
keep their tails on with their gates at vcm, so the input-referred noise falls about as 1/N: code 0 is 8.5 times
code 7 at ss_hot. At code 7 the pairs' flicker noise is 31 to 45 % of the output noise power at 10 MHz over the
corners (``noise.pair_flicker_pct``, same run). If your system needs low noise at the low codes, put gain ahead
of the amplifier rather than after it.

Calibration and gain steps
--------------------------

.. image:: whole_tt.png

The whole-circuit bench at tt (extracted amplifier, logic through d_cosim), from ``signoff sim
signoff/rufvga.toml whole --corner tt`` at commit 4b91b64 (``make plots``). The supply ramps in 100 ns, rst_n
is released at 200 ns, the synchroniser holds the logic for two clocks, the 64-clock wait ends at 1.53 us, and
the six-bit search takes six clocks (cal_done at 1630 ns). The clock is stopped at 1.71 us, after cal_done, and
each code then gets a 50 ns window with the input shorted and 50 ns with a step that gives 100 mV of
differential output. The plots are drawn by ``doc/plots.py`` from the runs that ``make plots`` makes.

Offset at the lower codes
-------------------------

Calibration runs once, at code 7 with every unit at vcm, and one trim word then nulls the output. What is left
at the output after calibration (up to half a trim step, whose full size is 4.60 to 5.94 mV at the output, 0.59
to 0.77 mV at the input of code 7, and the comparator's offset divided by the gain) is nearly the same at every code, because every unit stays biased in
every code. Referred to the input it is divided by N, so the offset at code 0 is about eight times the code-7
figure. In the CI run at commit cf5d569 the worst of 80 samples after calibration is 0.64 mV at code 7 and
5.09 mV at code 0, on the drawn amplifier (0.79 and 6.29 mV at b3eea9d, with the core drawn and the comparator
of the previous release as a schematic). If your system needs a small offset at a low gain, calibrate it in the digital domain
after the amplifier.

The trim nulls the offset at the temperature and supply of the calibration, and the benches calibrate and read
the offset at the same corner. The trim DAC's current comes from iref and does not follow Gm_u, so the offset
that one trim word cancels moves with temperature and supply, and a die calibrated cold and then run hot can end
above the specification's 1.5 mV at code 7. To calibrate again, take rst_n low and release it after the
temperature or supply has moved.

Behavioural model
-----------------

model/rufvga.va is a continuous-time Verilog-A model with the pins of the analog top, compiled by ``make model``
with OpenVAF for ngspice. Load it with ``pre_osdi build/model/rufvga.osdi`` and include the card of your corner
from model/cards/ (``.model rufvga_tt rufvga`` and its parameters), then instantiate it in place of ``rufvga``.
It holds no clock, timer or transition, because OpenVAF compiles only continuous-time Verilog-A correctly.

The model counts the select lines above vdd/2 and takes that code's gain ``gain_cK``. The output then follows

.. code-block:: text

   y_lin = gain_cK * (v(inp) - v(inn))
   y_in  = y_lin + a3 / gain_c7^3 * y_lin^3          (a3 > 0)
   y_in  = y_sat * tanh(y_lin / y_sat),  y_sat^2 = gain_c7^3 / (-3 a3)    (a3 < 0)
   y + ddt(y) / (2 pi f0_cK q_cK) + ddt(ddt(y)) / (2 pi f0_cK)^2 = y_in + vos_out
   v(outp), v(outn) = v(vcm) + vocm_shift +- y/2, each behind rout
   i_trim = trim_step * (trim - 31.5 - half/2) / (2 rout), sunk from outn and sourced into outp

so the offset ``vos_out`` is referred to the output, as the circuit's is, and its input-referred value scales as
1/N. The comparator output is vdd while cmp_en is high and v(outp) - v(outn) + cmp_offset is above zero, with a
transition width of ``cmp_width``. The supply draws ``idd``, and iref is loaded by ``riref``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
   * - gain_c0 to gain_c7
     - gain at each code (V/V)
     - the transistors' gain at 1 MHz
   * - f0_c0 to f0_c7, q_c0 to q_c7
     - natural frequency and Q of the output pole pair at each code
     - the -3 dB frequency and the slope of the gain there
   * - a3
     - third-order coefficient at code 7, vout = a1 vin + a3 vin^3 (V/V^3)
     - the third harmonic of a 20 MHz tone at 300 mVppd out, code 7
   * - vos_out
     - output offset (V)
     - the output at the balanced trim word with the inputs shorted
   * - trim_step
     - output step of one trim code (V)
     - trim words 0 and 63
   * - rout
     - output resistance a side (Ohm)
     - 10 uA into outp and out of outn
   * - vocm_shift, idd
     - output common mode above vcm (V), supply current (A)
     - the balanced trim word
   * - cmp_offset, cmp_width, riref
     - comparator offset and transition width (V), iref load (Ohm)
     - not fitted, set by you (defaults 0, 0.1 mV and 60 kOhm)

The model bench (the bench ``model`` in signoff/rufvga.toml) fits the model at every corner in the same CI run
that signs off the transistors. It simulates the top's flat extraction with the specified load, fits the
parameters above, compiles and simulates the model, and compares the two at every code at 10 MHz and 150 MHz,
away from the fit points. The fitted pole pair includes the specified load, so run the model without it.
In the CI run at commit cf5d569 the worst difference was:

.. list-table::
   :header-rows: 1

   * - Corner
     - at 10 MHz (dB)
     - at 150 MHz (dB)
     - f0 and Q at code 0
     - f0 and Q at code 7
     - a3 (V/V^3)
   * - tt
     - 0.0010
     - 0.143
     - 473 MHz, 0.64
     - 425 MHz, 0.64
     - 662
   * - ss_hot
     - 0.0011
     - 0.118
     - 397 MHz, 0.61
     - 364 MHz, 0.62
     - 579
   * - ss_cold
     - 0.0014
     - 0.184
     - 497 MHz, 0.66
     - 429 MHz, 0.62
     - 607
   * - ff_cold
     - 0.0008
     - 0.107
     - 553 MHz, 0.62
     - 483 MHz, 0.62
     - 853

The specification's limit is 0.3 dB, so the model is met at every corner, with 0.12 dB to spare at ss_cold, the
worst (0.218 dB there in the CI run at d9a974e, before the top was drawn). Code 0 peaks a little at ss_cold, which
a pole pair fitted at the -3 dB frequency follows only in part. With 11 kOhm gate resistors code 0 peaked by 0.32
dB there and the model missed its 0.3 dB (see the design failures). At every corner a3 is positive, so the
amplifier expands. The load unit, which sees the whole output swing while each input unit sees an eighth of it
at code 7, would give that by compressing more than the input units, but no run has isolated the cause. The
fitted trim step is 4.60 to 5.94 mV at the output and rout is 899 to 1117 Ohm (the committed cards, made by
``make model-cards`` at 4b91b64).

Note that a3 is fitted at code 7 only and applied to the output at every code, and that the corners carry no
mismatch, so ``vos_out`` is the systematic offset (near zero). For a calibration record you set ``vos_out`` to
the offset you want to study. The committed cards were written by ``make model-cards`` on the drawn amplifier at commit
4b91b64 (each card's header names it).

Calibration logic
-----------------

A low rst_n resets rufvga_cal (rtl/rufvga_cal.sv) at once, with or without the clock. Its release passes through
a two-stage synchroniser clocked by clk, so you can release rst_n at any time against clk, and the logic holds its
reset values through the first two rising edges after the release. From the third edge it waits 64 clocks, then
sets the trim bits from trim[5] down, one clock a bit, and raises cal_done.

With through high, the logic goes on to trim the gm-C equaliser ahead of the amplifier, with eq_cal holding the
equaliser's input units at vcm and the same comparator reading the amplifier's outputs. After the amplifier's
search it sets gain code 7 with boost code 0, waits 4 clocks and searches eqo_trim, then sets boost code 3,
waits 4 clocks and searches eql_trim. Each search takes six clocks and releases its own half cell at its end,
so cal_done rises on the 92nd rising edge after the release instead of the 72nd. With through low the
equaliser's words stay at 100000 with their half cells on and the calibration is the amplifier's alone.

``make flow`` takes the logic through the kit's stock OpenROAD-flow-scripts flow on sky130hd (``flow/flow.py``,
``flow/config.mk`` and ``flow/rufvga_cal.sdc``): synthesis with Yosys's slang front end, floorplan, placement,
clock tree, routing and the platform's KLayout DRC, with the flow repairing the slow and fast Liberty corners
together and the SDC derating every delay by 5 %. The routed block is then timed with its extracted parasitics
at each corner alone. The corners lie just outside the supply range, because the kit's Liberty has no slow view
at 1.7 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow (ss, 1.60 V, 100 C)
     - fast (ff, 1.95 V, -40 C)
   * - Routing, antenna and KLayout DRC violations
     - 0
     - 0 (one count for both)
     - 
   * - Setup slack (ns)
     - 0 or more
     - 1.534
     - 3.029
   * - Hold slack (ns)
     - 0 or more
     - 0.579
     - 0.108
   * - Recovery slack of the synchronised reset (ns)
     -
     - 17.62
     - 19.07
   * - Removal slack of the synchronised reset (ns)
     -
     - 0.318
     - 0.093

The figures are from ``make flow`` at commit 252c06b on the routed logic with its extracted parasitics, the
logic with the equaliser's searches. Its reports give 306 cells, 43 of them registers, in a die of 82.0 by
82.0 um. Before the equaliser's searches were added (commit dbea272) the logic had 176 cells and 23 registers in
a die of 62.2 by 62.2 um, with a removal slack of 0.427 ns at the fast corner. The removal check of the
synchronised reset is the tightest hold-side check at both corners. The paths from
rst_n to the two synchroniser flops are cut in the SDC, because rst_n may rise at any time against clk. The
synchronised reset is launched by clk and keeps its recovery and removal checks at every other register.

Layout
------

.. image:: rufvga_layout.png

The drawn amplifier, 243.6 by 525.5 um. The core is at the top, under the 16 select-line inverters; the trim DAC
is centred under the outputs with the bias block on its left and the 14 trim-line inverters below it and to the
right, and the comparator is at the bottom. The outputs leave the core's trunks on metal4, mirrored about the centre line, to
the trim DAC, the comparator and the pins on the bottom edge. In the CI run at cf5d569 every drawn block's
configuration (core, bias, trim DAC, comparator and top) ended SIGNOFF PASS: Magic's full rules and the kit's
KLayout deck report no error, netgen's LVS matches each schematic, and signoff's lef check passes the top's LEF.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Row of its own configuration
     - Worst, CI run at cf5d569
   * - core
     - 166.5 x 256.7 um
     - lowest bandwidth over the codes, 300 MHz or more
     - 314.3 MHz at ss_hot
   * - bias
     - 58.9 x 79.3 um
     - bias line currents within 10 % of their design ratios to iref
     - 4.46 % at ss_cold
   * - trim DAC
     - 77.8 x 85.1 um
     - step 2.2 to 3.1 uA, and DNL 0.5 LSB or less over 20 seeds
     - 2.464 uA at ss_cold, 0.296 LSB
   * - comparator
     - 76.0 x 112.8 um
     - offset within 5 mV over 20 seeds, and right decisions at +-2 mV
     - -2.59 to +1.84 mV, 4 of 4
   * - top
     - 243.6 x 525.5 um
     - trim range at code 7, 17.6 mV or more
     - 18.39 mV at ff_cold

.. image:: rufvga_core_layout.png

The drawn core, 166.5 by 256.7 um, with the 3 x 3 array of units (the load unit at the centre, drawn as the same
transconductor as the input units), the PMOS loads mirrored above and below (a cascode row next to the array and
two far rows a side), and the common-mode amplifiers with their MIM capacitors at the right. The pictures are
drawn by ``layout/plot_layout.py`` (``make layout-png``).

Records outside CI
------------------

These runs are too long for CI. They are make targets, and their results are recorded here with their
failures.

``make crossings`` runs the ac, hd3, noise, cmfb, startup and cal benches (5 seeds) on the drawn amplifier at
four crossings of the ranges (commit eb21ee4, the circuit and layout of this release; the table is in the
README). Every row is met at ff, 1.7 V, 100 C with low passives, at ss, 1.9 V, -40 C with high passives, at ss,
1.7 V, 100 C with low passives and at ff, 1.9 V, -40 C with high passives. The lowest bandwidth is 303.7 MHz (ff,
1.7 V, 100 C), the thinnest margin of any row, and HD3 is -37.4 dBc there and -36.7 dBc at ss, 1.7 V, 100 C with
low passives, the worst. Those two hot crossings with low passives are the only points above the -38 dBc that
the unit is sized for at the four corners. The worst gain error over five seeds is 0.668 dB (ff, 1.7 V, 100 C),
and the common-mode loops keep 102 degrees or more.

``make late-clock`` runs the cal bench with the clock starting 500 ns after rst_n rises, three seeds at each
corner (commit 4b91b64, the circuit and layout of this release). Every row is met: the offset after calibration
is at most 0.31 mV, the output common mode stays at 1.104 V or more, and cal_done rises at 2120 ns.

``make model-records CAL_SAMPLES=20`` runs on the model with the tt card (commit 4b91b64, the card fitted on the
drawn amplifier). Over 200 output offsets from -199.7 to +199.7 mV (1.2 times the trim reach of 166.4 mV at the
output, 21.27 mV at the input of code 7), every run calibrates, and all 166 offsets inside the reach end within
0.324 mV at code 7 and 2.60 mV at code 0. The 24 offsets above 1.5 mV are all outside the reach. Against the
transistor cal bench at tt, the model ends on the same trim code as the nominal run (31, with -0.315 mV on the
transistors and -0.325 mV on the model), and on the same code in 10 of 20 seeds and one code apart in the other
10, in both directions, where the transistors' comparator offset and trim mismatch, which the model does not
have, tip a decision (3 of 20 apart at 5087f23, with the comparator and trim DAC of the release before).

.. image:: cal_model.png

The offset at code 7 after calibration against the offset before it, on the model with the tt card. The
dashed lines mark the trim reach and the red lines the specification's 1.5 mV.

Equaliser and receive path
--------------------------

rufvga_eq (cells/rufvga_eq.spice) is a second-order gm-C equaliser that sits between the transimpedance stage
and rufvga and lifts the band edge that the transimpedance stage and the amplifier lose. It is the
two-integrator loop of *Continuous Time Active Analog Filters*, section 15.5.1, built from 13 of the
amplifier's unit cells, followed by a summer: two feedthrough units drive two load units, so its gain is 1 at
every boost code, and boost code k (0 to 3) adds k boost units that take the inverted band-pass node crossed,
which lifts the response at f0 by 1 + k/2 for an ideal loop. rufvga_rx (cells/rufvga_rx.spice) is rufvga_eq
ahead of rufvga. Each of the three node pairs (output, band-pass, LP) has the amplifier's PMOS loads and fast
and slow common-mode loops scaled to its current, two small trim DACs sit on the output and LP nodes, and the
equaliser has its own copy of rufvga_bias on its own 10 uA. It is a first cut of schematics: nothing of it is
drawn.

::

   inp/inn -+--> 2 feedthrough units ------------------------------+
            |                                                      +--> out: 2 load units, loads, CMFB,
            +--> gm1 (crossed) --> BP: C1, gm3, loads, CMFB --> 3 boost units (crossed, bsel[2:0])
                      ^                      |                          output trim DAC (eqo) --> rufvga
                      +-- gm4 (2 units) <-- LP: C2, loads, CMFB, LP trim DAC (eql) <-- gm2 (2 units)

The calibration logic trims it with the through input high (see Calibration logic): after the amplifier's own
search it searches the output DAC at boost code 0 and the LP-node DAC at boost code 3, with the feedthrough
units and gm1 at vcm (eq_cal high), read by the amplifier's comparator at gain code 7.

The figures below come from the CI run on a clean clone at commit cf5d569 (``signoff run
signoff/rufvga_eq.toml``), which ended SIGNOFF OPEN with the two noise rows on the pending list and the planted
fault caught. The equaliser's benches (eq_*) run its schematic with a drawn core at code 7 as its load, in place
of the amplifier's input stage. The receive path's benches (rx_*) run the equaliser's schematic ahead of the
drawn amplifier (the top's flat extraction), with a second drawn core at code 7 as the load. The equaliser's own
rows are as they were before the amplifier was drawn whole; the receive path's moved with the top's output
wiring. The worst is taken over the four corners tt, ss_hot, ss_cold and ff_cold, and for the row with seeds over
the 8 seeds at tt. The first three rows are the locked main function, loop margin and start-up; the others are
the project's own rows,
written from the plan's table of targets, and none of their limits has been eased.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Limit
     - tt
     - Worst
     - Worst at
     - Netlist
     - Status
   * - Lift of boost code 3 over code 0 at f0, receive path
     - rx_ac
     - 7.5 dB or more, at tt and every corner
     - 9.175 dB
     - 8.679 dB
     - ss_cold
     - equaliser schematic, extracted amplifier
     - met
   * - Common-mode loop phase margin, worst of the three pairs, every loop closed
     - eq_cmfb
     - 50 deg or more
     - 72.01 deg
     - 70.03 deg
     - ss_hot
     - equaliser schematic
     - met
   * - Start-up to 25 mV of vcm on all three pairs
     - eq_startup
     - 1000 ns or less
     - 546.8 ns
     - 724.5 ns
     - ss_hot
     - equaliser schematic
     - met
   * - Lift of boost code 1 over code 0 at f0, receive path
     - rx_ac
     - 3 dB or more
     - 4.246 dB
     - 3.826 dB
     - ss_cold
     - equaliser schematic, extracted amplifier
     - met
   * - Lift of boost code 2 over code 0 at f0, receive path
     - rx_ac
     - 5.5 dB or more
     - 7.047 dB
     - 6.585 dB
     - ss_cold
     - equaliser schematic, extracted amplifier
     - met
   * - Receive path bandwidth at boost code 0, amplifier code 7
     - rx_ac
     - 300 MHz or more
     - 369.6 MHz
     - 301.4 MHz
     - ss_hot
     - equaliser schematic, extracted amplifier
     - met
   * - Equaliser gain at 1 MHz, boost codes 0 to 3
     - eq_ac
     - -1 to 1 dB
     - -0.071 to -0.055 dB
     - -0.097 dB
     - ss_hot, code 0
     - equaliser schematic
     - met
   * - Lift of boost code 1 over code 0 at f0, equaliser
     - eq_ac
     - 3 dB or more
     - 4.203 dB
     - 3.913 dB
     - ss_cold
     - equaliser schematic
     - met
   * - Lift of boost code 2 over code 0 at f0, equaliser
     - eq_ac
     - 5.5 dB or more
     - 7.044 dB
     - 6.618 dB
     - ss_cold
     - equaliser schematic
     - met
   * - Lift of boost code 3 over code 0 at f0, equaliser
     - eq_ac
     - 7.5 dB or more
     - 9.173 dB
     - 8.665 dB
     - ss_cold
     - equaliser schematic
     - met
   * - f0 of the band-pass node, boost code 0
     - eq_ac
     - 300 to 550 MHz
     - 412.7 MHz
     - 319.2 and 503.2 MHz
     - ss_hot and ff_cold
     - equaliser schematic
     - met
   * - Q of the band-pass node, boost code 0
     - eq_ac
     - 0.55 to 0.9
     - 0.737
     - 0.717 and 0.761
     - ss_hot and ff_cold
     - equaliser schematic
     - met
   * - Gain peaking at boost code 0
     - eq_ac
     - printed
     - 0 dB
     - 0 dB
     - every corner
     - equaliser schematic
     - printed
   * - HD3 at 300 mVppd at the output, 20 MHz, boost code 3
     - eq_hd3
     - -35 dBc or less
     - -52.97 dBc
     - -48.17 dBc
     - ss_cold
     - equaliser schematic
     - met
   * - Input-referred noise at 10 MHz, boost code 0
     - eq_noise
     - 30 nV/rtHz or less
     - 29.44 nV/rtHz
     - 32.08 nV/rtHz
     - ss_hot
     - equaliser schematic
     - missed at ss_hot, pending
   * - Input-referred noise at 10 MHz, boost code 3
     - eq_noise
     - 30 nV/rtHz or less
     - 34.28 nV/rtHz
     - 37.05 nV/rtHz
     - ss_hot
     - equaliser schematic
     - missed at every corner, pending
   * - Output common mode after start-up
     - eq_startup
     - 1.075 to 1.125 V
     - 1.0998 V
     - 1.0995 V
     - ss_cold
     - equaliser schematic
     - met
   * - Supply power, boost code 3
     - eq_startup
     - 10 mW or less at tt
     - 9.175 mW
     - 
     - 
     - equaliser schematic
     - met
   * - Offset at the equaliser's input after calibration, worse of boost codes 0 and 3
     - rx_cal
     - 1 mV or less
     - 0.649 mV
     - 0.649 mV
     - tt
     - equaliser schematic, extracted amplifier
     - met
   * - The same, 8 seeds
     - rx_cal
     - 1 mV or less
     - 0.393 mV, worst seed
     - 0.393 mV
     - tt, seed 7
     - equaliser schematic, extracted amplifier
     - met
   * - Receive path offset at the equaliser's input, worst gain code, amplifier's own included
     - rx_cal
     - printed
     - 2.265 mV
     - 3.342 mV
     - ss_hot
     - equaliser schematic, extracted amplifier
     - printed
   * - Receive path noise at 10 MHz, boost codes 0 and 3, amplifier code 7
     - rx_ac
     - printed
     - 30.54 and 35.22 nV/rtHz
     - 33.28 and 38.07 nV/rtHz
     - ss_hot
     - equaliser schematic, extracted amplifier
     - printed
   * - Vertical eye opening, boost codes 0 to 3, amplifier code 3
     - rx_eye
     - printed
     - 23.7, 64.2, 79.9 and 92.4 mV
     - 
     - tt only
     - equaliser schematic, extracted amplifier
     - printed

In the run at f567146, before the amplifier was drawn whole, the receive path's offset at the equaliser's input
after calibration through it, at each gain code (the amplifier's own residual divided by N plus the equaliser's), worst over the 8 seeds at tt:

.. list-table::
   :header-rows: 1

   * - Gain code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Boost code 0, mV
     - 4.547
     - 2.224
     - 1.451
     - 1.065
     - 0.827
     - 0.666
     - 0.553
     - 0.470
   * - Boost code 3, mV
     - 4.740
     - 2.426
     - 1.654
     - 1.269
     - 1.032
     - 0.871
     - 0.758
     - 0.675

The amplifier's own output residual (the intercept of the fit, up to 4.69 mV over the seeds) sets the low codes,
as in the amplifier alone; the equaliser's part is at most 0.44 mV over the seeds.

.. figure:: rx_gain_tt.png

   Gain of the receive path (equaliser, then the amplifier at gain code 7) against frequency at the four boost
   codes at tt, from ``signoff sim signoff/rufvga_eq.toml rx_ac --corner tt`` at commit 4b91b64 (``make
   plots-eq``): the equaliser's schematic ahead of the drawn amplifier.

.. figure:: rx_eye_tt.png

   Eye of the receive path at boost codes 0 and 3 (the best) at tt: PRBS-7 at 1 Gb/s, 40 mVppd through a
   passive RC channel with a 250 MHz pole, amplifier gain code 3, from ``signoff sim signoff/rufvga_eq.toml
   rx_eye --corner tt`` at commit 4b91b64 (``make plots-eq``).

The equaliser's input-referred noise misses its 30 nV/rtHz at boost code 0 at ss_hot and at boost code 3 at
every corner. If your link needs less noise, put gain ahead of the equaliser or use a lower boost code. Three
to six of the operating points of the receive path's ac runs come from ngspice's transient fallback, and their
figures move a little from run to run (up to 0.11 dB of lift between the run above and the CI run at d140f13),
so take the receive path's ac figures to about 3 %; the equaliser's own benches solve every operating point
directly and repeat to the last digit.

Known limits of this release
----------------------------

Every row that is not met, and every part of the specification or the plan that is not built, is listed in
``signoff/pending`` with its reason and its best figure, and CI prints that list. In the CI run at commit
cf5d569 the amplifier and every drawn block end SIGNOFF PASS and the equaliser ends SIGNOFF OPEN. The list holds
the equaliser's noise at boost codes 0 and 3 (32.08 and 37.05 nV/rtHz at ss_hot against 30), boost units disabled
by steering their current, and the project's 330 MHz target for the lowest bandwidth, which the drawn top's
output wiring took to 314.3 MHz at ss_hot (the specification's 300 MHz is met), and CI's time, 5,119 s on a
clean clone at b2556a7 on a machine that runs ngspice about 3.5 times slower than the one of cf5d569, against
the specification's 30-minute aim. The stretch bandwidth of 500 MHz
is missed at every corner. The common-mode loop rows use the schematics of the bias, trim DAC and comparator
beside the drawn core and the top's extracted output wiring, the headroom row the schematics, and the whole
equaliser is a schematic. The receive path's bandwidth at ss_hot, 301.4 MHz against 300, has the thinnest margin
of any row in CI, and the lowest bandwidth at ff, 1.7 V, 100 C with low passives, 303.7 MHz, outside it. HD3 at
the hot crossings with low passives (-37.4 and -36.7 dBc, on the drawn amplifier at eb21ee4) meets the
specification but not the -38 dBc that the unit is sized for at the four corners.
Some operating points of the receive path's ac and eye runs come from ngspice's transient fallback (see
Equaliser and receive path).
