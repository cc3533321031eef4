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
datasheet (`doc/datasheet.rst`) describes every block and bench; `doc/design_review.rst` keeps the review's
findings and `doc/failures.rst` the design failures met so far.

## Results

Every figure comes from the `signoff run` of a clean-clone `.ci/run` (empty HOME) of commit 5408e2c, from
the schematic or, where the run says so, from the loop model; none comes from a layout. The corners are tt
(0.70 V, 25 °C), ss (0.665 V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives -20%); at this supply
the low-threshold devices run faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search |  | 5 | 6 | 3 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.600 | 2.418 | 2.730 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.569 | 5.477 | 5.597 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 87.3 | 89.2 | 85.8 | osc, schematic |
| Ring's lowest single-ended swing (V) | ≥ 0.276 (project) | 0.333 | 0.320 | 0.338 | osc, schematic |
| Largest band step (%) | ≤ 5 (project) | 4.60 | 4.59 | 4.58 | osc, schematic |
| Kv near vmid (GHz/V) | 2.5 to 3.5 (project) | 2.96 | 3.15 | 2.70 | osc, schematic |
| Band span (% of its centre) | ≥ 25 (project) | 28.5 | 32.4 | 26.0 | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | 2.55 | 5.26 | 0.51 | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.17 | 0.12 | 0.14 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 7.49 | 6.67 | 8.04 | model, pump through the detector |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 8.39 | 7.31 | 8.20 | model, pump through the detector |
| Phase margin (deg) | ≥ 55 | 67.4 | 68.1 | 65.0 | model, pump through the detector |
| Integrated jitter, estimate (ps rms) | ≤ 4 (stretch 3) | 2.63 | 3.42 | 2.20 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.73 | 1.99 | 1.66 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.244 | 1.371 | 0.007 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -74.0 | -75.3 | -66.4 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 14.01 | 11.66 | 17.64 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 5.0 | 4.2 | 7.3 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.401 | 1.978 | 1.491 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.06 | 48.09 | 47.91 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 49.78 | 51.25 | 49.43 | mismatch, schematic |
| Lowest swing of the 20 seeds (V) | ≥ 0.276 (project) | 0.333 | 0.292 | 0.352 | mismatch, schematic |

The model takes the pump's current as the detector's pulses give it in lock, and so do the open-loop
figures. The model's agreement is taken on the response to a 25 ps step: two transistor runs of the whole
core start together in lock, one with the step and one without, and their difference over the ten reference
cycles after the step is the transistors' response, which the model makes the same way. The jitter meets its
4 ps limit at every corner, and the 3 ps stretch at tt and ff.

The run ended SIGNOFF OPEN with exit 0 in 72.7 minutes: the lock check passed, 82 of 85 spec items passed,
and the failing items are exactly the flow rows in `signoff/pending`.

What is open, each with its reason in `signoff/pending`:
- In lock the pump gives 0.79 to 0.82 of its held-on current at ss (trim 13), 0.91 to 0.92 at tt and 0.95
  to 0.97 at ff. With that current the least bandwidth is 6.67 MHz at ss, and at the crossings of ss with
  85 °C and with passives -20% it falls to 5.27 and 5.97 MHz, under the 6 MHz limit.
- `make crossings` also gives Kv of 2.496 GHz/V and a band span of 22.1% at ss, 85 °C, just short of the
  project's rows, and the loop bench stops at ss with passives -20% (no operating point for its preset
  state). `make doubled-wire` has not been rerun on this clock path.
- CI's cost, 557 core-minutes in 72.7 minutes, is over the 240 core-minutes aimed at and over the 60 minutes
  that CI must stay under (the benches' own figures below).
- The controller's ORFS flow with its slack and routing rows, the transistor loop at N = 14 and 18, and the
  four planted faults are not built yet.

The whole loop on transistors (`make whole-loop`) locks from the preset at every corner on this clock path
(runs of commits 31996ad at tt and 9440758 at ss and ff, the circuits of the CI run): within 5 ps after 471,
548 and 208 ns, lock errors of 0.28, 1.09 and 0.01 ps over the last 20 cycles, spurs of -65.8, -68.5 and
-66.4 dBc, 14.01, 11.66 and 17.64 mW, about 78 core-minutes a corner.

## Commands

On a fresh machine with the ASAP7 kit, ngspice 45 and `signoff` on the path:

```
make whole-loop     # main job: the whole transistor loop from the preset to lock at 4 GHz, typical corner
make test           # the test command: measurement and model tests, then signoff run on every row
```

Both first run `tools/setup.sh`, which installs the Debian packages that the build and the benches use
(g++, make, Python with numpy, Icarus Verilog, Verilator) where they are missing and fails at once if a tool
or the kit is not there; `.ci/run` runs the same script and then `make test`.

`make whole-loop CORNER=ss` (or `ff`) runs the whole loop at another corner. `make loop` runs the loop bench
as CI does at the typical corner, `make osc` the oscillator bench, `make mismatch` the mismatch bench,
`make crossings` the oscillator, loop and model benches at the four crossings of the corners, and
`make speed` measures ngspice's speed on this kit. `make doubled-wire` reruns the `osc`, `loop`, `model` and
`mismatch` benches at every corner and the whole loop at tt with the clock path's wire loads doubled, then
with every wire load doubled, and `make tables` writes the datasheet's table of the margins' shifts from
those runs.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine. Only its last
line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

## What CI runs

`.ci/run` installs what the build uses, builds the measurement tool and the model from source, runs their
tests and then `signoff run signoff/octaphase.toml`, which runs every bench at tt, ss and ff and the `edges`
bench at the four crossings and with doubled clock-path wires. The whole transistor loop takes longer than
the 30 minutes a corner that CI allows, so CI runs the specification's two-run substitute in the `loop`
bench: a 700 ns settling run with the detector, pump, filter and mux on transistors and the converter, ring
and dividers behavioural (fitted to the calibration's oscillator runs at that corner), and beside it one
open run and two runs in lock of the whole core on transistors, one of them with a 25 ps step of the
reference. The run without the step gives the spur and the power.

CI aims at 30 minutes on 8 cores, 240 core-minutes, and must stay under 60. Each bench has a budget in
core-minutes for the three corners together and prints its own cost (`core_minutes`, processor time of the
bench and every process it waited for) at every corner. Every ngspice run first takes one of the machine's
slots, one a core, and the loop bench's runs are served first. The measured column is from the run above.

| Bench | Runs a corner | Budget, three corners | Measured |
|---|---|---|---|
| `osc` | range search (3 or 4 points), 48 oscillator points and 16 one range up, Kv, each on to a complete fb period | 48 | **38.0 + 37.9 + 38.0 = 113.9** |
| `edges` | range search and the headroom point in every run (10 runs), 6 drift points at each corner, band ends with doubled wires at 3 corners, and at 4 crossings the band ends with the swing over 32 bands | 18 | **87.7** |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | **4.7 + 4.6 + 4.4 = 13.6** |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **5.9 + 5.9 + 5.8 = 17.7** |
| `model` | 2 edge points and 8 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the pump through the detector at two trims, the model | 40 | **29.8 + 27.9 + 31.0 = 88.7** |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs and a full run | 54 | **28.3 + 29.7 + 28.0 = 86.0** |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run, the model's step parameters | 30 | **20.5 + 21.8 + 20.0 = 62.3** |
| `loop`, transistor runs | one 24 ns open run and two 82 ns runs in lock of the whole core | 32 | **28.5 + 27.9 + 30.4 = 86.8** |
| `logic` | Icarus reset test and 473 cases of the logic bench | 1 | 0.2 |
| all (the whole run, 72.7 minutes) | | 240 | **557** (without the block decks) |

The `edges` bench's cost is 9.1 core-minutes at tt, 39.0 at ss and 39.7 at ff, since the crossings and the
doubled wires run with the corners (tt 4.8 and doubled wires 4.3; ss 4.4, doubled wires 4.0, ss at 85 °C 14.5
and ss with passives -20% 16.0; ff 4.6, doubled wires 4.0, ff at -40 °C 21.3 and ff with passives +20% 9.8).
At a crossing the divider is judged on the range search and the band-end points, and the inner bands and the
next range up, which serve the swing rows alone, stop at 3.0 ns. The mismatch bench's full runs end at 3.0 ns,
eight cycles at 4 GHz after the start-up, at a 2 ps step.

Each bench's folder lists its ngspice runs with their processor minutes (`run_minutes.txt`). Over the whole
run they add up to 553 core-minutes: oscillator points of the clock path 310 (56%), the loop's three
transistor runs of the whole core 87 (16%), the mismatch seeds' runs 70 (13%), the settling runs 33 (6%),
and block, noise and operating-point runs 52 (9%). The run took 72.7 minutes on 8 cores, over the 60 that CI
must stay under and under its hard limit of 120. Processor minutes follow the machine's speed of the moment:
the `osc` bench, whose decks are unchanged since the previous CI run (commit a956c5a, 715 core-minutes in
93.6 minutes), took 0.83 of its processor minutes there.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the levels above (`ring`, `pll_clock`, `pll_core`) |
| `rtl/` | the controller `octaphase_ctrl` and its Icarus tests |
| `model/` | the event-driven C++ loop model, its tests and the self-checking logic bench |
| `benches/` | the bench script (`bench.py`) with its benches, block decks, bring-up models in `behavioural/` |
| `tools/` | C++ measurement code and its tests, and `setup.sh`, the install step of the build and of CI |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plots |
| `tests/cases/` | the project's own test inputs |
