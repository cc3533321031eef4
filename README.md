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

Every figure comes from the `signoff run` of a clean-clone `.ci/run` (empty HOME) of commit 38fda52, from
the schematic or, where the run says so, from the loop model; none comes from a layout. A bold figure misses
its limit and stands in `signoff/pending` with its reason. The corners are tt (0.70 V, 25 °C), ss (0.665 V,
-40 °C, passives +20%) and ff (0.735 V, 85 °C, passives -20%); at this supply the low-threshold devices run
faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search |  | 5 | 6 | 2 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.643 | 2.567 | 2.772 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.621 | 5.659 | 5.251 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 86.9 | 88.3 | 79.0 | osc, schematic |
| Ring's lowest single-ended swing (V) | ≥ 0.276 (project) | 0.359 | 0.334 | 0.340 | osc, schematic |
| Largest band step (%) | ≤ 5 (project) | 4.65 | 4.59 | 4.57 | osc, schematic |
| Kv near vmid (GHz/V) | 2.5 to 3.5 (project) | 2.92 | **3.62** | **1.81** | osc, schematic |
| Band span (% of its centre) | ≥ 25 (project) | 29.0 | 31.1 | **18.8** | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | 3.16 | **6.57** | 5.26 | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.01 | 0.12 | 0.18 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 8.12 | 8.52 | 8.22 | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 9.34 | 9.33 | 9.49 | model |
| Phase margin (deg) | ≥ 55 | 66.9 | 65.9 | 65.3 | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 (stretch 3) | 2.61 | 3.66 | 2.01 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.73 | 1.95 | 1.66 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.0828 | 1.0620 | 0.0099 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -64.6 | -63.9 | -65.8 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 13.73 | 11.60 | 17.41 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 7.4 | 6.5 | 6.8 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.395 | 2.02 | 1.435 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.07 | 48.16 | 47.93 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 49.65 | 50.62 | 49.41 | mismatch, schematic |
| Lowest swing of the 20 seeds (V) | ≥ 0.276 (project) | 0.349 | 0.317 | 0.352 | mismatch, schematic |

The model's agreement is taken on the response to a 25 ps step: two transistor runs of the whole core start
together in lock, one with the step and one without, and their difference over the ten reference cycles
after the step is the transistors' response, which the model makes the same way.

The run ended SIGNOFF OPEN with exit 0 in 48 minutes: the lock check passed, 78 of 85 spec items passed,
and the failing items are exactly the rows in `signoff/pending`.

What is open, each with its reason in `signoff/pending`:
- Kv near vmid is 1.81 GHz/V at ff (so a band spans 18.8% of its centre) because the swing amplifier runs
  out of range there (R22), and 3.62 GHz/V at ss, where the ring at -40 °C is more sensitive to vcp.
- The frequency at a fixed setting moves 6.57% over temperature at ss (3.16% at tt, 5.26% at ff).
- In lock the pump gives 0.70 of its held-on current at ff; the model and margin benches still use the held
  currents.
- CI's cost, 368 core-minutes, is over the 240 aimed at (the benches' own figures below).
- The controller's ORFS flow with its slack and routing rows, the transistor loop at N = 14 and 18, and the
  four planted faults are not built yet; the oscillator, loop and model benches have not been run whole at
  the crossings on this clock path (`make crossings`), nor has `make doubled-wire`.

The whole loop on transistors (`make whole-loop`) was last run on the first iref-biased clock path (commit
19f65d7), where it locked from the preset at every corner; it has not been run on this one.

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
| `osc` | range search (3 or 4 points), 48 oscillator points and 16 one range up, Kv, each on to a complete fb period | 48 | **21.8 + 23.4 + 22.4 = 67.6** |
| `edges` | range search, band ends and the swing over 32 bands at 4 crossings, band ends with doubled wires at 3 corners, 6 drift points at each corner, the headroom point in every run (10 runs) | 18 | **58.4** |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | **3.7 + 3.5 + 3.7 = 10.8** |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **3.8 + 3.7 + 3.8 = 11.2** |
| `model` | 2 edge points and 8 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 40 | **16.2 + 16.7 + 15.9 = 48.8** |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs and a full run | 54 | **22.6 + 22.5 + 19.3 = 64.4** |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run, the model's step parameters | 30 | **14.9 + 14.8 + 14.0 = 43.7** |
| `loop`, transistor runs | one 24 ns open run and two 82 ns runs in lock of the whole core | 32 | **20.7 + 21.1 + 21.3 = 63.1** |
| `logic` | Icarus reset test and 473 cases of the logic bench | 1 | 0.1 |
| all (the whole run, 48 minutes) | | 240 | **368** (without the block decks) |

The run took 48 minutes on 8 cores, under the 60 that CI must stay under and over the 30 aimed at.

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
