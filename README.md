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
commit 7e318eb. A bold figure misses its limit, and "stops" names a bench that stopped before the figure, with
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
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.0366 | 1.2700 | 0.0002 | loop, settling run |
| Reference spur (dBc) | ≤ -35 | -64.5 | -57.4 | -64.9 | loop, unstepped transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 at tt | 10.25 | 8.05 | 13.56 | loop, unstepped transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 7.0 | 2.6 | 9.2 | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | 1.33 | stops | 1.49 | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 48.09 | stops | 47.93 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 51.66 | stops | 49.40 | mismatch, schematic |

The whole loop on transistors (`make whole-loop`, commit 19f65d7 of the same circuits, outside CI) locks from
the preset at every corner: lock error 0.005 ps at tt, 1.27 ps at ss and 0.002 ps at ff, settled 224, 545 and
276 ns after cp_en, with spurs of -75.8, -67.8 and -67.8 dBc and 10.25, 8.05 and 13.55 mW. It was not rerun
for this landing, which changes no circuit; its bench aligns the reference's edge as the loop bench now does,
10 ps later than in that run.

This landing changes the loop bench, not the circuits. Its two transistor runs in lock used to wait for a
second open run of the whole core from the moved start, which found the fb edge that the reference is aligned
to. That edge now comes from the first open run's own edge, moved later by the core's frequency over N·fref,
since the ring's phase from its start grows with its frequency; in the previous landing's CI run, where the
second open run found it, this put the edge within 0.4, 3.2 and 0.1 ps of that run's at tt, ss and ff. The
bench thus makes three runs of the whole core on transistors, not four, 9% fewer of their simulated
nanoseconds, and its longest chain is one 24 ns run shorter. The core's frequency at the moved start is now
read from the unstepped run's hold, 8 to 16 ns, not from a second open run's 8 to 24 ns. With that alone
(two CI runs of commit 71d5152), the error at the reference edge aligned to fb moved from -10.7, -13.0 and
-9.7 ps to -10.1, -15.7 and -9.8 ps, the spur from -62.4, -59.2 and -64.8 to -62.7, -59.7 and -64.8 dBc and
the agreement from 9.5, 2.7 and 6.0% to 9.6, 2.7 and 6.0%.

Those errors showed a fault of the bench: it put the start of the reference's 20 ps rise where it meant the
reference's edge to be, so the reference crossed half the supply about 10 ps late, and the comparisons before
cp_en rose, with the pump off, already read -9.2 to -12.3 ps. The bench now aligns the crossing (commit
7e318eb). The comparisons before cp_en now read -2.4 to +0.9 ps and the error at the aligned edge 0.1, -6.2
and 0.2 ps; the settling run's first comparison, set at -100 ps, reads -74.4, -68.3 and -100.1 ps against
-82.8, -77.0 and -110.1 before, and its lock error 0.0366, 1.270 and 0.0002 ps against 0.0376, 1.247 and
0.0001. The spur is -64.5, -57.4 and -64.9 dBc and the agreement 7.0, 2.6 and 9.2%. The unstepped run's last
ten errors still move 1.0, 2.0 and 1.9 ps: after cp_en rises the error swings to -5.0, -12.2 and +3.0 ps over
seven to ten cycles and then returns through the loop's slow real pole, so the tail is the loop's own start,
not the bench's alignment (see the datasheet's loop section). This landing also measured how much CI's cost in
core-minutes moves with the machine's speed (see What CI runs).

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
- CI's cost: 275 to 318 core-minutes in this landing's four clean-clone runs against the 240 budgeted, and
  the loop bench at ss 33.8 to 37.3 against the 30 aimed at; of the whole, 69 to 73 are the three runs of the
  whole core on transistors. The machine's own speed moved by up to half over the same hours (see What CI
  runs).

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
runs at that corner. Beside it, an open run of the whole core on transistors measures its frequency at the
fit's lock point, and the whole core then starts in lock twice, at that point moved by the fit's residual
there over Kv, runs its pump for five reference cycles, and one of the two runs takes a 25 ps step of the
reference. The loop model makes its own response to the same step, and the run without the step gives the spur
and the power. The whole loop on transistors is `make whole-loop`, and its recorded figures are in the
datasheet.

CI aims at 30 minutes on 8 cores, 240 core-minutes, and must stay under 60. Each bench has a budget in
core-minutes for the three corners together, and prints its own cost (`core_minutes`, processor time of the
bench and every process it waited for) at every corner. The loop bench also prints the cost of its settling
run and of its three runs of the whole core on transistors (the open run and the two runs in lock), each the
processor time of those ngspice runs alone, and the transistor runs have a budget line of their own. The
measured column is from the clean-clone run of commit 7e318eb, and the last column from the previous
landing's last clean-clone run (commit 5590e8f).

| Bench | Runs a corner | Budget, three corners | Measured, tt + ss + ff | Previous landing |
|---|---|---|---|---|
| `osc` | range search (1 to 3 points), 48 oscillator points, Kv, each on to a complete fb period, 4 processes | 48 | 15.8 + 15.4 + 15.4 = 46.6 | 42.4 |
| `edges` | range search and 4 oscillator points at each of 4 crossings and with doubled wires, range search and 6 drift points and the headroom point at each corner, each on to a complete fb period | 18 | **19.8** | 16.3 |
| `order` | range search and 6 oscillator points, bands 7 and 8 | 8 | 2.3 + 2.6 + 2.1 = 7.0 | 5.9 |
| `margin` | calibration, the pump at the trim, the converter pole, the open loop | 8 | **2.9 + 2.8 + 2.7 = 8.5** | 6.4 |
| `model` | 2 edge points and 4 range points, 15 at vmid, 6 to 12 more, the pole, noise and block runs, the model | 40 | **14.4 + 13.5 + 13.8 = 41.7** | 33.8 |
| `mismatch` | nominal band search and a six-point tuning curve, then 20 seeds, each retuned by short runs until one is within 1% of 4 GHz and then by a full run, 4 processes | 54 | **22.5 + 13.6 + 19.5 = 55.6** | 43.1 |
| `loop`, all but the transistor runs | calibration, the 700 ns settling run (6.0 + 6.1 + 6.2 of it), the model's step parameters with the pump through the detector and two ring points beside vmid | 30 | **11.5 + 11.1 + 11.1 = 33.7** | 28.6 |
| `loop`, transistor runs | one 24 ns open run and two 114 ns runs in lock of the whole core (two open runs before) | 32 | **23.5 + 22.7 + 24.5 = 70.7** | 62.8 |
| `logic` | Icarus reset test and 275 cases of the logic bench | 1 | 0.1 | 0.1 |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | 1 | not printed | not printed |
| all | | 240 | **284** (without the decks) | 239 |

The run ended SIGNOFF OPEN with exit 0 in 38 minutes, with nothing else running on the machine, and 56 of 72
rows passed, each of the others standing in `signoff/pending`. Two clean-clone runs of commit 71d5152, which
has the three transistor runs but not the reference's alignment, gave every figure the same as each other, in
44 minutes and 318 core-minutes and in 36 minutes and 275 core-minutes; against the previous landing's runs
only the loop bench's in-lock figures moved. Every bench cost more than in the previous landing's last run,
the ones that this landing does not change too: `osc` 1.10 to 1.55 times as much over the four runs, `model`
1.17 to 1.41 and `mismatch` 1.22 to 1.33. The machine itself was slower. One fixed ngspice run (the first
6 ns of the unstepped run in lock at tt, 1,239 time points, processor time), run alone on the otherwise idle
machine, took 28.6 s, then 38.4, 42.3 and 34.8 s within the next 35 minutes; 32.6 s before the first CI run
of 71d5152, 29.2 s after it, 34.1 s after the second and 42.0 s after the run of 7e318eb. The machine is a
virtual one, and its speed moves by up to half with what its host runs, so a cost in core-minutes is a cost
at that moment's speed. The previous landing's three runs of the same benches, 239, 278 and 296
core-minutes, moved with it. At the speed of the fastest of them (commit 5590e8f, 239 core-minutes, 62.8 of
them the four transistor runs), this landing's work would be about 234 core-minutes, since its three
transistor runs are 9% fewer simulated nanoseconds than the four and nothing else changed in what is run;
that is an estimate by count, not a run. A clean-clone run of commit 7d8ebcb, which adds these documents and
the pending list's new row to 7e318eb, gave every figure the same in 38 minutes and 290 core-minutes, with the
same 6 ns run at 37.8 s before it and 39.1 s after.

Every ngspice run of every bench first takes one of the machine's slots, one a core, and the loop bench's
runs are served first. signoff starts eight bench corners at a time, each with up to four ngspice processes,
and the slots keep the load near 8. Eight copies of that 6 ns run at once took 30.9 to 35.2 s each, against
28.6 s for one alone shortly before, but with the machine's own speed moving as much as that, the cost of
running side by side is not separated from it here.

The transistor runs take 4.8 to 5 Newton iterations a time point with the time step at its 5 ps limit, and
BSIM-CMG's evaluation is over 90% of their time. On the 6 ns run, abstol at 1 nA and vntol at 10 or 100 µV
left the iterations within 6% of the default's (run side by side outside CI), and reltol at 2e-3 cut them by
6%, which loosens the run and is not in. The whole unstepped run in lock at tt with abstol at 10 pA took 616 s
against 612 s at the default, with the same errors to 0.001 ps. A 10 ps limit or gear moved the ring's
frequency by 0.5% and cost more. None of these is in. The 16 ns hold before cp_en is needed at ss: there the
converter's amplifier and replica settle over about 8 ns from their solved operating point, vcp rising by 0.18
mV, and the ring's frequency falls 0.14% meanwhile, where at tt and ff it settles within 2 ns (the open run's
deck of the previous landing's CI run at ss, rerun outside CI with the converter's nodes probed).

The settling run at ss spent its time in Newton iterations, 7.3 a time point against 3.2 at tt with about
the same number of points. At -40 °C the currents of devices that are off converged slowly against the
default abstol of 1 pA; at 10 pA, a quarter of the pump's smallest leakage there, it takes 3.0 iterations a
point, and cost 6.1 core-minutes in this CI run against 17.1 two landings ago.

The longest chain is the loop bench at one corner: calibration, then the settling run beside the open run and
the two runs in lock. signoff started the loop bench at tt, ss and ff 10, 10 and 22 minutes into the run, and
the chain at ff, 15 minutes, ended it. By count, this run's 284 core-minutes on 4 cores would take about 71
minutes and on 2 cores about 142, over CI's 120-minute limit; at the fastest speed measured here, about 234
core-minutes, 59 and 117 minutes. So a 2-core machine lands a change only at this machine's best speed, and
not with the flow's bench added. The flow's bench, still to come, adds one ORFS run of the controller, which
runs beside the benches above; the longest chain stays the loop bench unless that flow takes longer than about
20 minutes.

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
