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

Every figure comes from the `signoff run` of a clean-clone `.ci/run` (empty HOME) of commit 3e97fa7, from
the schematic or, where the run says so, from the loop model; none comes from a layout. A bold figure misses
its limit, "n/a" marks a bench that stopped before the figure, and each stands in `signoff/pending` with its
reason. The corners are tt (0.70 V, 25 °C), ss (0.665 V, -40 °C, passives +20%) and ff (0.735 V, 85 °C,
passives -20%); at this supply the low-threshold devices run faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search |  | 5 | 6 | 2 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.648 | 2.593 | 2.758 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.665 | 5.753 | 5.233 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 87.0 | 88.7 | 79.2 | osc, schematic |
| Ring's lowest single-ended swing (V) | ≥ 0.276 (project) | 0.355 | 0.325 | 0.339 | osc, schematic |
| Largest band step (%) | ≤ 5 (project) | 4.59 | 4.60 | 4.55 | osc, schematic |
| Kv near vmid (GHz/V) | 2.5 to 3.5 (project) | 2.94 | **3.62** | **1.79** | osc, schematic |
| Band span (% of its centre) | ≥ 25 (project) | 29.4 | 31.7 | **18.8** | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | 3.72 | **7.51** | 4.66 | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.04 | 0.19 | 0.21 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 8.11 | 7.91 | 8.26 | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 8.44 | 9.14 | 9.36 | model |
| Phase margin (deg) | ≥ 55 | 67.5 | 66.1 | 65.3 | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 | 3.64 | **5.32** | 2.37 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.73 | 1.99 | 1.66 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.1489 | 2.8520 | 0.0095 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -60.7 | -60.1 | -66.3 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 9.70 | 7.61 | 12.97 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 10.5 | 3.8 | 6.0 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.73 | n/a | 1.45 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.10 | n/a | 47.93 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 50.89 | n/a | 49.40 | mismatch, schematic |
| Lowest swing of the 20 seeds (V) | ≥ 0.276 (project) | 0.297 | n/a | 0.333 | mismatch, schematic |

The model's agreement is taken on the response to a 25 ps step: two transistor runs of the whole core start
together in lock, one with the step and one without, and their difference is the transistors' response,
which the model makes the same way.

The run ended SIGNOFF OPEN with exit 0 in 88 minutes, 73 of 85 spec items passed, and the failing items are exactly the rows in `signoff/pending`. The mismatch bench stops at ss at seed 704 (4.71 GHz on band 5 with 0.266 V of swing).

What is open, each with its reason in `signoff/pending`:
- Kv near vmid is 1.79 GHz/V at ff (a band spans 18.8% of its centre) because the swing
  amplifier runs out of range there, and 3.62 GHz/V at ss. A converter that fixed ff raised the jitter
  estimate at tt over 4 ps and was not adopted (see the design failure notes).
- The jitter estimate is 5.32 ps at ss, where the converter gives 4.61 ps of it.
- Under mismatch at ss two seeds leave the regime that the replica sets (seed 704 at 0.266 V), so the
  mismatch bench stops there. The cause is the converter's 40-fin iref diode and swing-reference copy, whose
  offsets move the swing target, which the ring at ss passes on doubled (probe runs outside CI). A converter
  with 16 times the mirror fins ran the bench whole at ss, but its gates' leakage through the iref line's
  filter moved the core off its fitted oscillator at ff, and it was not adopted.
- The frequency at a fixed setting moves more than 6% over temperature at ss (7.51%; 3.72% at tt,
  4.66% at ff).
- In lock the pump gives 0.70 of its held-on current at ff; the model and margin benches still use the held
  currents.
- CI's cost is over the 240 core-minutes aimed at (the benches' own figures below).

The whole loop on transistors (`make whole-loop`) was last run on the previous clock path (commit 19f65d7),
where it locked from the preset at every corner; it has not been run on this one. The controller's ORFS flow
with its slack and routing rows, the transistor loop at N = 14 and 18, and the four planted faults are not
built yet.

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
| `osc` | range search (3 or 4 points), 48 oscillator points and 16 one range up, Kv, each on to a complete fb period | 48 | **44.1 + 45.1 + 44.6 = 133.8** |
| `edges` | range search, band ends and the swing over 32 bands at 4 crossings, band ends with doubled wires at 3 corners, 6 drift points at each corner, the headroom point in every run (10 runs) | 18 | **116.1** |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | **5.2 + 5.2 + 5.0 = 15.5** |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **4.9 + 4.8 + 4.8 = 14.4** |
| `model` | 2 edge points and 8 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 40 | **30.7 + 30.1 + 30.7 = 91.5** |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs and a full run | 54 | **43.7 + 19.2 + 38.8 = 101.7** |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run, the model's step parameters | 30 | **25.1 + 29.0 + 24.2 = 78.3** |
| `loop`, transistor runs | one 24 ns open run and two 114 ns runs in lock of the whole core | 32 | **45.5 + 43.9 + 44.0 = 133.4** |
| `logic` | Icarus reset test and 473 cases of the logic bench | 1 | 0.2 |
| all (the whole run, 88 minutes) | | 240 | **685** (without the block decks) |

The same benches on the same clock path cost 352 core-minutes in 46 minutes in the clean-clone run of
3cbe542. In this run the machine ran them about 1.9 times slower (the `osc` bench, which simulates the same
points and gave the same figures, cost 133.8 against 73.2), so the run took 88 minutes, over the 60 that CI
must stay under.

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
