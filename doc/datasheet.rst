rufvga datasheet
================

rufvga is a differential variable-gain amplifier with gains of 1 to 8 V/V in eight codes, for the receive path
of an optical link on SKY130. Its gain is the ratio of N identical source-degenerated NMOS transconductors to
one more of the same kind wired as a grounded resistor, so the gain is set by device matching and not by the
absolute value of any device. This first release is the schematic: every figure below comes from the
transistor-level schematic in ngspice with junction areas and estimated wire loads, run by ``signoff run
signoff/rufvga.toml`` (SIGNOFF_RUN). None comes from an extracted layout or from the model, which are not built
yet.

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

DATASHEET_TABLE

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

Known limits of this release
----------------------------

Every row that is not met, and every part of the specification that is not built, is listed in
``signoff/pending`` with its reason and its best figure. CI prints that list.
