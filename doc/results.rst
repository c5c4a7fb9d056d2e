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
     - 0.2112 dB
     - 0.2811 dB
     - ss_hot
     - extracted core
     - met
   * - Gain error after calibration at tt, worst code (project row)
     - whole
     - 0.25 dB or less
     - 0.2112 dB
     - 0.2112 dB
     - tt
     - extracted core
     - met
   * - Gain at code 0
     - ac
     - -1 to 1 dB
     - -0.1939 dB
     - -0.2551 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 1
     - ac
     - 5.021 to 7.021 dB
     - 5.827 dB
     - 5.766 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 2
     - ac
     - 8.542 to 10.542 dB
     - 9.349 dB
     - 9.287 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 3
     - ac
     - 11.041 to 13.041 dB
     - 11.85 dB
     - 11.79 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 4
     - ac
     - 12.979 to 14.979 dB
     - 13.79 dB
     - 13.72 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 5
     - ac
     - 14.563 to 16.563 dB
     - 15.37 dB
     - 15.31 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 6
     - ac
     - 15.902 to 17.902 dB
     - 16.71 dB
     - 16.65 dB
     - ss_hot
     - extracted core
     - met
   * - Gain at code 7
     - ac
     - 17.062 to 19.062 dB
     - 17.87 dB
     - 17.81 dB
     - ss_hot
     - extracted core
     - met
   * - Worst gain error over the codes, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 0.3207 dB
     - 0.3608 dB
     - ss_hot
     - extracted core
     - met
   * - Spread of that error, sigma of 20 seeds (project row)
     - ac
     - printed
     - 0.06887 dB
     - 0.06887 dB
     - tt
     - extracted core
     - printed
   * - Worst gain error at ff, 1.7 V, 100 C, 20 seeds (project row)
     - ac
     - 1 dB or less
     - 
     - 0.7708 dB
     - ff_cold temp=100 vdd=1.7
     - extracted core
     - met
   * - -3 dB bandwidth, lowest code
     - ac
     - 300 MHz or more
     - 411.6 MHz
     - 337.6 MHz
     - ss_hot
     - extracted core
     - met
   * - -3 dB bandwidth, lowest code (stretch)
     - ac
     - 500 MHz or more
     - 411.6 MHz
     - 337.6 MHz
     - ss_hot
     - extracted core
     - missed (stretch)
   * - -3 dB bandwidth, lowest code, at ss, 1.9 V, -40 C (project row)
     - ac
     - 300 MHz or more
     - 
     - 417.6 MHz
     - ss_cold vdd=1.9
     - extracted core
     - met
   * - Highest over lowest bandwidth of the codes (project row)
     - ac
     - printed
     - 1.11
     - 1.253
     - ss_cold
     - extracted core
     - printed
   * - Gain peaking, worst code (project row)
     - ac
     - 0.5 dB or less
     - 0.03538 dB
     - 0.1373 dB
     - ss_cold
     - extracted core
     - met
   * - HD3, 300 mVppd out, 20 MHz, code 7
     - hd3
     - -35 dBc or less
     - -42.32 dBc
     - -40.06 dBc
     - ff_cold
     - extracted core
     - met
   * - Input noise at 10 MHz, code 7
     - noise
     - 12 nV/rtHz or less
     - 8.236 nV/rtHz
     - 8.974 nV/rtHz
     - ss_hot
     - extracted core
     - met
   * - Input noise at 10 MHz, code 0 (project row)
     - noise
     - printed
     - 69.91 nV/rtHz
     - 76.3 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 1 (project row)
     - noise
     - printed
     - 34.6 nV/rtHz
     - 37.76 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 2 (project row)
     - noise
     - printed
     - 22.85 nV/rtHz
     - 24.92 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 3 (project row)
     - noise
     - printed
     - 16.98 nV/rtHz
     - 18.52 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 4 (project row)
     - noise
     - printed
     - 13.47 nV/rtHz
     - 14.69 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 5 (project row)
     - noise
     - printed
     - 11.14 nV/rtHz
     - 12.14 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - Input noise at 10 MHz, code 6 (project row)
     - noise
     - printed
     - 9.475 nV/rtHz
     - 10.33 nV/rtHz
     - ss_hot
     - extracted core
     - printed
   * - CMFB phase margin, both loops
     - cmfb
     - 50 deg or more
     - 115.5 deg
     - 111.5 deg
     - ff_cold
     - extracted core
     - met
   * - CMFB phase margin at ff, 1.7 V, 100 C, 5 seeds (project row)
     - cmfb
     - 50 deg or more
     - 
     - 107.3 deg
     - ff_cold temp=100 vdd=1.7
     - extracted core
     - met
   * - Start-up to 25 mV of vcm, from the ramp start
     - startup
     - 1000 ns or less
     - 402.5 ns
     - 445 ns
     - ss_hot
     - extracted core
     - met
   * - Output common mode
     - startup
     - 1.075 to 1.125 V
     - 1.1 V
     - 1.099 V
     - ss_cold
     - extracted core
     - met
   * - Peak current out of vcm, vcm 100 ns behind the inputs (project row)
     - startup_late
     - printed
     - 85.69 uA
     - 153.6 uA
     - ss_cold
     - extracted core
     - printed
   * - Output common mode after calibration, 20 seeds (project row)
     - cal
     - 1.075 to 1.125 V
     - 1.108 V
     - 1.084 V
     - ss_cold
     - extracted core
     - met
   * - Power after calibration
     - whole
     - 10 mW or less
     - 6.348 mW
     - 6.348 mW
     - tt
     - extracted core
     - met
   * - Trim range at code 7, smaller sign
     - trim
     - 16 mV or more
     - 20.8 mV
     - 18.39 mV
     - ff_cold
     - extracted core
     - met
   * - Offset after calibration, code 7, 20 seeds
     - cal
     - 1.5 mV or less
     - 0.7214 mV
     - 0.7859 mV
     - ss_hot
     - extracted core
     - met
   * - Offset before calibration, code 7, 20 seeds
     - cal
     - printed
     - 3.447 mV
     - 3.691 mV
     - ss_cold
     - extracted core
     - printed
   * - Offset after calibration, code 0, 20 seeds
     - cal
     - printed
     - 5.771 mV
     - 6.288 mV
     - ss_hot
     - extracted core
     - printed
   * - Offset after calibration, code 1, 20 seeds
     - cal
     - printed
     - 2.885 mV
     - 3.144 mV
     - ss_hot
     - extracted core
     - printed
   * - Offset after calibration, code 2, 20 seeds
     - cal
     - printed
     - 1.924 mV
     - 2.096 mV
     - ss_hot
     - extracted core
     - printed
   * - Offset after calibration, code 3, 20 seeds
     - cal
     - printed
     - 1.443 mV
     - 1.572 mV
     - ss_hot
     - extracted core
     - printed
   * - Offset after calibration, code 4, 20 seeds
     - cal
     - printed
     - 1.154 mV
     - 1.258 mV
     - ss_hot
     - extracted core
     - printed
   * - Offset after calibration, code 5, 20 seeds
     - cal
     - printed
     - 0.9618 mV
     - 1.048 mV
     - ss_hot
     - extracted core
     - printed
   * - Offset after calibration, code 6, 20 seeds
     - cal
     - printed
     - 0.8244 mV
     - 0.8982 mV
     - ss_hot
     - extracted core
     - printed
   * - Smallest Vds - Vdsat, code 0, 75 mV a side (project row)
     - headroom
     - 0 mV or more
     - 45.38 mV
     - 25.55 mV
     - ss_hot
     - core schematic
     - met
   * - Model against the transistors at 10 and 150 MHz, worst code
     - model
     - 0.3 dB or less
     - 0.1696 dB
     - 0.2182 dB
     - ss_cold
     - model against the extracted core
     - met
   * - Model gain at code 0 (project row)
     - model
     - -1 to 1 dB
     - -0.1939 dB
     - -0.2551 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 1 (project row)
     - model
     - 5.021 to 7.021 dB
     - 5.827 dB
     - 5.766 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 2 (project row)
     - model
     - 8.542 to 10.542 dB
     - 9.349 dB
     - 9.287 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 3 (project row)
     - model
     - 11.041 to 13.041 dB
     - 11.85 dB
     - 11.79 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 4 (project row)
     - model
     - 12.979 to 14.979 dB
     - 13.79 dB
     - 13.72 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 5 (project row)
     - model
     - 14.563 to 16.563 dB
     - 15.37 dB
     - 15.31 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 6 (project row)
     - model
     - 15.902 to 17.902 dB
     - 16.71 dB
     - 16.65 dB
     - ss_hot
     - model against the extracted core
     - met
   * - Model gain at code 7 (project row)
     - model
     - 17.062 to 19.062 dB
     - 17.87 dB
     - 17.81 dB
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
     - extracted core
     - met
   * - Gain spread over the corners, code 1
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.09448 dB
     - 4 corners
     - extracted core
     - met
   * - Gain spread over the corners, code 2
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.09447 dB
     - 4 corners
     - extracted core
     - met
   * - Gain spread over the corners, code 3
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted core
     - met
   * - Gain spread over the corners, code 4
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted core
     - met
   * - Gain spread over the corners, code 5
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0944 dB
     - 4 corners
     - extracted core
     - met
   * - Gain spread over the corners, code 6
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted core
     - met
   * - Gain spread over the corners, code 7
     - ac
     - 1 dB or less, project 0.2 dB
     - 
     - 0.0945 dB
     - 4 corners
     - extracted core
     - met
