Octaphase datasheet
===================

Octaphase multiplies a 250 MHz reference by N = 14, 16 or 18 and delivers eight clock phases at 3.5, 4.0 or
4.5 GHz to the four lanes of a quarter-rate receiver. It runs from 0.7 V ±5% over -40 to 85 °C on ASAP7's
low-threshold FinFETs. This edition of the datasheet covers the analog core as first-cut schematics at 4 GHz
(N = 16). Every figure names the run that made it, and all of them come from schematic simulation in ngspice
45 with BSIM-CMG; nothing here is extracted from a layout, and no figure comes from the loop model, which is
not built yet.

Operation
---------

The ring is a four-stage differential oscillator. Each delay cell has an NMOS input pair of 48 fins, a tail
on vcn, and a symmetric load made of a diode-connected PMOS beside a PMOS on vcp, with a cross-coupled PMOS
pair alongside. A 4-bit band code adds legs of weight 1, 2, 4 and 8 to the tail and to all three loads at
once. The legs switch gates only, so the stack stays three devices high. The converter turns vtune into vcn,
which rises, and vcp, which falls, so one filter voltage moves both the tail current and the load. Eight D2S
converters with 64-fin input pairs turn the ring nodes into CMOS clocks, and each phase buffer drives four
lane samplers and a 5 fF route. Phase 0 also clocks the divider, and phases 1 to 7 carry an identical dummy
of its input.

The divider is a TSPC /2 followed by a TSPC /7, /8 or /9 counter. The PFD is a pair of resettable
flip-flops with a reset delay against dead zone. The charge pump is switched at the sources of its current
devices and gives (trim + 1) × 2 µA from iref. The filter is R = 10 kΩ in series with C1 = 12 pF, with
C2 = 0.25 pF across, all on chip. The mux picks vtune from vctrl or from taps at 0.25, 0.35 and 0.45 V made
as iref times resistors, and a separate leg charges the filter to vmid through the preset switches.

Start-up and calibration
------------------------

At reset release the controller closes the preset, puts vmid on the mux, holds the pump off and searches the
band by counting div2 edges over 16 reference cycles for each trial, from the top bit, then keeps the nearer
of b and b + 1. It then counts 32 cycles with vlo and 32 with vhi. The difference D is proportional to Kv,
and trim + 1 = round(C·N/D) (C = 36) holds the loop gain at every rate and band. Then the preset opens, the
mux selects vctrl and the pump starts. Calibration fails when band 15 is still too slow with vhi, band 0 still
too fast with vlo, D is below 16, or the trim would leave its range.

Loss-of-lock detection is disarmed at the start of every calibration and armed again only when that
calibration's lock is declared. Otherwise a rate change with auto_relock set can pull in a few nanoseconds of
phase error, shift the first 32-cycle window by more than 4 counts, and restart calibration over and over.

The controller itself is not built yet. The loop benches do its calibration in the bench script, with the
same counts, from runs of the oscillator bench's deck at the corner being simulated.

Results
-------

All figures below come from the schematic, in CI's ``signoff run`` of this landing (run folder
``build/signoff/octaphase/spec``, figures in ``values.csv`` there). A bold figure misses its limit and stands
in ``signoff/pending`` with its reason.

Oscillator (``osc`` bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs the ring with its converter, eight D2S, the phase buffers and the lane samplers, every band at
vtune = 0.15 V, vmid (0.35 V) and vdd - 0.15 V, and Kv from 20 mV either side of vmid on the band nearest
4 GHz.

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
     - 2.935
     - 2.515
   * - Highest covered frequency (GHz)
     - at least 4.5
     - 6.054
     - 5.541
     - 6.247
   * - Least adjacent-band overlap (%)
     - at least 20
     - 82.72
     - 70.96
     - 90.82
   * - Band 0 at vmid (GHz)
     - at most 3.4 (project)
     - 3.351
     - 3.216
     - 3.165
   * - Band 15 at vmid (GHz)
     - at least 4.65 (project)
     - 5.367
     - 5.153
     - 5.058
   * - Kv near vmid (GHz/V)
     - 2.5 to 3.5 (project)
     - 3.426
     - **2.24**
     - **5.837**
   * - Largest band step (%)
     - at most 5 (project)
     - **5.062**
     - **5.199**
     - 4.923
   * - Least band span (%)
     - at least 25 (project)
     - 25.12
     - **16.11**
     - 43.78

At tt with band 4 at vmid (3.99 GHz) the ring draws 0.76 mA and the rest of the phase chain 3.27 mA, and
the crossing slope at the D2S inputs is 9.3 mV/ps differential. These three came from a scratch run of the
ring deck at tt, not from CI. The Kv spread comes from the converter's degenerated inputs, whose slope falls
with mobility and heat, and it also causes the narrow span at ss.

Blocks (``pfd``, ``pump``, ``mux`` and ``divider`` decks)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
     - 1.03
     - 2.83
     - 0.51
   * - vtune's departure while the preset charges the filter (mV)
     - at most 2
     - 0.022
     - 0.044
     - 0.060
   * - Divider periods of the wrong length at 7 GHz input, N = 14, 16, 18
     - 0
     - 0
     - 0
     - 0

The pump gives (trim + 1) × 2 µA within 0.7% at every code, from scratch runs at the three corners. Its
net charge a cycle, with equal 40 ps pulses, stays at 0.19 fC or less between vlo and vhi but reaches 0.30
to 0.36 fC at vctrl = 0.15 V and vdd - 0.15 V, over the 0.25 fC that the spur budget allows, because the
source nodes keep charge when the switches open near the rails. The taps sit 2.3% low at ss with passives
-20%, and vpreset sits up to 13 mV below vmid at ss and -40 °C.

The shortest block decks were also run once by hand at the crossings (ss at -40 °C, ff at 85 °C and 0.665 V,
and the passive spreads against the transistors): the PFD pulse stayed within 51 to 69 ps, pump matching
within 2.4%, the tap shift under 0.07 mV, and the divider counted at 7 GHz. The oscillator and loop benches
were not run at the crossings.

Loop (``loop`` bench)
~~~~~~~~~~~~~~~~~~~~~

CI runs the specification's two-run substitute, since the whole loop takes longer than CI allows (see
Simulation cost). Both runs start from the calibration that the controller would make at that corner, done
by the bench from oscillator-bench runs: the band search at vmid, then the gain count between vlo and vhi and
the trim.

The settling run keeps the detector, pump, filter and mux on transistors. The converter, ring and dividers
are a behavioural oscillator fitted at vlo, vmid and vhi of the chosen band (a quadratic in vtune). The pump
is held off for 24 ns with the preset closed and vmid on the mux, and the reference is delayed so that fb
leads ref by 100 ps when cp_en rises (R7). The run goes on for 400 ns after that.

The transistor run is the whole core on transistors for ten reference cycles, started at the settling
run's final filter voltages with the control path at its operating point there, and with fb 30 ps ahead of
ref when the pump starts after 16 ns. It counts the ring cycles in each fb period and checks that vctrl moves
the right way in every cycle with 5 ps of error or more. Spur and power come from this run.

.. list-table::
   :header-rows: 1
   :widths: 44 16 13 13 14

   * - Figure (run)
     - Limit
     - tt
     - ss
     - ff
   * - Lock error, last 20 cycles, ps (settling)
     - at most 5
     - 0.626
     - **13.8**
     - 0.534
   * - PFD error when cp_en rises, ps (settling)
     - -100 set
     - -93.8
     - -97.2
     - -109.8
   * - Settling time to within 5 ps, ns (settling)
     -
     - 216
     - 396
     - 236
   * - Band and trim chosen (calibration)
     -
     - 4, 13
     - 5, 20
     - 6, 7
   * - Ring cycles in each fb period (transistor)
     - 16
     - 16
     - 16
     - 16
   * - Cycles with vctrl moving the wrong way (transistor)
     - 0 (project)
     - **6 of 8**
     - **7 of 9**
     - **6 of 8**
   * - Reference spur, dBc (transistor)
     - at most -35
     - -39.1
     - -41.9
     - -35.7
   * - Supply power, all phases loaded, mW (transistor)
     - at most 20
     - 2.93
     - 2.15
     - 4.21
   * - Output frequency over the ten cycles, GHz (transistor)
     -
     - 3.973
     - 3.973
     - 3.968

In the transistor run the ring runs about 0.6% slow at the settling run's vctrl, fb falls behind by about
25 ps a cycle, and vctrl drifts down instead of up, so most cycles count as corrections of the wrong sign.
The same control path corrects in the settling run. The cause is not found yet, and the spur of this run,
which is not in lock, is not a locked spur. Both stand in ``signoff/pending``.

Whole loop on transistors (``make whole-loop``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make whole-loop`` ran once at tt, before the last bench changes of this landing: its core then carried
the 5 fF route twice on every phase, and the control path started cold. It did **not** lock. The figures of
that run (``wholeloop`` bench, schematic) were band 4, trim 13, PFD error -110 ps when cp_en rose, lock error
2368 ps over the last 20 cycles, output 3.73 GHz, spur -31.5 dBc and 2.99 mW.

.. image:: plots/lock_tt.png

The plot (``doc/plots/lock_tt.png``, made by ``doc/plots/make_plots.py`` from that run) shows why. While
the preset was closed, vctrl fell from 0.35 V to 0.275 V, because the cold mux's vpreset leg started at 0 V
and the preset switches followed it. After cp_en rose, the loop slipped cycles at 3.73 GHz, and vctrl did not
climb although fb was slow on average. That matches the ten-cycle transistor run, where vctrl also fails to
rise while fb falls behind. With the oscillator behavioural the same control path pulls in and locks, so the
fault lies in how the transistor core's clock path and the control path work together (the counter's fb
edges into the detector are the first suspect), not in the pump alone. It stands in ``signoff/pending``.

The tuning curves of all bands at tt (``doc/plots/tuning_tt.png``, made by the same script from the osc
bench's band table in CI's run) are below.

.. image:: plots/tuning_tt.png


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
