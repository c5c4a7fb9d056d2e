Design review
=============

The plan of rufvga was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
concrete cases by hand. A second reading of the plan and the specification added cases 12 to 15. The table
keeps each finding, its severity, what was done, and the test or run that covers it. A run named here is one
of the sign-off benches in ``signoff/rufvga.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A plain SAR stops one whole step below the threshold, so the residual is up to a full step plus the
       comparator offset over the gain, more than 1.5 mV at ss_hot.
     - serious
     - A half cell shifts the output by half a step during the search and is released after it, so the
       residual is within half a step.
     - ``cal.offset_cal_mv`` over 20 seeds at every corner; the logic bench sweeps offsets across the range
       and checks the nearest code and a residual within half a step, including the case 0.9 step above a
       code edge; ``trim.step_uv`` prints the step.
   * - 2
     - A fast CMFB loop alone has about 17 dB of DC gain, so a 1 % current imbalance moves the output common
       mode by about 40 mV.
     - serious
     - vbn and the fixed load bias come from replica half-units, and a slow integrating DDA on MIM capacitors
       trims part of the fixed load. The replica keeps the imbalance small enough that the fast loop alone is
       inside 25 mV at power-up.
     - ``startup.vocm_v`` at every corner; ``cal.vocm_v`` for every seed; ``cmfb.pm_deg`` and
       ``cmfb.dc_gain_db`` with both loops closed.
   * - 3
     - A strobe on the same edge as the read returns the decision on the previous trial; with the threshold
       between codes 40 and 41 the search ends on 48.
     - serious
     - Trial on a rising edge, evaluation while clk is low, decision read on the next rising edge, one clock a
       bit.
     - ``logic.failures``: the comparator model latches while clk is low and shows its decision only after
       it, and the 40/41 case is a bench case. A patched copy of the logic that reads on the trial's own edge, run once outside CI, fails
       10,607 checks.
   * - 4
     - Calibration started one clock after reset, before the bias lines had settled.
     - serious
     - The logic waits 64 clocks (1.28 us) with every unit at vcm before the first decision, and a reset in
       the middle of calibration restarts it from the wait.
     - The whole and cal benches release rst_n after the supply ramp; the logic bench counts the clocks from
       reset to the first trial and resets during the search. The run with the clock starting 500 ns late is
       not built yet (listed in ``signoff/pending``).
   * - 5
     - The bandwidth budget fails at ss_hot once the copy of the input stage at code 7 is counted.
     - serious
     - Units run at 2 x 150 uA; the trim switches are bussed per bit. In the schematic the select switches
       of the load unit and of the next stage turned out to be about half of the output capacitance, so
       they were made smaller (see ``doc/failures.rst``).
     - ``ac.bw_min_mhz`` at ss_hot with the copy at code 7, on the schematic. The extracted core is not drawn
       yet (listed).
   * - 6
     - G_out/Gm_u of 5 to 7 % gives 0.4 to 0.5 dB of gain error at tt.
     - serious
     - NMOS cascodes at L 0.8, the fixed PMOS load under a cascode at 0.35 V, and a fast CMFB part near 10 %.
       The fixed load is at L 0.5 rather than 2 um because pfet_01v8 would need W above 1 mm there, and its
       cascode hides its ro.
     - ``whole.gain_err_db`` at tt (``function_tt``); ``ac.gain_c0_db``, which reads
       -20 log10(1 + G_out/Gm_u).
   * - 7
     - The unit cascodes cannot be biased from a wide-swing bias, or the cascode source falls below the pair
       source at full swing.
     - serious
     - vbnc comes from a replica cascode over 50 kOhm at 10 uA, which holds the pair drains near 0.5 V; the
       wide-swing bias serves the trim DAC only.
     - ``headroom.headroom_mv`` (a project row: smallest Vds - Vdsat of the units, loads and DDAs at code 0
       with 75 mV a side), at every corner.
   * - 8
     - Flicker noise of the pair dominates at 10 MHz, leaving 15 % of margin rather than a factor of 2.6.
     - minor
     - The pair keeps W 12 um at L 0.18 and the unit current.
     - ``noise.vn_nv`` at every corner. The pair's flicker share is not printed separately.
   * - 9
     - A sampled whole-circuit run at every corner would take most of CI's time.
     - minor
     - The sampled offset rows run the short cal bench; gain error and power come from one unsampled whole run
       a corner.
     - CI's wall time and the time of the cal bench, recorded in the README.
   * - 10
     - A 1 MOhm iref source takes 7 % of the reference current.
     - minor
     - The benches feed iref from 10 MOhm, and the port table says so.
     - ``trim.range_mv`` at ff_cold.
   * - 11
     - A combinational thermometer can pass through another code during a gain change.
     - minor
     - Superseded by case 15: after calibration sel is decoded from the gain pins without the clock. A gain
       change can show an intermediate code for the skew of the three gain pins, which the user sets while the
       receive path is idle.
     - The logic bench checks sel for every gain after cal_done with the clock stopped.
   * - 12
     - A reset that rises with the supply never resets the logic on silicon, and a 64-clock wait can expire
       before vdd is at 1.7 V.
     - serious
     - rst_n must stay low until vdd is at least 1.7 V and vcm and iref are valid; the port table says so.
       The benches hold rst_n low until 200 ns, 100 ns after the end of the supply ramp.
     - The whole and cal benches; the logic's reset test in Icarus fails on any unknown output.
   * - 13
     - Gain, bandwidth and noise can be signed off on the schematic alone, without the extracted core.
     - serious
     - Not built yet. The core is to be drawn and extracted, with a configuration of kind analog and the ac and
       noise benches run on the extracted core without the estimated wire loads.
     - Listed in ``signoff/pending`` (layout, extracted configuration).
   * - 14
     - The side of the half cell was undefined; the wrong side leaves a residual between half and one and a half
       steps and can still pass 20 seeds.
     - serious
     - A set trim bit sinks from outn, a clear bit from outp, and the half cell sinks from outp.
     - The logic bench's model uses these signs and checks the residual within half a step; the trim bench
       prints both signs of the range.
   * - 15
     - Gain control stops if the clock is stopped after cal_done, because sel is registered.
     - serious
     - sel is decoded combinationally from the gain pins, gated by the registered cal_done.
     - The whole bench stops the clock at 1.71 us, after cal_done, before it steps through the codes; the logic
       bench checks sel with the clock stopped.
