# Octaphase

Octaphase is the eight-phase receive clock of a four-lane, quarter-rate serial receiver at 14, 16 or 18 Gb/s
on ASAP7. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14, 16 or 18 to 3.5,
4.0 or 4.5 GHz, on the kit's low-threshold FinFETs at 0.7 V ±5% from -40 to 85 °C. The oscillator is a
four-stage differential ring whose delay cells have a symmetric PMOS load (a diode-connected device beside a
vcp-controlled one) and a cross-coupled PMOS pair, banded by a 4-bit code of binary-weighted legs that switch
gates. A converter turns the filter voltage into the ring's two control voltages, vcn rising and vcp falling
with it. Each of the eight phases (31.25 ps apart at 4 GHz) is made single-ended and buffered to four lane
samplers and a 5 fF route.

```
 ref ─►┌─────┐ up/dn ┌────┐      ┌────────┐ vctrl ┌─────┐ vtune ┌───────────┐ vcn,vcp ┌──────┐  8 ┌──────┐ ┌────────┐
       │ PFD ├──────►│ CP ├─────►│ filter ├──────►│ mux ├──────►│ converter ├────────►│ ring ├═══►│ D2S  ├►│ buffer ├─► ph[7:0]
  fb ─►└─────┘       └─▲──┘      └───▲────┘       └──▲──┘       └───────────┘         └──▲───┘    └──────┘ └───┬────┘
   ▲                   │trim         │preset         │sel: vctrl, vlo, vmid, vhi         │band                 │ ph0
   └──── TSPC /7,/8,/9 ◄──────────── TSPC /2 ◄─────────────────────────────────────────────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, simulated as a schematic with junction
areas and estimated wire loads (ASAP7 has no analog layout here). The controller logic, the loop model and
the mismatch bench are not built yet; `signoff/pending` lists them.

## Results

Figures from the schematic at the three corners (tt 0.70 V 25 °C; ss 0.665 V 85 °C, passives +20%; ff
0.735 V -40 °C, passives -20%), all from CI's `signoff run` of this landing; the datasheet names each bench.
No figure comes from a layout or from the loop model, which is not built yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest covered frequency | ≤ 3.5 GHz | 2.933 | 2.935 | 2.515 | osc |
| Highest covered frequency | ≥ 4.5 GHz | 6.054 | 5.541 | 6.247 | osc |
| Adjacent-band overlap | ≥ 20% | 82.7 | 71.0 | 90.8 | osc |
| Lock error at the PFD, last 20 cycles | ≤ 5 ps | 0.626 | 13.8 (open) | 0.534 | loop, settling run |
| Reference spur | ≤ -35 dBc | -39.1 | -41.9 | -35.7 | loop, transistor run |
| Power, all phases loaded | ≤ 20 mW | 2.93 | | | loop, transistor run |
| Bandwidth, phase margin, jitter, lock time | | not built | | | model |
| Phase spacing and duty with mismatch | | not built | | | mismatch |
| Logic bench, reset, slack, routing | | not built | | | logic, flow |

Rows marked open, and every row not built, stand in `signoff/pending` with their reasons. Two findings of
this landing stand there too and matter more than the table: the whole loop on transistors (`make
whole-loop`) does not lock at tt, and in the ten-cycle transistor run of the substitute vctrl moves the wrong
way in most cycles. The same control path locks a behavioural oscillator, so the lock figure above comes
from that settling run alone, and the spur and power come from a transistor run that is not in lock.

## Commands

On a fresh machine with the ASAP7 kit, ngspice 45 and `signoff` on the path:

```
make whole-loop     # main job: the whole transistor loop locked at 4 GHz, typical corner, with its figures
make test           # the test command: measurement tool tests, then signoff run on every row
```

`make loop` runs the loop bench as CI does at the typical corner, `make osc` the oscillator bench, and
`make speed` measures ngspice's speed on this kit.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine. Only its last
line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

## What CI runs

The whole transistor loop takes longer than the 30 minutes a corner that CI allows (see the simulation cost
table in `doc/datasheet.rst`), so CI runs the specification's two-run substitute in the `loop` bench. The
settling run keeps the detector, pump, filter and mux on transistors with the converter, ring and dividers
behavioural, fitted to the oscillator bench at that corner. Then ten reference cycles of the whole core on
transistors, started in lock, show the right divide count and a correction of the right sign. Each figure
names its run in `doc/datasheet.rst`. The whole loop on transistors is `make whole-loop`, and its recorded
figures are in the datasheet.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the levels above (`ring`, `pll_core`) |
| `benches/` | the bench script (`bench.py`), block decks, bring-up models in `behavioural/` |
| `tools/` | C++ measurement code and its tests |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, design failure notes, plots |
| `tests/cases/` | the project's own test inputs |
