Design review
=============

The plan of rufvga was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
concrete cases by hand. A second reading of the plan and the specification added cases 12 to 15, case 26
was added when the model was built, and cases 27 to 31 come from the review of the drawn core, which ran the ac
and noise benches on the extracted core at single corners. Cases 32 to 36 concern the equaliser, built as
schematics in this release, and cases 37 to 41 the drawn amplifier, found while the top was assembled and checked on its extraction, and
cases 42 to 51 come from the review of the release that held every row
over the operating range, with review runs on the schematic at the four corners, and case 52 from a reading of
the documents against the benches' conditions. The table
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
       reset to the first trial and resets during the search. ``make late-clock`` runs the cal bench with the
       clock starting 500 ns late, outside CI: every row met at the four corners (commit dbea272).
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
     - The core is drawn and extracted (``signoff/rufvga_core.toml``, of kind analog), and every bench of the
       amplifier but the headroom bench runs on the extracted core without the estimated wire loads.
     - ``signoff run signoff/rufvga_core.toml`` (DRC, LVS, extraction and the bandwidth on the extracted core)
       and every row of ``signoff/rufvga.toml``; both SIGNOFF PASS in the CI run at 305ee0c.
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

Review of the first cut
-----------------------

The first cut was reviewed again on its netlists and on the waveforms of its CI run, with short decks on the same
netlists at one corner each (cases 16 to 20). A reading of the later work against the specification added cases
21 to 25. The figures in the last column are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 16
     - The load unit's always-on select switch carries the whole output swing, which set HD3 at ss_cold
       (-35.7 dBc), and its on-resistance with the gate capacitance hid about 50 fF of output capacitance.
     - serious
     - The load unit is rufvga_load, a transconductor with a res_high_po_0p35 of 9 um (about 8 kOhm) in each
       gate lead. The resistor keeps the lag that raises the bandwidth, without the distortion.
     - ``ac.peaking_db`` (a project row, at most 0.5 dB) at every corner and code, ``hd3.hd3_dbc`` and
       ``noise.vn_nv`` at every corner, the gain rows. On the schematic: HD3 -42.9 dBc at ss_cold, peaking
       0 dB. On the extracted core in CI at commit 305ee0c: HD3 -40.4 dBc at ff_cold (the worst corner),
       peaking at most 0.002 dB, noise at code 7 at most 8.35 nV/rtHz (72d43a4: -37.1 dBc, 0.15 dB, 8.65).
   * - 17
     - The output capacitance is half the specified load, and the slow DDA's L 4 um inputs added 15 fF a side
       that the slow loop does not need.
     - serious
     - The slow DDA's inputs are W 0.5 L 2 (a quarter of the gate area). The drawn core replaces the wire
       estimates of the schematic. The drawn wiring is 63 and 65 fF on the outputs against the
       schematic's 25 fF (66 and 69 fF at commit 305ee0c), so the select switches and Rs were resized for the
       extracted core and the select pfets moved into a vcm well (see the design failures); every bandwidth row
       is met with that wiring, so the old allowance is no longer held as a limit.
     - ``ac.bw_min_mhz`` and ``core_bandwidth`` on the extracted core: 344.1 MHz at ss_hot and 385.2 MHz at
       ss_cold in CI at commit 305ee0c (339.6 and 304.5 MHz at 72d43a4); ``layout/net_caps.py`` gives the
       wiring of each port net.
   * - 18
     - The output common mode left its window under mismatch at ss_cold (4 of 20 seeds below 1.075 V), because
       the slow DDA left saturation there.
     - serious
     - The trim part of the PMOS load is W 100, so the slow loop's control node sits at 0.445 V, and the slow DDA
       has W 0.5 L 2 inputs and a W 2 L 2 mirror. Its DC loop gain at ss_cold rose from 29.5 to 52.8 dB.
     - ``vocm_cal``, a project row holding ``cal.vocm_v`` within 1.075 to 1.125 V over 20 seeds at every
       corner. In CI at commit 72d43a4 on the extracted core: 1.0886 to 1.1135 V over 80 samples.
   * - 19
     - After calibration the offset at code 0 is 6 to 8 times the code-7 figure.
     - minor
     - None in the circuit. One trim word nulls the output at code 7, and what is left at the output (half a
       step and the comparator's offset) is divided by N. The datasheet states it with the figures.
     - ``cal.offset_c0_mv`` to ``offset_c6_mv``, printed at every corner over 20 seeds.
   * - 20
     - A deck run by hand, without signoff's start-up file, gives other figures (HD3 at ss_cold -34.0 against
       -35.7 dBc).
     - minor
     - Benches are run through ``signoff sim`` and ``signoff run`` only, and the Makefile's targets do so.
     - None needed.
   * - 21
     - The circuit faults would stop being caught once the core is extracted, because their patches reached
       only schematics that the extracted core replaces.
     - serious
     - The swapped select is planted in the top, which is simulated from its schematic: the top drives unit 7
       with its select lines exchanged. The slow-loop sign fault patches the CMFB schematic and the layout
       script alike and rebuilds the layout, so LVS still matches and the extraction carries the fault.
     - The faults check in CI: ``swapped_select`` fails ``gain_c0_hi``, ``slow_loop_sign`` fails ``vocm``.
   * - 22
     - A model compared at its own fit points reads near 0 dB by construction.
     - serious
     - The model bench fits the gain at 1 MHz and the pole pair from the -3 dB frequency and the slope of the
       gain there, then simulates the compiled model and compares it with the transistors at every code at
       10 MHz and 150 MHz, which are neither. A single pole fitted this way missed by up to 0.48 dB at
       150 MHz, which the comparison showed (see the failure notes), so the model has a pole pair.
     - ``model.gain_err_db`` at every corner in CI, against the extracted core: 0.089 to 0.298 dB (ss_cold) in
       the CI run at 683c30f. ``tests/test_modelfit.py`` recovers a known pole pair from a synthetic sweep.
   * - 23
     - A model without the logic's ports, or with its offset referred to the input, cannot run the
       calibration record.
     - serious
     - The model module has exactly the ports of the top (select, trim, half, cmp_en and cmp as voltages),
       its offset ``vos_out`` sits at the output, the trim step is a current into the outputs, and its
       comparator reads the output sign. Its offset referred to the input therefore scales as 1/N, as the
       transistors' does.
     - ``tests/test_model.py`` checks the gain per code, the offset, the trim steps and the comparator's sign
       in ngspice. ``make model-records`` runs the calibration through the logic on the model and sets it
       beside the transistor cal bench at tt: at commit 533764d both end on trim code 31 in the nominal run
       (-0.312 mV on the transistors, -0.325 mV on the model), and on the same code in 14 of 20 seeds.
   * - 24
     - The bandwidth was checked with less load than the real output: the copy of the input stage had no
       input wiring, and the top had no output wiring.
     - serious
     - The load is a second extracted core at code 7 on its own supply and bias. The top is drawn, and its flat
       extraction carries its own output wiring (59 and 63 fF a side, against the 15 fF that the schematic
       carried before).
     - ``ac.bw_min_mhz`` in ``signoff/rufvga.toml`` and ``core_bandwidth`` in ``signoff/rufvga_core.toml``, on
       the drawn top in the CI run at cf5d569 (314.3 MHz at ss_hot).
   * - 25
     - The headroom deck probes devices by name inside the core, which extraction renumbers, so the run would
       be voided.
     - serious
     - The headroom bench is a command bench that writes its deck from the schematics and never reads the
       extracted netlist. Its row says that the figure is from the schematic.
     - ``headroom.headroom_mv``, met at every corner since the fourth attempt (16.9 mV at ff_cold, 21.6 mV at
       ss_hot, ``signoff sim`` of the headroom bench at commit 71debd5); before it -63.1 mV at ss_hot and
       -21.7 mV at ss_cold in CI at commit 72d43a4.
   * - 26
     - The model is refitted on whatever the transistors do, so a circuit fault moves the transistors and the
       model together and ``model_gain`` stays met.
     - serious
     - Project rows ``model_gain_c0`` to ``model_gain_c7`` hold the model's gain at each code inside the locked
       gain limits, and the fault ``swapped_select_model`` plants the swapped select of the top against
       ``model_gain_c7``.
     - The fault checks in CI (4 of 4 caught in the CI run at 683c30f). With the fault planted at commit ca54e16, ``signoff sim`` of the model bench at ff_cold gave a
       fitted gain of 16.57 dB at code 7 (limit 17.062 dB) and 5.69 dB at code 0, while ``model_gain`` read
       0.039 dB.
   * - 27
     - The select switches, not Gm_u/C, set the bandwidth at the cold corners: the signal pfet carries 1.1 V
       with its n-well at vdd and has little overdrive left at ss and -40 C. The lowest-code bandwidth of the
       extracted core was 304.5 MHz at ss_cold and 262.2 MHz at ss, 1.9 V, -40 C, inside the specified ranges.
     - serious
     - The select pfets of every unit sit in an n-well tied to vcm, in the schematic and the layout script,
       and were re-sized against the pole that this removed: 4 um signal and 1.5 um vcm pfets in place of 5
       and 2 um. vcm carries the wells' capacitance, stated in the port table.
     - ``ac.bw_min_mhz`` at every corner and the project row ``bandwidth_crossing`` at ss_cold with vdd 1.9 V:
       405.0 MHz at tt, 344.1 MHz at ss_hot, 385.2 MHz at ss_cold and 398.6 MHz at the crossing (``signoff
       sim`` of the ac bench, extracted core, commit 71debd5).
   * - 28
     - The extracted core's bandwidth depends on the code (code 0 against code 7: 481.6 against 409.2 MHz at
       tt, 510.3 against 304.5 MHz at ss_cold), while the schematic is flat within 3 %. The disabled units'
       gates pick up the input bus through the drawn wiring.
     - serious
     - The ratio of the highest to the lowest code's bandwidth is printed at every corner. The vcm well makes
       the vcm pfets hold the idle gates harder. The input bus was not re-routed in this release; it runs on
       the switch band's tracks with a free track beside each input, as before.
     - The project row ``bw_ratio``: 1.13 at tt, 1.10 at ss_hot, 1.31 at ss_cold and 1.18 at ff_cold (same
       runs as case 27). The code-0 rise at ss_cold is gone (peaking 0.002 dB), and ``model.gain_err_db`` reads
       0.118 dB at ss_cold, its worst corner, in the CI run at 305ee0c.
   * - 29
     - Noise beyond the pairs: at code 7 the signal switches and the select-line inverters give about a
       quarter of the output noise power, and at code 0 the disabled units' vcm switches about a third, with
       68.6 nV/rtHz at the input.
     - minor
     - The noise bench prints the input-referred noise at every code, and the datasheet states it against the
       code. The select lines are not filtered: a filter slow enough to matter would still be moving when the
       whole bench reads each code's gain, and would break the locked gain rows.
     - The project rows ``noise_c0`` to ``noise_c7``: 71.6 nV/rtHz at code 0 down to 8.35 nV/rtHz at code 7
       at ss_hot (``signoff sim`` of the noise bench, extracted core, commit 71debd5).
   * - 30
     - rst_n was released without a synchroniser, so a release near a rising clk edge could leave the state,
       count and trim registers split between reset and run, and no timing check covered it.
     - serious
     - A two-stage synchroniser asserts the reset at once and releases it on the second rising edge.
     - The logic bench and the reset test count the two edges; the flow's recovery and removal slacks
       (17.63 and 0.427 ns at the worst corner, ``signoff sim`` of the flow bench at commit dbea272).
   * - 31
     - The gain under mismatch and the common-mode loop gain missed at two crossings: ``gain_err_mismatch``
       read 1.0052 and 1.0183 dB at ff, 1.7 V, 100 C and at ss, 1.7 V, 100 C with low passives, and the cmfb
       bench's post failed on 2 of 5 seeds there.
     - serious
     - The load unit was sized apart from the input units (a quarter more tail current and a longer Rs at
       about the same Gm), which centred the gain error; case 42 replaced that with identical units and half
       the output conductance. The cmfb bench reads both sides of its Tian probes and takes the common-mode
       loop gain from their means.
     - The project rows ``gain_err_mismatch_crossing`` (20 seeds) and ``cmfb_pm_mismatch`` (5 seeds) at
       ff_cold with vdd 1.7 V and 100 C: 0.773 dB and 107.2 degrees at the worst seed with identical units
       (CI run at d9a974e), against 0.617 dB and 123.7 degrees with the load unit sized apart (commit
       71debd5); ``make crossings`` for the crossing with low passives at ss.
   * - 32
     - The equaliser's output pole sits at f0: the summer drives the amplifier's input stage, a pole near 400
       MHz at tt, so the boost over DC loses 2 to 3.4 dB at f0 and the receive path at code 0 comes to 211 to
       262 MHz at ss_hot.
     - serious
     - The boost is the lift of code k over code 0 at f0, in which the output pole cancels. Two load units put
       the output pole near 1 GHz, with 4.9 kOhm gate resistors that hold it there without peaking, and the
       receive path's bandwidth at code 0 has a row.
     - ``eq_ac`` (lift and peaking) and ``rx_ac`` (lift and ``rx_bandwidth_c0``) at every corner in
       ``signoff/rufvga_eq.toml``: lift at code 3 of 8.63 dB at ss_cold, the worst, against 7.5 dB; the
       receive path at code 0 at 323.9 MHz at ss_hot against 300 MHz; peaking 0 dB at every corner
       (``signoff run`` at commit f567146, equaliser schematic ahead of the extracted core).
   * - 33
     - Calibration through the equaliser with the amplifier's trim alone is right only at code 7: the search
       at code 7 leaves (N - 8) times the equaliser's offset at code k, seven times it at code 0.
     - serious
     - A small trim DAC on the equaliser's output, searched with the through input high after the
       amplifier's own search, at gain code 7 and boost code 0 with the equaliser's input units at vcm. Its
       unit is a fifth of the amplifier's, because a copy of the amplifier's DAC moved the equaliser's output
       by 5.4 mV a step.
     - ``rx_cal`` at every corner and 8 seeds at tt, offset at the equaliser's input at every gain code:
       the equaliser's part (the slope of a fit against N) is at most 0.79 mV at ss_hot without mismatch
       and 0.44 mV over the seeds, against 1 mV (``signoff run`` at commit f567146); the logic bench covers
       both modes.
   * - 34
     - The equaliser's offset is near 8.5 mV sigma and moves with the boost code, because enabled boost
       units carry the band-pass node's DC offset; the amplifier's 19 mV trim range would run out on 6 to
       25 % of seeds.
     - serious
     - A second small trim DAC on the LP node, which sets the band-pass node's DC, searched at boost code 3
       after the output DAC, with the output word held.
     - ``rx_cal`` at boost codes 0 and 3: ``eq_offset_b0_mv`` and ``eq_offset_b3_mv`` are 0.26 and 0.65 mV
       at tt without mismatch, and the worst over the 8 seeds is 0.38 and 0.44 mV (``signoff run`` at commit
       f567146).
   * - 35
     - Noise at the boost codes and the power of the levers: the LP node's noise reaches the BP node
       undivided at 10 MHz and the boost units carry it to the output, about 60 nV/rtHz at code 3 with one
       unit each.
     - serious
     - Two feedthrough and two load units, gm2 and gm4 of two units each with C2 scaled, 13 units in all at
       9.18 mW at tt against 10 mW. The targets stay at 30 nV/rtHz. Boost units disabled by steering their
       current met code 0 but upset the calibration, and gm2 of four units with gm4 of one reached 33.01
       nV/rtHz at code 3 at the cost of the loop margin; neither was kept, and the misses stay on the pending
       list (see the design failures).
     - ``eq_noise`` at every corner: 29.44 and 34.28 nV/rtHz at codes 0 and 3 at tt, 32.08 and 37.05 at
       ss_hot, so code 0 misses at ss_hot and code 3 at every corner; ``eq_power`` 9.175 mW at tt
       (``signoff run`` at commit f567146).
   * - 36
     - The new benches would take CI far past 30 minutes: a receive-path calibration run costs 150 to 175 s,
       and 20 seeds at four corners is 25 to 29 more minutes.
     - serious
     - One rx_cal run a corner without mismatch and 8 seeds at tt in CI; ``make rx-cal`` runs 20 seeds at
       every corner outside CI and its results are recorded in the README. Each trim DAC bit became one device
       of 2^k unit fingers, which cut a calibration run of the amplifier from 74.9 to 52.0 s of CPU time.
     - CI's wall time and the CPU seconds of each bench, recorded in the README.
   * - 37
     - Each block's script names its generated device cells by a short random suffix, so two blocks can hold
       different devices under one name, and the top that reads both GDS keeps one cell for both.
     - critical
     - Every block writes its GDS through ``write_block``, which renames its device cells after the block.
     - The drc check of ``signoff/rufvga_top.toml`` on the whole top, no error (CI run at cf5d569); the first
       top showed hundreds of contact and implant errors inside the core.
   * - 38
     - A via4 painted at its 0.8 um cut size holds no cut in Magic's output, so the top's metal5 routes and the
       core's vdd taps were open while DRC passed.
     - critical
     - The via4 area is 1.18 um, which holds one cut.
     - The lvs check of ``signoff/rufvga_top.toml`` (CI run at cf5d569).
   * - 39
     - The common-mode loop bench breaks the loop at the core's sense pins, which the drawn top joins to the
       outputs inside its flat extraction, so it cannot run on that extraction.
     - serious
     - The bench assembles the drawn core with the schematics of the bias, trim DAC and comparator, and puts the
       top's extracted output wiring (written by ``make layout``) on the outputs; the README says so.
     - ``cmfb.pm_deg`` at every corner: 110.3 degrees at ff_cold, the worst (CI run at cf5d569).
   * - 40
     - The top's output wiring was estimated at 15 fF a side; routes from the core's trunks past the trim DAC and
       the comparator to pins on the bottom edge are about 300 um long.
     - serious
     - The routes run on metal4 of the trunks' width rather than 1.6 um metal5 (66 and 71 fF became 59 and 63
       fF). The specification's bandwidth holds; the project's 330 MHz target does not, and is on the pending
       list.
     - ``ac.bw_min_mhz``: 314.3 MHz at ss_hot, the worst (CI run at cf5d569).
   * - 41
     - The drawn comparator's offset over 20 seeds reached -6.47 mV against the project's 5 mV: the 0.69 um
       preamplifier resistors gave almost as much offset as the pair, and each chained segment added a contact
       head.
     - serious
     - The preamplifier's resistors are 1.41 um wide at the same values and its pair 20/0.75.
     - ``comp_offset.offset_mv`` over 20 seeds at tt in ``signoff/rufvga_comp.toml``: -2.59 to +1.84 mV (CI run
       at cf5d569).
   * - 42
     - The gain was no longer a ratio of identical transconductors. The load unit had a quarter more tail
       current and Rs of 2.2 against 1.3 um, so the gain at code 7 moved by 0.305 dB over the four corners,
       where one cell for all nine gives 0.13 to 0.17 dB, and the documents still called the units
       identical.
     - serious
     - All nine units are one cell (rufvga_gm, with its pair, Rs, tails and cascodes) with the former load
       unit's tails and Rs of 2.0 um, which holds HD3. The load unit is that cell with gate resistors in place of the select
       switches, in the schematic and in the layout script alike.
     - The project goals ``gain_spread_target_c0_db`` to ``gain_spread_target_c7_db`` (0.2 dB at every code)
       and ``hd3`` at every corner: 0.094 dB at every code over the four corners and HD3 -40.06 dBc at ff_cold, the worst
       corner, on the extracted core in the CI run at d9a974e.
   * - 43
     - The output conductance was 5.7 % of Gm_u: 27.6 uS a side from the PMOS stack under its L 0.25
       cascode, 12.8 uS from the uncascoded fast loads on the outputs and about 12 uS from the unit
       cascodes, which with identical units gives -0.42 dB at tt against the 0.5 dB function row.
     - serious
     - The fast loads' drains moved onto the cascodes' sources. The fixed and trim loads are wider at L 0.5
       (W 1650 and 435), which moves them away from the edge of saturation, because a longer L alone did
       not lower their gds (Design failures, "Longer fixed loads against the output conductance"). The unit
       cascodes went to W 20 L 1.
     - ``make gout`` (an operating point of the schematic at tt): 21.9 uS a side, of which 14.3 uS from the
       fixed and trim loads, 1.8 uS from the fast loads and 5.7 uS from the unit cascodes, for 0.196 dB of
       gain error; the project row ``gain_err_tt`` (0.25 dB) on the whole bench: 0.211 dB at tt, and ``function`` 0.280 dB at ss_hot (CI run at d9a974e).
   * - 44
     - The trim range had 7 % of margin, 17.17 mV at ss_cold against 16 mV.
     - minor
     - The trim DAC's unit sink is 6 % wider (W 1.48 against the bias cells' 1.4), for about 2.65 uA. The
       half cell and the SAR stay as they are.
     - ``trim.range_mv`` at every corner: 19.03 mV at ff_cold, the worst, and 19.05 mV at ss_cold (CI run at d9a974e), against
       17.72 mV at ss_cold with the 2.5 uA unit (``signoff sim`` of the trim bench at commit ec8718c).
   * - 45
     - The model records in the documents came from an older circuit, with a card fitted at ca54e16.
     - minor
     - The cards are refitted on this circuit and the records run again.
     - ``make model-cards`` and ``make model-records CAL_SAMPLES=20``: every row met; HD3 at 300 mVppd -42.38 dBc on the model against -42.32 dBc on
       the transistors at tt, and the same trim code as the transistors in 17 of 20 seeds (commit 5087f23).
   * - 46
     - CI had 2 minutes left of its 30, and about 11,400 s of ngspice CPU time would take about 95 minutes
       on a 2-core machine.
     - serious
     - The decks whose supplies ramp from zero (cal, whole, startup) use the KLU solver, and they hold most
       of the CPU time. The decks that solve an operating point at full supply stay on Sparse, because KLU
       lost a mismatch sample's operating point in the ac deck (Design failures, "Operating point lost with
       the KLU solver"); the noise deck keeps Sparse, which .noise needs. Each deck prints its CPU time, and
       ``make cpu-time`` sums it per bench.
     - The README's record of the CI run: 1623 s of wall time on 8 cores and 11,062 s of ngspice CPU time in the CI run at
       d9a974e, 61 % of it in the 80 cal samples.
   * - 47
     - Fast loads moved onto the cascodes' sources would sit in triode at their old current density (0.19 to
       0.26 V needed against 0.175 to 0.25 V there).
     - serious
     - The fast loads are W 70 at L 0.5 with the vfast diode scaled alike, and the vbp replica's cascode is
       sized for the cascode's whole current.
     - The project row ``headroom`` at every corner: the smallest Vds - Vdsat of any device is 45.4 mV at
       tt and 25.6 mV at ss_hot (a unit tail), on the schematic as that bench always runs (CI run at
       d9a974e).
   * - 48
     - A longer PMOS cascode would need twice its width on the outputs, about 265 MHz at ss_hot.
     - serious
     - The cascode stays at L 0.25 (W 244 for the larger current), and the conductance under it is lowered
       instead; the start-up is checked with the added gate area on vbp and vslow.
     - ``ac.bw_min_mhz`` at every corner and ``startup.settle_ns``: 337.6 MHz at ss_hot, the worst, and a start-up of 445.5 ns at ss_hot, the worst
       (CI run at d9a974e).
   * - 49
     - A quarter more current in all nine units costs about 13 % more noise power at ss_hot, and the
       equaliser's power.
     - serious
     - The noise at code 7 was kept a constraint of the sizing (10.8 nV/rtHz or less), and the bandwidth was
       recovered with the gate resistors and the unit cascodes rather than with more current.
     - ``noise.vn_nv`` at every corner: 8.97 nV/rtHz at ss_hot, the worst, against 8.35 nV/rtHz in the release with the load
       unit sized apart (CI run at d9a974e).
   * - 50
     - Two phrases could pass a miss: "lowest-code bandwidth" read as code 0, and HD3 held at the four
       corners while the hot crossing with low passives gave -36.5 dBc.
     - minor
     - The bandwidth target is ``ac.bw_min_mhz``, the lowest over the eight codes; HD3 at the hot crossings
       is recorded in the crossings table.
     - ``ac.bw_min_mhz``; ``make crossings``: the lowest bandwidth over the codes at the four crossings is 328.9 MHz, and HD3
       is -37.4 dBc at ff, 1.7 V, 100 C and -36.7 dBc at ss, 1.7 V, 100 C with low passives (commit
       5087f23).
   * - 51
     - CI's time could not be shown as asked: 30 minutes names no core count, and signoff's report holds wall
       seconds per check only.
     - minor
     - The README records the wall time on the 8-core machine and the CPU seconds of each bench summed over
       its runs, with their total.
     - ``make cpu-time`` on the CI run's folders: the README's table of CPU seconds per bench (CI run at d9a974e).
   * - 52
     - Conditions unstated: the calibration's temperature, the source resistance, the vcm source's impedance.
     - minor
     - The datasheet and README name each.
     - ac by hand at ff, 1.7 V, 100 C, extracted top, fb9abf1: 292.1 MHz with 300 Ohm; the others not run.
