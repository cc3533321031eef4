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
layout. Every figure comes from the `signoff run` of a clean-clone `.ci/run` of this landing's sources. A bold
figure misses its limit.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.933 | 2.935 | 2.518 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 6.055 | 5.543 | 6.249 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 82.8 | 70.9 | 91.2 | osc, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 9.00 | 8.95 | 8.87 | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 9.24 | 9.29 | 8.96 | model |
| Phase margin (deg) | ≥ 55 | 66.8 | 65.6 | 65.2 | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 | **12.8** | **13.7** | **12.6** | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.37 | 1.60 | 1.21 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.43 | **14.1** | 0.57 | loop, settling run, given only on a right transistor run |
| Reference spur (dBc) | ≤ -35 | -54.15 | -56.19 | not given | loop, transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 | 2.98 | | | loop, transistor run in lock |
| Model against transistors after a step (%) | ≤ 20 | 19.95 | **54.95** | 11.57 | loop, transistor run and model |

The lock error comes from the settling run, with the oscillator and dividers behavioural, and is given only
when the whole core on transistors counts right and corrects with the right sign after a phase step, which
it does at every corner. At ss the settling run has not settled after 400 ns, since Kv there is 2.2 GHz/V
against 3.4 at tt. At ff the transistor core drifts out of lock before its step, because it runs 0.29% below
the fitted oscillator at the same vtune, so it gives no spur there. The jitter estimate is dominated by the
converter's noise (12.5 ps of 12.8 at tt). Whole-loop lock on transistors from the preset (`make whole-loop`)
has not finished on this design yet. The datasheet, `doc/datasheet.rst`, gives every figure with its run.


Rows marked open stand in `signoff/pending` with their reasons, and so does every part of the specification
that is not built yet: the mismatch bench, the doubled-wire rerun, the controller's ORFS flow and its slack
and routing rows, the transistor loop at N = 14 and 18, and the four planted faults.

## Commands

On a fresh machine with the ASAP7 kit, ngspice 45, Icarus Verilog, Verilator and `signoff` on the path:

```
make whole-loop     # main job: the whole transistor loop from the preset to lock at 4 GHz, typical corner
make test           # the test command: measurement and model tests, then signoff run on every row
```

`make whole-loop CORNER=ss` (or `ff`) runs the whole loop at another corner. `make loop` runs the loop bench
as CI does at the typical corner, `make osc` the oscillator bench, `make crossings` the oscillator and loop
benches at the four crossings of the corners, and `make speed` measures ngspice's speed on this kit.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine. Only its last
line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

## What CI runs

The whole transistor loop takes longer than the 30 minutes a corner that CI allows, so CI runs the
specification's two-run substitute in the `loop` bench. The settling run keeps the detector, pump, filter and
mux on transistors with the converter, ring and dividers behavioural, fitted to the oscillator bench at that
corner. Then the whole core on transistors starts in lock, runs its pump for five reference cycles, and takes
a 25 ps step of the reference, and the loop model runs from the same step for the agreement figure. The whole
loop on transistors is `make whole-loop`, and its recorded figures are in the datasheet.

| Bench | Runs a corner | Wall time a corner, loaded 8-core machine |
|---|---|---|
| `osc` | 50 oscillator points, 3 ngspice processes | about 15 minutes |
| `edges` | 4 oscillator points at one crossing | about 4 minutes |
| `loop` | calibration, settling run, transistor run and the model's step parameters | about 45 minutes |
| `model` | block runs, about 55 oscillator points and the noise runs, 4 processes, then the model | about 17 minutes |
| `logic` | Icarus reset test and 111 cases of the logic bench, one run | under a minute |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | under 2 minutes |

A clean-clone run of `.ci/run` with an empty HOME took 79 minutes on this 8-core machine. signoff
runs eight jobs at once, so about 20 ngspice processes share the cores for the first 40 minutes, and the
last loop bench starts when the first of the others ends. CI's aim of 30 minutes is not met.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the levels above (`ring`, `pll_clock`, `pll_core`) |
| `rtl/` | the controller `octaphase_ctrl` and its Icarus tests |
| `model/` | the event-driven C++ loop model, its tests and the self-checking logic bench |
| `benches/` | the bench script (`bench.py`) with its benches, block decks, bring-up models in `behavioural/` |
| `tools/` | C++ measurement code and its tests |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plots |
| `tests/cases/` | the project's own test inputs |
