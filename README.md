# rufvga

rufvga is a differential variable-gain amplifier for the receive path of an optical link, on SKY130. It sits
after the transimpedance stage and gives gains of 1 to 8 V/V (0 to 18.1 dB) in eight codes. The gain is a
ratio of identical transconductors, so it holds over process and temperature without trim. Nine identical
source-degenerated NMOS units are used: eight form the input transconductor, and code k connects units 0 to k
to the input. The ninth is wired as a grounded resistor of 1/Gm_u on the outputs, the simulated-resistor
connection of *Continuous Time Active Analog Filters*, section 15.2.1. The gain is then
N·Gm_u/(Gm_u + G_out) with N = k + 1, and the output pole Gm_u/C_out is the same at every code. A disabled unit
has its gates switched to vcm and its tails left on, so the output current, common mode and capacitance do not
move with the code.

A fast and a slow common-mode loop hold the outputs at 1.1 V. A 6-bit steered current DAC trims the offset, set
at start-up by a successive-approximation search that a StrongARM comparator and the calibration logic
(SystemVerilog) run at maximum gain with every unit at vcm.

A second-order gm-C equaliser built from the same unit, rufvga_eq, sits ahead of the amplifier in the receive
path and lifts its band edge at f0 by 3.9 to 9.2 dB over boost code 0 at codes 1 to 3; the same logic
calibrates it (see Equaliser and receive path).

```
   inp ──┬──────────────┐                                   ┌──► outp ─┬─► next stage
   inn ──┼────────────┐ │    ┌───────────────────────────┐  │  outn ───┼─►
   vcm ──┼──────────┐ │ │    │ PMOS loads, fast and slow │◄─┤          │ TG (cmp_en)
         │   sel[k] │ │ │    │ CMFB loops (DDA)          │  │    ┌─────┴──────┐
         │   ┌──────┴─┴─┴──┐ x8   ┌───────────┐             │    │ StrongARM  │
         │   │ unit k      ├──────┤ load unit ├─ gates =    │    │ comparator │
         │   │ (TG select) │      │ (unit 8)  │  outputs    │    └─────┬──────┘
         │   └─────────────┘      └───────────┘             │      cmp │
 iref ──► bias ─ vbn vbnc vbp vbpc vbd vbt vbtc   trim DAC ─┘          ▼
 clk, rst_n, gain[2:0] ──────────────────────────► rufvga_cal (SAR) ─► sel[7:0] trim[5:0] half cmp_en cal_done
```

## Results

The whole amplifier is drawn and extracted: the core, the bias, the trim DAC, the comparator and the kit
inverters, placed and routed by the top. Every figure of the amplifier below is simulated on the top's flat
extraction, with the inputs driven through 100 Ohm a side and a second extracted core at code 7 as the load on the
outputs (see Ports for the source). Two benches still name a schematic, and the netlist column says so. The
common-mode loop bench breaks the loop at the sense pins, which the drawn top joins to the outputs inside its flat
extraction, so it assembles the drawn core with the schematics of the bias, trim DAC and comparator and puts the
top's extracted output wiring (59.2 and 62.7 fF, written by `make layout`) on the outputs. The headroom bench
probes devices by name, which extraction renumbers, so it runs on the schematics; it reads an operating point,
which wiring capacitance does not move. The copy of the input stage that loads the outputs takes its bias from the
bias block's schematic, as part of the test fixture. The model rows compare the Verilog-A model with the
transistor runs at each corner, and the logic rows come from Icarus and from the routed logic at the flow's slow
and fast Liberty corners. The figures come from the CI run on a clean clone at commit cf5d569 (`signoff run
signoff/rufvga.toml` inside `bash .ci/run`), and the table is written by `doc/results_table.py` from that run's
values. The gain spread at each code is the highest less the lowest gain over the four corners, against the
specification's 1 dB and the project's own 0.2 dB. The worst value is taken over the four corners tt, ss_hot,
ss_cold and ff_cold, and for the rows with mismatch over 20 fixed seeds at each (their tt column is the worst seed
at tt). signoff's own table marks the common-mode loop rows as met on the schematic, for the reason above, and
every other row of the amplifier as met.

Against the previous release (the run at b3eea9d, with the drawn core and the other blocks as schematics with
15 fF of estimated output wiring), the drawn top moved these figures:

| Figure | Previous, tt | Previous, worst | Now, tt | Now, worst | Cause |
|---|---|---|---|---|---|
| -3 dB bandwidth, lowest code | 411.6 MHz | 337.6 MHz (ss_hot) | 381.8 MHz | 314.3 MHz (ss_hot) | the top's output wiring, 59 and 63 fF a side against 15 fF |
| HD3, 300 mVppd out, 20 MHz, code 7 | -42.32 dBc | -40.06 dBc (ff_cold) | -42.34 dBc | -40.06 dBc (ff_cold) | |
| Input noise at 10 MHz, code 7 | 8.236 nV/rtHz | 8.974 nV/rtHz (ss_hot) | 8.236 nV/rtHz | 8.974 nV/rtHz (ss_hot) | |
| Offset after calibration, code 7, 20 seeds | 0.7214 mV | 0.7859 mV (ss_hot) | 0.5784 mV | 0.636 mV (ss_hot) | the comparator's wider resistors and longer input pair |

<!-- results table: written by doc/results_table.py -->
| Figure | Bench | Limit | tt | Worst | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Gain error after calibration, worst code | whole | 0.5 dB or less at tt, 1 dB or less | 0.2116 dB | 0.2818 dB | ss_hot | extracted amplifier | met |
| Gain error after calibration at tt, worst code (project row) | whole | 0.25 dB or less | 0.2116 dB | 0.2116 dB | tt | extracted amplifier | met |
| Gain at code 0 | ac | -1 to 1 dB | -0.1939 dB | -0.2551 dB | ss_hot | extracted amplifier | met |
| Gain at code 1 | ac | 5.021 to 7.021 dB | 5.827 dB | 5.766 dB | ss_hot | extracted amplifier | met |
| Gain at code 2 | ac | 8.542 to 10.542 dB | 9.349 dB | 9.287 dB | ss_hot | extracted amplifier | met |
| Gain at code 3 | ac | 11.041 to 13.041 dB | 11.85 dB | 11.79 dB | ss_hot | extracted amplifier | met |
| Gain at code 4 | ac | 12.979 to 14.979 dB | 13.79 dB | 13.72 dB | ss_hot | extracted amplifier | met |
| Gain at code 5 | ac | 14.563 to 16.563 dB | 15.37 dB | 15.31 dB | ss_hot | extracted amplifier | met |
| Gain at code 6 | ac | 15.902 to 17.902 dB | 16.71 dB | 16.65 dB | ss_hot | extracted amplifier | met |
| Gain at code 7 | ac | 17.062 to 19.062 dB | 17.87 dB | 17.81 dB | ss_hot | extracted amplifier | met |
| Worst gain error over the codes, 20 seeds (project row) | ac | 1 dB or less | 0.4063 dB | 0.4626 dB | ss_hot | extracted amplifier | met |
| Spread of that error, sigma of 20 seeds (project row) | ac | printed | 0.09064 dB | 0.09064 dB | tt | extracted amplifier | printed |
| Worst gain error at ff, 1.7 V, 100 C, 20 seeds (project row) | ac | 1 dB or less |  | 0.6681 dB | ff_cold temp=100 vdd=1.7 | extracted amplifier | met |
| -3 dB bandwidth, lowest code | ac | 300 MHz or more | 381.8 MHz | 314.3 MHz | ss_hot | extracted amplifier | met |
| -3 dB bandwidth, lowest code (stretch) | ac | 500 MHz or more | 381.8 MHz | 314.3 MHz | ss_hot | extracted amplifier | missed (stretch) |
| -3 dB bandwidth, lowest code, at ss, 1.9 V, -40 C (project row) | ac | 300 MHz or more |  | 388.1 MHz | ss_cold vdd=1.9 | extracted amplifier | met |
| Highest over lowest bandwidth of the codes (project row) | ac | printed | 1.105 | 1.25 | ss_cold | extracted amplifier | printed |
| Gain peaking, worst code (project row) | ac | 0.5 dB or less | 0.000925 dB | 0.05535 dB | ss_cold | extracted amplifier | met |
| HD3, 300 mVppd out, 20 MHz, code 7 | hd3 | -35 dBc or less | -42.34 dBc | -40.06 dBc | ff_cold | extracted amplifier | met |
| Input noise at 10 MHz, code 7 | noise | 12 nV/rtHz or less | 8.236 nV/rtHz | 8.974 nV/rtHz | ss_hot | extracted amplifier | met |
| Input noise at 10 MHz, code 0 (project row) | noise | printed | 69.9 nV/rtHz | 76.3 nV/rtHz | ss_hot | extracted amplifier | printed |
| Input noise at 10 MHz, code 1 (project row) | noise | printed | 34.6 nV/rtHz | 37.76 nV/rtHz | ss_hot | extracted amplifier | printed |
| Input noise at 10 MHz, code 2 (project row) | noise | printed | 22.85 nV/rtHz | 24.92 nV/rtHz | ss_hot | extracted amplifier | printed |
| Input noise at 10 MHz, code 3 (project row) | noise | printed | 16.98 nV/rtHz | 18.52 nV/rtHz | ss_hot | extracted amplifier | printed |
| Input noise at 10 MHz, code 4 (project row) | noise | printed | 13.47 nV/rtHz | 14.68 nV/rtHz | ss_hot | extracted amplifier | printed |
| Input noise at 10 MHz, code 5 (project row) | noise | printed | 11.14 nV/rtHz | 12.14 nV/rtHz | ss_hot | extracted amplifier | printed |
| Input noise at 10 MHz, code 6 (project row) | noise | printed | 9.475 nV/rtHz | 10.33 nV/rtHz | ss_hot | extracted amplifier | printed |
| CMFB phase margin, both loops | cmfb | 50 deg or more | 114.2 deg | 110.3 deg | ff_cold | extracted core, block schematics | met |
| CMFB phase margin at ff, 1.7 V, 100 C, 5 seeds (project row) | cmfb | 50 deg or more |  | 104.3 deg | ff_cold temp=100 vdd=1.7 | extracted core, block schematics | met |
| Start-up to 25 mV of vcm, from the ramp start | startup | 1000 ns or less | 402.6 ns | 436.6 ns | ss_hot | extracted amplifier | met |
| Output common mode | startup | 1.075 to 1.125 V | 1.1 V | 1.099 V | ss_cold | extracted amplifier | met |
| Peak current out of vcm, vcm 100 ns behind the inputs, vcm through 1 kOhm (project row) | startup_late | printed | 90.88 uA | 163.8 uA | ss_cold | extracted amplifier | printed |
| Output common mode after calibration, 20 seeds (project row) | cal | 1.075 to 1.125 V | 1.109 V | 1.09 V | ss_cold | extracted amplifier | met |
| Power after calibration | whole | 10 mW or less | 6.348 mW | 6.348 mW | tt | extracted amplifier | met |
| Trim range at code 7, smaller sign | trim | 16 mV or more | 20.8 mV | 18.39 mV | ff_cold | extracted amplifier | met |
| Offset after calibration, code 7, 20 seeds | cal | 1.5 mV or less | 0.5784 mV | 0.636 mV | ss_hot | extracted amplifier | met |
| Offset before calibration, code 7, 20 seeds | cal | printed | 3.673 mV | 3.783 mV | ff_cold | extracted amplifier | printed |
| Offset after calibration, code 0, 20 seeds | cal | printed | 4.626 mV | 5.088 mV | ss_hot | extracted amplifier | printed |
| Offset after calibration, code 1, 20 seeds | cal | printed | 2.313 mV | 2.544 mV | ss_hot | extracted amplifier | printed |
| Offset after calibration, code 2, 20 seeds | cal | printed | 1.542 mV | 1.696 mV | ss_hot | extracted amplifier | printed |
| Offset after calibration, code 3, 20 seeds | cal | printed | 1.157 mV | 1.272 mV | ss_hot | extracted amplifier | printed |
| Offset after calibration, code 4, 20 seeds | cal | printed | 0.9253 mV | 1.018 mV | ss_hot | extracted amplifier | printed |
| Offset after calibration, code 5, 20 seeds | cal | printed | 0.7709 mV | 0.8478 mV | ss_hot | extracted amplifier | printed |
| Offset after calibration, code 6, 20 seeds | cal | printed | 0.661 mV | 0.727 mV | ss_hot | extracted amplifier | printed |
| Smallest Vds - Vdsat, code 0, 75 mV a side (project row) | headroom | 0 mV or more | 45.38 mV | 25.55 mV | ss_hot | amplifier schematic | met |
| Model against the transistors at 10 and 150 MHz, worst code | model | 0.3 dB or less | 0.1426 dB | 0.1844 dB | ss_cold | model against the extracted amplifier | met |
| Model gain at code 0 (project row) | model | -1 to 1 dB | -0.1939 dB | -0.2551 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 1 (project row) | model | 5.021 to 7.021 dB | 5.827 dB | 5.766 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 2 (project row) | model | 8.542 to 10.542 dB | 9.349 dB | 9.287 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 3 (project row) | model | 11.041 to 13.041 dB | 11.85 dB | 11.79 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 4 (project row) | model | 12.979 to 14.979 dB | 13.79 dB | 13.72 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 5 (project row) | model | 14.563 to 16.563 dB | 15.37 dB | 15.31 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 6 (project row) | model | 15.902 to 17.902 dB | 16.71 dB | 16.65 dB | ss_hot | model against the extracted amplifier | met |
| Model gain at code 7 (project row) | model | 17.062 to 19.062 dB | 17.87 dB | 17.81 dB | ss_hot | model against the extracted amplifier | met |
| Logic bench failures | logic | 0 or less |  | 0 | Icarus | RTL | met |
| Unknown outputs after reset | logic | 0 or less |  | 0 | Icarus | RTL | met |
| Routing and DRC violations of the stock flow | flow | 0 or less |  | 0 | slow and fast Liberty | routed logic | met |
| Worst setup slack, slow and fast, 5 % derate | flow | 0 ns or more |  | 1.534 ns | slow and fast Liberty | routed logic | met |
| Worst hold slack, slow and fast, 5 % derate | flow | 0 ns or more |  | 0.0934 ns | slow and fast Liberty | routed logic | met |
| Gain spread over the corners, code 0 | ac | 1 dB or less, project 0.2 dB |  | 0.09448 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 1 | ac | 1 dB or less, project 0.2 dB |  | 0.09448 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 2 | ac | 1 dB or less, project 0.2 dB |  | 0.09447 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 3 | ac | 1 dB or less, project 0.2 dB |  | 0.0945 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 4 | ac | 1 dB or less, project 0.2 dB |  | 0.0945 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 5 | ac | 1 dB or less, project 0.2 dB |  | 0.0944 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 6 | ac | 1 dB or less, project 0.2 dB |  | 0.0945 dB | 4 corners | extracted amplifier | met |
| Gain spread over the corners, code 7 | ac | 1 dB or less, project 0.2 dB |  | 0.0945 dB | 4 corners | extracted amplifier | met |
<!-- end of results table -->

The nine units are identical, so the gain is N·Gm_u/(Gm_u + G_out), and it lies about 0.19 dB below
20 log10(N) at tt at every code. The output conductance a side is 22.2 uS against a Gm_u of 983 uS (`make gout`,
an operating point of the schematic at tt, commit a2e741f; the datasheet gives it by source), against about
53 uS in the release with the load unit sized apart, whose gain moved by 0.31 dB over the corners against
0.094 dB now.

Input-referred offsets at the other codes are the output offset divided by the nominal gain N, and the output
offset after calibration is nearly the same at every code, so the code-0 figure is six to eight times the code-7
one (see the datasheet).

`bash .ci/run` on a clean clone at commit cf5d569, with an empty HOME and alone on the machine, took 1700 s (28.3
minutes) of wall time on 8 cores, with the seven configurations run side by side and the tests beside them. It
ended SIGNOFF PASS for the amplifier (1700 s), the core (255 s), the top (165 s), the bias (44 s), the trim DAC
(55 s) and the comparator (47 s), and SIGNOFF OPEN for the equaliser (1129 s), with the seven planted faults
caught and the pending list as in Status. `make cpu-time`, which CI runs at its end, gave the CPU seconds below:
12,047 s of ngspice CPU time and 139 s of wall time without ngspice, so on a machine with two cores of that speed
the same run takes about 102 minutes of the 120 that CI may take. The first CI run with the drawn top, at 7dc89b6, took 1861 s
with 12,776 s of ngspice CPU time, the tests run before the sign-off and the blocks drawn one after another; the
ac deck then turned each code on by `alterparam` and `reset`, which reload the netlist, where it now alters the
select source of one more unit, with the same figures to the last digit. A second run on a clean clone at
dbb7e3f, where only documents had changed, took 1650 s with 11,769 s of ngspice CPU time, and a third at 20cef0b
(the same netlists, new model cards and records) took 1782 s with 12,656 s as the machine's speed varied; both
ended with the same verdicts. The margin to 30 minutes was about 20 to 150 s on that machine, so the next bench
added to CI needs a cut elsewhere. A fourth run on a clean clone, at fb9abf1 (only documents changed), ended with
the same verdicts but took 5,304 s (88 minutes) with 38,228 s of ngspice CPU time, on a later machine of 8 cores
that runs ngspice about 3.5 times slower a thread: the cal deck of tt, seed 1, copied from that run and run by
hand alone on it, took 214.3 s of CPU time against 60.5 s above. On such a machine CI misses the specification's
30-minute aim and fits the 120 minutes only with 8 cores; `signoff/pending` lists it as ci_time. A fifth run on
the same machine, at b2556a7 (documents and the pending list changed), took 5,119 s with 36,841 s of ngspice CPU
time and 376 s of wall time without ngspice, with the same verdicts, the faults caught and the tests passed; its
CPU seconds are the right column below.

One cal sample takes longer with the whole amplifier extracted: run by hand at tt with signoff's start-up file and
nothing else on the machine, the cal deck took 60.5 s of CPU time on the drawn top of 7a4c465 against 51.7 s on the
release before it (35d8e9f, the core drawn and the rest schematics), with the same trim code and cal_done time.
Run side by side with the rest of CI, its 80 samples took 4,948 s, about 62 s each. The cal deck saves only the
nodes that its measurements read, as the whole, start-up, hd3, ac and receive-path decks do; adding such a save
took the start-up deck at tt from 19.0 to 10.3 s and the hd3 deck from 38.2 to 26.5 s (`signoff sim` at tt on
the drawn top, figures equal). The model bench's deck does not save selectively yet.

| Bench | ngspice runs | CPU seconds, cf5d569 | CPU seconds, b2556a7 (slower machine) |
|---|---|---|---|
| cal (80 samples) | 80 | 4948.2 | 16803.2 |
| ac (with the mismatch rows) | 65 | 1507.7 | 5556.6 |
| whole | 4 | 672.1 | 1656.4 |
| model | 8 | 231.2 | 741.7 |
| noise | 4 | 141.6 | 405.1 |
| hd3 | 4 | 132.9 | 353.9 |
| trim | 4 | 68.0 | 192.1 |
| startup | 4 | 64.5 | 161.0 |
| cmfb | 9 | 47.5 | 151.8 |
| headroom | 4 | 19.9 | 63.2 |
| startup_late | 4 | 16.1 | 62.0 |
| faults of the amplifier (swapped_select, swapped_select_model, slow_loop_sign) | 16 | 334.3 | 1028.6 |
| ac of the core's configuration | 4 | 153.8 | 465.0 |
| trim of the top's configuration | 4 | 77.3 | 194.2 |
| trim_dac of the trim DAC's configuration (4 corners and 20 seeds) | 24 | 44.1 | 114.4 |
| comp_offset (20 seeds) and comp_decide of the comparator's configuration | 24 | 26.8 | 60.1 |
| bias of the bias block's configuration | 4 | 1.6 | 3.1 |
| rx_cal (one run a corner and 8 seeds at tt) | 12 | 2427.7 | 5644.3 |
| rx_ac | 4 | 453.5 | 1234.9 |
| rx_eye (tt) | 1 | 241.5 | 765.7 |
| eq_hd3 | 4 | 119.2 | 325.0 |
| eq_cmfb | 4 | 80.6 | 213.5 |
| eq_ac | 4 | 70.7 | 195.7 |
| eq_noise | 4 | 59.6 | 153.4 |
| eq_startup | 4 | 55.6 | 146.1 |
| fault uncrossed_boost, eq_ac | 4 | 51.3 | 150.2 |
| Total | 312 | 12047.4 | 36841.3 |
| logic, flow, and the faults short_wait, uncrossed_load and crossed_trim_taps (no ngspice, wall time) | 5 | 139.2 | 376.2 |

### CI time

CI must finish within 120 minutes on a machine with two cores, so its cost is counted in CPU seconds. The
decks whose supplies ramp from zero (cal, whole, startup and startup_late, and the model's calibration deck)
run on ngspice's KLU solver (`.option klu`), and they hold most of CI's CPU time. In `signoff sim` runs at tt on
the schematics of ccad1d6, the cal, startup and whole benches printed the same figures with either solver. Run
by hand side by side, the cal deck took 64.4 s of CPU time with KLU against 81.4 s with Sparse, and the whole
deck 107.2 s against 135.6 s. The decks that solve an operating point at full supply (ac, cmfb, hd3, gout and
the model bench's decks) stay on the default Sparse solver. With KLU the ac deck lost the operating point of a
mismatch sample in CI and was slower on others (see the design failures), so KLU is not used where it is not
shown to help. The noise deck stays on Sparse because `.noise` refuses to run with KLU, and so do the decks that
only solve operating points (headroom and trim).

The equaliser's decks follow the same rule: eq_startup and rx_cal ramp their supplies and run on KLU, and eq_ac,
eq_noise, eq_hd3, eq_cmfb, rx_ac and rx_eye stay on Sparse. Timed before the rows were settled, rx_cal took 144
s of CPU time a run (12 runs in 1733 s in the first `signoff run` of the equaliser, commit 8bbbf08) and rx_eye
231 s at tt (`signoff sim` at commit a7f6390), so CI runs rx_cal once a corner and at 8 seeds at tt, and rx_eye
at tt only. CI starts the seven configurations side by side, so that the equaliser's long rx_cal and rx_eye runs
overlap the amplifier's many short ones, and runs the tests beside them (each run of the logic bench compiles into
a folder of its own, so the tests' run and signoff's never share one). Magic draws the four blocks side by side
(`make -j 4 layout`), each in its own folder.

Every deck ends by printing the kernel's stat line of its ngspice process (/proc/PID/stat) to stderr, which
lands in the run's log. Note that ngspice's own `rusage` reports elapsed time, not CPU time, in this build.
After a `signoff run` of the configurations, `make cpu-time` prints the number of ngspice runs of each bench,
their CPU seconds and the total. The logic and flow benches start no ngspice, so they are listed with their
wall time, from the times of their command logs, because report.json holds seconds per check only. A log
without the stat line is an error, never a zero. For a `signoff sim` folder, which has no report.json, run
`python3 doc/cpu_time.py --no-report FOLDER`.

### The drawn core

`make layout` draws rufvga_core from the kit's device generators in Magic (layout/rufvga_core.tcl). The nine
units form a 3 x 3 array with the load unit at the centre, and the units of codes 1, 3, 5 and 7 have their
centroid on the centre. The load unit is the same drawn transconductor as the input units, with two gate
resistors in place of the select switches. Each pair is interleaved ABBAABBA, dummies ring the array, and the
PMOS loads are mirrored about the array, one side above and the other below: a cascode row next to the array
and two far rows, each holding half of the fixed load beside the trim or the fast load. The common-mode
amplifiers and their MIM capacitors sit to the right. It measures 166.5 x 256.7 um (163.7 x 198.1 um in the
release with the load unit sized apart) and passes Magic's full rules, the kit's KLayout deck and netgen's LVS in
`signoff run signoff/rufvga_core.toml`.

![rufvga_core](doc/rufvga_core_layout.png)

The extracted wiring is more than the schematic allowed before the layout existed (`python3 layout/net_caps.py
build/layout/rufvga_core.spice` after `make layout` at commit 5087f23, the layout of this release), and every
bandwidth row is met with it, so the allowance is not a limit of its own any more. The outputs lost the fast
loads' drains, whose junctions are device capacitance and so not in this table. vbp grew with the wider fixed
loads' gates. The figures of the release with the load unit sized apart are in brackets.

| Net | Extracted | Allowance of the schematic |
|---|---|---|
| outp, outn | 67.1, 67.6 fF (66.3, 68.7) | 25 fF each |
| inp, inn | 50.1, 45.8 fF (49.3, 44.9) | 20 fF each |
| vcm | 169.8 fF (168.5) | 20 fF |
| vbn, vbnc, vbp, vbpc | 81.9, 83.7, 298.0, 72.8 fF (71.6, 72.0, 115.8, 65.9) | 30 fF each |

### The drawn amplifier

The whole amplifier is drawn. `make layout` runs one short Magic script a block, each from the kit's device
generators and each sourcing the shared procedures in layout/draw.tcl (snapping, rectangles, vias, wires,
placing a generated device and reading its terminals, tracks and columns, kit cells), and then the top's
script, which reads the blocks' GDS and places and routes them with the kit inverters. The top is extracted
flat with parallel fingers merged, as the core is, and that netlist takes the place of the core, the bias, the
trim DAC, the comparator and the kit inverters in every configuration that instantiates the top. The second
core at code 7 that loads the outputs stays the drawn core. `make lef` writes the top's LEF abstract, with
every pin on metal, which signoff's lef check reads.

| Block | Script | Size | Matching | Configuration and its row | Worst on the extracted layout, CI run at cf5d569 |
|---|---|---|---|---|---|
| core | layout/rufvga_core.tcl | 166.5 x 256.7 um | see The drawn core | signoff/rufvga_core.toml, lowest bandwidth over the codes, 300 MHz or more | 314.3 MHz at ss_hot |
| bias | layout/rufvga_bias.tcl | 58.9 x 79.3 um | PMOS mirrors on vpm interdigitated in one row with dummies (the replica mirror as three W 5 devices), NMOS mirrors on iref interdigitated with dummies, the two replica half-units side by side and mirrored, the trim bias cells in one row with dummies | signoff/rufvga_bias.toml, largest deviation of the vbn, vbp, vbd and vbt load currents from their design ratios to iref, 10 % or less | 4.46 % at ss_cold |
| trim DAC | layout/rufvga_trim.tcl | 77.8 x 85.1 um | 64 unit sinks in an 8 x 8 array, point-symmetric so that bits 1 to 5 have their centroid at the centre, in a ring of 36 dummies with a tap strip in every band; cascodes and switches in rows above | signoff/rufvga_trim.toml, mean step 2.2 to 3.1 uA at every corner, and largest DNL 0.5 LSB or less over 20 seeds at tt | step 2.464 uA at ss_cold (2.571 at ff_cold), DNL 0.296 LSB |
| comparator | layout/rufvga_comp.tcl | 76.0 x 112.8 um | every pair and the latch mirrored about one axis, the preamplifier pair interleaved ABBAABBA, resistors as mirrored chains of segments, kit cells in a row with tap cells | signoff/rufvga_comp.toml, offset within 5 mV over 20 seeds at tt, and four right decisions at +-2 mV at every corner | -2.59 to +1.84 mV, 4 of 4 decisions at every corner |
| top | layout/rufvga.tcl | 243.6 x 525.5 um | outputs taken down from the core's trunks on two lines mirrored about the centre, to the trim DAC and the comparator stacked below and to the pins | signoff/rufvga_top.toml, trim range at code 7 through the top's wiring, 17.6 mV or more (the trim unit's sizing target) | 18.39 mV at ff_cold |

Every one of these configurations passes Magic's full rules and the kit's KLayout deck with no error and netgen's
LVS, and signoff's pex check reads the merged extractions of the core and the top. The pins of the bias, trim DAC
and comparator lie on metal3 at their outlines, and nothing inside them uses metal4 or metal5, which carry the
top's wiring over them; in the core, metal4 holds only the input and output trunks, the vcm strap and the
capacitor wires, and metal5 is free:
the select lines come down from the drivers above the core on metal4, the bias lines leave the core's trunks
for the bias block through a channel of metal3 tracks below the core, and the supplies run in two metal4
spines down the left side.

![rufvga](doc/rufvga_layout.png)

The top measures 243.6 x 525.5 um. The core sits at the top, under the select drivers (16 kit inverters with tap
cells). The trim DAC is centred under the outputs, with the bias block on its left and the trim drivers (14 kit
inverters) below it and to the right, and the comparator is at the bottom. The outputs leave the core's trunks on metal4 of the trunks'
width, mirrored about the centre, and reach the trim DAC, the comparator and the pins on the bottom edge. Its
merged flat extraction holds 361 devices and 2,597 capacitors. It puts 126.3 and 130.3 fF on outp and outn, 59.2
and 62.7 fF more than the core alone, where the schematic had 15 fF (`python3 layout/net_caps.py
build/layout/rufvga.spice` after `make layout` at cf5d569). Of that, 26 to 28 fF a side lies below the trim DAC's
taps, on the lines past the trim DAC and the comparator to the pins: an extraction with the lines cut at the
taps gave 100.3 and 102.6 fF.

| Edge | Pins (metal) |
|---|---|
| top | inp, inn (metal5); sel0 to sel7 (metal2) |
| bottom | outp, outn, trim0 to trim5, half (metal4); clk, cmp_en, cmp (metal3); vdd, vss (metal4, 2 um spines) |
| left | iref, vcm (metal3) |

Two layout faults are planted: uncrossed_load in the core, and crossed_trim_taps in the top, whose outputs cross
on the way to the trim DAC and short in the layout while the schematic stays right; LVS catches each.

### Crossings of the ranges

`make crossings` runs the ac, hd3, noise, cmfb, startup and cal benches (5 seeds) at four crossings of the
specification's ranges, outside CI, on the drawn amplifier. The table below is from that target's commands at
commit eb21ee4, the four crossings run side by side with two ngspice threads each (815.9 to 972.7 s of ngspice
CPU time each), then `make crossings-table`, failures included. The worst seed is given for the rows with
mismatch samples.

| Row | Limit | Unit | ff_hot_lv | ss_cold_hv | ss_hot_lrc | ff_cold_hrc |
|---|---|---|---|---|---|---|
| gain at code 0 (N = 1) | -1 to 1 | dB | -0.45551 met | -0.12031 met | -0.3984 met | -0.18004 met |
| gain at code 1 (N = 2) | 5.021 to 7.021 | dB | 5.5651 met | 5.9003 met | 5.6222 met | 5.8406 met |
| gain at code 2 (N = 3) | 8.542 to 10.542 | dB | 9.0869 met | 9.4221 met | 9.144 met | 9.3624 met |
| gain at code 3 (N = 4) | 11.041 to 13.041 | dB | 11.586 met | 11.921 met | 11.643 met | 11.861 met |
| gain at code 4 (N = 5) | 12.979 to 14.979 | dB | 13.524 met | 13.859 met | 13.581 met | 13.799 met |
| gain at code 5 (N = 6) | 14.563 to 16.563 | dB | 15.107 met | 15.443 met | 15.165 met | 15.383 met |
| gain at code 6 (N = 7) | 15.902 to 17.902 | dB | 16.446 met | 16.782 met | 16.504 met | 16.722 met |
| gain at code 7 (N = 8) | 17.062 to 19.062 | dB | 17.606 met | 17.942 met | 17.663 met | 17.882 met |
| -3 dB bandwidth, lowest over the eight codes | at least 300 | MHz | 303.66 met | 388.11 met | 314.7 met | 401.73 met |
| -3 dB bandwidth, lowest over the eight codes (stretch) | at least 500 | MHz | 303.66 missed (stretch) | 388.11 missed (stretch) | 314.7 missed (stretch) | 401.73 missed (stretch) |
| HD3 at 300 mVppd output, 20 MHz, code 7 | at most -35 | dBc | -37.412 met | -43.278 met | -36.728 met | -43.597 met |
| input-referred noise at 10 MHz, code 7 | at most 12 | nV/rtHz | 8.7452 met | 8.1424 met | 8.4285 met | 8.4973 met |
| common-mode feedback phase margin | at least 50 | deg | 106.85 met | 114.85 met | 104.41 met | 111.11 met |
| supply ramp to output common mode within 25 mV of vcm | at most 1000 | ns | 390.6 met | 406.97 met | 403.28 met | 461.93 met |
| output common mode | at least 1.075, at most 1.125 | V | 1.0997 met | 1.0993 met | 1.0992 met | 1.0997 met |
| input-referred offset at code 7 after calibration, magnitude | at most 1.5 | mV | 0.30394 met | 0.24468 met | 0.3159 met | 0.24372 met |
| input-referred offset at code 7 before calibration, magnitude (printed, no limit) | no limit | mV | 0.35518 to 2.8698 printed | 0.49691 to 3.1342 printed | 0.44116 to 2.9604 printed | 0.4046 to 3.0564 printed |
| largest gain above its 1 MHz value over the sweep, worst code | at most 0.5 | dB | 0 met | 0.10672 met | 0 met | 0.086776 met |
| worst gain error from 20 log10(k + 1) over the codes, every seed inside the locked gain limits | at most 1 | dB | 0.66814 met | 0.28912 met | 0.6128 met | 0.34882 met |
| spread of the worst gain error over the seeds (printed, no limit) | no limit | dB | 0.12981 printed | 0.08487 printed | 0.12839 printed | 0.12507 printed |
| -3 dB bandwidth at the lowest code at ss, 1.9 V, -40 C | at least 300 | MHz | 324.14 met | 388.11 met | 341.28 met | 401.73 met |
| worst gain error from 20 log10(k + 1) over the codes at ff, 1.7 V, 100 C, every seed | at most 1 | dB | 0.66814 met | 0.40061 met | 0.6128 met | 0.4762 met |
| largest -3 dB bandwidth over the codes divided by the smallest (printed, no limit) | no limit |  | 1.0493 printed | 1.2521 printed | 1.0907 printed | 1.1151 printed |
| input-referred noise at 10 MHz, code 0 (N = 1) (printed, no limit) | no limit | nV/rtHz | 72.802 printed | 71.869 printed | 72.206 printed | 71.177 printed |
| input-referred noise at 10 MHz, code 1 (N = 2) (printed, no limit) | no limit | nV/rtHz | 36.117 printed | 35.424 printed | 35.686 printed | 35.311 printed |
| input-referred noise at 10 MHz, code 2 (N = 3) (printed, no limit) | no limit | nV/rtHz | 23.905 printed | 23.28 printed | 23.528 printed | 23.366 printed |
| input-referred noise at 10 MHz, code 3 (N = 4) (printed, no limit) | no limit | nV/rtHz | 17.813 printed | 17.213 printed | 17.462 printed | 17.401 printed |
| input-referred noise at 10 MHz, code 4 (N = 5) (printed, no limit) | no limit | nV/rtHz | 14.169 printed | 13.577 printed | 13.832 printed | 13.829 printed |
| input-referred noise at 10 MHz, code 5 (N = 6) (printed, no limit) | no limit | nV/rtHz | 11.749 printed | 11.157 printed | 11.421 printed | 11.454 printed |
| input-referred noise at 10 MHz, code 6 (N = 7) (printed, no limit) | no limit | nV/rtHz | 10.028 printed | 9.4327 printed | 9.7071 printed | 9.7617 printed |
| input-referred noise at 10 MHz, code 7 (N = 8) (printed, no limit) | no limit | nV/rtHz | 8.7452 printed | 8.1424 printed | 8.4285 printed | 8.4973 printed |
| output common mode after calibration, every seed | at least 1.075, at most 1.125 | V | 1.1052 met | 1.1053 met | 1.1049 met | 1.1054 met |
| common-mode feedback phase margin at ff, 1.7 V, 100 C, every seed | at least 50 | deg | 104.32 met | 114.53 met | 101.96 met | 114.14 met |

Every row is met at the four crossings, and only the stretch bandwidth is missed. The lowest bandwidth is 303.7
MHz at ff, 1.7 V, 100 C with low passives (ff_hot_lv), against 328.9 MHz at 27f9822 with the core drawn and the
other blocks as schematics carrying 15 fF of output wiring; that is the thinnest margin of any row, and comes
from the drawn top's output wiring (see The drawn amplifier). HD3 is -37.4 dBc at ff_hot_lv and -36.7 dBc at ss,
1.7 V, 100 C with low passives (ss_hot_lrc), as before: inside the specification's -35 dBc but above the -38 dBc
that the unit is sized for at the four corners. The offset after calibration at code 7 is 0.24 to 0.32 mV, and
the common-mode loops keep 102.0 degrees or more. Some operating points at ss_cold_hv needed source stepping after
gmin stepping failed, and all of them converged; none came from ngspice's transient fallback. The two rows named
after a crossing (the bandwidth at ss, 1.9 V, -40 C and the gain error at ff, 1.7 V, 100 C) set their own supply
and temperature over whatever corner runs them, so here they read each column's process and passives at those
conditions, not the named crossing; they hold the named crossings in CI as rows at ss_cold and ff_cold. signoff
labels these runs as schematic because the common-mode loop bench uses the schematics of the bias, trim DAC and
comparator (see Results); every other bench in them runs the top's flat extraction.

### Late clock

`make late-clock` runs the cal bench with the clock starting 500 ns after rst_n rises (700 ns), three fixed
seeds at each corner, outside CI. The table is from that target's commands at commit 4b91b64, on the drawn
amplifier, the four corners run side by side with one ngspice thread each, then `make late-clock-table`
(0.26 to 0.72 mV at code 7 after calibration at 7b3e3af, with the core drawn and the other blocks as
schematics).

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| input-referred offset at code 7 after calibration, clock late | at most 1.5 | mV | 0.30118 met | 0.28287 met | 0.24739 met | 0.30758 met |
| output common mode after calibration, clock late | at least 1.075, at most 1.125 | V | 1.1051 met | 1.1049 met | 1.1048 met | 1.1054 met |
| time of cal_done, clock late (printed) | no limit | ns | 2120.2 printed | 2120.2 printed | 2120.2 printed | 2120.2 printed |
| trim code after calibration, clock late (printed) | no limit |  | 26 to 33 printed | 27 to 32 printed | 26 to 32 printed | 25 to 33 printed |

Every row is met. The trim codes are those of the three seeds, and cal_done rises on the 72nd rising edge of the
clock: two in the reset synchroniser, 64 in the wait and six in the search.

## Model records

The records that are too long for CI, full linearity and calibration over many offsets, run on the Verilog-A
model (model/rufvga.va, compiled by `make model`) with the card of one corner, outside CI:

```
make model-records                                 # tt, card model/cards/rufvga_tt.mod
make model-records CAL_SAMPLES=20                  # adds the transistor cal bench over 20 mismatch seeds
make model-records CORNER=ss_hot MODEL_CARD=FILE   # another corner and card
```

The target first runs the transistor cal bench at the same corner with `signoff sim` (into build/run_cal_tt,
and build/run_cal_tt_seeds when CAL_SAMPLES is set). Then sweeps/model_records.py runs the model decks
sweeps/model_hd3.sp and sweeps/model_cal.sp, two ngspice processes at a time with one thread each. It writes
hd3.csv, cal_sweep.csv, cal_compare.csv and summary.md to build/model_records/, draws doc/hd3_model.png and
doc/cal_model.png, and prints the summary. It exits non-zero when a run fails or cannot be read, after writing
everything else.

The decks drive the model as the benches drive the transistors, with the inputs through 100 Ohm a side from
vcm (1.1 V through 1 kOhm). The second core is left off the outputs, because the fitted pole pair already holds
that load.

- HD3 is simulated at code 7, with the input amplitude set from the small-signal gain at the tone as in the hd3
  bench, so the output falls short of the set amplitude by its compression. Eight periods are simulated and
  measure/hd3.py reads the last four. The summary also gives the HD3 that the card's tanh limit and pole pair
  give when computed directly, as a check of the transient and the FFT.
- The calibration runs the cal bench's supply ramp, reset, 50 MHz clock, gain slots and logic (rtl/rufvga_cal.sv
  through d_cosim with benches/logic.inc), with the model in place of the top. vos_out takes 200 evenly spaced
  values over 1.2 times the trim reach either side of zero. The trim reach is 32 trim steps at the output, the
  largest offset that the search brings within half a step. The offsets are read as the cal bench reads them:
  the raw output from 1.2 to 1.4 us divided by 8, and code k over the last 30 % of its 50 ns slot from 1.75 us,
  divided by N = k + 1. The trim word and half are read at 1.7 us.
- The model with the card's vos_out is set against the nominal transistor run. The model with vos_out set to
  the raw output offset of each transistor run is set against that run, so that both searches start from the
  same offset.

### Results at tt

Every figure in this section comes from the model with the card model/cards/rufvga_tt.mod, fitted by `make
model-cards` on the drawn amplifier (the card's header names commit 4b91b64), except the transistor columns.
Those come from the cal bench on the drawn amplifier, nominal and over 20 seeds at tt, run at 4b91b64 with the
commands of `make model-records CAL_SAMPLES=20` (the seeds with four ngspice threads), then `python3
sweeps/model_records.py --card model/cards/rufvga_tt.mod --corner tt --circuit-run build/run_cal_tt
build/run_cal_tt_seeds`.

| Record | Limit | Model | Status |
|---|---|---|---|
| HD3 at 300 mVppd out (set), 20 MHz, code 7 | -35 dBc | -42.41 dBc | met |
| Offset at code 7 after calibration, worst inside the trim reach | 1.5 mV | 0.324 mV | met on all 166 |
| Offsets above 1.5 mV at code 7 after calibration | printed | 24 of 200 | all outside the trim reach |

| Output set at 20 MHz (mVppd) | 50 | 100 | 150 | 200 | 250 | 300 | 400 | 500 | 600 |
|---|---|---|---|---|---|---|---|---|---|
| Output read (mVppd) | 50.0 | 100.3 | 150.9 | 202.1 | 254.1 | 307.0 | 416.6 | 532.4 | 656.0 |
| HD3 (dBc) | -73.34 | -61.32 | -54.30 | -49.34 | -45.52 | -42.41 | -37.57 | -33.88 | -30.95 |

| Tone at 300 mVppd set (MHz) | 1 | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|
| HD3 (dBc) | -42.39 | -42.39 | -42.39 | -42.41 | -42.60 | -43.70 |

The fitted a3 is positive, so the output expands and reads above the amplitude set from the small-signal gain.
The transient agrees with the card's equations within 0.01 dB at every point. The model's -42.41 dBc compares
with -42.34 dBc for the extracted amplifier at tt in the CI run at cf5d569. HD3 passes the specification's -35 dBc up to
about 450 mVppd. The third harmonic falls above 50 MHz because the pole pair filters it.

![HD3 of the model](doc/hd3_model.png)

| vos_out | Runs | Failed | Worst at code 7 | Worst at code 0 | Above 1.5 mV at code 7 |
|---|---|---|---|---|---|
| inside the trim reach, 166.4 mV (21.27 mV at the input) | 166 | 0 | 0.324 mV | 2.60 mV | 0 |
| outside it | 34 | 0 | 4.49 mV | 35.9 mV | 24 |

The 24 offsets above 1.5 mV are all those from 177.6 mV outward on either side. The ten outside the reach but
nearer to it stay within 1.5 mV, because 1.5 mV at the input of code 7 is 12 mV at the output. Every trim code
from 0 to 63 occurs, and half is low after every run.

![Calibration of the model](doc/cal_model.png)

| Transistor run | Raw output | Trim code, transistors and model | Code 7 after calibration, transistors and model |
|---|---|---|---|
| nominal, model with the card's vos_out (0.0015 mV) | 0.0015 mV | 31, 31 | -0.315, -0.325 mV |
| 20 seeds, model at each raw output | -29.4 to +24.1 mV | the same in 10 seeds, one apart in 10 | worst 0.578, 0.303 mV |

The model calibrates like the circuit in the nominal run. Over the seeds it ends one code apart in half of them
(2, 5, 7, 8, 11, 14, 15, 16, 18 and 19), in both directions, against 3 of 20 with the comparator and the
schematic trim DAC of the release before (commit 5087f23). The model has neither the comparator's offset nor the
trim DAC's mismatch; the drawn comparator's offset over seeds (sigma 1.3 mV at its input, at the amplifier's
output during the search) is a quarter of a 5.2 mV trim step, so it tips a decision wherever a seed's raw offset
lies within about that of a decision level, and no run has shown why half the seeds do here. build/model_records/summary.md lists every
seed.

The model runs took 31 s on two ngspice processes. A first version of the model stalled the calibration deck on
194 of 200 offsets with "Timestep too small" (see the failure notes).

## Equaliser and receive path

rufvga_eq (cells/rufvga_eq.spice) is a second-order gm-C equaliser that sits between the transimpedance
stage and rufvga and lifts the band edge that the transimpedance stage and the amplifier lose. It is the
two-integrator loop of *Continuous Time Active Analog Filters*, section 15.5.1, built from the amplifier's unit
cell, followed by a summer. Two feedthrough units drive two load units, so its gain is 1 at every boost code,
set by a ratio of identical units. The loop's band-pass node is added to the output through k boost units at
boost code k (0 to 3), which lifts the response at f0 by 1 + k/2: 3.5, 6.0 and 8.0 dB at codes 1 to 3 for an
ideal loop. rufvga_rx (cells/rufvga_rx.spice) is rufvga_eq ahead of rufvga, the receive path that the benches
run. The equaliser is a first cut of schematics: nothing of it is drawn.

```
 inp/inn ─┬──► 2 feedthrough units ──────────────────────────────────┐
          │                                                           ├─► outp/outn: 2 load units, loads, ─► rufvga
          └──► gm1 (1 unit, crossed) ──► BP: C1, gm3 (1 unit as a     │   CMFB, output trim DAC (eqo)
                                          resistor), loads, CMFB ──► 3 boost units (crossed), bsel[2:0]
                    ▲                        │
                    └── gm4 (2 units) ◄── LP: C2, loads, CMFB, LP trim DAC (eql) ◄── gm2 (2 units)
 ieq ──► own bias        eq_cal holds the feedthrough units and gm1 at vcm while the logic trims the equaliser
```

The 13 units are the amplifier's rufvga_unit (feedthrough units, gm1 and boost units, which need a select
switch), rufvga_gm (gm2, gm3 and gm4, which are always on) and rufvga_load (the two load units, with 4.9 kOhm
gate resistors against the amplifier's 9 kOhm, for an output pole near 1 GHz). A disabled boost unit has its
gates at vcm and keeps its tail, as in the amplifier, so the output's current and capacitance do not move with
the boost code. C1 is a floating pair of 3.3 by 3.3 um MIM capacitors and C2 a grounded 36.7 by 36.7 um MIM
capacitor a side. Each of the three node pairs has the amplifier's PMOS loads and fast and slow common-mode
loops (cells/rufvga_eq_cm.spice), scaled by finger counts to the pair's current. Two small trim DACs
(cells/rufvga_eq_trim.spice, written by cells/rufvga_trim.py) with a unit of about 0.53 uA sit on the output and
on the LP node, kit inverters give the select lines' complements, and a copy of rufvga_bias takes its own 10 uA.
The counts and their reasons are written beside the devices in cells/rufvga_eq_core.spice.

| Port of rufvga_eq | Direction | Notes |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, as the amplifier |
| inp, inn | input | common mode 1.1 V, from the transimpedance stage |
| outp, outn | output | common mode 1.1 V, into rufvga's inp and inn |
| vcm | input | 1.1 V |
| iref | input | 10 uA into the pin, its own (ieq on rufvga_rx) |
| bsel0 to bsel2 | input | boost code in thermometer code, from the logic |
| eq_cal | input | high holds the feedthrough units and gm1 at vcm, from the logic |
| eqo0 to eqo5, eqoh | input | output-node trim word and half cell, from the logic |
| eql0 to eql5, eqlh | input | LP-node trim word and half cell, from the logic |

### Results of the equaliser

The figures below come from the CI run on a clean clone at commit cf5d569 (`signoff run signoff/rufvga_eq.toml`
inside `bash .ci/run`), which ended SIGNOFF OPEN with the two noise rows on the pending list and the planted
fault caught. The equaliser's benches (eq_*) run its schematic with a drawn core at code 7 as its load, in place of
the amplifier's input stage. The receive path's benches (rx_*) run the equaliser's schematic ahead of the drawn
amplifier (the top's flat extraction), with a second drawn core at code 7 as the load. The worst is taken over
the four corners tt, ss_hot, ss_cold and ff_cold, and for the row with seeds over the 8 seeds at tt. The first
three rows are the locked main function, loop margin and start-up; the others are the project's own rows,
written from the plan's table of targets, and none of their limits has been eased. The equaliser's own rows
are the same as in the run at f567146, before the amplifier was drawn whole; the receive path's moved with the
top's output wiring, and its bandwidth at ss_hot, 301.4 MHz against 300, has the thinnest margin of any row.

| Figure | Bench | Limit | tt | Worst | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Lift of boost code 3 over code 0 at f0, receive path | rx_ac | 7.5 dB or more, at tt and every corner | 9.175 dB | 8.679 dB | ss_cold | equaliser schematic, extracted amplifier | met |
| Common-mode loop phase margin, worst of the three pairs, every loop closed | eq_cmfb | 50 deg or more | 72.01 deg | 70.03 deg | ss_hot | equaliser schematic | met |
| Start-up to 25 mV of vcm on all three pairs | eq_startup | 1000 ns or less | 546.8 ns | 724.5 ns | ss_hot | equaliser schematic | met |
| Lift of boost code 1 over code 0 at f0, receive path | rx_ac | 3 dB or more | 4.246 dB | 3.826 dB | ss_cold | equaliser schematic, extracted amplifier | met |
| Lift of boost code 2 over code 0 at f0, receive path | rx_ac | 5.5 dB or more | 7.047 dB | 6.585 dB | ss_cold | equaliser schematic, extracted amplifier | met |
| Receive path bandwidth at boost code 0, amplifier code 7 | rx_ac | 300 MHz or more | 369.6 MHz | 301.4 MHz | ss_hot | equaliser schematic, extracted amplifier | met |
| Equaliser gain at 1 MHz, boost codes 0 to 3 | eq_ac | -1 to 1 dB | -0.071 to -0.055 dB | -0.097 dB | ss_hot, code 0 | equaliser schematic | met |
| Lift of boost code 1 over code 0 at f0, equaliser | eq_ac | 3 dB or more | 4.203 dB | 3.913 dB | ss_cold | equaliser schematic | met |
| Lift of boost code 2 over code 0 at f0, equaliser | eq_ac | 5.5 dB or more | 7.044 dB | 6.618 dB | ss_cold | equaliser schematic | met |
| Lift of boost code 3 over code 0 at f0, equaliser | eq_ac | 7.5 dB or more | 9.173 dB | 8.665 dB | ss_cold | equaliser schematic | met |
| f0 of the band-pass node, boost code 0 | eq_ac | 300 to 550 MHz | 412.7 MHz | 319.2 and 503.2 MHz | ss_hot and ff_cold | equaliser schematic | met |
| Q of the band-pass node, boost code 0 | eq_ac | 0.55 to 0.9 | 0.737 | 0.717 and 0.761 | ss_hot and ff_cold | equaliser schematic | met |
| Gain peaking at boost code 0 | eq_ac | printed | 0 dB | 0 dB | every corner | equaliser schematic | printed |
| HD3 at 300 mVppd at the output, 20 MHz, boost code 3 | eq_hd3 | -35 dBc or less | -52.97 dBc | -48.17 dBc | ss_cold | equaliser schematic | met |
| Input-referred noise at 10 MHz, boost code 0 | eq_noise | 30 nV/rtHz or less | 29.44 nV/rtHz | 32.08 nV/rtHz | ss_hot | equaliser schematic | missed at ss_hot, pending |
| Input-referred noise at 10 MHz, boost code 3 | eq_noise | 30 nV/rtHz or less | 34.28 nV/rtHz | 37.05 nV/rtHz | ss_hot | equaliser schematic | missed at every corner, pending |
| Output common mode after start-up | eq_startup | 1.075 to 1.125 V | 1.0998 V | 1.0995 V | ss_cold | equaliser schematic | met |
| Supply power, boost code 3 | eq_startup | 10 mW or less at tt | 9.175 mW | | | equaliser schematic | met |
| Offset at the equaliser's input after calibration, worse of boost codes 0 and 3 | rx_cal | 1 mV or less | 0.649 mV | 0.649 mV | tt | equaliser schematic, extracted amplifier | met |
| The same, 8 seeds | rx_cal | 1 mV or less | 0.393 mV, worst seed | 0.393 mV | tt, seed 7 | equaliser schematic, extracted amplifier | met |
| Receive path offset at the equaliser's input, worst gain code, amplifier's own included | rx_cal | printed | 2.265 mV | 3.342 mV | ss_hot | equaliser schematic, extracted amplifier | printed |
| Receive path noise at 10 MHz, boost codes 0 and 3, amplifier code 7 | rx_ac | printed | 30.54 and 35.22 nV/rtHz | 33.28 and 38.07 nV/rtHz | ss_hot | equaliser schematic, extracted amplifier | printed |
| Vertical eye opening, boost codes 0 to 3, amplifier code 3 | rx_eye | printed | 23.7, 64.2, 79.9 and 92.4 mV | | tt only | equaliser schematic, extracted amplifier | printed |

In the run at f567146, before the amplifier was drawn whole, the receive path's offset at the equaliser's input
after calibration through it, at each gain code (the amplifier's own residual divided by N plus the equaliser's), worst over the 8 seeds at tt:

| Gain code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Boost code 0, mV | 4.547 | 2.224 | 1.451 | 1.065 | 0.827 | 0.666 | 0.553 | 0.470 |
| Boost code 3, mV | 4.740 | 2.426 | 1.654 | 1.269 | 1.032 | 0.871 | 0.758 | 0.675 |

The amplifier's own output residual (the intercept of the fit, up to 4.69 mV over the seeds) sets the low codes,
as in the amplifier alone; the equaliser's part is at most 0.44 mV over the seeds.

### Calibration over 20 seeds at every corner

`make rx-cal` runs the rx_cal bench at the four corners without mismatch and with 20 fixed seeds at each, outside
CI, on the equaliser's schematic ahead of the amplifier. At commit f567146, with the amplifier's core drawn and
its other blocks as schematics (not run again since the whole amplifier was drawn), all 84 runs ended, in 11,803.5 s of ngspice CPU time,
and none failed: the equaliser's offset at its input after calibration is at most 0.614 mV (ss_hot, seed 12)
against 1 mV, and no search reached the end of its word.

| Corner | Equaliser's offset, worst seed, boost 0 and 3 | eqo_trim over the seeds | eql_trim over the seeds | Receive path offset at gain code 7, worst seed, boost 0 and 3 | At gain code 0 |
|---|---|---|---|---|---|
| tt | 0.402 and 0.507 mV | 12 to 51 | 22 to 44 | 0.632 and 0.782 mV | 5.428 and 5.303 mV |
| ss_hot | 0.470 and 0.614 mV | 14 to 50 | 23 to 44 | 0.567 and 0.838 mV | 5.920 and 6.056 mV |
| ss_cold | 0.492 and 0.603 mV | 12 to 53 | 21 to 45 | 0.619 and 0.710 mV | 4.981 and 4.495 mV |
| ff_cold | 0.523 and 0.502 mV | 12 to 54 | 21 to 45 | 0.567 and 0.763 mV | 4.062 and 3.750 mV |

The receive path's offset at the equaliser's input includes the amplifier's own residual divided by N, which
sets the figure at the low gain codes as it does for the amplifier alone.

### Benches of the equaliser

Each bench is a plain ngspice deck in benches/, run by `signoff sim signoff/rufvga_eq.toml BENCH` and read by a
Python measurement in measure/. Every source has 100 Ohm a side, and every output carries a drawn core at code
7, as in the amplifier's benches.

| Bench | What it runs | Measurement |
|---|---|---|
| eq_ac | ac from 100 kHz to 10 GHz at every boost code | measure/eqac.py: gain at 1 MHz, code 0's -3 dB bandwidth and peaking, f0 and Q of the band-pass node from its peak and half-power points, and the lift of code k over code 0 at code k's own f0 |
| eq_noise | .noise at 10 MHz at every boost code, with each device's share at codes 0 and 3 | measure/eqnoise.py: input-referred noise and the biggest contributors |
| eq_hd3 | 20 MHz tone at boost code 3, set from the small-signal gain for 300 mVppd out, 400 ns | measure/hd3.py, as the amplifier's |
| eq_cmfb | Tian probes in the sense wires of one pair at a time, the other two loops closed, boost code 3 | measure/eqcmfb.py: loop gain, crossover and phase margin of each pair, and the worst margin |
| eq_startup | supply and vcm ramp in 100 ns, boost code 3, 2 us | settling of all three pairs' common modes to 25 mV, output common mode and power |
| rx_ac | the receive path at amplifier code 7, ac at every boost code and .noise at codes 0 and 3 | measure/rxac.py: gain, bandwidth and lift at each boost code, input-referred noise |
| rx_cal | the receive path and the logic through d_cosim with through high: supply ramp, rst_n released at 200 ns, the three searches, then 50 ns at each gain code at boost codes 0 and 3 | measure/rxoffset.py: the offset at the equaliser's input at every gain code, split by a straight-line fit against N into the amplifier's own residual and the equaliser's offset |
| rx_eye | PRBS-7 at 1 Gb/s, 40 mVppd, through a passive RC channel with a 250 MHz pole (the transimpedance stage's roll-off, a bench fixture), amplifier code 3, every boost code, 30 ps step limit | measure/eye.py: the vertical eye opening at the best sampling phase |

The planted fault `uncrossed_boost` (tests/faults/uncrossed_boost.patch) takes the boost units' inputs from the
band-pass node uncrossed, which turns the lift into a cut; signoff applies it to a copy and the row
`eq_lift_c1` must fail, which it does in that run.

Operating points: at tt, ss_cold and ff_cold, 3 to 6 of the six operating points of an rx_ac run, and 3 of the
four of the rx_eye run at tt, come from ngspice's transient fallback after gmin and source stepping fail on the whole receive
path, and signoff notes it. Those runs read the same lift as the equaliser alone within 0.04 dB at tt, but the
figures move a little from run to run. In the CI run at d140f13 every equaliser bench printed the same figures
as the run at f567146 except rx_ac and rx_eye: there the lifts moved by up to 0.11 dB (rx_lift_c1 at ss_cold
read 4.016 against 3.903 dB) and the bandwidth at code 0 by up to 0.6 %, and the eye by under 0.01 mV. Take the
receive path's ac figures to about 3 %. The design failures note what was tried.

![Gain of the receive path against frequency at the four boost codes, tt](doc/rx_gain_tt.png)

![Eye of the receive path at boost codes 0 and 3, tt](doc/rx_eye_tt.png)

The gain of the receive path against frequency at the four boost codes and its eye at boost codes 0 and 3 (the
best), both at tt, are drawn by `doc/plots_eq.py` from the runs of `make plots-eq` at commit 4b91b64
(`signoff sim signoff/rufvga_eq.toml rx_ac --corner tt` and `rx_eye --corner tt`; the equaliser's schematic
ahead of the drawn amplifier).

## Getting started

rufvga needs ngspice 45 with its XSPICE code models and the Icarus co-simulation bridge (ivlng), Icarus
Verilog 13, Magic and netgen for the layout, KLayout, OpenVAF for the model, OpenROAD-flow-scripts for the
calibration logic, Python 3 with numpy and pytest, the SKY130 kit (sky130A)
under `PDK_ROOT`, and `signoff`, the
project's sign-off tool, which runs every bench at every corner and judges each figure against the
specification. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first draws the amplifier, then runs the
whole-circuit bench at typical on its extraction and prints the gain at every code (`gain_c0_vv` to `gain_c7_vv`), the
gain error and the power:

```
make whole
make test
```

`make test` installs numpy and pytest if needed, runs the measurement tests, a check that the two trim netlists match their writer, and the logic bench, and must pass.
Other targets:

| Target | What it does |
|---|---|
| `make whole CORNER=ss_hot` | the whole-circuit bench at another corner (tt, ss_hot, ss_cold, ff_cold) |
| `make signoff` | `signoff run signoff/rufvga.toml`, every bench at every corner with the mismatch samples |
| `make signoff-eq` | `signoff run signoff/rufvga_eq.toml`, the equaliser's and the receive path's benches at every corner, with 8 seeds of rx_cal at tt |
| `make rx-cal` | calibration through the equaliser, 20 seeds at every corner, outside CI (about 84 runs of 145 s of CPU time) |
| `make plots-eq` | fresh rx_ac and rx_eye runs at tt, and the receive path's plots in doc/ |
| `make gout` | the output conductance a side by source, from an operating point of the schematic at tt, outside CI |
| `make cpu-time` | the ngspice CPU seconds of each bench in the last `signoff run` of every configuration, and their total |
| `make model` | compiles the Verilog-A model into build/model/rufvga.osdi |
| `make model-cards` | fits the model at the four corners and writes model/cards/ |
| `make layout` | draws the core, the bias, the trim DAC, the comparator and the top into build/layout/ (the GDS is never committed), and writes the merged flat extractions of the core and the top, the top's LEF and its output wiring |
| `make lef` | the top's LEF abstract, build/layout/rufvga.lef |
| `make layout-png` | the pictures of the whole amplifier and of the core in doc/ |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI (about 40 minutes with two ngspice threads) |
| `make late-clock` | the cal bench with the clock starting 500 ns after rst_n rises, outside CI |
| `make plots` | fresh ac, model and whole runs at tt, and the datasheet plots in doc/ |
| `make model-records` | HD3 sweeps and calibration over 200 offsets on the model, outside CI |
| `make flow` | the calibration logic through the stock OpenROAD flow into build/flow |
| `make netlists` | writes cells/rufvga_trim.spice and cells/rufvga_eq_trim.spice again from cells/rufvga_trim.py |
| `bash .ci/run` | what CI runs: install, build, tests, `signoff run` on each configuration side by side, CPU time, the pending list |

To run one bench at one corner while you work, use `signoff sim signoff/rufvga.toml BENCH --corner tt`
(`--samples N` for mismatch).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | |
| inp, inn | input | common mode 1.1 V | from the transimpedance stage; 100 Ohm a side in every bench. The bandwidth is measured from the source and falls as the source resistance rises; with 300 Ohm a side it falls below 300 MHz at ff, 1.7 V, 100 C with low passives (292.1 MHz at code 7 against 303.7 MHz with 100 Ohm: the ac deck of that crossing run by hand with its source resistors changed, on the top's flat extraction at commit fb9abf1). |
| outp, outn | output | common mode 1.1 V, 300 mVppd full scale | drives a copy of the input stage |
| vcm | input | 1.1 V | gates and the select pfets' n-wells, with no DC current. The wells load it: 169.8 fF on the net in the extracted core at commit 5087f23, against 97.1 fF with the wells at vdd at commit 683c30f (`layout/net_caps.py`). It must rise no later than inp and inn, or the wells forward-bias from the input bus and drive a current out of the pin, which grows as the vcm source's impedance falls. |
| iref | input | 10 uA into the pin | from a source of 10 MOhm or more |
| clk | input | 50 MHz, 1.8 V logic | calibration clock; it can be stopped once cal_done is high |
| rst_n | input | low active | must stay low until vdd is at least 1.7 V and vcm and iref are valid, and may then rise at any time against clk; take it low and release it again to calibrate after the temperature or supply has moved |
| gain[2:0] | input | code k gives N = k + 1 | applied once cal_done is high, without the clock |
| cal_done | output | high when the trim is held | |
| through | input | static, set before rst_n is released | high also calibrates the gm-C equaliser (logic only) |
| boost[1:0] | input | static code | decoded to bsel once cal_done is high, without the clock (logic only) |
| eq_cal | output | high while the equaliser is calibrated | holds the equaliser's input units at vcm (logic only) |
| bsel[2:0] | output | thermometer code of boost | boost 1 gives 001, 2 gives 011 and 3 gives 111 (logic only) |
| eqo_trim[5:0], eqo_half | output | as trim and half | the equaliser's output-node trim DAC (logic only) |
| eql_trim[5:0], eql_half | output | as trim and half | the equaliser's LP-node trim DAC (logic only) |

The analog top `rufvga` (cells/rufvga.spice) brings the logic's lines out as pins (sel0 to sel7, trim0 to
trim5, half, cmp_en and the comparator decision cmp), and the logic is `rufvga_cal` (rtl/rufvga_cal.sv). The
benches join the two through ngspice's d_cosim with Icarus, with kit standard cells at transistor level between
the logic's lines and the analog switches. The rows marked logic only serve the receive path's equaliser and are
not pins of `rufvga`. The amplifier's benches tie through and boost low and leave the equaliser's lines open
(benches/logic.inc), while benches/rx_logic.inc bridges every line for the receive path's decks.

## Calibration

A low rst_n resets the logic at once, with or without the clock. Its release passes through a two-stage
synchroniser clocked by clk, so rst_n may rise at any time against clk, even while the clock is stopped. The
logic holds its reset values through the first two rising edges after the release and starts on the third.

From that edge the logic waits 64 clocks (1.28 us) with every unit at vcm, the shorted-input condition of all
units at once, and with the trim at 100000 and the half cell on, which is the balanced DAC. It then tries the
trim bits from trim[5] down, one clock a bit. A trial is set on a rising edge, the comparator evaluates while
clk is low, and the decision is read on the next rising edge. A high decision (outp above outn) clears the bit.
A set trim bit sinks its current from outn and a clear bit from outp, and the half cell sinks half a step from
outp during the search, so releasing it at the end leaves the residual within half a step. The logic then
drops cmp_en, which idles and isolates the comparator, and raises cal_done. From then on sel is decoded from
the gain pins without the clock. A reset at any time restarts calibration from the wait.

The trim nulls the offset at the temperature and supply of the calibration, and the benches calibrate and read
the offset at the same corner. The trim DAC's current comes from iref and does not follow Gm_u, so the offset
that one trim word cancels moves with temperature and supply, and a die calibrated cold and then run hot can end
above the specification's 1.5 mV at code 7. To calibrate again, take rst_n low and release it after the
temperature or supply has moved.

### Through the equaliser

With through high, the logic also trims the gm-C equaliser that sits ahead of the amplifier. After the same
synchroniser and wait it runs three searches of six clocks each, every one read by the same comparator at the
amplifier's outputs. The first trims the amplifier with its units at vcm, as above. The logic then sets sel to
all ones (gain code 7) with bsel at 000, waits 4 clocks and searches eqo_trim, the equaliser's output-node word.
It then sets bsel to 111 (boost code 3), waits 4 more clocks and searches eql_trim, the LP-node word, with
eqo_trim held. eq_cal holds the equaliser's input units at vcm from the start of the wait until cal_done rises.
Each word has its own half cell, released at the end of its own search. A high decision clears the bit in every
word, so each equaliser DAC must be connected to null its offset with that sign. The two waits are WAIT_SWITCH
and WAIT_BOOST in the logic, and they cover the select change and the equaliser's settling.

| Phase | Rising edges after release, through low | Rising edges after release, through high |
|---|---|---|
| reset synchroniser | 1 to 2 | 1 to 2 |
| wait, trials at 100000 with half on | 3 to 66 | 3 to 66 |
| amplifier search (trim), sel 0 | 67 to 72 | 67 to 72 |
| wait at gain code 7 and boost code 0 | | 73 to 76 |
| output-node search (eqo_trim) | | 77 to 82 |
| wait at boost code 3 | | 83 to 86 |
| LP-node search (eql_trim) | | 87 to 92 |
| cal_done rises, cmp_en and eq_cal fall | 72 | 92 |

A search's edges are those on which its decisions are read. With through low the equaliser's words stay at
100000 with their half cells on, eq_cal stays low, and the timing of every other line is the same as without
the equaliser. Once cal_done is high, bsel is decoded from boost without the clock, like sel from gain.
The amplifier's calibration is unchanged by the through mode: the cal and whole benches at tt without mismatch
(`signoff sim signoff/rufvga.toml cal whole --corner tt --samples 0`) printed the same figures to the last digit
at commit 2b5ad7b, before the mode was added, and at 660cdb0, after it (trim code 31, cal_done at 1630.2 ns,
0.315 mV after calibration at code 7, gain error 0.211 dB).

## Behavioural model

model/rufvga.va is a continuous-time Verilog-A model of the analog top, for system simulation in place of the
transistors. `make model` compiles it with OpenVAF into build/model/rufvga.osdi. It has the ports of `rufvga`
in cells/rufvga.spice, in the same order, so a deck can swap one for the other:

```
.include model/cards/rufvga_tt.mod
ndut vdd vss inp inn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga_tt
.control
pre_osdi build/model/rufvga.osdi
...
```

The model counts the select lines that are above vdd/2 and takes that code's gain, then a third-order term and
a pole pair (natural frequency f0 and quality factor q) made with ddt. The offset `vos_out` is referred to the
output, as the circuit's is, and the trim word drives a current into the outputs through `rout`, balanced at 32
with half on. The comparator is continuous and reads the sign of outp - outn while cmp_en is high. Its own
offset `cmp_offset` is a parameter that you set, because the corners carry no mismatch. The model draws `idd`
from vdd and loads iref with `riref`. It holds no clock, timer or transition, because OpenVAF compiles only
continuous-time Verilog-A correctly.

| Parameter | Meaning | Fitted from |
|---|---|---|
| gain_c0 to gain_c7 | gain at each code (V/V) | transistor gain at 1 MHz |
| f0_c0 to f0_c7, q_c0 to q_c7 | pole pair at each code | -3 dB frequency and the slope of the gain there |
| a3 | vout = a1 vin + a3 vin^3 at code 7 (V/V^3) | third harmonic of a 20 MHz tone at 300 mVppd out, code 7 |
| vos_out | output offset (V) | differential output at the balanced trim word, inputs shorted |
| trim_step | output step of one trim code (V) | trim words 0 and 63 |
| rout | output resistance a side (Ohm) | 10 uA into outp and out of outn |
| vocm_shift | output common mode above vcm (V) | output common mode at the balanced trim word |
| idd | supply current (A) | supply current at the balanced trim word |

The fitted pole pair holds the specified load (a second core at code 7 and the output wiring), so run the model
without that load. A positive a3 is applied as a cubic, a negative one as a tanh limit with the same cubic term.
At every corner the circuit's a3 is positive (579 to 853 V/V^3 in the `make model-cards` run on the drawn amplifier at
commit 4b91b64). The load unit is the same cell as the input units but sees the whole output swing, eight times an
input unit's at code 7, so it compresses more, which would give that, but no run has isolated the cause.

The model bench (`benches/model.py`, the bench `model` in signoff/rufvga.toml) fits the model at each corner in
the same run. It simulates the transistors, with the extracted core, through the corner header and netlist that
signoff gives it, writes the card `rufvga_CORNER.mod` into its run folder, compiles and simulates the model, and
compares the two at every code at 10 MHz and 150 MHz, which are not fit points. The worst difference is
`model.gain_err_db` (the specification's 0.3 dB). The project rows `model_gain_c0` to `model_gain_c7` hold the
model's gain at each code inside the specification's gain limits, so that a circuit fault, which the refitted
model follows, still moves a figure of the model. `make model-cards` runs the bench at the four corners and
copies the cards into model/cards/, where they are committed with a note of the commit that made them.

## Calibration logic flow

`make flow` takes rufvga_cal through the kit's stock OpenROAD-flow-scripts flow on the sky130hd platform and
times the routed block. `flow/flow.py` runs synthesis (Yosys with its built-in slang front end), floorplan,
placement, clock tree, routing, the final report and the platform's KLayout DRC, with the settings of
`flow/config.mk` and the constraints of `flow/rufvga_cal.sdc`. It then loads the routed database with the
parasitics that the final report extracted, once with the slow and once with the fast Liberty corner, and
prints the figures. The run takes about 2 minutes on 2 cores. Everything lands in build/flow/orfs:

| Path under build/flow/orfs | Contents |
|---|---|
| flow.log | the output of the flow's make run |
| logs/sky130hd/rufvga_cal/base | the log of each step |
| reports/sky130hd/rufvga_cal/base | the router's DRC report (5_route_drc.rpt), the antenna report (drt_antennas.log), the KLayout DRC database (6_drc.lyrdb) and the flow's own timing reports |
| results/sky130hd/rufvga_cal/base | the routed database, SPEF, netlist and GDS (6_final.*) |
| timing_slow.log, timing_fast.log | the worst paths of each corner alone |

The signoff bench `flow` runs the same script into its own run folder, so it always builds from source. A failed
step, a missing report, an unread line or a time-out stops it with an error and no figures.

The flow repairs both corners together (CORNERS = slow fast) with 0.1 ns of setup and hold margin, and the SDC
derates every cell and net delay by 5 % (0.95 early, 1.05 late). The corners lie just outside the supply range
of 1.7 to 1.9 V, because the kit's Liberty has no slow view at 1.7 V:

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 1.60 V | 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V | -40 C |

The ports are budgeted for their neighbours in the analog top. Every input is driven by a sky130_fd_sc_hd__buf_2,
every output drives 10 fF (50 fF on cmp_en, which reaches the comparator's enable devices), and the clock has
0.1 ns of uncertainty.

| Port | Budget against the 50 MHz clock |
|---|---|
| cmp | arrives 0.3 to 6 ns after the falling edge, when the comparator decides |
| gain[2:0] | arrives 0.5 to 5 ns after the rising edge |
| rst_n | asserted and released at any time, so its paths to the two synchroniser flops are cut |
| trim[5:0], half, cmp_en | settle within 4 ns of the rising edge, so the trim DAC settles before the comparator latches |
| sel[7:0], cal_done | settle within 10 ns of the rising edge |

The figures below come from `signoff sim signoff/rufvga.toml flow` at commit dbea272, on the routed logic with
the extracted parasitics, at the slow and fast Liberty corners (63 s for the flow). The recovery and removal
slacks are those of the synchronised reset at the logic's other registers, read from timing_slow.log and
timing_fast.log.

| Figure | Limit | slow | fast | Worst |
|---|---|---|---|---|
| Routing DRC, antenna and KLayout DRC violations | 0 | | | 0 (0, 0, 0) |
| Setup slack | 0 ns | 1.556 ns | 3.044 ns | 1.556 ns |
| Hold slack | 0 ns | 0.593 ns | 0.114 ns | 0.114 ns |
| Recovery slack | | 17.63 ns | 19.07 ns | 17.63 ns |
| Removal slack | | 1.225 ns | 0.427 ns | 0.427 ns |

The block has 176 cells (23 registers) in a die of 62.2 x 62.2 um. The worst setup path is cmp_en to its port at
the slow corner, and the worst hold path is the synchroniser's first flop to its second at the fast corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the amplifier's and the equaliser's; rufvga_trim.spice and rufvga_eq_trim.spice are written by rufvga_trim.py |
| model/ | the Verilog-A model, its cards at each corner (written by `make model-cards`) and the script that collects them |
| layout/ | the shared drawing procedures (draw.tcl), one Magic script a drawn block and one for the top, the extraction script, the netlist writer, the pin reader of the top, the picture script and a report of the extracted net capacitance |
| rtl/ | the calibration logic |
| benches/ | plain ngspice decks, one a bench, with the shared fixture, static logic levels and d_cosim lines; the command benches headroom.py and model.py with the decks they write from |
| measure/ | Python measurements that read what the decks write |
| tests/ | pytest tests of the measurements and of the generated trim netlist, and the planted faults (tests/faults) |
| tb/ | the self-checking logic bench, the reset test and their runner |
| signoff/ | the sign-off configurations of the amplifier, of each drawn block (core, bias, trim DAC, comparator, top) and of the equaliser, the locked limits and the pending list |
| sweeps/ | the configurations of the crossings, the late-clock and the output conductance runs, the script that tabulates them, and the model records |
| flow/ | the OpenROAD flow of the calibration logic: its settings, SDC, timing script and report readers |
| doc/ | datasheet, design review, design failures, the plot scripts, the results table writer and the CPU time reader |

## Status

In the CI run at commit cf5d569 (`bash .ci/run` on a clean clone, 1700 s) the amplifier, the core, the top, the
bias, the trim DAC and the comparator end `SIGNOFF PASS` and the equaliser ends `SIGNOFF OPEN`. The whole
amplifier is drawn, and every configuration that instantiates its top simulates the top's flat extraction. The
pending list `signoff/pending`, which CI prints, holds the equaliser's two noise rows with their figures (32.08
nV/rtHz at code 0 at ss_hot and 37.05 nV/rtHz at code 3 at ss_hot, against 30), a part of the plan that is not
built (boost units disabled by steering their current), and the project's 330 MHz target for the lowest
bandwidth, which the drawn top's output wiring took to 314.3 MHz at ss_hot. It also holds CI's time, which misses
the specification's 30-minute aim on a slower machine (5,119 s at b2556a7, see Results). Every other row of the
equaliser is met at the four corners, its locked main function among them: the receive path lifts boost code 3
over code 0 by 8.68 dB at ss_cold, the worst, against 7.5 dB.

The nine units are one cell, and the project's other targets for them are met on the extracted amplifier: the
gain spread over the four corners is 0.094 dB at every code (0.2 dB target), the whole bench's gain error at tt
0.212 dB (0.25 dB), HD3 -40.06 dBc at ff_cold (-38 dBc), the noise at code 7 8.97 nV/rtHz at ss_hot (10.8
nV/rtHz) and the trim range 18.39 mV at ff_cold (17.6 mV, also the top's own row). The lowest bandwidth over the
codes, 314.3 MHz at ss_hot, meets the specification's 300 MHz but not the 330 MHz target. HD3 at the hot
crossings with low passives (-37.4 and -36.7 dBc, on the drawn amplifier at eb21ee4) meets the
specification's -35 dBc but not the -38 dBc that the unit is sized for at the four corners. The stretch
bandwidth of 500 MHz is missed at every corner (314.3 MHz at ss_hot) and printed as such. Outside CI, the
crossings of the ranges meet every row on the drawn amplifier, the lowest bandwidth with the least margin (303.7
MHz at ff, 1.7 V, 100 C with low passives).

Seven faults are planted as patches that a test applies to a copy, and CI must catch each one:

| Fault | Slip | Caught by |
|---|---|---|
| swapped_select | the top drives unit 7 with its select lines exchanged, in the schematic and the layout alike | gain_c0_hi |
| swapped_select_model | the same slip, with the model refitted on it | model_gain_c7 |
| slow_loop_sign | the slow common-mode amplifier has its sense and vcm inputs exchanged, in the schematic and the layout alike | vocm |
| short_wait | the start-up wait ends one clock early (63 clocks), an off-by-one in the count compare | logic_bench |
| uncrossed_load | the load unit's gate resistors drawn uncrossed, which makes it positive feedback (signoff/rufvga_core.toml) | lvs |
| uncrossed_boost | the equaliser's boost units take the band-pass node uncrossed, which turns the lift into a cut (signoff/rufvga_eq.toml) | eq_lift_c1 |
| crossed_trim_taps | the top takes each output to the other output pin of the trim DAC, so the taps cross and short in the layout (signoff/rufvga_top.toml) | lvs |

The design review is in `doc/design_review.rst`, the design failures met on the way in `doc/failures.rst`, and
the datasheet in `doc/datasheet.rst`.
