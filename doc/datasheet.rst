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

The ring is a four-stage differential oscillator. Each delay cell has an NMOS input pair of 384 fins, a
tail on vcn, and a symmetric load made of a diode-connected PMOS beside a PMOS on vcp, with a cross-coupled
PMOS pair alongside. A 4-bit band code adds binary legs of 24, 48, 96 and 192 tail fins to the base's 432,
with their loads, so the stack stays three devices high and the legs switch gates only. Every device is
about eight times the first cut's, so that the crossings hold their spacing under mismatch.

The converter takes every current of the ring from iref, never from a diode on vdd. A degenerated NMOS pair
compares vtune with a vmid reference made as iref times a resistor and steers a fifth of the converter's
current, so the tail current rises with vtune and splits evenly at vmid whatever the temperature. The sum is
mirrored into the vcn diode through a 2-bit range field that scales it by 1, 1.2, 1.44 or 1.73, to cover
iref's 1/rscale spread and the process. A replica of one eighth of a cell, fully steered, and an
amplifier set vcp so that the replica's low level sits 0.345 V below vdd (iref times a resistor again), so
the ring's swing, and with it the frequency at a fixed current, holds over temperature and supply. The
references and the bias of the tuning currents pass through 200 ns RC filters against their noise, which are
bypassed while cp_en is low, from reset and through every calibration, so they settle inside the
controller's 200 ns wait. Eight D2S converters with 256-fin input pairs turn the ring nodes into CMOS clocks,
and each phase buffer, twice the first cut, drives four lane samplers and a 5 fF route. Phase 0 also clocks
the divider, and phases 1 to 7 carry an identical dummy of its input. The converter, ring, phase chains and
divider form one level, ``pll_clock``, which the core and the oscillator bench both use.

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
holds the pump off and applies the preset band and range for 50 cycles (200 ns), so the biases settle. It
then searches the range: with band 8 on vmid it counts each range code from 0 up and keeps the first that
reaches 7/8 of the band search's target, or range 3 once range 2 falls short. The band search follows from
the top bit, counting div2 edges in a 10-flop Johnson counter for 16 reference cycles after 4 cycles of
settling, and keeps the nearer of b and b + 1 to 8·N counts. Where it ends on band 15 with band 15 on vhi
still too slow, or on band 0 with band 0 on vlo still too fast, it steps the range once in that direction
and searches again. It counts 32 cycles on vlo and 32 on vhi, and the difference D sets
trim + 1 = round(C·N/D) (C = 36). The pump then starts, and lock is declared when two successive 32-cycle
windows count within ±1 of 16·N edges. If lock has not come 2 µs after cp_en rises, the controller
calibrates once more, and sets cal_fail if that calibration does not lock either. Loss of lock is disarmed at
the start of every calibration and armed again only on that calibration's lock. Calibration fails, holding
the pump off on vmid, when band 15 at range 3 is still too slow on vhi, band 0 at range 0 still too fast on
vlo, D is below 16, or the trim would leave its range.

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
   * - band, range, trim, ratio, sel
     - out
     - 4, 2, 5, 2, 2
     - to the ring, the converter, the pump, the divider (0: 14, 1: 16, 2: 18) and the mux (0: vctrl, 1: vlo,
       2: vmid, 3: vhi)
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
     - band [3:0], range [5:4]
     - 0x18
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
     - band [3:0], range [5:4]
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
manual mode band, range and trim come from registers 1 and 2 and the pump starts after the 50-cycle wait. The
Icarus reset test (``logic`` bench) asserts reset between clock edges and reads every output bit, and found
no unknown bit. Yosys (synth, generic cells) maps the module to 1635 cells with 185 flip-flops and no latch.

Results
-------

Every figure below comes from the schematic unless it is marked as from the model. The tables of the
oscillator, the drift rows, the crossings and the summary of the mismatch, model and loop benches come from the
``signoff run`` of a clean-clone ``.ci/run`` of this landing's circuits and benches (run folder
``build/signoff/octaphase``). The sections on the blocks, the loop's detail, the loop model by rate, the whole
loop and the doubled wire loads still give the first clock path's figures from the previous landings, and say
so. A bold figure misses its limit and stands in ``signoff/pending`` with its reason.

The corners are tt (0.70 V, 25 °C), ss (0.665 V, -40 °C, passives +20%) and ff (0.735 V, 85 °C, passives
-20%). At this supply the low-threshold devices run faster hot than cold, so slow is cold and fast is hot.

.. list-table::
   :header-rows: 1
   :widths: 46 14 13 13 14

   * - Figure (bench)
     - Limit
     - tt
     - ss
     - ff
   * - Bandwidth, least and largest over the rates (MHz, model)
     - 6 to 15
     - 8.17, 9.22
     - 9.24, 9.58
     - 8.43, 8.97
   * - Phase margin, least (deg, model)
     - at least 55
     - 66.9
     - 65.5
     - 65.3
   * - Jitter estimate, 10 kHz to 125 MHz (ps rms, model)
     - at most 4
     - **10.4**
     - **19.7**
     - **5.34**
   * - of which converter, ring, pump, filter resistor (ps)
     -
     - 10.2, 1.09, 1.65, 0.80
     - 19.4, 1.55, 2.59, 1.31
     - 5.04, 1.11, 1.28, 0.41
   * - Lock time, worst case (µs, model)
     - at most 4
     - 1.66
     - 1.90
     - 1.42
   * - Converter pole (MHz, model bench's block run)
     - above 200
     - 2664
     - 3380
     - 13220
   * - Lock error, last 20 cycles (ps, loop settling run)
     - at most 5
     - 0.17
     - stops
     - 0.03
   * - Spur (dBc) and power (mW), transistor run in lock (loop)
     - -35, 20
     - withheld
     - stops
     - -61.0, 16.9
   * - Model against transistors, step response (%, loop)
     - at most 20
     - 7.9
     - stops
     - 19.1
   * - Static phase offset and the core's offset from the fit (ps, %, loop)
     -
     - -10.7, +0.09
     - stops
     - +2.5, -0.01
   * - Worst spacing of 20 seeds (ps), crossing sigma (ps, mismatch)
     - at most 2.5
     - stops
     - stops
     - 1.41, 0.34
   * - Duty cycle over 20 seeds (%, mismatch)
     - 45 to 55
     - stops
     - stops
     - 48.12 to 50.15

At tt the transistor run in lock kept its last ten errors within 5.3 ps of their mean, over the 5 ps that
the bench asks before it gives the spur and the power, so it withholds them; a run outside CI, with the
vcp bleed at 40 instead of 80 µA, gave -54.2 dBc and 12.44 mW there. At ss the loop bench stops because the
control path's locked operating point does not converge at -40 °C without a first guess for the converter's iref input, and the
mismatch bench stops at tt and ss (a seed that runs more than three bands from the nominal one, and a ring
that did not start in its short run), since the converter's reference mirrors move a seed's frequency by
several percent. The converter's noise gives most of the jitter: each of its mirror stages adds 50 to 60
nV/√Hz referred to vtune at its currents.

Oscillator (``osc``, ``edges`` and ``order`` benches)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``osc`` bench runs the clock path (``pll_clock``) with four lane samplers on every phase. It feeds iref
through a copy of the core's bias split and first makes the controller's range search on band 8 at vmid
(range 0 up, the first that reaches 3.5 GHz at N = 16). At that range it runs every band at vtune = 0.15 V,
vmid (0.35 V) and vdd - 0.15 V, and Kv from 20 mV either side of vmid on the band nearest 4 GHz. Each point
holds vcn, vcp and the converter's inner nodes at their operating point through ideal switches for the first
0.3 ns (the FinFETs ignore ``.ic`` for their own charges), leaves out the first 1 ns, and takes the frequency
over five cycles or more up to 4.2 ns. A ring with fewer cycles is run again in a longer window, up to 24 ns,
and only a ring still short of five cycles there counts as dead. The bench fails if a straight-line fit of
vcn or vcp moves by more than 1 mV over a window.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Range picked by the range search
     -
     - 1
     - 1
     - 0
   * - Lowest covered frequency (GHz)
     - at most 3.5
     - 2.478
     - 2.182
     - 2.745
   * - Highest covered frequency (GHz)
     - at least 4.5
     - 5.482
     - 6.558
     - 5.191
   * - Least adjacent-band overlap (%)
     - at least 20
     - 86.8
     - 87.4
     - 78.5
   * - Band 0 at vmid (GHz)
     - at most 3.4 (project)
     - 2.960
     - 2.697
     - 3.057
   * - Band 15 at vmid (GHz)
     - at least 4.65 (project)
     - 4.738
     - 4.991
     - 4.753
   * - Kv near vmid (GHz/V)
     - 2.5 to 3.5 (project)
     - 3.35
     - **4.79**
     - **1.82**
   * - Largest band step (%)
     - at most 5 (project)
     - 4.98
     - **5.77**
     - 4.73
   * - Least band span (%)
     - at least 25 (project)
     - 29.9
     - 32.6
     - **19.1**

The ``edges`` bench makes the same range search and then runs band 0 at 0.15 V and vmid and band 15 at vmid
and vdd - 0.15 V alone, at the crossings of the corners and with the clock path's wires doubled.

.. list-table::
   :header-rows: 1
   :widths: 28 8 16 16 16 16

   * - Point
     - Range
     - band 0 at 0.15 V (≤ 3.5)
     - band 0 at vmid (≤ 3.4)
     - band 15 at vmid (≥ 4.65)
     - band 15 at vdd - 0.15 V (≥ 4.5)
   * - ss at 85 °C, 0.665 V
     - 1
     - 2.227
     - 2.607
     - **4.162**
     - 4.639
   * - ff at -40 °C, 0.735 V
     - 0
     - 2.399
     - 2.868
     - **4.528**
     - 5.424
   * - ss, passives -20%
     - 0
     - 2.766
     - **3.467**
     - **no oscillation**
     - **no oscillation**
   * - ff, passives +20%
     - 1
     - 2.400
     - 2.661
     - **4.135**
     - 4.529
   * - tt, clock-path wires doubled
     - 1
     - 2.475
     - 2.958
     - 4.715
     - 5.456
   * - ss, clock-path wires doubled
     - 1
     - 2.179
     - 2.694
     - 4.960
     - 6.521
   * - ff, clock-path wires doubled
     - 0
     - 2.744
     - 3.055
     - 4.736
     - 5.171

The bands span about 1.6 to 1 from band 0 to band 15 at vmid, and the range search can leave band 8 anywhere
within one range step of 1.2, so at four crossings band 15 on vmid falls short of 4.65 GHz, although the
controller's edge check steps the range up there. At ss with passives -20% band 15 gave no cycle in 22 ns at
range 0; that case is not understood yet.

At each corner as it stands, the ``edges`` bench also holds band 8 at vmid and the searched range while the
temperature runs over -40, 25 and 85 °C and, at the corner's temperature, while vdd runs over 0.665, 0.70
and 0.735 V, and runs band 15 at range 3 and vdd - 0.15 V, where the cell carries its largest current.

.. list-table::
   :header-rows: 1
   :widths: 46 14 13 13 14

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Band 8 at vmid, (highest - lowest) / lowest over -40 to 85 °C (%)
     - at most 6 (project)
     - 5.02
     - **10.77**
     - **6.39**
   * - Supply pushing, the larger of the two steps (%/%)
     - at most 1 (project)
     - 0.05
     - 0.52
     - 0.26
   * - Band 15 at range 3 and vdd - 0.15 V (GHz)
     - at least 4.5 (project)
     - 8.35
     - 10.63
     - 9.12

The ``order`` bench runs bands 7 and 8 alone at the three vtunes at the searched range, since the largest
leg alone sets them apart (a leg 3 drawn at the weight of leg 2 puts band 8 below band 7). Row
``band_order_78`` (at least 20%) gives 91.0% at tt, 92.3% at ss and 84.4% at ff.

Phases under mismatch (``mismatch`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this section are the first clock path's, from the previous landings, and were not rerun on
the iref-biased clock path; this landing's figures are in the summary under Results.

The ``mismatch`` bench runs the clock path of the ``osc`` bench (converter, ring, D2S, phase buffers, the
divider on phase 0 with its dummies on the other phases, and four lane samplers on every phase) with a
threshold offset on every FinFET. Each device's ``delvtrand`` is drawn from a normal distribution of sigma
15 mV for one fin, divided by the square root of its fin count, by a generator seeded with the seed and the
device's instance path, so a device keeps its offset when the netlist around it changes. The bench writes a
copy of each subcircuit for each instance to carry the offsets. The twenty seeds are 701 to 720, the same at
every corner. The drawn offsets, scaled back to one fin, have a sigma of 14.9 mV.

The bench first finds the band nearest 4 GHz at vmid on the circuit without offsets, measures Kv there from
20 mV either side of vmid, and tunes that circuit to 4.00 GHz. Each seed then takes a short run (2.6 ns) at
that vtune for its frequency, is retuned once by the nominal Kv, and its full run must lie within 0.2% of
4.00 GHz; one more retune by the secant of the two is allowed (two runs were enough for every seed at tt).
The full run is measured from 1 ns to 4 ns (twelve cycles): each spacing from a rise of phase k to the next
rise of phase k + 1 against 31.25 ps, cycle by cycle, and the duty cycle of every phase in every cycle.

On the first clock path the bench stopped at ss and ff before the seeds, since no band reached 4 GHz there.

.. list-table::
   :header-rows: 1
   :widths: 46 14 13 13 14

   * - Figure
     - Limit
     - tt
     - ss, 85 °C (previous)
     - ff, -40 °C (previous)
   * - Band, Kv (GHz/V) and vtune (V) at 4.00 GHz without offsets
     -
     - 4, 3.42, 0.355
     - 5, 2.26, 0.364
     - 6, 5.96, 0.345
   * - Largest spacing error without offsets (ps)
     -
     - 0.142
     - 0.080
     - 0.044
   * - Duty cycle without offsets (%)
     -
     - 49.70 to 49.73
     - 49.60 to 49.63
     - 50.20 to 50.22
   * - Largest spacing error, twenty seeds (ps)
     - at most 2.5
     - **4.19**
     - **3.75**
     - **5.35**
   * - Its seed, and the phase that the spacing starts from
     -
     - 701, 2
     - 701, 2
     - 701, 2
   * - Lowest duty cycle (%), its seed and phase
     - at least 45
     - 47.59, 701, 6
     - 47.63, 711, 3
     - 47.70, 701, 6
   * - Highest duty cycle (%), its seed and phase
     - at most 55
     - 51.87, 715, 0
     - 51.78, 715, 0
     - 52.42, 701, 2
   * - Spacing sigma about the seeds' mean (ps)
     -
     - 1.26
     - 1.32
     - 1.39
   * - Crossing sigma about the seeds' mean (ps)
     - 0.45 (plan)
     - 0.95
     - 0.97
     - 1.07
   * - Largest departure of a spacing's mean over the seeds from 31.25 ps
     -
     - 0.81
     - 0.93
     - 0.95

The duty cycle holds its limits at tt and held them at the previous corners. The spacing misses, and the row
stands in ``signoff/pending``. The spacing's mean over twenty seeds still carries about 0.3 ps of their random spread,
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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
     - 68.4
     - 47.9
   * - Pump up against down, vctrl 0.15 V to vdd - 0.15 V (%)
     - at most 5
     - 0.41
     - 1.17
     - 0.77
   * - Pump net charge a cycle with equal 40 ps pulses, vmid (fC)
     -
     - 0.076
     - 0.041
     - 0.030
   * - vtune's departure while the preset charges the filter (mV)
     - at most 2
     - 0.007
     - 0.007
     - 0.070
   * - Slowest bias to settle after power-up or a disturbance (ns)
     - at most 200
     - 83
     - 116
     - 55
   * - Divider periods of the wrong length at 7 GHz input, N = 14, 16, 18
     - 0
     - 0
     - 0
     - 0

The control path holds every row at the true corners. The ``startup`` deck steps vdd from 0 with every node
of the control path at 0 V, then pulls 50 µA from vbp, 5 µA from vtune and 100 µA from vpreset for 10 ns
each. The slowest is vpreset at ss. In the first landing's runs vbp slewed at 8.4 to 20 mV/ns, and its loop
kept 48° of phase margin or more in an AC run with the loop broken at the amplifier input, over the previous
corners, vctrl 0.2 to vdd - 0.15 V and trims 0 and 31.

Loop (``loop`` bench)
~~~~~~~~~~~~~~~~~~~~~

The figures in this section are the first clock path's, from the previous landings, and were not rerun on
the iref-biased clock path; this landing's figures are in the summary under Results.

CI runs the specification's two-run substitute, since the whole loop takes longer than CI allows (see
Simulation cost). Every run starts from the calibration that the controller would make at that corner, done
by the bench from oscillator runs: the band search at vmid, the edge check of band 15 on vhi or band 0 on vlo
where the search ends there, then the gain count between vlo and vhi and the trim. A calibration that the
controller would fail stops the bench with its reason. Every run starts from the control path's solved
operating point, with the supplies in the ``.ic`` set, and the bench checks vbp, the mux bias, vpreset, vctrl
and the filter's middle node against that point just before cp_en rises. Under ``uic`` the FinFETs take
their starting charge from 0 V rather than from the ``.ic`` values, so a node held only by device capacitance
jumps at the first time step. The transistor runs therefore hold every node of the solved state through
ideal switches for the first 3 ns, which open before the first reference edge.

The settling run keeps the detector, pump, filter and mux on transistors. The converter, ring and dividers
are a behavioural oscillator fitted at vlo, vmid and vhi of the chosen band (a quadratic in vtune). The pump
is held off for 24 ns with the preset closed and vmid on the mux, and the reference is delayed so that fb
leads ref by 100 ps when cp_en rises (R7). The run goes on for 400 ns after that, and is made again at 700 ns
where its error has not stayed within 5 ps of its final mean for 30 cycles before the end, since a band 1%
off 4 GHz leaves an overdamped tail of about 600 ns.

Beside it, two runs of the whole core on transistors start together from the same state in lock: the fit's
lock point (vctrl and the filter's middle node where the fitted oscillator runs at 4 GHz), no phase error,
and the control path at its operating point there. The pump starts after 16 ns and runs for five reference
cycles, which carry the charge that its idle stack nodes give up. Then the reference of one run steps 25 ps
later, and both go on for 18 cycles. The stepped run's error less the unstepped run's, cycle by cycle, is the
transistors' step response. The loop model starts from the filter voltages and the two runs' errors at the
step and makes its own response the same way, and the agreement is the rms difference of the two responses
over the rms of the transistors'. Comparing trajectories instead would also measure the fitted oscillator's
offset from the core and the static phase offset, which the bench prints beside it. The stepped run also
gives the count of ring cycles in each fb period and checks that the filter's charge, C1 v(mid) +
C2 v(vctrl), moves the right way in every cycle after the step with 5 ps of error or more. The lock error is
given only when the count is right and no correction has the wrong sign, and spur and power only when every
error of the last 10 cycles lies within 5 ps of their mean.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (run)
     - Limit
     - tt
   * - Band and trim chosen (calibration)
     -
     - 4, 13
   * - Largest bias departure before cp_en rises, mV (all three runs)
     - at most 10 (project)
     - 0.08
   * - PFD error when cp_en rises, ps (settling)
     - -100 set
     - -84.3
   * - Lock error, last 20 cycles, ps (settling)
     - at most 5
     - 0.38
   * - Settling time to within 5 ps, ns (settling, 400 ns run)
     -
     - 184
   * - Core with the pump off against the fit, % (transistor)
     - at most 0.2 (project)
     - +0.033
   * - Static phase offset, last 10 cycles, ps (unstepped transistor run)
     -
     - -2.0
   * - Ring cycles in each fb period (stepped transistor run)
     - 16
     - 16
   * - Cycles after the step with the wrong correction (stepped transistor run)
     - 0 (project)
     - 0 of 7
   * - Error at the step, ps (stepped transistor run)
     -
     - -30.7
   * - First cycle of the transistors' step response, ps
     - -25 set
     - -24.8
   * - Model against transistors, step responses over 19 cycles, %
     - at most 20
     - 4.56
   * - Largest error about the mean, last 10 cycles, ps (stepped transistor run)
     - 5 for spur and power
     - 2.14
   * - Reference spur, dBc (stepped transistor run)
     - at most -35
     - -66.0
   * - Supply power, all phases loaded, mW (stepped transistor run)
     - at most 20
     - 8.71
   * - Output frequency over the last 10 cycles, GHz (stepped transistor run)
     -
     - 3.9997

At ss and ff the bench stops at the calibration, as the controller would: at ss band 15 on vhi runs at
1.95 GHz (62 counts against 128) and at ff band 0 on vlo at 7.39 GHz (236 against 128). Its rows stand in
``signoff/pending`` until the clock path covers the range there.

Agreement by superposition replaces the trajectory comparison of the previous landings, which gave 20.2% at
tt (and 56.3% and 67.5% at the old ss and ff corners). At tt the core ran 0.033% above the fit, 1.3 ps of
phase a reference cycle, and the static offset moved the trajectory by a few picoseconds more, neither of
which belongs to the loop's response. The power is the whole core's, 5.8 mW of it in the converter (see
Jitter).

Margin at N = 16 (``margin`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this section are the first clock path's, from the previous landings, and were not rerun on
the iref-biased clock path; this landing's figures are in the summary under Results.

The ``margin`` bench repeats the calibration at N = 16, measures the pump's current at the trim it sets and
the converter's pole at that band, reads R, C1 and C2 from the filter as drawn, and takes the open loop
through the model's analysis (``octaphase_model margin``) with the converter's pole and half a reference
period of delay. At tt it gives band 4, trim 13, Kv 3.18 GHz/V, Icp 28.5 µA, 8.84 MHz and 67.3° (row
``phase_margin_n16``, at least 55°). At ss and ff it stops at the calibration, as the ``loop`` bench does. It
takes a few core-minutes a corner, so a fault in the filter moves a model row without the whole ``model``
bench.

Loop model (``model`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this section are the first clock path's, from the previous landings, and were not rerun on
the iref-biased clock path; this landing's figures are in the summary under Results.

The ``model`` bench measures, at its corner, the taps and the preset leg, each pump code's up and down
current and the leakage, the PFD's minimum pulse and delay, and band 0 on vlo and band 15 on vhi. Where
band 15 on vhi cannot reach the target of N = 18, or band 0 on vlo stays above that of N = 14, the
controller's calibration fails at that rate and the bench stops there with the reason. Otherwise it goes on
to every band at vmid, vlo and vhi for the two bands nearest each rate's target count, the converter's pole
with the ring running, and the noise runs at the band of N = 16. Each other band takes the curve of the
nearest fully measured band, scaled to its own vmid frequency. It writes them to ``model_params.txt`` and
runs the loop model on them, with the Verilated controller calibrating at each rate.

At ss the bench stops on band 15 on vhi (1.95 GHz, 62 counts against 144 at N = 18) and at ff on band 0 on
vlo (7.39 GHz, 236 against 112 at N = 14). The ss and ff columns below are the previous landing's CI run at
ss, 85 °C and ff, -40 °C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss, 85 °C (previous)
     - ff, -40 °C (previous)
   * - Bandwidth, least over the three rates (MHz)
     - at least 6
     - 8.61
     - 8.99
     - 8.88
   * - Bandwidth, largest over the three rates (MHz)
     - at most 15
     - 8.97
     - 9.77
     - 8.97
   * - Phase margin, least (deg)
     - at least 55
     - 67.2
     - 65.3
     - 65.4
   * - Damping at N = 16
     - at least 0.707 (plan)
     - 1.29
     - 1.60
     - 1.03
   * - Icp·Kv/N after trim, against nominal
     -
     - 0.98 to 1.02
     - 0.87 to 0.95
     - 1.24 to 1.25
   * - Band and trim at N = 14, 16, 18
     -
     - 1/13, 4/13, 7/13
     - 2/20, 5/21, 9/20
     - 2/7, 6/7, 10/7
   * - Lock time, worst case (us)
     - at most 4
     - 1.36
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
     - ss, 85 °C (previous)
     - ff, -40 °C (previous)
   * - ring (ps rms)
     - 0.9 (plan)
     - 2.54
     - 2.91
     - 2.33
   * - pump (ps rms)
     - 1.2 (plan)
     - 1.41
     - 1.84
     - 1.19
   * - filter resistor (ps rms)
     - 1.0 (plan)
     - 0.73
     - 0.57
     - 1.00
   * - converter, mux and bias (ps rms)
     - 2.0 (plan)
     - 1.08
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
noise in scratch runs. The total meets the 4 ps limit at tt and met it at the previous corners, but not
the 3 ps stretch.
That costs about 5.8 mW at tt, well over the plan's 0.8 mW for the control path, and is the largest
power of the product. The ring's share is still over its 0.9 ps budget at 0.76 mA. Scaling the ring up would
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

The figures in this section are the first clock path's, from the previous landings, and were not rerun on
the iref-biased clock path; this landing's figures are in the summary under Results.

``make whole-loop`` runs the whole core on transistors from the preset: the bench does the controller's
calibration from oscillator runs, holds the pump off for 24 ns with the preset closed, puts fb 100 ps ahead of
ref when cp_en rises, and runs 700 ns more (340 ns in every run recorded here). It starts from the control
path's solved operating point with the supplies in the ``.ic`` set, checks the biases before cp_en rises, and
gives its lock error, spur and power only when every error of its last 20 cycles lies within 5 ps of their
mean.

Every run in this section was made before the corners moved, so its ss is at 85 °C and its ff at -40 °C, the
crossings of the other diagonal now. On this clock path the whole loop cannot lock at the true ss and ff
corners, where the calibration fails. The table gives four runs of it. The first three ran on the previous
design, before the converter was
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
shows the stepped transistor run's PFD error, the step response of the transistors and of the loop model, and
vctrl. The solved state is held for the first 3 ns, cp_en rises at 16 ns, and after five cycles with the
pump running the reference steps 25 ps later. The two responses start at -24.8 ps and differ by 4.6% of the
transistors' rms over 19 cycles.

The tuning curves of all bands at tt (``doc/plots/tuning_tt.png``, made by ``doc/plots/make_plots.py`` from
the osc bench's band table) are below.

.. image:: plots/tuning_tt.png


Doubled wire loads (``make doubled-wire``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this section are the first clock path's, from the previous landings, and were not rerun on
the iref-biased clock path; this landing's figures are in the summary under Results.

Nothing analog is drawn on this kit, so doubled wire loads on the clock path stand in for its layout. The
runs of ``make doubled-wire`` below were made before the corners moved, so their ss is at 85 °C and their ff at
-40 °C; the rerun at the true corners is not made yet (``signoff/pending``). CI's ``edges`` rows with doubled
wires run at the true corners and are in the oscillator section. The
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

CI's cost is kept to a budget of core-minutes for each bench, with each bench's measured cost at every
corner, in the README's table.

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
     - re-derived for 0.665 V: a three-device stack with the legs switching gates, and a converter biased
       from iref, with a degenerated pair for the tuning current, a 2-bit range field and a replica that
       holds the ring's swing at 0.345 V, since at this supply a bias from diodes on vdd follows temperature
       and supply exponentially
   * - PFD reset
     - about 375 ps through six gates (section 3-2)
     - 40 to 80 ps target, since the pump's switches turn on in a few picoseconds here
