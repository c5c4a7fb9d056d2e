rufvga datasheet
================

rufvga is a differential variable-gain amplifier with gains of 1 to 8 V/V in eight codes, for the receive path
of an optical link on SKY130. Its gain is the ratio of N identical source-degenerated NMOS transconductors to
one more of the same kind wired as a grounded resistor, so the gain is set by device matching and not by the
absolute value of any device. The core (the nine units and the common-mode loops) is drawn and extracted, and
every figure below comes from ngspice with that extracted core in place and a second extracted core at code 7 as
the load. The bias, trim DAC, comparator and the top are still schematics with junction areas, and the top's
output nets carry an estimate of 15 fF a side. The headroom row alone runs on the core's schematic. The figures
are from ``signoff run signoff/rufvga.toml`` inside ``bash .ci/run`` on a clean clone at commit 72d43a4. None
comes from the model, which is not built yet.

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

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 100 C, high resistance and capacitance), ss_cold (ss, 1.7
V, -40 C, high) and ff_cold (ff, 1.9 V, -40 C, low).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain error after calibration, worst code (dB)
     - 0.5 at tt, 1.0
     - 0.3593
     - 0.6947
     - 0.3805
     - 0.3431
   * - Gain at code 0 (dB)
     - -1.0 to 1.0
     - -0.3291
     - -0.6302
     - -0.3488
     - -0.3319
   * - Gain at code 7 (dB)
     - 17.06 to 19.06
     - 17.73
     - 17.43
     - 17.71
     - 17.73
   * - Worst gain error over the codes, worst of 20 seeds (dB)
     - 1.0 (project row)
     - 0.6818
     - 0.9861
     - 
     - 
   * - -3 dB bandwidth, lowest code (MHz)
     - 300 or more
     - 409.2
     - 339.6
     - 304.5
     - 426.3
   * - Gain peaking, worst code (dB)
     - 0.5 or less (project row)
     - 0
     - 0
     - 0.1491
     - 0
   * - HD3 at 300 mVppd, 20 MHz, code 7 (dBc)
     - -35 or less
     - -39.82
     - -43.96
     - -41.02
     - -37.08
   * - Input noise at 10 MHz, code 7 (nV/rtHz)
     - 12 or less
     - 8.034
     - 8.654
     - 8.595
     - 7.649
   * - CMFB phase margin (deg)
     - 50 or more
     - 111.6
     - 117.2
     - 114
     - 109.3
   * - Start-up to 25 mV of vcm (ns)
     - 1000 or less
     - 519.3
     - 540.6
     - 745.7
     - 485
   * - Output common mode (V)
     - 1.075 to 1.125
     - 1.101
     - 1.101
     - 1.101
     - 1.101
   * - Output common mode after calibration, 20 seeds (V)
     - 1.075 to 1.125 (project row)
     - 1.113
     - 1.113
     - 1.114
     - 1.112
   * - Trim range, smaller sign (mV)
     - 16 or more
     - 21.07
     - 23.19
     - 18.98
     - 19.46
   * - Offset after calibration, code 7, worst of 20 seeds (mV)
     - 1.5 or less
     - 0.3835
     - 0.4377
     - 0.3651
     - 0.4595
   * - Offset before calibration, code 7, worst of 20 seeds (mV)
     - printed
     - 4.088
     - 3.959
     - 4.004
     - 4.121
   * - Offset after calibration, code 0, worst of 20 seeds (mV)
     - printed
     - 3.067
     - 3.501
     - 2.92
     - 3.676
   * - Headroom, code 0, 75 mV a side, schematic (mV)
     - 0 or more (project row)
     - 43.12
     - -63.12
     - -21.71
     - 33.95
   * - Power after calibration (mW)
     - 10 or less
     - 5.247
     - 
     - 
     - 

Gain and bandwidth
------------------

.. image:: ac_gain_tt.png

The gain at each code at tt, from the ac bench with the extracted core and a second extracted core at code 7 as
the load. The output pole is Gm_u/C_out at every code, but the drawn core's wiring couples the input bus onto the
gates of disabled units, so at the lower codes the response is a little wider (482 MHz at code 0 against 409 MHz
at code 7 at tt). The gain stays about 0.3 dB below 20 log10(N) at tt, set by the output conductance of the loads
and cascodes against Gm_u.

Calibration and gain steps
--------------------------

.. image:: whole_tt.png

The whole-circuit bench at tt (extracted core, the other blocks from their schematics, logic through d_cosim). The supply ramps in 100 ns, rst_n is released
at 200 ns, the 64-clock wait ends at 1.49 us, and the six-bit search takes six clocks. The clock is stopped at
1.71 us, after cal_done, and each code then gets a 50 ns window with the input shorted and 50 ns with a step
that gives 100 mV of differential output. The plots are drawn by ``doc/plots.py`` from the runs that ``make
plots`` makes.

Offset at the lower codes
-------------------------

Calibration runs once, at code 7 with every unit at vcm, and one trim word then nulls the output. What is left
at the output after calibration (up to half a trim step, 0.6 to 0.74 mV input-referred at code 7, and the
comparator's offset divided by the gain) is nearly the same at every code, because every unit stays biased in
every code. Referred to the input it is divided by N, so the offset at code 0 is about eight times the code-7
figure. In CI at commit 72d43a4 the worst of 80 samples after calibration is 0.46 mV at code 7 and 3.68 mV at
code 0, on the extracted core. If your system needs a small offset at a low gain, calibrate it in the digital domain
after the amplifier.

Layout
------

.. image:: rufvga_core_layout.png

The drawn core, 160.5 by 194.6 um, with the 3 x 3 array of units (the load unit at the centre), the mirrored PMOS load
rows above and below, and the common-mode amplifiers with their MIM capacitors at the right.

Known limits of this release
----------------------------

Every row that is not met, and every part of the specification that is not built, is listed in
``signoff/pending`` with its reason and its best figure. CI prints that list.
