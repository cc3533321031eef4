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
commit 74b18d8. A bold figure misses its limit, and "stops" names a bench that stopped before the figure, with
its reason in `signoff/pending`. The oscillator, mismatch and model rows are from a clock path that this
landing does not change.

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
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.0376 | 1.2470 | 0.0001 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -62.4 | -59.2 | -64.8 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 10.25 | 8.05 | 13.56 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 9.5 | 2.7 | 6.0 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.33 | stops | 1.49 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.09 | stops | 47.93 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 51.66 | stops | 49.40 | mismatch, schematic |

The whole loop on transistors (`make whole-loop`, commit 19f65d7 of the same circuits, outside CI) locks from
the preset at every corner: lock error 0.005 ps at tt, 1.27 ps at ss and 0.002 ps at ff, settled 224, 545 and
276 ns after cp_en, with spurs of -75.8, -67.8 and -67.8 dBc and 10.25, 8.05 and 13.55 mW. It was not rerun
for this landing, which changes no circuit.

This landing changes the benches, not the circuits. The loop model of the phase-step run now takes the
pump's current as the detector's pulses give it in lock, from a block run with fb 25 ps late and then early.
At ff that current is 0.70 of the current held on (44.0 against 62.6 µA at trim 23), because the largest leg's
switches kick its bias gates for longer than a lock pulse, and the model, fed the held current, moved 30%
faster than the transistors. With the pulse current and two more ring points beside vmid, the agreement is
9.5, 2.7 and 6.0% at tt, ss and ff, against 11.0, 6.5 and 23.4% before. The pump itself is not mended yet (see
below). The oscillator benches release the divider's held start state only while ph0 is low, so every fb
period on the ring counts 16 at every corner and crossing. The mismatch bench retunes each seed on the
nominal circuit's measured tuning curve, with short runs until one lands within 1% of 4 GHz. Every ngspice run
now takes one of the machine's slots, one a core, and the settling run at ss costs a third of what it did
(see What CI runs).

The clock path takes every current of the ring from iref. Four fifths of the vcn current at vmid is a fixed
current from a PMOS line filtered at 40 kHz, and a degenerated pair steers the rest with vtune through a
mirror of its own. A 2-bit range field scales both by 1, 1.2, 1.44 or 1.73, and a replica of a quarter of a
cell with an 80 µA amplifier holds the ring's swing at 0.345 V below vdd. The iref line and the swing
reference are filtered too, and every filter is bypassed until cp_en rises. Against the previous landing this
cut the jitter estimate from 10.4, 19.7 and 5.3 ps to 3.98, 8.37 and 2.40 ps, with the converter's share at
3.40, 7.70 and 1.68 ps. The controller picks the range before it searches the band, and at every corner the
picked range covers 3.5 to 4.5 GHz with sixteen overlapping bands. The ring is eight times the first cut, the
D2S four times at a lower current (40-fin tail, about 1 mA) and the buffers twice, and the mismatch bench now
runs whole at tt and ff: 1.33 and 1.49 ps worst spacing, 0.35 and 0.32 ps rms a crossing.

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
- In lock the pump gives 0.70 of its held-on current at ff, 0.93 at tt and 1.09 at ss. Each leg takes its bias
  gates through a one-fin pass device, and the 16-unit leg's switches kick them by 35 to 50 mV for 100 to
  150 ps. The loop bench's model takes the pulse current, but the model and margin benches still use the
  held currents, so their bandwidth and margin at ff are optimistic: scaled by 0.703, the ff parameters give
  a least bandwidth of 5.96 MHz against 6 (a model-only estimate, not a bench figure). The fix is bias pass
  devices sized with the leg.
- CI's cost: 296 core-minutes against the 240 budgeted, and the loop bench at ss 39.7 against the 30 aimed
  at, most of it the four runs of the whole core on transistors (see What CI runs).

The loop model's agreement is taken on the response to a 25 ps step: two transistor runs start together from
the same state, one with the step and one without, and their difference is the transistors' response. The
model makes its response the same way.

Rows marked open stand in `signoff/pending` with their reasons, and so does every part of the specification
that is not built yet: the controller's ORFS flow and its slack and routing rows, the transistor loop at
N = 14 and 18, the four planted faults, and the pump's current in lock.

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
runs at that corner. Beside it, the whole core on transistors starts in lock twice, at the fit's lock point
moved by the fit's residual there over Kv, runs its pump for five reference cycles, and one of the two runs
takes a 25 ps step of the reference. The loop model makes its own response to the same step, and the run
without the step gives the spur and the power. The whole loop on transistors is `make whole-loop`, and
its recorded figures are in the datasheet.

CI aims at 30 minutes on 8 cores, 240 core-minutes, and must stay under 60. Each bench has a budget in
core-minutes for the three corners together, and prints its own cost (`core_minutes`, processor time of the
bench and every process it waited for) at every corner. The loop bench also prints the cost of its settling
run and of its four runs of the whole core on transistors (two open runs and the two runs in lock), each the
processor time of those ngspice runs alone, and the transistor runs have a budget line of their own. The
measured column is from the clean-clone run of commit 74b18d8, and the last column from the previous
landing's (commit 5df8e7f).

| Bench | Runs a corner | Budget, three corners | Measured, tt + ss + ff | Previous landing |
|---|---|---|---|---|
| `osc` | range search (1 to 3 points), 48 oscillator points, Kv, each on to a complete fb period, 4 processes | 48 | 14.8 + 14.3 + 13.9 = 43.0 | 48.0 |
| `edges` | range search and 4 oscillator points at each of 4 crossings and with doubled wires, range search and 6 drift points and the headroom point at each corner, each on to a complete fb period | 18 | **24.3** | 24.6 |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | 2.7 + 2.9 + 2.5 = 8.0 | 8.5 |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **3.0 + 2.9 + 2.3 = 8.2** | 8.5 |
| `model` | 2 edge points and 4 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 40 | 12.3 + 11.6 + 12.2 = 36.1 | 40.1 |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs until one is within 1% of 4 GHz and then by a full run, 4 processes | 54 | **25.1 + 9.8 + 21.2 = 56.1** | 72.5 |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run (5.96 + 6.37 + 7.06 of it), the model's step parameters with the pump through the detector and two ring points beside vmid | 30 | **10.8 + 11.4 + 11.7 = 33.9** | 39.2 |
| `loop`, transistor runs | two 24 ns open runs and two 110 ns runs in lock of the whole core | 32 | **27.6 + 28.3 + 30.3 = 86.2** | 76.7 |
| `logic` | Icarus reset test and 275 cases of the logic bench | 1 | 0.1 | 0.1 |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | 1 | not printed | not printed |
| all | | 240 | **296** (without the decks) | 318 |

The run ended SIGNOFF OPEN with exit 0 in 39 minutes on this machine with nothing else running, and 56 of
72 rows passed, each of the others standing in `signoff/pending`. A second clean-clone run of the same
benches (commit 1f0ad68, whose changes are to the README alone) gave every figure the same in 36 minutes and
278 core-minutes: loop 35.8 + 35.4 + 37.2 with transistor runs 25.3 + 24.3 + 26.5, mismatch 51.7, osc 46.2,
model 37.1, edges 20.4. A third, in a mktemp folder (commit 5590e8f, which builds two of the model bench's
decks from one function with their text unchanged), again gave every figure the same, in 31 minutes and 239
core-minutes: loop 30.7 + 30.1 + 30.6 with transistor runs 21.1 + 20.3 + 21.4, mismatch 43.2, osc 42.4,
model 33.8, edges 16.3, order 5.9, margin 6.4. The same work thus cost from 239 to 296 core-minutes in three
runs on this machine, so the budget is not met with any margin, and the transistor runs move most. It is still 23% over its 240 core-minutes,
and the four transistor runs of the loop bench alone take 86 of them. The loop bench at ss cost 39.7
core-minutes against the 30 aimed at, of which 28.3 are those runs.

Every ngspice run of every bench now first takes one of the machine's slots, one a core, and the loop
bench's runs are served first. signoff starts eight bench corners at a time, each with up to four ngspice
processes, and before the slots the load stood near 20; eight copies of one transistor deck at once cost 3%
more processor time each than one alone, and twenty copies 23% more (runs outside CI). In this run the load
stayed near 8, and the `osc` and `model` benches cost about a tenth less than before. The transistor runs did
not: with the same 23,110 time points each, they took 27.6 to 30.3 core-minutes a corner here against 21.2
to 22.2 in `signoff sim` runs of the same bench outside CI, where other benches shared the machine at a load
of 5 to 15. Their processor time thus moves by about 30% with what runs beside them, and the budget has to be
met with that margin.

The settling run at ss spent its time in Newton iterations, 7.3 a time point against 3.2 at tt with about
the same number of points (ngspice's statistics over the deck's first 150 ns, outside CI). At -40 °C the
currents of devices that are off converged slowly against the default abstol of 1 pA. At 10 pA, a quarter of
the pump's smallest leakage there, it takes 3.0 iterations a point, and the run cost 6.37 core-minutes in
this CI run against 17.1 before. The lock error moved from 1.281 to 1.247 ps at ss, 0.0308 to 0.0376 ps at tt
and 0.0002 to 0.0001 ps at ff, and the start error, settling time, final vctrl and biases stayed the same.
The transistor runs take 4.8 Newton iterations a time point with the time step at its 5 ps limit. In 6 ns
probes of their deck, abstol at 100 pA cut their processor time by 8 to 12%, but the whole unstepped run in
lock at tt with abstol at 10 pA took 616 s against 612 s at the default, side by side on an otherwise idle
machine, with the same errors to 0.001 ps. A 10 ps limit or gear moved the ring's frequency by 0.5% and cost
more. None of these is in. Seven mismatch runs beside a 6 ns probe slowed it by 4%, so which neighbour makes
the transistor runs cost 30% more in CI is still open.

The longest chain is the loop bench at one corner: calibration, then the settling run beside the two open
runs and the two runs in lock, 18 to 20 minutes here. signoff started the loop bench at tt and ss 9 and
10 minutes into the run and at ff after 18, so that chain ended the run. By count, the same 296 core-minutes
on 4 cores would take about 74 minutes and on 2 cores about 148, over CI's 120-minute limit, so a 2-core
machine cannot land a change until the transistor runs cost less. The flow's bench, still to come, adds one
ORFS run of the controller, which runs beside the benches above; the longest chain stays the loop bench
unless that flow takes longer than about 20 minutes.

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
