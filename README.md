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

All figures are from the transistor-level schematic (junction areas and estimated wire loads, no extracted
layout, no model), from `signoff run signoff/rufvga.toml` inside `bash .ci/run` on a clean clone at commit c857818. The worst value is taken over
the four corners tt, ss_hot, ss_cold and ff_cold, and for the offset rows over 20 fixed mismatch seeds at each
(their tt column is the worst seed at tt).

| Figure | Bench | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|---|
| Gain error after calibration, worst code | whole | 0.5 dB at tt, 1.0 dB | 0.39 dB | 0.78 dB | ss_hot | met |
| Gain at code 0 | ac | -1.0 to +1.0 dB | -0.37 dB | -0.71 dB | ss_hot | met |
| Gain at code 7 | ac | 17.06 to 19.06 dB | 17.69 dB | 17.35 dB | ss_hot | met |
| Gain spread across corners, every code | ac | 1.0 dB | | 0.35 dB | | met (stretch 0.5 dB met) |
| -3 dB bandwidth, lowest code | ac | 300 MHz | 402 MHz | 315 MHz | ss_hot | met (stretch 500 MHz missed) |
| HD3, 300 mVppd out, 20 MHz, code 7 | hd3 | -35 dBc | -42.3 dBc | -35.7 dBc | ss_cold | met |
| Input noise at 10 MHz, code 7 | noise | 12 nV/rtHz | 8.45 nV/rtHz | 9.70 nV/rtHz | ss_cold | met |
| CMFB phase margin, both loops | cmfb | 50 deg | 108 deg | 103 deg | ff_cold | met |
| CMFB crossover, both loops | cmfb | | 113 MHz | 44 to 154 MHz | | printed |
| CMFB DC loop gain | cmfb | | 58.9 dB | 29.5 dB | ss_cold | printed |
| Start-up to 25 mV of vcm, from the ramp start | startup | 1000 ns | 537 ns | 762 ns | ss_cold | met |
| Output common mode | startup | 1.075 to 1.125 V | 1.100 V | 1.089 V | ss_cold | met |
| Power after calibration | whole | 10 mW | 5.25 mW | | tt only | met |
| Trim range at code 7, smaller sign | trim | 16 mV | 22.7 mV | 20.6 mV | ss_cold | met |
| Trim step, input-referred | trim | | 0.72 mV | 0.65 to 0.79 mV | | printed |
| Offset after calibration, code 7 | cal | 1.5 mV | 0.76 mV | 0.97 mV | ss_hot | met |
| Offset before calibration, code 7 | cal | printed | 3.97 mV | 3.98 mV | | printed |
| Offset after calibration, code 0 | cal | printed | 6.06 mV | 7.80 mV | | printed |
| Smallest Vds - Vdsat, code 0, 75 mV a side (project row) | headroom | 0 mV | 29 mV | -62 mV | ss_hot | missed at ss_hot and ss_cold |
| Logic bench failures, unknown outputs after reset | logic | 0, 0 | 0, 0 | | | met |
| Model against transistors | model | 0.3 dB | | | | not built |
| Stock flow on the logic | flow | 0 violations, slack 0 | | | | not built |

The offsets at the other codes are printed by the cal bench (offset_c0_mv to offset_c6_mv). Input-referred
offsets there are the output offset divided by the nominal gain N, and the output offset is nearly the same at
every code, so the code-0 figure is about eight times the code-7 one.

That run of `.ci/run` took 1218 s of wall time on 8 cores, of which the spec check took 1180 s. One cal run (one
sample at one corner) takes 88 to 132 s on one thread, 105 s on average, and the 80 samples are most of CI's
time. One whole run takes 108 to 118 s.

## Getting started

rufvga needs ngspice 45 with its XSPICE code models and the Icarus co-simulation bridge (ivlng), Icarus
Verilog 13, Python 3 with numpy and pytest, the SKY130 kit (sky130A) under `PDK_ROOT`, and `signoff`, the
project's sign-off tool, which runs every bench at every corner and judges each figure against the
specification. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first runs the whole-circuit bench at typical and
prints the gain at every code (`gain_c0_vv` to `gain_c7_vv`), the gain error and the power:

```
make whole
make test
```

`make test` installs numpy and pytest if needed, runs the measurement tests, a check that the trim netlist matches its writer, and the logic bench, and must pass.
Other targets:

| Target | What it does |
|---|---|
| `make whole CORNER=ss_hot` | the whole-circuit bench at another corner (tt, ss_hot, ss_cold, ff_cold) |
| `make signoff` | `signoff run signoff/rufvga.toml`, every bench at every corner with the mismatch samples |
| `make plots` | fresh ac and whole runs at tt, and the datasheet plots in doc/ |
| `make netlists` | writes cells/rufvga_trim.spice again from cells/rufvga_trim.py |
| `bash .ci/run` | what CI runs: install, build, tests, `signoff run` on each configuration, the pending list |

To run one bench at one corner while you work, use `signoff sim signoff/rufvga.toml BENCH --corner tt`
(`--samples N` for mismatch).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | |
| inp, inn | input | common mode 1.1 V | from the transimpedance stage |
| outp, outn | output | common mode 1.1 V, 300 mVppd full scale | drives a copy of the input stage |
| vcm | input | 1.1 V | gates only, so any reference buffer can drive it |
| iref | input | 10 uA into the pin | from a source of 10 MOhm or more |
| clk | input | 50 MHz, 1.8 V logic | calibration clock; it can be stopped once cal_done is high |
| rst_n | input | low active | must stay low until vdd is at least 1.7 V and vcm and iref are valid |
| gain[2:0] | input | code k gives N = k + 1 | applied once cal_done is high, without the clock |
| cal_done | output | high when the trim is held | |

The analog top `rufvga` (cells/rufvga.spice) brings the logic's lines out as pins (sel0 to sel7, trim0 to
trim5, half, cmp_en and the comparator decision cmp), and the logic is `rufvga_cal` (rtl/rufvga_cal.sv). The
benches join the two through ngspice's d_cosim with Icarus, with kit standard cells at transistor level between
the logic's lines and the analog switches.

## Calibration

After rst_n rises the logic waits 64 clocks (1.28 us) with every unit at vcm, the shorted-input condition of all
units at once, and with the trim at 100000 and the half cell on, which is the balanced DAC. It then tries the
trim bits from trim[5] down, one clock a bit. A trial is set on a rising edge, the comparator evaluates while
clk is low, and the decision is read on the next rising edge. A high decision (outp above outn) clears the bit.
A set trim bit sinks its current from outn and a clear bit from outp, and the half cell sinks half a step from
outp during the search, so releasing it at the end leaves the residual within half a step. The logic then
drops cmp_en, which idles and isolates the comparator, and raises cal_done. From then on sel is decoded from
the gain pins without the clock. A reset at any time restarts calibration from the wait.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; rufvga_trim.spice is written by rufvga_trim.py |
| rtl/ | the calibration logic |
| benches/ | plain ngspice decks, one a bench, with the shared fixture, static logic levels and d_cosim lines |
| measure/ | Python measurements that read what the decks write |
| tests/ | pytest tests of the measurements and of the generated trim netlist, and the planted faults (tests/faults) |
| tb/ | the self-checking logic bench, the reset test and their runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and the plot script |

## Status

The sign-off ends `SIGNOFF OPEN`: every failing item is on the pending list `signoff/pending`, which CI
prints. Open today are the headroom row at the slow corners, the Verilog-A model and its bench, the stock flow
on the calibration logic, the drawn and extracted core with its configuration of kind analog, the layout
fault, the clock-late calibration run and the runs at the crossings of the ranges. The design review is in
`doc/design_review.rst`, the design failures met on the way in `doc/failures.rst`, and the datasheet in
`doc/datasheet.rst`.
