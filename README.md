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

RESULTS_TABLE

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

`make test` installs numpy and pytest if needed, runs the measurement tests and the logic bench, and must pass.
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
| tests/ | pytest tests of the measurements, and the planted faults (tests/faults) |
| tb/ | the self-checking logic bench, the reset test and their runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and the plot script |

## Status

STATUS_TEXT
