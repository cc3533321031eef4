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
commit 5df8e7f. A bold figure misses its limit, and "stops" names a bench that stopped before the figure, with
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
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.0308 | 1.2810 | 0.0002 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -62.4 | -59.2 | -64.8 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 10.25 | 8.05 | 13.56 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 11.0 | 6.5 | **23.4** | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.39 | stops | 1.46 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.09 | stops | 47.92 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 51.67 | stops | 49.43 | mismatch, schematic |

The whole loop on transistors (`make whole-loop`, commit 19f65d7 of the same circuits, outside CI) locks from
the preset at every corner: lock error 0.005 ps at tt, 1.27 ps at ss and 0.002 ps at ff, settled 224, 545 and
276 ns after cp_en, with spurs of -75.8, -67.8 and -67.8 dBc and 10.25, 8.05 and 13.55 mW. It was not rerun
for this landing, which changes no circuit.

This landing changes the benches around the loop. The loop bench's transistor runs now start with vctrl
moved by the fitted oscillator's residual at the lock point over Kv, so the transistor ring starts within
0.02% of N·fref, and the reference spur and the power come from the run without the step, whose last cycles
are in lock. The spur is now given and met at every corner. The same run puts every block on a supply of
its own, and the datasheet gives the power by block (at tt: D2S 5.79 mW, ring 3.05, converter 0.98, buffers
0.27, control path 0.16, divider 0.01). The behavioural oscillator of the settling run keeps its phase from
the locked ring's, which cut that run at ss from 57 minutes of one core (a `signoff sim` of the previous
bench, outside CI) to 17.1 in the clean-clone run, with the same lock error.
The oscillator benches count the divider's fb periods on the ring at every point, and the divider deck runs
at 1.1 times the fastest search trial that they measure (7.17 GHz).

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
- At ff the model's step response differs from the transistors' by 23.4%, and its cause in the model's
  parameters has not been looked into.
- At ff two of the osc bench's 51 fb periods count 12 ring cycles, where the bench releases the divider's held
  start state on a ph0 edge. The divider itself counts right at every other point and in its deck.
- CI's cost: the loop bench at ss still costs about 44 core-minutes against the 30 aimed at (see What CI
  runs).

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
measured column is from the clean-clone run of commit 5df8e7f, and the last column from the previous
landing's.

| Bench | Runs a corner | Budget, three corners | Measured, tt + ss + ff | Previous landing |
|---|---|---|---|---|
| `osc` | range search (1 to 3 points), 48 oscillator points, Kv, each on to a complete fb period, 4 processes | 48 | 16.1 + 16.2 + 15.7 = 48.0 | 37.1 |
| `edges` | range search and 4 oscillator points at each of 4 crossings and with doubled wires, range search and 6 drift points and the headroom point at each corner, each on to a complete fb period | 18 | **24.6** | 15.4 |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | **3.0 + 3.0 + 2.5 = 8.5** | 5.8 |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **2.9 + 2.9 + 2.7 = 8.5** | 6.8 |
| `model` | 2 edge points and 4 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 40 | **13.4 + 13.1 + 13.6 = 40.1** | 34.4 |
| `mismatch` | nominal search and Kv, then 20 seeds of a short and a full run, 4 processes | 54 | **32.2 + 15.2 + 25.1 = 72.5** | 58.6 |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run (6.5 + 17.1 + 5.8 of it), the model's step parameters | 30 | **9.9 + 20.4 + 8.9 = 39.2** | 163.6 for the whole bench |
| `loop`, transistor runs | two 24 ns open runs and two 110 ns runs in lock of the whole core | 32 | **25.5 + 24.3 + 26.9 = 76.7** |  |
| `logic` | Icarus reset test and 275 cases of the logic bench | 1 | 0.1 | 0.1 |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | 1 | not printed | 2.0 |
| all | | 240 | **318** (without the decks) | 324 |

Over their budgets in this run are `edges`, `order`, `margin`, `model`, `mismatch` and both lines of `loop`,
so CI is still about a third over its 240 core-minutes. Processor time here rises with the machine's load:
with every bench at once the load stood near 20, and the `osc` bench, for one, took 16 core-minutes a corner
against about 13 in the oscillator benches' own runs outside CI with the machine otherwise idle. The `edges`
bench's ten runs are the four crossings (ss at 85 °C, ff at -40 °C, ss with passives -20%, ff with passives
+20%), the clock path's wires doubled at each corner, and each corner as it stands for the drift rows. The
oscillator benches now run each point on until the divider has given a complete fb period, about 8% to 18%
more simulated time. The loop bench's ngspice runs go at the normal priority and every other bench's at nice
10, since the loop bench is the longest chain of runs that wait for each other; that changes no figure.

The settling run's behavioural oscillator used to keep its phase as a deviation from fmid·t, which at ss grew
to about 27 ring cycles over the run; the solver's relative tolerance on it then let the fb edge wander, and
the run took 57 minutes of one core at ss (a `signoff sim` of the previous bench, outside CI). Kept from the
locked ring's phase, the same run took 17.1 minutes in the clean-clone run, with the same lock error (1.281 ps
against 1.272 ps) and start error. The loop bench at ss fell from 81.8 (that `signoff sim`) to 44.7 core-
minutes, of which 24.3 are its transistor runs, so the bench is still over the 30 core-minutes aimed at there;
the transistor runs are now the larger share.

The clean-clone run of `.ci/run` with an empty HOME (commit 5df8e7f) took 42 minutes on this machine and
318 core-minutes, and ended SIGNOFF OPEN. Its longest chain is the loop bench at ss, about 20 minutes:
calibration, then the settling run beside the open runs and the two runs in lock. By count, the same work on
4 cores would take about 80 minutes and on 2 cores about 159 minutes, over CI's 120-minute limit, so the
bench costs must fall further before a 2-core machine can land a change. The flow's bench, still to come, adds
one ORFS run of the controller, which runs alongside the benches above rather than after them; the longest
chain stays the loop bench at ss unless that flow takes longer.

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
