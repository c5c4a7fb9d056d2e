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
     - 0.2116 dB
     - 0.2818 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain error after calibration at tt, worst code (project row)
     - whole
     - 0.25 dB or less
     - 0.2116 dB
     - 0.2116 dB
     - tt
     - extracted amplifier
     - met
   * - Gain at code 0
     - ac
     - -1 to 1 dB
     - -0.1939 dB
     - -0.2551 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 1
     - ac
     - 5.021 to 7.021 dB
     - 5.827 dB
     - 5.766 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 2
     - ac
     - 8.542 to 10.542 dB
     - 9.349 dB
     - 9.287 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 3
     - ac
     - 11.041 to 13.041 dB
     - 11.85 dB
     - 11.79 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 4
     - ac
     - 12.979 to 14.979 dB
     - 13.79 dB
     - 13.72 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 5
     - ac
     - 14.563 to 16.563 dB
     - 15.37 dB
     - 15.31 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 6
     - ac
     - 15.902 to 17.902 dB
     - 16.71 dB
     - 16.65 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Gain at code 7
     - ac
     - 17.062 to 19.062 dB
     - 17.87 dB
     - 17.81 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Worst gain error over the codes, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 0.4063 dB
     - 0.4626 dB
     - ss_hot
     - extracted amplifier
     - met
   * - Spread of that error, sigma of 20 seeds (project row)
     - ac
     - printed
     - 0.09064 dB
     - 0.09064 dB
     - tt
     - extracted amplifier
     - printed
   * - Worst gain error at ff, 1.7 V, 100 C, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 
     - 0.6681 dB
     - ff_cold temp=100 vdd=1.7
     - extracted amplifier
     - met
   * - -3 dB bandwidth, lowest code
     - ac
     - 300 MHz or more
     - 381.8 MHz
     - 314.3 MHz
     - ss_hot
     - extracted amplifier
     - met
   * - -3 dB bandwidth, lowest code (stretch)
     - ac
     - 500 MHz or more
     - 381.8 MHz
     - 314.3 MHz
     - ss_hot
     - extracted amplifier
     - missed (stretch)
   * - -3 dB bandwidth, lowest code, at ss, 1.9 V, -40 C (project row)
     - ac
     - 300 MHz or more
     - 
     - 388.1 MHz
     - ss_cold vdd=1.9
     - extracted amplifier
     - met
   * - Highest over lowest bandwidth of the codes (project row)
     - ac
     - printed
     - 1.105
     - 1.25
     - ss_cold
     - extracted amplifier
     - printed
   * - Gain peaking, worst code (project row)
     - ac
     - 0.5 dB or less
     - 0.000925 dB
     - 0.05535 dB
     - ss_cold
     - extracted amplifier
     - met
   * - HD3, 300 mVppd out, 20 MHz, code 7
     - hd3
     - -35 dBc or less
     - -42.34 dBc
     - -40.06 dBc
     - ff_cold
     - extracted amplifier
     - met
   * - Input noise at 10 MHz, code 7
     - noise
     - 12 nV/rtHz or less
     - 8.236 nV/rtHz
     - 8.974 nV/rtHz
     - ss_hot
     - extracted amplifier
     - met
   * - Input noise at 10 MHz, code 0 (project row)
     - noise
     - printed
     - 69.9 nV/rtHz
     - 76.3 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - Input noise at 10 MHz, code 1 (project row)
     - noise
     - printed
     - 34.6 nV/rtHz
     - 37.76 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - Input noise at 10 MHz, code 2 (project row)
     - noise
     - printed
     - 22.85 nV/rtHz
     - 24.92 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - Input noise at 10 MHz, code 3 (project row)
     - noise
     - printed
     - 16.98 nV/rtHz
     - 18.52 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - Input noise at 10 MHz, code 4 (project row)
     - noise
     - printed
     - 13.47 nV/rtHz
     - 14.68 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - Input noise at 10 MHz, code 5 (project row)
     - noise
     - printed
     - 11.14 nV/rtHz
     - 12.14 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - Input noise at 10 MHz, code 6 (project row)
     - noise
     - printed
     - 9.475 nV/rtHz
     - 10.33 nV/rtHz
     - ss_hot
     - extracted amplifier
     - printed
   * - CMFB phase margin, both loops
     - cmfb
     - 50 deg or more
     - 114.2 deg
     - 110.3 deg
     - ff_cold
     - extracted core, block schematics
     - met
   * - CMFB phase margin at ff, 1.7 V, 100 C, 5 seeds (project row)
     - cmfb
     - 50 deg or more
     - 
     - 104.3 deg
     - ff_cold temp=100 vdd=1.7
     - extracted core, block schematics
     - met
   * - Start-up to 25 mV of vcm, from the ramp start
     - startup
     - 1000 ns or less
     - 402.6 ns
     - 436.6 ns
     - ss_hot
     - extracted amplifier
     - met
   * - Output common mode
     - startup
     - 1.075 to 1.125 V
     - 1.1 V
     - 1.099 V
     - ss_cold
     - extracted amplifier
     - met
   * - Peak current out of vcm, vcm 100 ns behind the inputs, vcm through 1 kOhm (project row)
     - startup_late
     - printed
     - 90.88 uA
     - 163.8 uA
     - ss_cold
     - extracted amplifier
     - printed
   * - Output common mode after calibration, 20 seeds (project row)
     - cal
     - 1.075 to 1.125 V
     - 1.109 V
     - 1.09 V
     - ss_cold
     - extracted amplifier
     - met
   * - Power after calibration
     - whole
     - 10 mW or less
     - 6.348 mW
     - 6.348 mW
     - tt
     - extracted amplifier
     - met
   * - Trim range at code 7, smaller sign
     - trim
     - 16 mV or more
     - 20.8 mV
     - 18.39 mV
     - ff_cold
     - extracted amplifier
     - met
   * - Offset after calibration, code 7, 20 seeds
     - cal
     - 1.5 mV or less
     - 0.5784 mV
     - 0.636 mV
     - ss_hot
     - extracted amplifier
     - met
   * - Offset before calibration, code 7, 20 seeds
     - cal
     - printed
     - 3.673 mV
     - 3.783 mV
     - ff_cold
     - extracted amplifier
     - printed
   * - Offset after calibration, code 0, 20 seeds
     - cal
     - printed
     - 4.626 mV
     - 5.088 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Offset after calibration, code 1, 20 seeds
     - cal
     - printed
     - 2.313 mV
     - 2.544 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Offset after calibration, code 2, 20 seeds
     - cal
     - printed
     - 1.542 mV
     - 1.696 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Offset after calibration, code 3, 20 seeds
     - cal
     - printed
     - 1.157 mV
     - 1.272 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Offset after calibration, code 4, 20 seeds
     - cal
     - printed
     - 0.9253 mV
     - 1.018 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Offset after calibration, code 5, 20 seeds
     - cal
     - printed
     - 0.7709 mV
     - 0.8478 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Offset after calibration, code 6, 20 seeds
     - cal
     - printed
     - 0.661 mV
     - 0.727 mV
     - ss_hot
     - extracted amplifier
     - printed
   * - Smallest Vds - Vdsat, code 0, 75 mV a side (project row)
     - headroom
     - 0 mV or more
     - 45.38 mV
     - 25.55 mV
     - ss_hot
     - amplifier schematic
     - met
   * - Model against the transistors at 10 and 150 MHz, worst code
     - model
     - 0.3 dB or less
     - 0.1426 dB
     - 0.1844 dB
     - ss_cold
     - model against the extracted amplifier
     - met
   * - Model gain at code 0 (project row)
     - model
     - -1 to 1 dB
     - -0.1939 dB
     - -0.2551 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 1 (project row)
     - model
     - 5.021 to 7.021 dB
     - 5.827 dB
     - 5.766 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 2 (project row)
     - model
     - 8.542 to 10.542 dB
     - 9.349 dB
     - 9.287 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 3 (project row)
     - model
     - 11.041 to 13.041 dB
     - 11.85 dB
     - 11.79 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 4 (project row)
     - model
     - 12.979 to 14.979 dB
     - 13.79 dB
     - 13.72 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 5 (project row)
     - model
     - 14.563 to 16.563 dB
     - 15.37 dB
     - 15.31 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 6 (project row)
     - model
     - 15.902 to 17.902 dB
     - 16.71 dB
     - 16.65 dB
     - ss_hot
     - model against the extracted amplifier
     - met
   * - Model gain at code 7 (project row)
     - model
     - 17.062 to 19.062 dB
     - 17.87 dB
     - 17.81 dB
     - ss_hot
     - model against the extracted amplifier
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
     - 1.534 ns
     - slow and fast Liberty
     - routed logic
     - met
   * - Worst hold slack, slow and fast, 5 % derate
     - flow
     - 0 ns or more
     - 
     - 0.0934 ns
     - slow and fast Liberty
     - routed logic
     - met
   * - Gain spread over the corners, code 0
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.09448 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 1
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.09448 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 2
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.09447 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 3
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 4
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 5
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0944 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 6
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted amplifier
     - met
   * - Gain spread over the corners, code 7
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted amplifier
     - met
