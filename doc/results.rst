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
     - 0.3593 dB
     - 0.6947 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 0
     - ac
     - -1 to 1 dB
     - -0.3291 dB
     - -0.6302 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 1
     - ac
     - 5.021 to 7.021 dB
     - 5.691 dB
     - 5.39 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 2
     - ac
     - 8.542 to 10.542 dB
     - 9.213 dB
     - 8.912 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 3
     - ac
     - 11.041 to 13.041 dB
     - 11.71 dB
     - 11.41 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 4
     - ac
     - 12.979 to 14.979 dB
     - 13.65 dB
     - 13.35 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 5
     - ac
     - 14.563 to 16.563 dB
     - 15.23 dB
     - 14.93 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 6
     - ac
     - 15.902 to 17.902 dB
     - 16.57 dB
     - 16.27 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 7
     - ac
     - 17.062 to 19.062 dB
     - 17.73 dB
     - 17.43 dB
     - ss_hot
     - extracted core
     - met
   * - Worst gain error over the codes, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 0.6818 dB
     - 0.9861 dB
     - ss_hot
     - extracted core
     - met
   * - Spread of that error, sigma of 20 seeds (project row)
     - ac
     - printed
     - 0.1099 dB
     - 0.1112 dB
     - ss_hot
     - extracted core
     - printed
   * - -3 dB bandwidth, lowest code
     - ac
     - 300 MHz or more
     - 409.2 MHz
     - 304.5 MHz
     - ss_cold
     - extracted core
     - met
   * - -3 dB bandwidth, lowest code (stretch)
     - ac
     - 500 MHz or more
     - 409.2 MHz
     - 304.5 MHz
     - ss_cold
     - extracted core
     - missed (stretch)
   * - Gain peaking, worst code (project row)
     - ac
     - 0.5 dB or less
     - 0 dB
     - 0.1491 dB
     - ss_cold
     - extracted core
     - met
   * - HD3, 300 mVppd out, 20 MHz, code 7
     - hd3
     - -35 dBc or less
     - -39.82 dBc
     - -37.08 dBc
     - ff_cold
     - extracted core
     - met
   * - Input noise at 10 MHz, code 7
     - noise
     - 12 nV/rtHz or less
     - 8.034 nV/rtHz
     - 8.654 nV/rtHz
     - ss_hot
     - extracted core
     - met
   * - CMFB phase margin, both loops
     - cmfb
     - 50 deg or more
     - 111.6 deg
     - 109.3 deg
     - ff_cold
     - extracted core
     - met
   * - Start-up to 25 mV of vcm, from the ramp start
     - startup
     - 1000 ns or less
     - 519.3 ns
     - 745.7 ns
     - ss_cold
     - extracted core
     - met
   * - Output common mode
     - startup
     - 1.075 to 1.125 V
     - 1.101 V
     - 1.101 V
     - ss_hot
     - extracted core
     - met
   * - Output common mode after calibration, 20 seeds (project row)
     - cal
     - 1.075 to 1.125 V
     - 1.113 V
     - 1.114 V
     - ss_cold
     - extracted core
     - met
   * - Power after calibration
     - whole
     - 10 mW or less
     - 5.247 mW
     - 5.247 mW
     - tt
     - extracted core
     - met
   * - Trim range at code 7, smaller sign
     - trim
     - 16 mV or more
     - 21.07 mV
     - 18.98 mV
     - ss_cold
     - extracted core
     - met
   * - Offset after calibration, code 7, 20 seeds
     - cal
     - 1.5 mV or less
     - 0.3835 mV
     - 0.4595 mV
     - ff_cold
     - extracted core
     - met
   * - Offset before calibration, code 7, 20 seeds
     - cal
     - printed
     - 4.088 mV
     - 4.121 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 0, 20 seeds
     - cal
     - printed
     - 3.067 mV
     - 3.676 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 1, 20 seeds
     - cal
     - printed
     - 1.534 mV
     - 1.838 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 2, 20 seeds
     - cal
     - printed
     - 1.023 mV
     - 1.225 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 3, 20 seeds
     - cal
     - printed
     - 0.767 mV
     - 0.919 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 4, 20 seeds
     - cal
     - printed
     - 0.6136 mV
     - 0.7352 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 5, 20 seeds
     - cal
     - printed
     - 0.5114 mV
     - 0.6127 mV
     - ff_cold
     - extracted core
     - printed
   * - Offset after calibration, code 6, 20 seeds
     - cal
     - printed
     - 0.4383 mV
     - 0.5251 mV
     - ff_cold
     - extracted core
     - printed
   * - Smallest Vds - Vdsat, code 0, 75 mV a side (project row)
     - headroom
     - 0 mV or more
     - 43.12 mV
     - -63.12 mV
     - ss_hot
     - core schematic
     - missed (pending)
   * - Model against the transistors at 10 and 150 MHz, worst code
     - model
     - 0.3 dB or less
     - 0.1193 dB
     - 0.2979 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 0 (project row)
     - model
     - -1 to 1 dB
     - -0.3291 dB
     - -0.6302 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 1 (project row)
     - model
     - 5.021 to 7.021 dB
     - 5.691 dB
     - 5.39 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 2 (project row)
     - model
     - 8.542 to 10.542 dB
     - 9.213 dB
     - 8.912 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 3 (project row)
     - model
     - 11.041 to 13.041 dB
     - 11.71 dB
     - 11.41 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 4 (project row)
     - model
     - 12.979 to 14.979 dB
     - 13.65 dB
     - 13.35 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 5 (project row)
     - model
     - 14.563 to 16.563 dB
     - 15.23 dB
     - 14.93 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 6 (project row)
     - model
     - 15.902 to 17.902 dB
     - 16.57 dB
     - 16.27 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 7 (project row)
     - model
     - 17.062 to 19.062 dB
     - 17.73 dB
     - 17.43 dB
     - ss_hot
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
     - 1.608 ns
     - slow and fast Liberty
     - routed logic
     - met
   * - Worst hold slack, slow and fast, 5 % derate
     - flow
     - 0 ns or more
     - 
     - 0.184 ns
     - slow and fast Liberty
     - routed logic
     - met
