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

RESULTS_TABLE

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

BENCH_COST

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
