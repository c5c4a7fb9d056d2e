.. This table is written by doc/results_table.py from the values of a signoff run.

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
   * - Gain error after calibration, worst code
     - whole
     - 0.5 dB or less at tt, 1 dB or less
     - 0.1575 dB
     - 0.3091 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 0
     - ac
     - -1 to 1 dB
     - 0.06829 dB
     - 0.2325 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 1
     - ac
     - 5.021 to 7.021 dB
     - 6.089 dB
     - 6.253 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 2
     - ac
     - 8.542 to 10.542 dB
     - 9.611 dB
     - 9.775 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 3
     - ac
     - 11.041 to 13.041 dB
     - 12.11 dB
     - 12.27 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 4
     - ac
     - 12.979 to 14.979 dB
     - 14.05 dB
     - 14.21 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 5
     - ac
     - 14.563 to 16.563 dB
     - 15.63 dB
     - 15.8 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 6
     - ac
     - 15.902 to 17.902 dB
     - 16.97 dB
     - 17.13 dB
     - ss_cold
     - extracted core
     - met
   * - Gain at code 7
     - ac
     - 17.062 to 19.062 dB
     - 18.13 dB
     - 18.29 dB
     - ss_cold
     - extracted core
     - met
   * - Worst gain error over the codes, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 0.2422 dB
     - 0.2422 dB
     - tt
     - extracted core
     - met
   * - Spread of that error, sigma of 20 seeds (project row)
     - ac
     - printed
     - 0.05065 dB
     - 0.05065 dB
     - tt
     - extracted core
     - printed
   * - Worst gain error at ff, 1.7 V, 100 C, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 
     - 0.6171 dB
     - ff_cold temp=100 vdd=1.7
     - extracted core
     - met
   * - -3 dB bandwidth, lowest code
     - ac
     - 300 MHz or more
     - 405 MHz
     - 344.1 MHz
     - ss_hot
     - extracted core
     - met
   * - -3 dB bandwidth, lowest code (stretch)
     - ac
     - 500 MHz or more
     - 405 MHz
     - 344.1 MHz
     - ss_hot
     - extracted core
     - missed (stretch)
   * - -3 dB bandwidth, lowest code, at ss, 1.9 V, -40 C (project row)
     - ac
     - 300 MHz or more
     - 
     - 398.6 MHz
     - ss_cold vdd=1.9
     - extracted core
     - met
   * - Highest over lowest bandwidth of the codes (project row)
     - ac
     - printed
     - 1.129
     - 1.306
     - ss_cold
     - extracted core
     - printed
   * - Gain peaking, worst code (project row)
     - ac
     - 0.5 dB or less
     - 0 dB
     - 0.001964 dB
     - ss_cold
     - extracted core
     - met
   * - HD3, 300 mVppd out, 20 MHz, code 7
     - hd3
     - -35 dBc or less
     - -42.67 dBc
     - -40.37 dBc
     - ff_cold
     - extracted core
     - met
   * - Input noise at 10 MHz, code 7
     - noise
     - 12 nV/rtHz or less
     - 7.723 nV/rtHz
     - 8.345 nV/rtHz
     - ss_hot
     - extracted core
     - met
   * - Input noise at 10 MHz, code 0 (project row)
     - noise
     - printed
     - 66.05 nV/rtHz
     - 71.59 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 1 (project row)
     - noise
     - printed
     - 32.65 nV/rtHz
     - 35.37 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 2 (project row)
     - noise
     - printed
     - 21.54 nV/rtHz
     - 23.32 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 3 (project row)
     - noise
     - printed
     - 15.99 nV/rtHz
     - 17.3 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 4 (project row)
     - noise
     - printed
     - 12.67 nV/rtHz
     - 13.7 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 5 (project row)
     - noise
     - printed
     - 10.46 nV/rtHz
     - 11.31 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 6 (project row)
     - noise
     - printed
     - 8.893 nV/rtHz
     - 9.613 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - CMFB phase margin, both loops
     - cmfb
     - 50 deg or more
     - 111.7 deg
     - 111.7 deg
     - tt
     - extracted core
     - met
   * - CMFB phase margin at ff, 1.7 V, 100 C, 5 seeds (project row)
     - cmfb
     - 50 deg or more
     - 
     - 123.7 deg
     - ff_cold temp=100 vdd=1.7
     - extracted core
     - met
   * - Start-up to 25 mV of vcm, from the ramp start
     - startup
     - 1000 ns or less
     - 496 ns
     - 726.8 ns
     - ss_cold
     - extracted core
     - met
   * - Output common mode
     - startup
     - 1.075 to 1.125 V
     - 1.098 V
     - 1.096 V
     - ss_cold
     - extracted core
     - met
   * - Peak current out of vcm, vcm 100 ns behind the inputs (project row)
     - startup_late
     - printed
     - 284.5 uA
     - 349.9 uA
     - ss_hot
     - extracted core
     - printed
   * - Output common mode after calibration, 20 seeds (project row)
     - cal
     - 1.075 to 1.125 V
     - 1.112 V
     - 1.113 V
     - ff_cold
     - extracted core
     - met
   * - Power after calibration
     - whole
     - 10 mW or less
     - 5.368 mW
     - 5.368 mW
     - tt
     - extracted core
     - met
   * - Trim range at code 7, smaller sign
     - trim
     - 16 mV or more
     - 19.21 mV
     - 17.17 mV
     - ss_cold
     - extracted core
     - met
   * - Offset after calibration, code 7, 20 seeds
     - cal
     - 1.5 mV or less
     - 0.5408 mV
     - 0.5815 mV
     - ss_cold
     - extracted core
     - met
   * - Offset before calibration, code 7, 20 seeds
     - cal
     - printed
     - 4.214 mV
     - 4.301 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 0, 20 seeds
     - cal
     - printed
     - 4.327 mV
     - 4.652 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 1, 20 seeds
     - cal
     - printed
     - 2.163 mV
     - 2.326 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 2, 20 seeds
     - cal
     - printed
     - 1.442 mV
     - 1.551 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 3, 20 seeds
     - cal
     - printed
     - 1.082 mV
     - 1.163 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 4, 20 seeds
     - cal
     - printed
     - 0.8653 mV
     - 0.9305 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 5, 20 seeds
     - cal
     - printed
     - 0.7211 mV
     - 0.7754 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 6, 20 seeds
     - cal
     - printed
     - 0.618 mV
     - 0.6646 mV
     - ss_cold
     - extracted core
     - printed
   * - Smallest Vds - Vdsat, code 0, 75 mV a side (project row)
     - headroom
     - 0 mV or more
     - 33.77 mV
     - 16.88 mV
     - ff_cold
     - core schematic
     - met
   * - Model against the transistors at 10 and 150 MHz, worst code
     - model
     - 0.3 dB or less
     - 0.08766 dB
     - 0.1177 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 0 (project row)
     - model
     - -1 to 1 dB
     - 0.06828 dB
     - 0.2325 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 1 (project row)
     - model
     - 5.021 to 7.021 dB
     - 6.089 dB
     - 6.253 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 2 (project row)
     - model
     - 8.542 to 10.542 dB
     - 9.611 dB
     - 9.775 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 3 (project row)
     - model
     - 11.041 to 13.041 dB
     - 12.11 dB
     - 12.27 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 4 (project row)
     - model
     - 12.979 to 14.979 dB
     - 14.05 dB
     - 14.21 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 5 (project row)
     - model
     - 14.563 to 16.563 dB
     - 15.63 dB
     - 15.8 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 6 (project row)
     - model
     - 15.902 to 17.902 dB
     - 16.97 dB
     - 17.13 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 7 (project row)
     - model
     - 17.062 to 19.062 dB
     - 18.13 dB
     - 18.29 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Logic bench failures
     - logic
     - 0 or less
     - 
     - 0
     - Icarus
     - RTL
     - met
   * - Unknown outputs after reset
     - logic
     - 0 or less
     - 
     - 0
     - Icarus
     - RTL
     - met
   * - Routing and DRC violations of the stock flow
     - flow
     - 0 or less
     - 
     - 0
     - slow and fast Liberty
     - routed logic
     - met
   * - Worst setup slack, slow and fast, 5 % derate
     - flow
     - 0 ns or more
     - 
     - 1.556 ns
     - slow and fast Liberty
     - routed logic
     - met
   * - Worst hold slack, slow and fast, 5 % derate
     - flow
     - 0 ns or more
     - 
     - 0.1139 ns
     - slow and fast Liberty
     - routed logic
     - met
