rufvga datasheet
================

rufvga is a differential variable-gain amplifier with gains of 1 to 8 V/V in eight codes, for the receive path
of an optical link on SKY130. Its gain is the ratio of N identical source-degenerated NMOS transconductors to
one more of the same kind wired as a grounded resistor, so the gain is set by device matching and not by the
absolute value of any device. The core (the nine units and the common-mode loops) is drawn and extracted, and
every figure below comes from ngspice with that extracted core in place and a second extracted core at code 7 as
the load. The bias, trim DAC, comparator and the top are still schematics with junction areas, and the top's
output nets carry an estimate of 15 fF a side. The headroom row alone runs on the core's schematic. The figures
are from ``signoff run signoff/rufvga.toml`` inside ``bash .ci/run`` on a clean clone at commit @COMMIT@. None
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
     - a copy of the input stage at code 7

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
     - 0.3921
     - 0.7767
     - 0.4268
     - 0.3977
   * - Gain at code 0 (dB)
     - -1.0 to 1.0
     - -0.3669
     - -0.7142
     - -0.4034
     - -0.367
   * - Gain at code 7 (dB)
     - 17.06 to 19.06
     - 17.69
     - 17.35
     - 17.66
     - 17.69
   * - -3 dB bandwidth, lowest code (MHz)
     - 300 or more
     - 401.9
     - 314.7
     - 519
     - 482.2
   * - HD3 at 300 mVppd, 20 MHz, code 7 (dBc)
     - -35 or less
     - -42.31
     - -47.52
     - -35.67
     - -39.14
   * - Input noise at 10 MHz, code 7 (nV/rtHz)
     - 12 or less
     - 8.454
     - 9.021
     - 9.696
     - 8.143
   * - CMFB phase margin (deg)
     - 50 or more
     - 107.6
     - 123.3
     - 120.8
     - 103.3
   * - Start-up to 25 mV of vcm (ns)
     - 1000 or less
     - 537
     - 592.2
     - 761.6
     - 480.9
   * - Output common mode (V)
     - 1.075 to 1.125
     - 1.1
     - 1.1
     - 1.089
     - 1.1
   * - Trim range, smaller sign (mV)
     - 16 or more
     - 22.65
     - 24.84
     - 20.58
     - 20.87
   * - Offset after calibration, code 7, worst of 20 seeds (mV)
     - 1.5 or less
     - 0.7577
     - 0.9745
     - 0.7656
     - 0.7717
   * - Offset before calibration, code 7, worst of 20 seeds (mV)
     - printed
     - 3.967
     - 3.85
     - 3.976
     - 3.9
   * - Headroom, code 0, 75 mV a side (mV)
     - 0 or more (project row)
     - 29.33
     - -61.7
     - -58.04
     - 18.01
   * - Power after calibration (mW)
     - 10 or less
     - 5.246
     - 
     - 
     - 

Gain and bandwidth
------------------

.. image:: ac_gain_tt.png

The gain at each code at tt, from the ac bench with the next stage at code 7 (schematic). The -3 dB bandwidth
moves by less than 3 % across the codes, because the output pole is Gm_u/C_out at every code. The gain stays
about 0.4 dB below 20 log10(N) at tt, set by the output conductance of the loads and cascodes against Gm_u.

Calibration and gain steps
--------------------------

.. image:: whole_tt.png

The whole-circuit bench at tt (schematic, logic through d_cosim). The supply ramps in 100 ns, rst_n is released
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
figure. @OFFSETLOW@ If your system needs a small offset at a low gain, calibrate it in the digital domain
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
