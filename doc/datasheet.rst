Octaphase datasheet
===================

Octaphase multiplies a 250 MHz reference by N = 14, 16 or 18 and delivers eight clock phases at 3.5, 4.0 or
4.5 GHz to the four lanes of a quarter-rate receiver. It runs from 0.7 V ±5% over -40 to 85 °C on ASAP7's
low-threshold FinFETs. This edition covers the analog core as schematics, the controller's RTL and the loop
model, at 4 GHz (N = 16) on transistors and at all three rates in the model. Every figure names the bench
that made it. The transistor figures come from schematic simulation in ngspice 45 with BSIM-CMG, and the
bandwidth, phase margin, lock time and jitter come from the loop model fed by block runs at the same corner.
Nothing here is extracted from a layout.

Operation
---------

The ring is a four-stage differential oscillator. Each delay cell has an NMOS input pair of 48 fins, a tail
on vcn, and a symmetric load made of a diode-connected PMOS beside a PMOS on vcp, with a cross-coupled PMOS
pair alongside. A 4-bit band code adds legs of weight 1, 2, 4 and 8 to the tail and to all three loads at
once. The legs switch gates only, so the stack stays three devices high. The converter turns vtune into vcn,
which rises, and vcp, which falls, so one filter voltage moves both the tail current and the load. It draws
about 8.3 mA at tt, far more than its levels need, because its channel noise referred to vtune falls only as
the square root of its current, and every branch is 56 times as wide as the levels alone would set. Eight D2S
converters with 64-fin input pairs turn the ring nodes into CMOS clocks, and each phase buffer drives four
lane samplers and a 5 fF route. Phase 0 also clocks the divider, and phases 1 to 7 carry an identical dummy
of its input. The converter, ring, phase chains and divider form one level, ``pll_clock``, which the core
and the oscillator bench both use.

The divider is a TSPC /2 followed by a TSPC /7, /8 or /9 counter. The PFD is a pair of resettable
flip-flops with a reset delay against dead zone. The charge pump is switched at the sources of its current
devices and gives (trim + 1) × 2 µA from iref. A replica unit and an amplifier with a 28 µA tail set the up
sources' bias so that up matches down at the filter voltage, and the pump's enable gates only the switch
drivers, so starting the pump leaves its bias alone. The filter is R = 10 kΩ in series with C1 = 12 pF, with
C2 = 0.25 pF across, all on chip. The mux picks vtune from vctrl or from taps at 0.25, 0.35 and 0.45 V made
as iref times resistors, and a separate leg charges the filter to vmid through the preset switches.

Controller
----------

``octaphase_ctrl`` runs on the reference. After reset release it closes the preset, puts vmid on the mux,
holds the pump off and applies the preset band for 16 cycles. It then searches the band from the top bit,
counting div2 edges in a 10-flop Johnson counter for 16 reference cycles after 4 cycles of settling, and
keeps the nearer of b and b + 1 to 8·N counts. It counts 32 cycles on vlo and 32 on vhi, and the difference D
sets trim + 1 = round(C·N/D) (C = 36). The pump then starts, at reference edge 200 after reset release, and
lock is declared when two successive 32-cycle windows count within ±1 of 16·N edges, at edge 268 at the
earliest (1.07 µs). Loss of lock is disarmed at the start of every calibration and armed again only on that
calibration's lock, so a rate change with auto_relock set cannot restart calibration over and over.
Calibration fails, holding the pump off on vmid, when band 15 is still too slow on vhi, band 0 still too
fast on vlo, D is below 16, or the trim would leave its range.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 64

   * - Port
     - Dir
     - Width
     - Meaning
   * - clk, rst_n
     - in
     - 1
     - reference clock; reset, asserted asynchronously and released synchronously
   * - div2
     - in
     - 1
     - the divider's /2 output, which clocks only the Johnson counter
   * - reg_addr, reg_wdata, reg_we
     - in
     - 3, 8, 1
     - register write port
   * - reg_rdata
     - out
     - 8
     - register read data, combinational from reg_addr
   * - band, trim, ratio, sel
     - out
     - 4, 5, 2, 2
     - to the ring, the pump, the divider (0: 14, 1: 16, 2: 18) and the mux (0: vctrl, 1: vlo, 2: vmid, 3: vhi)
   * - cp_en, preset, lock, lol, cal_fail
     - out
     - 1
     - pump enable, filter preset, status

.. list-table::
   :header-rows: 1
   :widths: 8 20 52 20

   * - Addr
     - Register
     - Fields
     - Reset
   * - 0
     - control
     - enable [0], manual [1], auto_relock [2], rate [5:4]
     - 0x15
   * - 1
     - band_preset
     - [3:0]
     - 8
   * - 2
     - trim_preset
     - [4:0]
     - 14
   * - 3
     - command
     - recalibrate [0], clear_lol [1], self-clearing
     -
   * - 4
     - status (read only)
     - lock [0], lol [1], cal_fail [2], busy [3]
     -
   * - 5
     - band (read only)
     - [3:0]
     -
   * - 6
     - gain_count (read only)
     - D, saturating at 255
     - 0
   * - 7
     - gain_constant
     - C
     - 36

A write to the rate field restarts calibration only when the rate changes, and rate code 3 is ignored. In
manual mode band and trim come from registers 1 and 2 and the pump starts 16 cycles after the preset. The
Icarus reset test (``logic`` bench) asserts reset between clock edges and reads every output bit, and found
no unknown bit. Yosys maps the module to 1471 cells with 169 flip-flops and no latch.

Results
-------

Every figure below comes from the schematic unless it is marked as from the model, and from the
``signoff run`` of a clean-clone ``.ci/run`` of this landing's sources (run folder ``build/signoff/octaphase``)
unless it is marked otherwise. A bold figure misses its limit and stands
in ``signoff/pending`` with its reason.

Oscillator (``osc`` and ``edges`` benches)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``osc`` bench runs the clock path (``pll_clock``) with four lane samplers on every phase, every band at
vtune = 0.15 V, vmid (0.35 V) and vdd - 0.15 V, and Kv from 20 mV either side of vmid on the band nearest
4 GHz. Each point starts with the converter's outputs at their operating point, leaves out the first 1 ns,
and takes the frequency over ten cycles or more, and the bench fails if vcn or vcp moves by more than 1 mV
over that window.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lowest covered frequency (GHz)
     - at most 3.5
     - 2.933
     - 2.939
     - 2.517
   * - Highest covered frequency (GHz)
     - at least 4.5
     - 6.055
     - 5.545
     - 6.249
   * - Least adjacent-band overlap (%)
     - at least 20
     - 82.8
     - 71.0
     - 91.2
   * - Band 0 at vmid (GHz)
     - at most 3.4 (project)
     - 3.352
     - 3.220
     - 3.162
   * - Band 15 at vmid (GHz)
     - at least 4.65 (project)
     - 5.368
     - 5.158
     - 5.054
   * - Kv near vmid (GHz/V)
     - 2.5 to 3.5 (project)
     - 3.42
     - **2.25**
     - **5.93**
   * - Largest band step (%)
     - at most 5 (project)
     - **5.05**
     - **5.23**
     - 4.95
   * - Least band span (%)
     - at least 25 (project)
     - 25.1
     - **16.1**
     - 43.9
   * - Band nearest 4 GHz at vmid, and its frequency (GHz)
     - 
     - 4, 3.983
     - 5, 3.962
     - 6, 4.021

The ``edges`` bench runs bands 0 and 15 alone at the crossings of the corners, where process and
temperature, or process and passives, add up.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Crossing
     - band 0 at 0.15 V (≤ 3.5)
     - band 0 at vmid (≤ 3.4)
     - band 15 at vmid (≥ 4.65)
     - band 15 at vdd - 0.15 V (≥ 4.5)
   * - ff, 85 °C, 0.665 V
     - **5.05**
     - **5.42**
     - 8.63
     - 9.08
   * - ss, -40 °C
     - bench stops
     - bench stops
     - bench stops
     - bench stops
   * - ss, passives -20%
     - 2.95
     - 3.23
     - 5.21
     - 5.60
   * - ff, passives +20%
     - 2.51
     - 3.16
     - 5.01
     - 6.19

At ss and -40 °C band 0 at 0.15 V gives only two cycles in the bench's window, fewer than the ten it needs,
so the bench stops there. The crossings at ff hot and ss cold miss, which is the temperature
inversion of the low-threshold devices added to the process corner (see the design failure notes).

At tt with band 4 at vmid (3.98 GHz) the ring draws 0.76 mA and the rest of the phase chain 3.27 mA, from a
scratch run of the first landing, not from CI.

Phases under mismatch (``mismatch`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``mismatch`` bench runs the clock path of the ``osc`` bench (converter, ring, D2S, phase buffers, the
divider on phase 0 with its dummies on the other phases, and four lane samplers on every phase) with a
threshold offset on every FinFET. Each device's ``delvtrand`` is drawn from a normal distribution of sigma
15 mV for one fin, divided by the square root of its fin count, by a generator seeded with the seed and the
device's instance path, so a device keeps its offset when the netlist around it changes. The bench writes a
copy of each subcircuit for each instance to carry the offsets. The twenty seeds are 701 to 720, the same at
every corner. The drawn offsets, scaled back to one fin, have a sigma of 14.9 mV.

The bench first finds the band nearest 4 GHz at vmid on the circuit without offsets, measures Kv there from
20 mV either side of vmid, and tunes that circuit to 4.00 GHz. Each seed then starts from that vtune and is
retuned by vtune until it runs within 0.2% of 4.00 GHz (at most three runs at any corner). Its last run is
measured from 1 ns to 4 ns (twelve cycles): each spacing from a rise of phase k to the next rise of phase
k + 1 against 31.25 ps, cycle by cycle, and the duty cycle of every phase in every cycle.

.. list-table::
   :header-rows: 1
   :widths: 46 14 13 13 14

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Band, Kv (GHz/V) and vtune (V) at 4.00 GHz without offsets
     -
     - 4, 3.44, 0.353
     - 5, 2.26, 0.364
     - 6, 5.96, 0.345
   * - Largest spacing error without offsets (ps)
     -
     - 0.067
     - 0.080
     - 0.044
   * - Duty cycle without offsets (%)
     -
     - 49.71 to 49.73
     - 49.60 to 49.63
     - 50.20 to 50.22
   * - Largest spacing error, twenty seeds (ps)
     - at most 2.5
     - **4.25**
     - **3.75**
     - **5.35**
   * - Its seed, and the phase that the spacing starts from
     -
     - 701, 2
     - 701, 2
     - 701, 2
   * - Lowest duty cycle (%), its seed and phase
     - at least 45
     - 47.60, 701, 6
     - 47.63, 711, 3
     - 47.70, 701, 6
   * - Highest duty cycle (%), its seed and phase
     - at most 55
     - 51.87, 715, 0
     - 51.78, 715, 0
     - 52.42, 701, 2
   * - Spacing sigma about the seeds' mean (ps)
     -
     - 1.27
     - 1.32
     - 1.39
   * - Crossing sigma about the seeds' mean (ps)
     - 0.4 (plan)
     - 0.95
     - 0.97
     - 1.07
   * - Largest departure of a spacing's mean over the seeds from 31.25 ps
     -
     - 0.86
     - 0.93
     - 0.95

The duty cycle holds its limits at every corner. The spacing misses at every corner, and the row stands in
``signoff/pending``. The spacing's mean over twenty seeds still carries about 0.3 ps of their random spread,
so the last row is mostly that spread; the circuit's own systematic error is the run without offsets, under
0.1 ps. Seed 701 gives the worst spacing at every corner, since the seeds draw the same offsets at each.

The plan's budget took the input pairs alone (0.4 ps a crossing for 48 fins in the ring and 64 in the D2S).
To find where the rest comes from, the tt circuit was run with offsets on one group of devices at a time,
four seeds each (scratch runs with the bench's own functions at the nominal vtune, not part of CI):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Devices with offsets
     - Crossing (ps rms)
     - Spacing (ps rms)
   * - Ring input pairs (48 fins)
     - 0.35
     - 0.35
   * - Ring base loads: diode, vcp and cross-coupled devices (20 fins each)
     - 0.74
     - 0.91
   * - Ring band legs (tail and loads of the enabled legs, 2 to 14 fins)
     - 0.53
     - 0.57
   * - Ring tails
     - 0.16
     - 0.22
   * - D2S input pairs (64 fins)
     - 0.27
     - 0.43
   * - D2S mirrors (22 fins)
     - 0.22
     - 0.33
   * - D2S inverters (6 and 4 fins)
     - 0.37
     - 0.60
   * - Phase buffers (six seeds)
     - 0.16
     - 0.27

The ring's loads give twice the input pairs' share. Each side has three load devices of 20 fins, and the
enabled legs' loads of 2 to 14 fins, against one input device of 48 fins. The plan's budget for the pairs
is met, but the loads were left out of it.

Blocks (``pfd``, ``pump``, ``mux``, ``divider`` and ``startup`` decks)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit (project)
     - tt
     - ss
     - ff
   * - PFD pulse with ref and fb together (ps)
     - 40 to 80
     - 56.8
     - 74.5
     - 44.0
   * - Pump up against down, vctrl 0.15 V to vdd - 0.15 V (%)
     - at most 5
     - 0.41
     - 0.64
     - 0.25
   * - Pump net charge a cycle with equal 40 ps pulses, vmid (fC)
     -
     - 0.076
     - 0.102
     - 0.173
   * - vtune's departure while the preset charges the filter (mV)
     - at most 2
     - 0.023
     - 0.044
     - 0.060
   * - Slowest bias to settle after power-up or a disturbance (ns)
     - at most 200
     - 83
     - 133
     - 49
   * - Divider periods of the wrong length at 7 GHz input, N = 14, 16, 18
     - 0
     - 0
     - 0
     - 0

The ``startup`` deck steps vdd from 0 with every node of the control path at 0 V, then pulls 50 µA from vbp,
5 µA from vtune and 100 µA from vpreset for 10 ns each. The slowest is vpreset at ss. vbp slews at 8.4 to
20 mV/ns, and its loop keeps 48° of phase margin or more from an AC run with the loop broken at the amplifier
input, over the corners, vctrl 0.2 to vdd - 0.15 V and trims 0 and 31. Run once by hand at ss with -40 °C
and at ff with 85 °C and 0.665 V, the deck gave 57 and 117 ns.

Loop (``loop`` bench)
~~~~~~~~~~~~~~~~~~~~~

CI runs the specification's two-run substitute, since the whole loop takes longer than CI allows (see
Simulation cost). Both runs start from the calibration that the controller would make at that corner, done
by the bench from oscillator runs: the band search at vmid, then the gain count between vlo and vhi and the
trim. Every run starts from the control path's solved operating point, with the supplies in the ``.ic`` set,
and the bench checks vbp, the mux bias, vpreset, vctrl and the filter's middle node against that point just
before cp_en rises. Under ``uic`` the FinFETs take their starting charge from 0 V rather than from the ``.ic``
values, so a node held only by device capacitance jumps at the first time step. The transistor runs therefore
hold every node of the solved state through ideal switches for the first 3 ns, which open before the first
reference edge.

The settling run keeps the detector, pump, filter and mux on transistors. The converter, ring and dividers
are a behavioural oscillator fitted at vlo, vmid and vhi of the chosen band (a quadratic in vtune). The pump
is held off for 24 ns with the preset closed and vmid on the mux, and the reference is delayed so that fb
leads ref by 100 ps when cp_en rises (R7). The run goes on for 700 ns after that, because at ss the band
sits 1% below 4 GHz and the error's overdamped tail takes about 600 ns to come within the lock band.

The transistor run is the whole core on transistors, started at the settling run's final filter voltages
and its mean phase error, with the control path at its operating point there. The pump starts after 16 ns
and runs for five reference cycles, which carry the charge that its idle stack nodes give up. Then the
reference steps 25 ps later, and the bench follows the response for 18 cycles. It counts the ring cycles in
each fb period, checks that the filter's charge, C1 v(mid) + C2 v(vctrl), moves the right way in every cycle
after the step with 5 ps of error or more, and runs the loop model from the error and filter voltages at the
step for the agreement figure. The lock error is given only when the count is right and no correction has
the wrong sign, and spur and power only when every error of the last 10 cycles lies within 5 ps of their
mean.

.. list-table::
   :header-rows: 1
   :widths: 44 16 13 13 14

   * - Figure (run)
     - Limit
     - tt
     - ss
     - ff
   * - Band and trim chosen (calibration)
     -
     - 4, 13
     - 5, 20
     - 6, 7
   * - Largest bias departure before cp_en rises, mV (both runs)
     - at most 10 (project)
     - 0.08
     - 0.30
     - 0.12
   * - PFD error when cp_en rises, ps (settling)
     - -100 set
     - -84.2
     - -89.1
     - -110
   * - Lock error, last 20 cycles, ps (settling)
     - at most 5
     - 0.02
     - 1.12
     - 0.02
   * - Settling time to within 5 ps, ns (settling)
     -
     - 196
     - 540
     - 248
   * - Core with the pump off against the fit, % (transistor)
     - at most 0.2 (project)
     - 0.032
     - 0.061
     - 0.060
   * - Ring cycles in each fb period (transistor)
     - 16
     - 16
     - 16
     - 16
   * - Cycles after the step with the wrong correction (transistor)
     - 0 (project)
     - 0 of 7
     - 0 of 18
     - 0 of 15
   * - Error at the step, ps (transistor)
     -
     - -31.5
     - -47.8
     - -16.3
   * - Largest error about the mean, last 10 cycles, ps (transistor)
     - 5 for spur and power
     - 2.07
     - 4.81
     - 0.69
   * - Model against transistors after the step, % (transistor and model)
     - at most 20
     - **20.21**
     - **56.27**
     - **67.51**
   * - Reference spur, dBc (transistor)
     - at most -35
     - -68.38
     - -57.55
     - -51.10
   * - Supply power, all phases loaded, mW (transistor)
     - at most 20
     - 8.71
     - 6.96
     - 10.67
   * - Output frequency over the last 10 cycles, GHz (transistor)
     -
     - 3.9997
     - 3.9991
     - 4.0002

Every transistor run now holds the lock window in its last cycles, so spur and power are given at every
corner. The power is the whole core's, 5.8 mW of it in the converter (see Jitter). The model's agreement
misses at every corner. At ss the transistor error falls from -47.8 to -30 ps in the first five cycles after
the step and is still at -13 ps after 18, while the model returns to 0 within 12 cycles. At ff the step
leaves only 16 ps of error, so small differences weigh heavily against its rms. The cause of the slower
transistor tail is not found yet, and the row stands in ``signoff/pending``.

Loop model (``model`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench measures, at its corner, the taps and the preset leg, each pump code's up and down
current and the leakage, the PFD's minimum pulse and delay, the converter's pole with the ring running, and
the ring's frequency at vtune = 0.15, 0.25, 0.35, 0.45 and vdd - 0.15 V for the bands that the search can end
on at each rate (with their neighbours), and at vmid for every band. It writes them to ``model_params.txt``
and runs the loop model on them, with the Verilated controller calibrating at each rate.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Bandwidth, least over the three rates (MHz)
     - at least 6
     - 9.00
     - 8.99
     - 8.88
   * - Bandwidth, largest over the three rates (MHz)
     - at most 15
     - 9.25
     - 9.77
     - 8.97
   * - Phase margin, least (deg)
     - at least 55
     - 67.0
     - 65.3
     - 65.4
   * - Damping at N = 16
     - at least 0.707 (plan)
     - 1.30
     - 1.60
     - 1.03
   * - Icp·Kv/N after trim, against nominal
     -
     - 1.02 to 1.05
     - 0.87 to 0.95
     - 1.24 to 1.25
   * - Band and trim at N = 14, 16, 18
     -
     - 1/13, 4/13, 7/13
     - 2/20, 5/21, 9/20
     - 2/7, 6/7, 10/7
   * - Lock time, worst case (us)
     - at most 4
     - 1.38
     - 1.60
     - 1.21

The loop-gain figure is Icp·Kv/N against the plan's nominal 30 µA · 3 GHz/V / 16, without R. Since iref
follows 1/rscale, the pump runs 25% high at ff and 17% low at ss by design, and R cancels that, so the
bandwidth stays at 8.9 to 9.8 MHz at every corner. The bandwidth is the open loop's unity-gain frequency and the phase margin includes the converter's pole and
half a reference period of sampling delay. The lock time is the worst of 162 cases: reset release from every
preset band at each rate, and every rate change with auto_relock, each over a sweep of initial phases.

Jitter is an estimate, not a simulation of noise in time: ``.noise`` of the blocks at their bias points, with
BSIM-CMG's default flicker coefficients since the kit sets none, and the ring's impulse sensitivity from 30
charge kicks in one transient, shaped by the model's closed loop at N = 16 and integrated from 10 kHz to
125 MHz at 4 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - Limit
     - tt
     - ss
     - ff
   * - ring (ps rms)
     - 1.5 (plan)
     - 2.53
     - 2.91
     - 2.33
   * - pump (ps rms)
     - 1.2 (plan)
     - 1.43
     - 1.84
     - 1.19
   * - filter resistor (ps rms)
     - 1.0 (plan)
     - 0.73
     - 0.57
     - 1.00
   * - converter, mux and bias (ps rms)
     - 1.0 (plan)
     - 1.09
     - 1.04
     - 1.25
   * - PFD and divider (ps rms)
     - 0.5 (plan)
     - 0.10
     - 0.14
     - 0.06
   * - D2S and phase buffers (ps rms)
     - 0.5 (plan)
     - 0.07
     - 0.09
     - 0.08
   * - Total, estimate (ps rms)
     - at most 4 (stretch 3)
     - 3.19
     - 3.65
     - 3.07

The converter's share came down from 12.3 to 13.2 ps to 1.0 to 1.3 ps when every branch was made 56 times
wider at the same ratios and its diode stack as wide as the offset device it drives (see the design failure
notes). About 0.6 to 0.9 ps of that line is the mux's transmission gates, by a per-device split of that
noise in scratch runs. The total meets the 4 ps limit at every corner but not the 3 ps stretch.
That costs about 5.8 mW at tt, well over the plan's 0.8 mW for the control path, and is the largest
power of the product. The ring's share is still over its 1.5 ps budget at 0.76 mA. Scaling the ring up would
lower both the ring's share and the converter current needed, and is the next step for the power.

Logic (``logic`` bench)
~~~~~~~~~~~~~~~~~~~~~~~

The self-checking bench closes the controller's loops around the loop model with a parameter set typed from
the plan's figures (``tests/cases/model/logic_parameters.txt``, not a measurement). It runs 111 cases: a
normal start at each rate from every preset band, rate changes with auto_relock over a sweep of initial
phases, each ``cal_fail`` condition including a calibration that cannot succeed, loss of lock and recovery,
a drift of ±8% after lock, and the search at band 0 and band 15. It reported no failure, and the Icarus reset
test found no unknown output.

Whole loop on transistors (``make whole-loop``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make whole-loop`` runs the whole core on transistors from the preset: the bench does the controller's
calibration from oscillator runs, holds the pump off for 24 ns with the preset closed, puts fb 100 ps ahead of
ref when cp_en rises, and runs 700 ns more (340 ns in every run recorded here). It starts from the control
path's solved operating point with the supplies in the ``.ic`` set, checks the biases before cp_en rises, and
gives its lock error, spur and power only when every error of its last 20 cycles lies within 5 ps of their
mean.

The table gives four runs of it. The first three ran on the previous design, before the converter was
widened for its noise (same levels, same oscillator figures to four digits) and before the transistor runs
held their solved state for the first 3 ns. The last ran on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - tt, design as it stands
   * - Band and trim chosen
     - 4, 13
     - 5, 20
     - 6, 7
     - 4, 13
   * - PFD error when cp_en rises (ps)
     - -96.5
     - -86.5
     - -110.5
     - -112.5
   * - Settling time to within 5 ps (ns)
     - 164
     - not settled
     - 228
     - 168
   * - Lock error, last 20 cycles (ps)
     - 1.61
     - **19.1, not in lock**
     - 1.86
     - 1.61
   * - Reference spur (dBc)
     - -69.2
     - not given
     - -57.5
     - -69.6
   * - Supply power, all phases loaded (mW)
     - 2.98
     - not given
     - 4.26
     - 8.71
   * - Output frequency, last 20 cycles (GHz)
     - 4.0001
     - not given
     - 3.9998
     - 4.0001

The whole loop locks from the preset at tt and ff. At ss it follows the settling run's trajectory closely
(245 ps at 88 ns and 46 ps at 348 ns, against 250 and 43 ps in the loop bench's 400 ns settling run of
the previous design), but the band there sits 1%
below 4 GHz and the overdamped tail needs about 600 ns, so the 340 ns run ends 46 ps from lock and falling
by 12% every 20 ns. A run long enough for ss takes about twice the time of these runs (about 70 minutes of
one core each on a loaded machine) and was not made. The loop bench's settling run now runs 700 ns for the
same reason, and so does ``make whole-loop``.

.. image:: plots/whole_lock_tt.png

The plot (``doc/plots/whole_lock_tt.png``, made by ``doc/plots/make_plots.py`` from the last run of the
table) shows the PFD error at each reference edge and vctrl of that run.

.. image:: plots/lock_tt.png

The plot (``doc/plots/lock_tt.png``, made by ``doc/plots/make_plots.py`` from the loop bench's run at tt)
shows that transistor run with the loop model's prediction from the step. The solved state is held for the
first 3 ns, cp_en rises at 16 ns, and after five cycles with the pump running the reference steps 25 ps
later. The transistor error falls a little more slowly than the model's and overshoots less (1.5 ps against
4.0 ps after 17 cycles), which gives the 20.2% of the agreement row.

The tuning curves of all bands at tt (``doc/plots/tuning_tt.png``, made by ``doc/plots/make_plots.py`` from
the osc bench's band table) are below.

.. image:: plots/tuning_tt.png


Doubled wire loads (``make doubled-wire``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nothing analog is drawn on this kit, so doubled wire loads on the clock path stand in for its layout. The
parameter ``clkwire`` multiplies the 0.15 fF of every local net in the delay cells, the D2S and the phase
buffers, and the 5 fF route of each phase, and leaves every other block as it is. ``make doubled-wire`` runs
the ``osc``, ``loop``, ``model`` and ``mismatch`` benches at every corner and the whole loop at tt with
``clkwire = 2``, then the same with every wire load of the design doubled (``wire = 2``) for comparison.
CI holds the band range with the clock path's wires doubled at every corner through four rows of the
``edges`` bench (``range_low_doubled_wires``, ``band0_vmid_doubled_wires``, ``band15_vmid_doubled_wires``
and ``range_high_doubled_wires``).

The table below is written by ``doc/tables/doubled_wire.py`` (``make tables``) from CI's run folder and the
folders of ``make doubled-wire``. Each margin is in the row's unit and positive where the row is met, and the
shift is the margin with the clock path's wires doubled less the normal one. A blank cell is a run that was
not made or gave no figure (see below).

.. include:: tables/doubled_wire.rst

Doubling the clock path's wires slows the top bands by 2 to 3% (band 15 at vmid 5.368 to 5.237 GHz at tt,
5.158 to 5.009 at ss) and band 0 by under 1%, so the bands still cover 3.5 to 4.5 GHz with both vmid targets
at every corner. The band nearest 4 GHz at vmid moves up by one at tt and ss (band 5 at 4.052 GHz at tt).
The model's bandwidth, phase margin, lock time and jitter move by under 4%, since the trim follows the
oscillator gain that the bench measures at each corner.

The loop bench with the clock path's wires doubled (run folder ``build/signoff/clkwire2``):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Band and trim chosen
     - 5, 13
     - 6, 20
     - bench stopped
   * - Lock error, last 20 cycles, ps (settling)
     - 0.21
     - not given
     -
   * - Settling time to within 5 ps, ns (settling)
     - 432
     - 500
     -
   * - Core with the pump off against the fit, %
     - 0.100
     - 0.035
     -
   * - Ring cycles in each fb period
     - 16
     - 16
     -
   * - Cycles after the step with the wrong correction
     - 0 of 16
     - **1 of 8**
     -
   * - Model against transistors after the step, %
     - **52.2**
     - 19.3
     -
   * - Reference spur, dBc
     - -51.3
     - not given
     -
   * - Supply power, mW
     - 8.76
     -
     -

At ss the transistor core corrected the wrong way in one of eight cycles after the step, so the bench gives
no lock error, spur or power there. At ff the bench stopped before its transistor run, because the control
path's operating point at the locked filter voltage (0.356 V) did not converge; that point is solved with no
first guess, unlike the preset state. Both stand in ``signoff/pending`` with their figures, and their causes
are not found yet.

``make whole-loop`` at tt with the clock path's wires doubled (run folder
``build/signoff/wholeloop_clkwire2``) chose band 5 (4.052 GHz at vmid) and trim 13. In its 340 ns run the PFD
error fell from -250 ps to -15 ps with no overshoot, by about a quarter every 24 ns at the end, but it had not
held within 5 ps for 20 cycles when the run ended (9.7 ps about a mean of -19.9 ps), so no lock error, spur or
power is given. This is the overdamped tail of a band 1.3% off 4 GHz, the same as the ss run of the previous
design. The bench's run is now 700 ns long, as the settling run is, and that longer run was not made.

With the clock path's wires doubled the ``mismatch`` bench (run folder ``build/signoff/clkwire2_rerun``, a
second run of the target's mismatch benches, since the first was stopped to leave CI's run its cores) gives
a worst spacing error of 4.40, 4.22 and 5.46 ps at tt, ss and ff and a duty cycle of 47.49 to 52.35%, so the
duty still holds and the spacing misses as with the normal loads. The crossing sigma stays near 1 ps.

With every wire load of the design doubled (``wire = 2``, run folder ``build/signoff/wire2``) the ``osc``
bench gives the same figures as with the clock path's wires alone doubled, to within 0.1% at every corner,
so the oscillator's shift comes from the clock path's own wires. The ``model`` and ``mismatch`` benches
with every wire doubled were run at tt only (run folder ``build/signoff/wire2_rerun``) and give the same as
with the clock path's wires doubled to within 2% (jitter 3.25 against 3.19 ps, spacing error 4.40 ps, duty
47.49 to 51.73%). The ``loop`` bench and the whole loop with every wire doubled, and the ``model`` and
``mismatch`` benches at ss and ff, were not run (see ``signoff/pending``).

Simulation cost
---------------

ngspice's cost was measured before the blocks were sized and again on the finished core. Each figure is
wall-clock seconds for one simulated nanosecond at tt on one core, method trap, with the maximum step given.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16

   * - Deck (run)
     - FinFETs
     - 5 ps step
     - 1 ps step
   * - First-guess ring of four with eight D2S loads (scratch ``speed.sp``, idle machine)
     - 492
     - 5.65 s/ns
     - 19.7 s/ns
   * - Core-sized deck: first-guess ring, D2S, buffers, lane samplers and divider (scratch, idle machine)
     - 694
     - 7.4 s/ns
     - 19.4 s/ns
   * - Finished ring with converter, D2S, buffers, samplers and band drivers (``make speed``, ``ring_*``)
     - 554
     - 5.4 s/ns
     - 27.6 s/ns
   * - Finished core with lane samplers, and 60 more in the bit drivers (``make speed``, ``core_*``)
     - 876
     - 12.0 s/ns
     - 40.9 s/ns

The two ``make speed`` rows were taken while CI's own run of every bench shared the 8 cores (load near 10),
so they read high; the scratch rows were taken with the machine otherwise idle. BSIM-CMG's evaluation takes
over 90% of the time, at 5 to 6 Newton iterations a time point.

The whole loop needs about 400 ns of simulated time at a 5 ps step: a 24 ns hold, the settling from 100 ps of
phase error and the band's offset from 4 GHz (240 ns at tt), and 20 reference cycles of held lock, plus the
open-loop run that sets the reference delay. At 7.4 to 12 s/ns that is 50 to 80 minutes a corner, over the 30
minutes that CI allows. CI therefore runs the two-run substitute in the ``loop`` bench, and the whole loop is
``make whole-loop``.

Changes from the source design
------------------------------

The ring, its symmetric and cross-coupled loads and the up/down converter come from the 0.18 µm, 3.3 V design
described in *Design of a Low-Voltage Wide-Range PLL for the Standard Mobile Imaging Architecture (SMIA)*
(Yonsei University, M.S. thesis, 2005). What changed, and why:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Source design
     - Octaphase
   * - Reference
     - 6 to 27 MHz crystal, prescaled to 1 MHz (section 3-3-2)
     - 250 MHz, so the loop can be 10 MHz wide and lock in about 2 µs
   * - Divide ratios
     - 32, 256, 768, 1024 (section 3-1)
     - 14, 16, 18 from a TSPC /2 and a /7 to /9 counter, for 3.5 to 4.5 GHz
   * - Filter
     - off chip, R = 2.07 kΩ, C1 = 14.7 nF, C2 = 1.47 nF (section 3-3-2)
     - on chip, R = 10 kΩ, C1 = 12 pF, C2 = 0.25 pF, sized for damping of at least 0.94 over the corners
   * - Pump
     - 68 to 85 µA with a feedback amplifier for matching (section 3-3-2)
     - 2 to 64 µA in 2 µA steps, trimmed per band to hold the loop gain
   * - Bands
     - one curve, 600 to 870 MHz/V across supplies (section 3-4)
     - 16 bands by binary-weighted legs, Kv near 3 GHz/V, so vtune's window covers only a fraction of the range
   * - Load stack and converter
     - 3.3 V, with the converter extending Vcon and Vconb (section 3-4)
     - re-derived for 0.665 V: a three-device stack with the legs switching gates, and a converter whose
       outputs stay 50 mV inside the rails at ss
   * - PFD reset
     - about 375 ps through six gates (section 3-2)
     - 40 to 80 ps target, since the pump's switches turn on in a few picoseconds here
