# Octaphase

Octaphase is the eight-phase receive clock of a four-lane, quarter-rate serial receiver at 14, 16 or 18 Gb/s
on ASAP7. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14, 16 or 18 to 3.5,
4.0 or 4.5 GHz, on the kit's low-threshold FinFETs at 0.7 V ±5% from -40 to 85 °C. The oscillator is a
four-stage differential ring whose delay cells have a symmetric PMOS load (a diode-connected device beside a
vcp-controlled one) and a cross-coupled PMOS pair, banded by a 4-bit code of binary-weighted legs that switch
gates. A converter turns the filter voltage into the ring's two control voltages, vcn rising and vcp falling
with it. Each of the eight phases (31.25 ps apart at 4 GHz) is made single-ended and buffered to four lane
samplers and a 5 fF route. A SystemVerilog controller presets the filter, searches the converter's range and the band,
trims the pump to the measured oscillator gain and watches lock.

```
 ref ─►┌─────┐ up/dn ┌────┐      ┌────────┐ vctrl ┌─────┐ vtune ┌───────────┐ vcn,vcp ┌──────┐  8 ┌──────┐ ┌────────┐
       │ PFD ├──────►│ CP ├─────►│ filter ├──────►│ mux ├──────►│ converter ├────────►│ ring ├═══►│ D2S  ├►│ buffer ├─► ph[7:0]
  fb ─►└─────┘       └─▲──┘      └───▲────┘       └──▲──┘       └───────────┘         └──▲───┘    └──────┘ └───┬────┘
   ▲                   │trim         │preset         │sel: vctrl, vlo, vmid, vhi         │band                 │ ph0
   └──── TSPC /7,/8,/9 ◄──────────── TSPC /2 ◄─────────────────────────────────────────────────────────────────┘
                                        └─► div2 to ctrl
  ctrl (SystemVerilog, clocked by ref): start-up presets, band search, loop-gain trim, lock and loss of lock, registers
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, simulated as a schematic with junction
areas and estimated wire loads (ASAP7 has no analog layout here). The controller is `rtl/octaphase_ctrl.sv`,
and the loop model in `model/` runs it, Verilated, inside an event-driven model of the analog loop.

## Results

Every figure below comes from the schematic, or from the loop model where the run says so, and none from a
layout. Every figure in the table comes from the `signoff run` of a clean-clone `.ci/run` of the commit before
this landing's pending file and documents (the circuits, benches and logic are the same). A bold figure misses its limit, and "stops" names a bench that stopped before the figure, with its
reason in `signoff/pending`.

The corners are tt (0.70 V, 25 °C), ss (0.665 V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives
-20%). At this supply the low-threshold devices run faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search | | 1 | 1 | 0 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.478 | 2.182 | 2.745 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.482 | 6.558 | 5.191 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 86.8 | 87.4 | 78.5 | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | 5.02 | **10.77** | **6.39** | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.05 | 0.52 | 0.26 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 8.17 | 9.24 | 8.43 | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 9.22 | 9.58 | 8.97 | model |
| Phase margin (deg) | ≥ 55 | 66.9 | 65.5 | 65.3 | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 | **10.4** | **19.7** | **5.34** | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.66 | 1.90 | 1.42 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.17 | stops | 0.03 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | withheld | stops | -61.0 | loop, transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 | withheld | | | loop, transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 7.9 | stops | 19.1 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | stops | stops | 1.41 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | stops | stops | 48.12 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | stops | stops | 50.15 | mismatch, schematic |

The clock path now takes every current of the ring from iref. A degenerated pair steers a fifth of the
converter's current with vtune, a 2-bit range field scales the sum by 1, 1.2, 1.44 or 1.73, and a replica of
one eighth of a cell holds the ring's swing at 0.345 V below vdd, so the frequency at a fixed setting holds
over supply everywhere and over temperature at tt. The controller picks the range before it searches the
band, and at every corner the picked range covers 3.5 to 4.5 GHz with sixteen overlapping bands. The ring is
eight times the first cut, the D2S four times and the buffers twice, and at ff the worst spacing of twenty
seeds is 1.41 ps with 0.34 ps rms a crossing.

What is open, each with its reason in `signoff/pending`:
- The converter's noise: each mirror stage adds 50 to 60 nV/√Hz referred to vtune at its currents, so the
  jitter estimate is 10 to 20 ps against 4. Meeting the converter's 2 ps line would take several times its
  current or a different converter.
- The ring's frequency against its current changes with temperature, so Kv spreads from 1.8 GHz/V at ff to
  4.8 at ss, the frequency at a fixed setting moves 10.8% over temperature at ss, and band 15 at vmid misses
  4.65 GHz at four crossings. At ss with passives -20% band 15 does not oscillate.
- The mismatch bench stops at tt and ss (a seed more than three bands off at tt, a ring that did not start in
  its short run at ss), since the converter's weak-inversion reference mirrors move a seed's frequency by
  several percent. The loop bench stops at ss, where the locked control path does not converge without a
  first guess for the converter's iref input. At tt the in-lock run's errors spread over 5.3 ps, so it
  withholds spur and power.

The loop model's agreement is taken on the response to a 25 ps step: two transistor runs start together from
the same state, one with the step and one without, and their difference is the transistors' response. The
model makes its response the same way.

Rows marked open stand in `signoff/pending` with their reasons, and so does every part of the specification
that is not built yet: the controller's ORFS flow and its slack and routing rows, the transistor loop at
N = 14 and 18, and the four planted faults.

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

The whole transistor loop takes longer than the 30 minutes a corner that CI allows, so CI runs the
specification's two-run substitute in the `loop` bench. The settling run keeps the detector, pump, filter and
mux on transistors with the converter, ring and dividers behavioural, fitted to the calibration's oscillator
runs at that corner. Beside it, the whole core on transistors starts in lock twice, at the fit's lock point,
runs its pump for five reference cycles, and one of the two runs takes a 25 ps step of the reference. The
loop model makes its own response to the same step. The whole loop on transistors is `make whole-loop`, and
its recorded figures are in the datasheet.

CI aims at 30 minutes on 8 cores, 240 core-minutes, and must stay under 60. Each bench has a budget in
core-minutes for the three corners together, and prints its own cost (`core_minutes`, processor time of the
bench and every process it waited for) at every corner. The measured column is from the clean-clone run of
this landing's circuits and benches, and the last column from the previous landing's.

| Bench | Runs a corner | Budget, three corners | Measured, tt + ss + ff | Previous landing |
|---|---|---|---|---|
| `osc` | range search (1 to 3 points), 48 oscillator points, Kv, 4 processes | 60 | 13.4 + 12.2 + 12.8 = 38.4 | 50.1 |
| `edges` | range search and 4 oscillator points at each of 4 crossings and with doubled wires, range search and 6 drift and headroom points at each corner | 18 | 16.9 | 8.5 |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 9 | 2.0 + 1.9 + 1.8 = 5.7 | 5.9 |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 12 | 2.2 + 2.0 + 1.9 = 6.1 | 4.8 |
| `model` | 2 edge points and 4 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 45 | 12.0 + 11.2 + 11.9 = 35.1 | 14.6 |
| `mismatch` | nominal search and Kv, then 20 seeds of a short and a full run, 4 processes | 36 | **16.1 + 20.4 + 17.8 = 54.3** | 15.3 |
| `loop` | calibration, a 400 ns settling run beside two 110 ns transistor runs, the model's step parameters | 48 | **30.5 + 1.5 + 23.9 = 55.9** | 27.7 |
| `logic` | Icarus reset test and 275 cases of the logic bench | 2 | 0.1 | under 0.1 |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | 10 | 2.0 (pfd and divider logs) | 1.9 |
| all | | 240 | **214** | 129 |

The mismatch bench stopped at tt and ss before its last seeds and the loop bench stopped at ss, so a run in
which both run whole at every corner would take some 290 core-minutes, over the 240 budgeted: the mismatch
and loop benches now run at every corner, where they stopped at ss and ff before. The budgets are to be drawn
again with the flow bench. The `edges` bench's ten runs are the four crossings (ss at 85 °C, ff at -40 °C, ss
with passives -20%, ff with passives +20%), the clock path's wires doubled at each corner, and each corner as
it stands for the drift rows. The loop bench's ngspice runs go at the normal priority and every other bench's
at nice 10, since the loop bench is the longest chain of runs that wait for each other; that changes no figure.

The clean-clone run of `.ci/run` with an empty HOME took 57 minutes on this 8-core machine, which also ran a
whole-loop run and other simulations at the time (about 3 cores), for 214 core-minutes in all. By the count, a
4-core machine would take about 55 minutes for 214 core-minutes, and a 2-core one about 110; a run with every
bench whole would be over 120 minutes on 2 cores.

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
