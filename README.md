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
sources. A bold figure misses its limit.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest covered frequency (GHz) | ≤ 3.5 | 2.933 | 2.939 | 2.517 | osc, schematic |
| Highest covered frequency (GHz) | ≥ 4.5 | 6.055 | 5.545 | 6.249 | osc, schematic |
| Adjacent-band overlap (%) | ≥ 20 | 82.8 | 71.0 | 91.2 | osc, schematic |
| Bandwidth over the three rates (MHz), least | ≥ 6 | 9.00 | 8.99 | 8.88 | model |
| Bandwidth over the three rates (MHz), largest | ≤ 15 | 9.25 | 9.77 | 8.97 | model |
| Phase margin (deg) | ≥ 55 | 67.0 | 65.3 | 65.4 | model |
| Integrated jitter, estimate (ps rms) | ≤ 4 | 3.19 | 3.65 | 3.07 | model, from .noise and impulse sensitivity |
| Lock time, worst case (µs) | ≤ 4 | 1.38 | 1.60 | 1.21 | model |
| Lock error at the PFD, last 20 cycles (ps) | ≤ 5 | 0.02 | 1.12 | 0.02 | loop, settling run, given only on a right transistor run |
| Reference spur (dBc) | ≤ -35 | -68.38 | -57.55 | -51.10 | loop, transistor run in lock |
| Power, all phases loaded (mW) | ≤ 20 | 8.71 | | | loop, transistor run in lock |
| Model against transistors after a step (%) | ≤ 20 | **20.21** | **56.27** | **67.51** | loop, transistor run and model |
| Adjacent phase spacing error, 20 seeds (ps) | ≤ 2.5 | **4.25** | **3.75** | **5.35** | mismatch, schematic |
| Lowest duty cycle, 20 seeds (%) | ≥ 45 | 47.60 | 47.63 | 47.70 | mismatch, schematic |
| Highest duty cycle, 20 seeds (%) | ≤ 55 | 51.87 | 51.78 | 52.42 | mismatch, schematic |

The lock error comes from the settling run, with the oscillator and dividers behavioural, and is given only
when the whole core on transistors counts right and corrects with the right sign after a phase step, which
it does at every corner. Spur and power come from the transistor run's last ten cycles, which hold lock at
every corner. The loop model's response to the step differs from the transistors' by more than 20% at every
corner, and its cause is not found yet. The jitter estimate meets its limit at every corner since the
converter was made 56 times wider, which costs 5.8 mW at tt, most of the power. The ring's share (2.3 to
2.9 ps) is still over its plan budget, and the 3 ps stretch is not met.

The whole loop on transistors locks from the preset at tt (`make whole-loop`: lock error 1.61 ps, spur
-69.6 dBc, 8.71 mW, settled 168 ns after cp_en rose). On the previous design it also locked at ff, and at ss
it had not settled when its 340 ns run ended. The datasheet, `doc/datasheet.rst`, gives every figure with its
run.

The `mismatch` bench runs the clock path with a fixed-seed threshold offset on every FinFET, twenty seeds a
corner, each retuned to 4.00 GHz. The duty cycle holds its limits, but each crossing moves by about 1 ps rms
against the plan's 0.4 ps, mostly from the ring's load devices and band legs, and the worst spacing error
misses at every corner.

With the clock path's wire loads doubled (`make doubled-wire`, outside CI) the top bands slow by 2 to 3% and
the bands still cover 3.5 to 4.5 GHz with the vmid targets at every corner, which CI also holds with four
rows of the `edges` bench. The loop bench then locks at tt (spur -51.3 dBc, against -68.4 with the normal
loads), corrects the wrong way in one cycle at ss, and stops at ff where a bias point does not converge;
the whole loop at tt had not settled by the end of its 340 ns run. The datasheet tabulates every row's margin
with the normal and the doubled loads, and the misses stand in `signoff/pending`.

Rows marked open stand in `signoff/pending` with their reasons, and so does every part of the specification
that is not built yet: the controller's ORFS flow and its slack and routing rows, the transistor loop at
N = 14 and 18, and the four planted faults.

## Commands

On a fresh machine with the ASAP7 kit, ngspice 45, Icarus Verilog, Verilator and `signoff` on the path:

```
make whole-loop     # main job: the whole transistor loop from the preset to lock at 4 GHz, typical corner
make test           # the test command: measurement and model tests, then signoff run on every row
```

`make whole-loop CORNER=ss` (or `ff`) runs the whole loop at another corner. `make loop` runs the loop bench
as CI does at the typical corner, `make osc` the oscillator bench, `make mismatch` the mismatch bench,
`make crossings` the oscillator and loop benches at the four crossings of the corners, and `make speed`
measures ngspice's speed on this kit. `make doubled-wire` reruns the `osc`, `loop`, `model` and `mismatch`
benches at every corner and the whole loop at tt with the clock path's wire loads doubled, then with every
wire load doubled, and `make tables` writes the datasheet's table of the margins' shifts from those runs.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine. Only its last
line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

## What CI runs

The whole transistor loop takes longer than the 30 minutes a corner that CI allows, so CI runs the
specification's two-run substitute in the `loop` bench. The settling run keeps the detector, pump, filter and
mux on transistors with the converter, ring and dividers behavioural, fitted to the oscillator bench at that
corner. Then the whole core on transistors starts in lock, runs its pump for five reference cycles, and takes
a 25 ps step of the reference, and the loop model runs from the same step for the agreement figure. The whole
loop on transistors is `make whole-loop`, and its recorded figures are in the datasheet.

| Bench | Runs a corner | Wall time a corner in CI's run, loaded 8-core machine |
|---|---|---|
| `osc` | 50 oscillator points, 3 ngspice processes | 36 to 43 minutes |
| `edges` | 4 oscillator points at one crossing, or at one corner with the clock path's wires doubled | 2 to 3 minutes |
| `loop` | calibration, 700 ns settling run, transistor run and the model's step parameters | 66 to 68 minutes |
| `model` | block runs, about 55 oscillator points and the noise runs, 4 processes, then the model | 41 to 46 minutes |
| `mismatch` | about 35 clock-path runs of 4 ns over twenty seeds, 4 processes | 35 to 48 minutes |
| `logic` | Icarus reset test and 111 cases of the logic bench, one run | under a minute |
| `pfd`, `pump`, `mux`, `divider`, `startup` | one deck each | under a minute |

A clean-clone run of `.ci/run` with an empty HOME took 86 minutes on this 8-core machine, with the machine
otherwise idle. signoff runs eight jobs at once, and it starts the `osc`, `model` and `mismatch` benches
first, so about 30 ngspice processes share the cores for the first 40 minutes and the three `loop` benches
start only when slots free. The `mismatch` bench takes about 35 minutes of one core a corner, more than the
20 minutes that it should, so it runs four seeds at once, each in its own folder with one ngspice thread.
CI's run took 86 minutes, against 83 before the mismatch bench and the four doubled-wire rows were added, and
the loop benches now start about 40 minutes in.
CI's aim of 30 minutes is not met. `make whole-loop` took about 70 minutes of one core a corner beside other
runs for its earlier 340 ns run, and its 700 ns run takes about twice that.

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
