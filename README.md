# Octaphase

Octaphase is the eight-phase receive clock of a four-lane, quarter-rate serial receiver at 14, 16 or 18 Gb/s
on ASAP7. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14, 16 or 18 to 3.5,
4.0 or 4.5 GHz, on the kit's low-threshold FinFETs at 0.7 V ±5% from -40 to 85 °C. The oscillator is a
four-stage differential ring whose delay cells have a symmetric PMOS load (a diode-connected device beside a
vcp-controlled one) and a cross-coupled PMOS pair. A 4-bit band code adds binary-weighted legs that switch
gates, each leg a scaled copy of the cell's base, so every band runs at the swing that the converter's
replica sets. A converter turns the filter voltage into the ring's two control voltages, vcn rising and vcp
falling with it, and its 3-bit range field scales every ring current by about 1.08 a code. Each of the
eight phases (31.25 ps apart at 4 GHz) is made single-ended and buffered to four lane samplers and a 5 fF
route. A SystemVerilog controller presets the filter, searches the converter's range and the band, trims the
pump to the measured oscillator gain and watches lock.

```
 ref ─►┌─────┐ up/dn ┌────┐      ┌────────┐ vctrl ┌─────┐ vtune ┌───────────┐ vcn,vcp ┌──────┐  8 ┌──────┐ ┌────────┐
       │ PFD ├──────►│ CP ├─────►│ filter ├──────►│ mux ├──────►│ converter ├────────►│ ring ├═══►│ D2S  ├►│ buffer ├─► ph[7:0]
  fb ─►└─────┘       └─▲──┘      └───▲────┘       └──▲──┘       └───────────┘         └──▲───┘    └──────┘ └───┬────┘
   ▲                   │trim         │preset         │sel: vctrl, vlo, vmid, vhi         │band[3:0]            │ ph0
   └──── TSPC /7,/8,/9 ◄──────────── TSPC /2 ◄─────────────────────────────────────────────────────────────────┘
                                        └─► div2 to ctrl
  ctrl (SystemVerilog, clocked by ref): start-up presets, range and band search, loop-gain trim, lock, registers
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, simulated as a schematic with junction
areas and estimated wire loads (ASAP7 has no analog layout here). The controller is `rtl/octaphase_ctrl.sv`,
and the loop model in `model/` runs it, Verilated, inside an event-driven model of the analog loop. The
controller goes through the kit's stock ORFS flow (`flow/`) to a routed block, timed at the slow and fast
libraries. The datasheet (`doc/datasheet.rst`) describes every block and bench; `doc/design_review.rst` keeps
the review's findings and `doc/failures.rst` the design failures met so far.

## Results

Every figure comes from the `signoff run` of a clean-clone `.ci/run` (empty HOME) of commit e578258, from
the schematic or, where the run says so, from the loop model. The controller's slack comes from its routed
layout with extracted parasitics; no analog block has a layout. The corners are tt (0.70 V, 25 °C), ss (0.665
V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives -20%); at this supply the low-threshold devices run
faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search |  | 5 | 6 | 3 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.600 | 2.418 | 2.730 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.570 | 5.477 | 5.598 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 87.2 | 89.2 | 85.8 | osc, schematic |
| Ring's lowest single-ended swing (V) | ≥ 0.276 (project) | 0.333 | 0.320 | 0.338 | osc, schematic |
| Largest band step (%) | ≤ 5 (project) | 4.59 | 4.59 | 4.56 | osc, schematic |
| Kv near vmid (GHz/V) | 2.5 to 3.5 (project) | 2.94 | 3.16 | 2.71 | osc, schematic |
| Band span (% of its centre) | ≥ 25 (project) | 28.6 | 32.4 | 26.0 | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | 2.48 | 5.27 | 0.50 | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.16 | 0.12 | 0.13 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 7.85 | 6.61 | 8.06 | model, pump through the detector |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 8.40 | 7.29 | 8.67 | model, pump through the detector |
| Phase margin (deg) | ≥ 55 | 67.4 | 68.2 | 65.1 | model, pump through the detector |
| Held loops without a lock point | 0 | | **1** | | held, schematic |
| Held loops' bandwidth (MHz), least | ≥ 6 | | **4.17** | | held, model on the schematic's figures |
| Held loops' bandwidth (MHz), largest | ≤ 15 | | 8.47 | | held, model on the schematic's figures |
| Held loops' phase margin (deg), least | ≥ 55 | | 66.8 | | held, model on the schematic's figures |
| Held loops' swing at the lock point (V), least | ≥ 0.276 (project) | | 0.331 | | held, schematic |
| Integrated jitter, estimate (ps rms) | ≤ 4 (stretch 3) | 2.84 | 3.42 | 2.21 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.72 | 1.99 | 1.66 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.241 | 1.432 | 0.004 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -75.4 | -75.2 | -67.4 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 14.01 | 11.66 | 17.64 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 3.9 | 3.7 | 10.9 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.392 | 1.972 | 1.501 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.07 | 48.11 | 47.91 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 49.77 | 51.25 | 49.43 | mismatch, schematic |
| Lowest swing of the 20 seeds (V) | ≥ 0.276 (project) | 0.333 | 0.291 | 0.352 | mismatch, schematic |
| Setup slack, slow and fast libraries, 5% derate (ns) | ≥ 0 | 0.0828 | | | flow, routed controller |
| Hold slack, slow and fast libraries, 5% derate (ns) | ≥ 0 | 0.0175 | | | flow, routed controller |
| Detailed routing violations | 0 | 0 | | | flow, routed controller |

The model takes the pump's current as the detector's pulses give it in lock, and so do the open-loop figures.
The model's agreement is taken on the response to a 25 ps step: two transistor runs of the whole core start
together in lock, one with the step and one without, and their difference over the ten reference cycles after
the step is the transistors' response, which the model makes the same way. The jitter meets its 4 ps limit at
every corner, and the 3 ps stretch at tt and ff. A held loop is calibrated by the controller's rules at -40 or
85 °C, at N = 14, 16 or 18, and keeps its band, range and trim at the other end. CI runs the six held loops at
ss, where the ring moves most over temperature. `make held` runs them at every corner, and at tt and ff they
meet every held row (least bandwidth 6.37 and 7.04 MHz, least margin 67.8 and 64.5 deg, outside CI). The
flow's rows are one run that times the routed controller at the kit's slow and fast libraries (SS at 0.63 V
and 100 °C, FF at 0.77 V and 25 °C), so they stand in the tt column alone.

The run ended SIGNOFF OPEN with exit 0 in 79.0 minutes: 88 of 90 spec items passed, and each of the four
planted faults failed its row (below). Its clone was not beside the locked files, so signoff's lock check had
nothing to compare; `signoff lock` in the project passes. The two items that missed, `held_reach` and
`held_bandwidth_low`, stand in `signoff/pending` with their reasons. At ss a loop calibrated at -40 °C and
held at 85 °C locks with 4.17 MHz at N = 16 and 5.32 MHz at N = 14, and at N = 18 band 7 at range 7, the top
code, reaches 4.493 GHz at most, so that loop has no lock point. Every figure of the rows that the run of
adbf423 held equals that run's. signoff's verdict covers the rows that it holds. The project's own open items,
under keys without a colon in `signoff/pending`, are outside it, and `make test` prints them before the run.
They are:
- In lock the pump gives 0.79 to 0.82 of its held-on current at ss (trim 13), 0.91 to 0.92 at tt and 0.95
  to 0.97 at ff. With that current the least bandwidth is 6.61 MHz at ss, and at the crossings of ss with
  85 °C and with passives -20% it falls to 5.27 and 5.97 MHz, under the 6 MHz limit.
- `make crossings` also gives Kv of 2.496 GHz/V and a band span of 22.1% at ss, 85 °C, just short of the
  project's rows, and the loop bench stops at ss with passives -20% (no operating point for its preset
  state).
- CI's cost, 574 core-minutes in 79.0 minutes on a machine that ran the benches 1.8 to 2.5 times slower than
  the one of the run of adbf423 (261 core-minutes in 37.1 minutes), is over the 240 core-minutes aimed at and
  over the 60 minutes that it must stay under (the benches' own figures below).
- The transistor loop at N = 14 and 18 is not built yet.

The whole loop on transistors (`make whole-loop`) locks from the preset at every corner on this clock path
(runs of commits 31996ad at tt and 9440758 at ss and ff, the circuits of the CI run): within 5 ps after 471,
548 and 208 ns, lock errors of 0.28, 1.09 and 0.01 ps over the last 20 cycles, spurs of -65.8, -68.5 and
-66.4 dBc, 14.01, 11.66 and 17.64 mW, about 78 core-minutes a corner.

With the clock path's wire loads doubled, and again with every wire load doubled (`make doubled-wire` on
commit 5c9c39f, the circuits of the CI run), every row of the `osc`, `loop`, `model` and `mismatch` benches
is met at every corner and the whole loop locks from the preset at tt. The largest shift is the reference spur,
-65.9 dBc at tt against -75.4. The datasheet tabulates each row's margin with both settings.

## Commands

On a fresh machine with the ASAP7 kit, ngspice 45 and `signoff` on the path:

```
make whole-loop     # main job: the whole transistor loop from the preset to lock at 4 GHz, typical corner
make test           # the test command: measurement and model tests, the open items, then signoff run
```

Both first run `tools/setup.sh`, which installs the Debian packages that the build and the benches use (g++,
make, patch, Python with numpy, Icarus Verilog, Verilator) where they are missing and fails at once if a tool,
the kit or ORFS (`FLOW_HOME`, with Yosys, OpenROAD and KLayout) is not there; `.ci/run` runs the same script
and then `make test`.

`make whole-loop CORNER=ss` (or `ff`) runs the whole loop at another corner. `make loop` runs the loop bench
as CI does at the typical corner, `make osc` the oscillator bench, `make mismatch` the mismatch bench, `make
crossings` the oscillator, loop and model benches at the four crossings of the corners, and `make speed`
measures ngspice's speed on this kit, and `make flow` runs the controller through ORFS as CI does. `make held`
runs the held loops at tt, ss and ff beside the loops run at the end where they were calibrated (about 20
minutes on 8 cores). `make doubled-wire` reruns the `osc`, `loop`, `model` and `mismatch` benches at every
corner and the whole loop at tt with the clock path's wire loads doubled, then with every wire load doubled
(`make -j 4 doubled-wire` runs the four parts at once, 57 minutes on 8 cores), and `make tables` writes the
datasheet's table of the margins' shifts from those runs and CI's run folder.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine. Only its last
line `SIGNOFF PASS` means signed off. A row of its own standing in `signoff/pending` (a key with a colon)
makes the run end `SIGNOFF OPEN`. The project's own items there (keys without a colon) are not part of its
verdict, so the run can end `SIGNOFF PASS` while they are open, as the last CI run did; `make test` prints
them first.

## What CI runs

`.ci/run` installs what the build uses, builds the measurement tool and the model from source, runs their
tests, prints the open items of `signoff/pending` and then `signoff run signoff/octaphase.toml`, which runs
every bench at tt, ss and ff but the `held` bench, which runs at ss alone, the `edges` bench at the four
crossings and with doubled clock-path wires, the `logic` and `flow` benches once, and then the four planted
faults of `tests/faults/`, each on a copy of the project with its row rerun at every corner. The whole
transistor loop takes longer than the 30 minutes a corner that CI allows, so CI runs the specification's
two-run substitute in the `loop` bench: a 700 ns settling run with the detector, pump, filter and mux on
transistors and the converter, ring and dividers behavioural (fitted to the calibration's oscillator runs at
that corner), and beside it one open run and two runs in lock of the whole core on transistors, one of them
with a 25 ps step of the reference. The run without the step gives the spur and the power.

CI aims at 30 minutes on 8 cores, 240 core-minutes, and must stay under 60. Each bench and each fault has a
budget in core-minutes for the three corners together and prints its own cost (`core_minutes`, processor time
of the bench and every process it waited for) at every corner. Every ngspice run first takes one of the
machine's slots, one a core, and the loop bench's runs are served first. The flow runs ORFS on four threads
beside them. The measured column is from the run above.

| Bench | Runs a corner | Budget, three corners | Measured |
|---|---|---|---|
| `osc` | range search (3 or 4 points) and the band range's 4 end points on to a complete fb period, 44 more oscillator points and 16 one range up halted at six cycles, 2 Kv points | 36 | **29.2 + 28.3 + 29.0 = 86.5** |
| `edges` | range search and the headroom point in every run (10 runs), 6 drift points at each corner, band ends with doubled wires at 3 corners, and at 4 crossings the band ends with the swing over 32 bands | 18 | **76.6** |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | **4.3 + 4.4 + 4.2 = 12.9** |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **4.7 + 4.6 + 4.6 = 13.9** |
| `model` | 2 edge points and 8 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the pump through the detector at two trims, the model | 32 | **24.8 + 24.7 + 22.3 = 71.8** |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs and a full run | 36 | **25.6 + 26.5 + 22.7 = 74.8** |
| `held` (ss alone) | six calibrations at -40 and 85 °C sharing their points (about 40 points), 2 to 4 points of each held curve and 2 Kv points, the pump through the detector at each lock point, 2 converter poles | 30 | 28.8 |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run, the model's step parameters | 30 | **18.5 + 21.4 + 16.9 = 56.8** |
| `loop`, transistor runs | one 24 ns open run and two 74 ns runs in lock of the whole core | 32 | **28.8 + 27.8 + 24.8 = 81.4** |
| `logic` | Icarus reset test and 473 cases of the logic bench, once | 1 | 0.2 |
| `flow` | ORFS from synthesis to the routed block on four threads, then timing at two libraries, once | 8 | **15.2** |
| fault `ripple_capacitor_tenfold` | the `margin` bench on the patched copy | 10 | **5.0 + 5.0 + 4.8 = 14.8** |
| fault `band_leg_weight` | the `order` bench on the patched copy | 8 | **4.2 + 4.3 + 4.9 = 13.4** |
| fault `band_search_comparison` | the model rebuilt, then the `logic` bench, once | 1 | 0.9 |
| fault `sdc_period_in_ns` | the `flow` bench on the patched copy, once | 12 | **26.5** |
| all (the whole run, 79.0 minutes) | | 270 | **574** (without the block decks) |

The three corners are given in the order tt, ss, ff. The `edges` bench's cost is 8.4 core-minutes at tt, 33.9
at ss and 34.3 at ff, since the crossings and the doubled wires run with the corners (tt 4.3 and doubled wires
4.1; ss 4.2, doubled wires 3.8, ss at 85 °C 12.3 and ss with passives -20% 13.6; ff 4.4, doubled wires 4.0, ff
at -40 °C 17.8 and ff with passives +20% 8.1). An oscillator point whose divider is not judged, which gives a
frequency and the ring's swing alone, halts at ph0's seventh rise after its 1.2 ns start-up; the points whose
divider count is judged (range search, band-range ends, drift, headroom, bands 7 and 8) run on until fb has
risen twice. The mismatch bench's full runs end at 2.6 ns, eight cycles at 4 GHz after its 0.6 ns start-up, at
a 2 ps step. The in-lock runs give the pump three reference cycles before the step and ten after it.

Each bench's folder lists its ngspice runs with their processor minutes (`run_minutes.txt`). Over the rows'
benches they add up to 499 core-minutes: oscillator points of the clock path 265 (53%, the held bench's 29
among them), the loop's three transistor runs of the whole core 81 (16%), the mismatch seeds' runs 61 (12%),
block, noise and operating-point runs 58 (12%), and the settling runs 33 (7%). The faults add 56 core-minutes
to the rows' 519; they start together once the rows are done, and took 11.8 minutes of the run. The run took
79.0 minutes on 8 cores and 574 core-minutes. This machine ran the benches slower than the one of the run of
adbf423: every bench's cost rose by 1.8 to 2.5 times, and the `margin` bench at tt on adbf423 itself took 8.2
core-minutes here with nothing else running, against 2.7 in that run. The held bench's rows come first among
the project's rows, so signoff starts it beside the edges bench, and it ended before the rows did. The budgets
above add up to 270 with the held bench, over the 240 aimed at, and every bench but the held and logic benches
and the search fault is over its own on this machine.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the levels above (`ring`, `pll_clock`, `pll_core`) |
| `rtl/` | the controller `octaphase_ctrl` and its Icarus tests |
| `model/` | the event-driven C++ loop model, its tests and the self-checking logic bench |
| `flow/` | the controller's ORFS configuration, SDC, post-tree repair step and routed timing script |
| `benches/` | the bench script (`bench.py`) with its benches, block decks, bring-up models in `behavioural/` |
| `tools/` | C++ measurement code and its tests, and `setup.sh`, the install step of the build and of CI |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plots |
| `tests/cases/` | the project's own test inputs |
| `tests/faults/` | the planted faults, each a patch that `signoff run` applies to a copy of the project |
