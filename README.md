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

The core (the eight input units, the load unit and the common-mode loops) is drawn and extracted, and every
figure of the amplifier below is simulated with that extracted core in place, with a second extracted core at
code 7 as the load on the outputs. The bias, the trim DAC, the comparator, the kit inverters of the top and the
top's output wiring (15 fF a side) are still schematics. The headroom row alone runs on the schematic of the core,
because it probes devices by name. The figures come from `signoff run` inside `bash .ci/run` on a clean clone at
commit @COMMIT@. The worst value is taken over the four corners tt, ss_hot, ss_cold and ff_cold, and for the rows
with mismatch over 20 fixed seeds at each (their tt column is the worst seed at tt).

@TABLE@

Input-referred offsets at the other codes are the output offset divided by the nominal gain N, and the output
offset after calibration is nearly the same at every code, so the code-0 figure is six to eight times the code-7
one (see the datasheet).

That run of `.ci/run` took @WALL@ s of wall time on 8 cores. One cal run (one sample at one corner) takes about
@CALTIME@ s on one thread, and the 80 cal samples are most of CI's time.

### The drawn core

`make layout` draws rufvga_core from the kit's device generators in Magic (layout/rufvga_core.tcl). The nine
units form a 3 x 3 array with the load unit at the centre, and the units of codes 1, 3, 5 and 7 have their
centroid on the centre. Each pair is interleaved ABBAABBA, dummies ring the array, the PMOS loads and their
cascodes are mirrored rows above and below, and the common-mode amplifiers and their MIM capacitors sit to the
right. It measures 160.5 x 194.6 um and passes Magic's full rules, the kit's KLayout deck and netgen's LVS in
`signoff run signoff/rufvga_core.toml`.

![rufvga_core](doc/rufvga_core_layout.png)

The extracted wiring is more than the schematic allowed before the layout existed (`python3 layout/net_caps.py`
on that run's pex netlist), and the bandwidth rows are met with it:

| Net | Extracted | Allowance of the schematic |
|---|---|---|
| outp, outn | 63.1, 65.2 fF | 25 fF each |
| inp, inn | 53.5, 48.9 fF | 20 fF each |
| vcm | 97.1 fF | 20 fF |
| vbn, vbnc, vbp, vbpc | 71.1, 72.6, 98.2, 62.2 fF | 30 fF each |

### Crossings of the ranges

`make crossings` runs the ac, hd3, noise, cmfb, startup and cal benches (5 seeds) at four crossings of the
specification's ranges, outside CI, with the extracted core. The table below is from that target at commit
@XCOMMIT@, failures included.

@CROSSINGS@

### Late clock

`make late-clock` runs the cal bench with the clock starting 500 ns after rst_n rises (700 ns), three fixed
seeds at each corner, with the extracted core, outside CI. The table is from that target at commit @XCOMMIT@.

@LATE@

## Getting started

rufvga needs ngspice 45 with its XSPICE code models and the Icarus co-simulation bridge (ivlng), Icarus
Verilog 13, Magic and netgen for the layout, KLayout, Python 3 with numpy and pytest, the SKY130 kit (sky130A)
under `PDK_ROOT`, and `signoff`, the
project's sign-off tool, which runs every bench at every corner and judges each figure against the
specification. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

On a fresh machine these two commands do all the set-up. The first draws the core, then runs the whole-circuit
bench at typical with the extracted core and prints the gain at every code (`gain_c0_vv` to `gain_c7_vv`), the
gain error and the power:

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
| `make layout` | draws the core into build/layout/rufvga_core.gds (the GDS is never committed) |
| `make layout-png` | the picture of the core in doc/ |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI (about 20 minutes on 8 cores) |
| `make late-clock` | the cal bench with the clock starting 500 ns after rst_n rises, outside CI |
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
| layout/ | the Magic script that draws the core, its picture script and a report of the extracted net capacitance |
| rtl/ | the calibration logic |
| benches/ | plain ngspice decks, one a bench, with the shared fixture, static logic levels and d_cosim lines |
| measure/ | Python measurements that read what the decks write |
| tests/ | pytest tests of the measurements and of the generated trim netlist, and the planted faults (tests/faults) |
| tb/ | the self-checking logic bench, the reset test and their runner |
| signoff/ | the sign-off configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| sweeps/ | the configurations of the crossings and the late-clock runs, and the script that tabulates them |
| doc/ | datasheet, design review, design failures and the plot script |

## Status

The sign-off ends `SIGNOFF OPEN` for both configurations: every failing item is on the pending list
`signoff/pending`, which CI prints. Open today are the headroom row at the slow corners (from the schematic,
with three recorded attempts), the Verilog-A model and its bench, and the stock flow on the calibration logic.
Four faults are planted and must be caught: a swapped select line in the top and a slow-loop sign error in the
CMFB (schematic and layout alike), which move the gain and the common mode, a short start-up wait in the logic,
and the load unit's gates drawn uncrossed, which LVS catches. The design review is in `doc/design_review.rst`,
the design failures met on the way in `doc/failures.rst`, and the datasheet in `doc/datasheet.rst`.
