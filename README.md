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
layout. Every figure in the table comes from the `signoff run` of a clean-clone `.ci/run` (empty HOME) of
commit 19f65d7, whose circuits this landing keeps. The commits after it run the loop bench's settling run
with gear and a longer time limit (the loop bench at ss then gave the same rows, see What CI runs), add the
model's phase-noise command and its plot, and write the documents. A bold figure misses its limit, and "stops" names a bench
that stopped before the figure, with its reason in `signoff/pending`.

The corners are tt (0.70 V, 25 °C), ss (0.665 V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives
-20%). At this supply the low-threshold devices run faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range picked by the range search | | 1 | 1 | 0 | osc, schematic |
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.526 | 2.235 | 2.793 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 5.521 | 6.588 | 5.247 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 86.8 | 87.3 | 78.6 | osc, schematic |
| Frequency over -40 to 85 °C at a fixed setting (%) | ≤ 6 (project) | **6.10** | **12.16** | 5.84 | edges, schematic |
| Supply pushing (%/%) | ≤ 1 (project) | 0.08 | 0.57 | 0.23 | edges, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 8.68 | 8.41 | 8.25 | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 9.27 | 9.01 | 8.95 | model |
| Phase margin (deg) | ≥ 55 | 66.9 | 66.3 | 65.2 | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 | 3.98 | **8.37** | 2.40 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.64 | 1.94 | 1.42 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.02 | 1.31 | 0.0005 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -56.6 | withheld | withheld | loop, transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 | 10.25 | withheld | withheld | loop, transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 9.1 | 7.4 | **28.4** | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.39 | stops | 1.46 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.09 | stops | 47.92 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 51.67 | stops | 49.43 | mismatch, schematic |

The whole loop on transistors (`make whole-loop`, same commit, outside CI) locks from the preset at every
corner: lock error 0.005 ps at tt, 1.27 ps at ss and 0.002 ps at ff, settled 224, 545 and 276 ns after
cp_en, with spurs of -75.8, -67.8 and -67.8 dBc and 10.25, 8.05 and 13.55 mW.

The clock path takes every current of the ring from iref. Four fifths of the vcn current at vmid is a fixed
current from a PMOS line filtered at 40 kHz, and a degenerated pair steers the rest with vtune through a
mirror of its own. A 2-bit range field scales both by 1, 1.2, 1.44 or 1.73, and a replica of a quarter of a
cell with an 80 µA amplifier holds the ring's swing at 0.345 V below vdd. The iref line and the swing
reference are filtered too, and every filter is bypassed until cp_en rises. Against the previous landing this
cut the jitter estimate from 10.4, 19.7 and 5.3 ps to 3.98, 8.37 and 2.40 ps, with the converter's share at
3.40, 7.70 and 1.68 ps. The controller picks the range before it searches the band, and at every corner the
picked range covers 3.5 to 4.5 GHz with sixteen overlapping bands. The ring is eight times the first cut, the
D2S four times at a lower current (40-fin tail, about 1 mA) and the buffers twice, and the mismatch bench now
runs whole at tt and ff: 1.39 and 1.46 ps worst spacing, 0.35 and 0.32 ps rms a crossing.

What is open, each with its reason in `signoff/pending`:
- At ss and -40 °C the ring has a second, small-swing oscillation mode (0.14 V of swing at 6.6 GHz on band 8
  against 0.29 V at 4.0 GHz). Mismatch seed 704 starts in it, which stops the mismatch bench at ss, and band
  15 at ss with passives -20% runs in what is most likely the same mode at 9.5 GHz. That last point meets
  `band15_vmid` and `range_high` at that crossing only because of the mode; the oscillator benches do not
  check the ring's swing yet.
- The frequency at a fixed setting moves 6.1% at tt and 12.2% at ss over temperature. A swing reference with a
  cascoded mirror and a supply trim met 6% at every corner in runs outside CI, but it moved band 15 at vmid
  at ss below 4.65 GHz, so it is not in yet. Kv spreads from 1.79 GHz/V at ff to 4.69 at ss for the same
  reason, and band 15 at vmid misses 4.65 GHz at three crossings.
- The jitter estimate misses 4 ps at ss, where the ring's frequency is four times as sensitive to vcp as at
  tt and the replica and its amplifier still give about half the converter's share.
- At ss and ff the in-lock run's errors spread over 5.24 and 5.44 ps, over the 5 ps that the loop bench needs
  before it gives spur and power, and at ff the model's step response differs from the transistors' by 28.4%.
- CI's cost: the loop bench at ss now runs whole, and its 700 ns settling run takes 53 to 58 minutes of one
  core, which sets CI's length (see What CI runs).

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
commit 19f65d7, and the last column from the previous landing's.

| Bench | Runs a corner | Budget, three corners | Measured, tt + ss + ff | Previous landing |
|---|---|---|---|---|
| `osc` | range search (1 to 3 points), 48 oscillator points, Kv, 4 processes | 48 | 12.5 + 12.0 + 12.6 = 37.1 | 38.4 |
| `edges` | range search and 4 oscillator points at each of 4 crossings and with doubled wires, range search and 6 drift points and the headroom point at each corner | 18 | 15.4 | 16.9 |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | 2.0 + 2.0 + 1.8 = 5.8 | 5.7 |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | 2.4 + 2.3 + 2.2 = 6.8 | 6.1 |
| `model` | 2 edge points and 4 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 40 | 11.5 + 11.2 + 11.7 = 34.4 | 35.1 |
| `mismatch` | nominal search and Kv, then 20 seeds of a short and a full run, 4 processes | 54 | 26.3 + 13.6 + 18.7 = 58.6 | 54.3 |
| `loop` | calibration, a 700 ns settling run beside two 110 ns transistor runs, the model's step parameters | 62 | **27.0 + 110 + 26.6 = 163.6** | 55.9 |
| `logic` | Icarus reset test and 275 cases of the logic bench | 1 | 0.1 | 0.1 |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | 1 | 1.9 (pfd and divider logs) | 2.0 |
| all | | 240 | **324** | 214 |

The budgets were drawn again for this landing: the mismatch bench now runs whole at tt and ff (it stops at
ss at seed 704), and the loop bench runs at every corner with its settling run at 700 ns, so those two took
room from the oscillator, margin, order and block budgets, which they did not use. The `edges` bench's ten
runs are the four crossings (ss at 85 °C, ff at -40 °C, ss with passives -20%, ff with passives +20%), the
clock path's wires doubled at each corner, and each corner as it stands for the drift rows. The loop bench's
ngspice runs go at the normal priority and every other bench's at nice 10, since the loop bench is the
longest chain of runs that wait for each other; that changes no figure.

The loop bench's settling run at ss sets CI's length. The behavioural deck at ss and -40 °C takes time steps
down to femtoseconds where the detector resets, and its 700 ns run took 58 minutes of one core with trap at
tight tolerances in the clean-clone run (110 core-minutes for the loop bench at ss), after an open run that
crawled for 43 minutes. With gear, which the bench now uses, the open run takes seconds and the loop bench
at ss took 71.9 core-minutes (53 minutes for its settling run) in a `signoff sim` outside CI. So CI needs
about 60 minutes even on 8 idle cores, twice its 30-minute aim and at its 60-minute limit, and the settling
run's own time limit is 120 minutes so that a slower machine does not cut it off. A cheaper settling run at
ss is the first thing to find before the flow bench adds its cost.

The clean-clone run of `.ci/run` with an empty HOME (commit 19f65d7) took 123 minutes on this machine, which
three whole-loop runs shared for its first hour, and 324 core-minutes, and ended SIGNOFF OPEN. The time is
over CI's 120-minute hard limit on this shared machine; the same benches on an idle 8-core machine are
bounded by the loop bench's chain at ss, about 60 minutes with gear.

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
