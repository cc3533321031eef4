# Octaphase

Octaphase is the eight-phase receive clock of a four-lane, quarter-rate serial receiver at 14, 16 or 18 Gb/s
on ASAP7. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14, 16 or 18 to 3.5,
4.0 or 4.5 GHz, on the kit's low-threshold FinFETs at 0.7 V ±5% from -40 to 85 °C. The oscillator is a
four-stage differential ring whose delay cells have a symmetric PMOS load (a diode-connected device beside a
vcp-controlled one) and a cross-coupled PMOS pair, banded by a 4-bit code of binary-weighted legs that switch
gates. A converter turns the filter voltage into the ring's two control voltages, vcn rising and vcp falling
with it. Each of the eight phases (31.25 ps apart at 4 GHz) is made single-ended and buffered to four lane
samplers and a 5 fF route. A SystemVerilog controller presets the filter, searches the band, trims the pump
to the measured oscillator gain and watches lock.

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
layout. Every figure in the table comes from the `signoff run` of a clean-clone `.ci/run` of this landing's
sources. A bold figure misses its limit, and "stops" names a bench that stopped before the figure, with its
reason in `signoff/pending`.

The corners are tt (0.70 V, 25 °C), ss (0.665 V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives
-20%). At this supply the low-threshold devices run faster hot, so slow is cold and fast is hot.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.933 | 0.446 | **7.272** | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 6.055 | **2.159** | 12.25 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 82.8 | 97.7 | 43.8 | osc, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 8.61 | stops | stops | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 8.97 | stops | stops | model |
| Phase margin (deg) | ≥ 55 | 67.2 | stops | stops | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 | 3.19 | stops | stops | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.36 | stops | stops | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.38 | stops | stops | loop, settling run, given only on a right transistor run |
| Reference spur (dBc) | ≤ -35 | -66.0 | stops | stops | loop, transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 | 8.71 | | | loop, transistor run in lock |
| Model against transistors, step response (%) | ≤ 20 | 4.56 | stops | stops | loop, two transistor runs and the model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | **4.19** | stops | stops | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 47.59 | stops | stops | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 51.87 | stops | stops | mismatch, schematic |

At tt the loop locks and meets every row but the phase spacing. At the true corners the clock path does not
cover 3.5 to 4.5 GHz: its converter takes the ring's offset current from diode stacks on vdd, which follow
temperature and supply exponentially near threshold, so at ss the bands run 0.45 to 2.16 GHz and at ff 7.27
to 12.25 GHz. Every bench that needs a band near 4 GHz (model, margin, mismatch, loop) then stops where the
controller's own calibration would fail, and says so. The clock path is to be biased from iref, with a range
field on the converter, and until then those rows stand in `signoff/pending`. The first corners, ss at 85 °C
and ff at -40 °C, are now crossing rows of the `edges` bench, where the band range is met.

The loop model's agreement is taken on the response to the step: two transistor runs start together from
the same state, one with the 25 ps step and one without, and their difference is the transistors' response.
The model makes its response the same way. At tt the two agree within 4.6%. The previous landing compared
trajectories and gave 20.2% there, because a trajectory also carries the fitted oscillator's offset from the
core (+0.033% in this run) and the static phase offset (-2.0 ps), which the bench now prints beside it.

The whole loop on transistors locked from the preset at tt on this clock path (`make whole-loop`, previous
landing: lock error 1.61 ps, spur -69.6 dBc, 8.71 mW, settled 168 ns after cp_en rose). The datasheet,
`doc/datasheet.rst`, gives every figure with its run.

Rows marked open stand in `signoff/pending` with their reasons, and so does every part of the specification
that is not built yet: the controller's ORFS flow and its slack and routing rows, the transistor loop at
N = 14 and 18, the four planted faults, and the clock path biased from iref.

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
bench and every process it waited for) at every corner. The measured column is from this landing's
clean-clone run, and the last column from an earlier one.

| Bench | Runs a corner | Budget, three corners | Measured, tt + ss + ff | Earlier run |
|---|---|---|---|---|
| `osc` | 50 oscillator points, slow rings again in a longer window, 4 processes | 60 | 12.5 + 23.1 + 14.5 = 50.1 | **70.6** |
| `edges` | 4 oscillator points, at each of 4 crossings and with doubled wires at each corner | 18 | 8.5 | 11.8 |
| `order` | 6 oscillator points, bands 7 and 8 | 9 | 1.4 + 2.8 + 1.7 = 5.9 | 6.7 |
| `margin` | calibration (about 7 points), the pump at the trim, the converter pole, the open loop | 12 | 1.8 + 1.5 + 1.4 = 4.8 | 5.2 |
| `model` | 2 edge points, then 16 at vmid, 6 to 12 more, the pole, noise and block runs, the model, 4 processes | 45 | 11.1 + 2.0 + 1.5 = 14.6 | 22.2 |
| `mismatch` | nominal search and Kv, then 20 seeds of a short and a full run, 4 processes | 36 | 13.6 + 0.1 + 1.5 = 15.3 | 20.9 |
| `loop` | calibration, a 400 ns settling run beside two 110 ns transistor runs, the model's step parameters | 48 | 24.4 + 1.7 + 1.5 = 27.7 | 43.0 |
| `logic` | Icarus reset test and 111 cases of the logic bench | 2 | under 0.1 | under 0.1 |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | 10 | 1.9 (pfd and divider logs) | 3.3 (wall time) |
| all | | 240 | 129 | 184 |

The `edges` bench's seven runs are the four crossings (ss at 85 °C, ff at -40 °C, ss with passives -20%, ff
with passives +20%) and the clock path's wires doubled at each corner. The loop bench's ngspice runs go at
the normal priority and every other bench's at nice 10, since the loop bench is the longest chain of runs
that wait for each other; that changes no figure.

The clean-clone run of `.ci/run` with an empty HOME of this landing took 18 minutes on this 8-core machine,
otherwise idle (1081 s, of which `signoff run` took 1045 s), for 129 core-minutes in all. An earlier clean-clone
run of the same benches, which gave the same figures in every row compared (oscillator, edges, order,
margin, model, mismatch and loop), took 25 minutes and 184 core-minutes
on the same machine an hour before, every bench slower in about the same proportion, so a bench's processor
time varies by half between runs here. In that run the `osc` bench missed its budget: at ss every point runs
at 0.45 to 2.2 GHz and needs the longer window. By the larger count, not by a run, a 4-core machine would
take about 50 minutes (184 core-minutes over four cores, with the loop bench's chain of about 20 minutes
inside it), and a 2-core one about 95.

These costs hold while the `model`, `margin`, `mismatch` and `loop` benches stop at ss and ff. Once the
clock path covers 4 GHz there, those benches run whole at all three corners, about 75 core-minutes more a
corner by their costs at tt, some 330 core-minutes in all, or by the same count about 45 minutes on 8 cores,
85 on 4 and over 120 on 2.
The budgets will have to be drawn again with that clock path.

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
