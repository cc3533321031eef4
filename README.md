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

Every figure comes from the `signoff run` of a clean-clone `.ci/run` (empty HOME) of commit d259c56, from
the schematic or, where the run says so, from the loop model. The controller's slack comes from its routed
layout with extracted parasitics; no analog block has a layout. The corners are tt (0.70 V, 25 °C), ss (0.665
V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives -20%); at this supply the low-threshold devices run
faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search |  | 4 | 6 | 2 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.435 | 2.436 | 2.581 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.367 | 5.633 | 5.505 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 88.4 | 89.9 | 87.8 | osc, schematic |
| Ring's lowest single-ended swing (V) | ≥ 0.276 (project) | 0.332 | 0.318 | 0.335 | osc, schematic |
| Largest band step (%) | ≤ 5 (project) | 4.63 | 4.58 | 4.53 | osc, schematic |
| Kv near vmid (GHz/V) | 2.5 to 3.5 (project) | 2.94 | 3.20 | 2.83 | osc, schematic |
| Band span (% of its centre) | ≥ 25 (project) | 31.4 | 34.5 | 30.2 | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | 1.31 | 4.71 | 1.36 | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.15 | 0.11 | 0.13 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 9.04 | 8.98 | 10.12 | model, pump through the detector |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 9.94 | 9.46 | 10.43 | model, pump through the detector |
| Phase margin (deg) | ≥ 55 | 65.7 | 63.9 | 65.9 | model, pump through the detector |
| Held loops without a lock point | 0 | | 0 | | held, schematic |
| Held loops' bandwidth (MHz), least | ≥ 6 | | 6.51 | | held, model on the schematic's figures |
| Held loops' bandwidth (MHz), largest | ≤ 15 | | 9.43 | | held, model on the schematic's figures |
| Held loops' phase margin (deg), least | ≥ 55 | | 64.0 | | held, model on the schematic's figures |
| Held loops' swing at the lock point (V), least | ≥ 0.276 (project) | | 0.328 | | held, schematic |
| Integrated jitter, estimate (ps rms) | ≤ 4 (stretch 3) | 2.72 | 3.73 | 2.30 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.88 | 2.18 | 1.68 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.875 | 0.428 | 0.047 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -67.7 | -74.1 | -67.3 | loop, unstepped transistor run in lock; at ss this run reads about 6 dB below the whole loop settled from the preset (-68.5 dBc, `make whole-loop` on the circuits before d259c56) |
| Power, all phases loaded (mW) | ≤ 20 at tt | 13.69 | 11.68 | 17.36 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 5.1 | 3.5 | 7.1 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.338 | 1.992 | 1.349 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.01 | 48.11 | 47.97 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 49.64 | 51.48 | 49.44 | mismatch, schematic |
| Lowest swing of the 20 seeds (V) | ≥ 0.276 (project) | 0.338 | 0.286 | 0.350 | mismatch, schematic |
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
meet every held row (least bandwidth 8.14 and 8.30 MHz, least margin 63.0 and 65.6 deg, `make held` outside CI
on the circuits of d259c56). The flow's rows are one run that times the routed controller at the kit's slow
and fast libraries (SS at 0.63 V and 100 °C, FF at 0.77 V and 25 °C), so they stand in the tt column alone.

The run ended SIGNOFF PASS with exit 0 in 59.3 minutes: 90 of 90 spec items passed, each of the four
planted faults failed its row (below), and signoff's lock check passed, with the clone beside the locked
files. signoff's verdict covers the rows that it holds. The project's own open items, under keys without a
colon in `signoff/pending`, are outside it, and `make test` prints them before the run. They are:
- In lock the pump gives 0.79 to 0.82 of its held-on current at ss (trims 12 and 13), 0.92 to 0.93 at tt and
  0.95 to 0.97 at ff. Its 16-unit leg is the worst, 0.50 to 0.55 at ss (outside CI), so the loops calibrated
  at 85 °C at ss, whose trims of 16 and 17 turn it on, run at 7.07 to 7.61 MHz against 8.42 to 8.76 MHz for
  those calibrated at -40 °C (`make held`).
- `make crossings` on these circuits (outside CI): at ss, 85 °C the band span is 24.67% against the
  project's 25% (Kv 2.569 GHz/V, bandwidth 6.73 to 7.12 MHz and the loop bench meet their rows), and at ss
  with passives -20% the model and loop benches stop, since the pump deck finds no operating point at -40 °C
  from its first guess. The two ff crossings meet every row.
- CI's cost, 454 core-minutes and 63.2 minutes for the whole `.ci/run` in the last clean-clone run of f389bb0,
  is over the 240 core-minutes aimed at and over the 60 minutes that it must stay under; an earlier
  clean-clone run of the same commit took 57.4 minutes, so CI sits at about the 60 minutes (the benches' own
  figures below).
- The transistor loop at N = 14 and 18 is not built yet.

The whole loop on transistors (`make whole-loop`) locked from the preset at every corner on the circuits
before the converter's tuning mirrors and the filter resistor changed (runs of commits 31996ad at tt and
9440758 at ss and ff): within 5 ps after 471, 548 and 208 ns, lock errors of 0.28, 1.09 and 0.01 ps over the
last 20 cycles, spurs of -65.8, -68.5 and -66.4 dBc, 14.01, 11.66 and 17.64 mW, about 78 core-minutes a
corner. It has not been rerun on the circuits of d259c56.

With the clock path's wire loads doubled, and again with every wire load doubled (`make doubled-wire` on
commit 5c9c39f, the circuits before the converter's tuning mirrors and the filter resistor changed, not rerun
since), every row of the `osc`, `loop`, `model` and `mismatch` benches is met at every corner and the whole
loop locks from the preset at tt. The largest shift is the reference spur,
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
beside them.

| Bench | Runs a corner | Budget, three corners | Measured |
|---|---|---|---|
| `osc` | range search (3 or 4 points) and the band range's 4 end points on to a complete fb period, 44 more oscillator points and 16 one range up halted at six cycles, 2 Kv points | 36 | **18.4 + 18.4 + 18.4 = 55.2** |
| `edges` | range search and the headroom point in every run (10 runs), 6 drift points at each corner, band ends with doubled wires at 3 corners, and at 4 crossings the band ends with the swing over 32 bands | 18 | **66.6** |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | **3.5 + 3.4 + 3.5 = 10.4** |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **4.4 + 4.0 + 4.6 = 13.0** |
| `model` | 2 edge points and 8 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the pump through the detector at two trims, the model | 32 | **15.3 + 17.7 + 16.6 = 49.6** |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs and a full run | 36 | **19.7 + 18.8 + 18.6 = 57.1** |
| `held` (ss alone) | six calibrations at -40 and 85 °C sharing their points (about 40 points), 2 to 4 points of each held curve and 2 Kv points, the pump through the detector at each lock point, 2 converter poles | 30 | 27.3 |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run, the model's step parameters | 30 | **14.3 + 13.5 + 14.4 = 42.2** |
| `loop`, transistor runs | one 24 ns open run and two 74 ns runs in lock of the whole core | 32 | **22.1 + 22.0 + 24.1 = 68.2** |
| `logic` | Icarus reset test and 473 cases of the logic bench, once | 1 | 0.1 |
| `flow` | ORFS from synthesis to the routed block on four threads, then timing at two libraries, once | 8 | **14.1** |
| fault `ripple_capacitor_tenfold` | the `margin` bench on the patched copy | 10 | **5.0 + 4.6 + 4.7 = 14.3** |
| fault `band_leg_weight` | the `order` bench on the patched copy | 8 | **4.0 + 3.9 + 4.2 = 12.1** |
| fault `band_search_comparison` | the model rebuilt, then the `logic` bench, once | 1 | 0.8 |
| fault `sdc_period_in_ns` | the `flow` bench on the patched copy, once | 12 | **23.1** |
| all (the whole run, 62.2 minutes) | | 270 | **454** (without the block decks) |

The three corners are given in the order tt, ss, ff. The measured column is from the last clean-clone
`.ci/run` of f389bb0 (circuits and benches of d259c56; every figure of its rows equals that run's). The
`edges` bench's cost is 6.9 core-minutes at tt, 29.6 at ss and 30.1 at ff, since the crossings and the doubled
wires run with the corners (tt 3.8 and doubled wires 3.1; ss 3.2, doubled wires 3.5, ss at 85 °C 11.9 and ss
with passives -20% 11.0; ff 3.5, doubled wires 3.4, ff at -40 °C 15.3 and ff with passives +20% 7.9). An oscillator point whose divider is not judged, which gives a
frequency and the ring's swing alone, halts at ph0's seventh rise after its 1.2 ns start-up; the points whose
divider count is judged (range search, band-range ends, drift, headroom, bands 7 and 8) run on until fb has
risen twice. The mismatch bench's full runs end at 2.6 ns, eight cycles at 4 GHz after its 0.6 ns start-up, at
a 2 ps step. The in-lock runs give the pump three reference cycles before the step and ten after it.

Each bench's folder lists its ngspice runs with their processor minutes (`run_minutes.txt`). In the last
clean-clone run of f389bb0 the rows' benches took 404 core-minutes (the loop bench 110, of which its three
transistor runs of the whole core 68 and the settling runs 24.5) and the faults 50; the faults start together
once the rows are done and took 10.4 minutes. The signoff run took 62.2 minutes on 8 cores (63.2 for the whole
`.ci/run`, with nothing else running) and 454 core-minutes. The clean-clone run of the same commit just before
it took 56.7 minutes of signoff run (57.4 for `.ci/run`; its bench folders were not kept, so its core-minutes
are not given), and the run of 3a1e546 on the same circuits 60.2 minutes (61.2 for `.ci/run`) and 442
core-minutes. The held bench's rows come first among the project's rows, so signoff starts it beside the edges
bench. The budgets above add up to 270 with the held bench, over the 240 aimed at, and every bench but the
held and logic benches and the search fault is over its own.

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
