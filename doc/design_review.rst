Design review findings
======================

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst
corner. The table keeps each finding, what was done about it, and the test or run that covers it now. Where
the covering part is not built yet, or misses, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff (passives -20%) with the loop gain 0.75 of nominal, phase margin fell to 51.6 deg and damping
       to 0.66 with the first filter; ss failed at the high gain end.
     - serious
     - Filter R = 12.5 kOhm, C1 = 12 pF, C2 = 0.25 pF (``circuits/loop_filter.sp``); margin read with the
       converter pole and half a reference period of delay.
     - The ``model`` bench: bandwidth, phase margin and damping at N = 14, 16 and 18 after the trim, at
       every corner, from block runs at that corner (rows ``bandwidth_low``, ``bandwidth_high``,
       ``phase_margin``). The planted fault ``ripple_capacitor_tenfold`` (C2 typed 2.5 pF) fails the
       ``margin`` bench's ``phase_margin_n16`` (30.1, 29.1 and 33.9 deg at tt, ss and ff against 55, in the
       clean-clone CI run of d259c56). The crossings: ``make crossings`` (``crossings_run`` pending).
   * - R2
     - Counting divider outputs over 128 cycles gave D = 11 to 31, so the trim rounding and count
       quantisation spread the loop gain from 0.72 to 1.40 of nominal.
     - serious
     - Johnson count of the /2 output (D near 38 over 32 cycles), taps as iref times resistors, 5-bit trim
       in 2 uA steps that saturates, calibration failure when D or trim leave their range.
     - Pump steps and taps: the ``pump`` and ``mux`` benches. The loop-gain spread after the trim at each
       corner and rate: printed by the ``model`` bench (``gain_spread_min``, ``gain_spread_max``).
       Calibration and each ``cal_fail`` condition: the ``logic`` bench.
   * - R3
     - At ss with N = 18 band 15 met the range row but counted 30.5 of 32 at vmid, so the search ended too
       slow and set cal_fail. Band 0 at ff with N = 14 is the mirror case.
     - serious
     - Oscillator targets at vmid (band 0 at most 3.4 GHz, band 15 at least 4.65 GHz) at every corner.
     - The ``osc`` bench prints both vmid figures, held by the project's rows ``band0_vmid`` and
       ``band15_vmid``, and the ``edges`` bench holds them at the four crossings and with the clock path's
       wires doubled, all met in CI. With every wire doubled the ``osc`` bench meets both at every corner
       (``make doubled-wire`` on 5c9c39f, outside CI). The search at band 0 and band 15: the ``logic`` bench,
       which the planted fault ``band_search_comparison`` (the search's too_fast comparison inverted) fails
       with 1307 failed checks (clean-clone CI run of d259c56).
   * - R4
     - A band leg drawn at the weight of the one below still left 25% overlap, so the planted fault could
       not fail a minimum-overlap row.
     - serious
     - Overlap is (top of b - bottom of b+1) / span of b, and 0 where band b+1's centre is not above band
       b's.
     - ``measure bands`` computes it, with tests of a non-monotonic table, and the planted fault
       ``band_leg_weight`` (leg 3 drawn with leg 2's sizes) fails the ``order`` bench's ``band_order_78``
       with an overlap of 0% at tt, ss and ff (clean-clone CI run of d259c56).
   * - R5
     - An 8-fin input pair gives about 1.0 ps per crossing, so the worst of 160 spacings would be near
       4.7 ps against 2.5 ps.
     - serious
     - Input pairs of 48 fins in the ring and 64 in the D2S, mirrors to match; each seed retuned to
       4.00 GHz before measuring.
     - The ``mismatch`` bench, twenty seeds at every corner in CI, each retuned to 4.00 GHz within 0.2%.
       Duty holds 47.6 to 52.4%. The crossing sigma is 0.95, 0.97 and 1.07 ps at tt, ss and ff against the
       0.4 ps budget, and the worst spacing error 4.25, 3.75 and 5.35 ps against 2.5 ps (pending). The
       pairs alone give 0.35 ps (ring) and 0.27 ps (D2S) a crossing, within the budget; the ring's load
       devices and band legs, which the budget left out, give 0.74 and 0.53 ps.
   * - R6
     - At about 8 us per device and iteration, 400 ns of the 550-device loop was estimated at 70 minutes a
       corner.
     - serious (time)
     - Measure ngspice's speed first, measure only the bands and points that a bench uses, and fall back to
       the two-run substitute if the whole loop exceeds 30 minutes a corner.
     - Now: the simulation cost table of the datasheet (``make speed``) and CI's wall time.
   * - R7
     - ngspice starts the ring balanced and the counter in any state, so the first divider edge can land
       anywhere in the 4 ns cycle.
     - moderate
     - An initial condition kicks the ring, cp_en is held low for a fixed time, and the reference is
       delayed so the PFD error is 100 ps when cp_en rises.
     - The ``loop`` bench prints that error (``start_error_ps``). Its transistor run starts in lock, runs
       the pump for five cycles and then steps the reference, and the loop model runs from the error and
       filter voltages at that step (``agreement_pct``).
   * - R8
     - Charging C1 from the vmid tap pulled vmid down 85 mV during the first band trial.
     - moderate
     - A separate preset leg, and preset switches on both filter nodes.
     - Now: the ``mux`` bench prints ``tap_shift_mv`` while the preset charges, held by the project's row.
   * - R9
     - The search kept a band up to a full 5% step from vmid, which used half of a 20% span before any
       drift.
     - moderate
     - 0.8% count resolution, a final trial of b and b+1, span of at least 25%, lock held through 8% drift,
       loss of lock armed only after the first lock.
     - Span: ``osc`` prints ``span_pct``. The search resolution and a drift of 8% after lock: the
       ``logic`` bench, which fails under the planted fault ``band_search_comparison``, on a typed parameter
       set. On the transistor curve, the ``held`` bench in the clean-clone CI run of d259c56 (see R11).
   * - R10
     - At ss with R = 12 kOhm at 85 C and Kv = 4 GHz/V the resistor and converter jitter lines use up the
       stretch margin.
     - moderate
     - Kv near vmid held to 2.5 to 3.5 GHz/V; both lines budgeted at 1.0 ps.
     - Kv: ``osc`` prints ``kv_ghz_per_v``, held by the project's rows ``kv_low`` and ``kv_high`` (2.94,
       3.20 and 2.83 GHz/V at tt, ss and ff, met in the clean-clone CI run of d259c56). Jitter by source: the
       ``model`` bench prints each source's share. In that run the resistor gives 0.78, 0.95 and 0.72 ps and
       the converter 1.63, 2.35 and 1.24 ps, so the converter's 1.0 ps line is not met; the total meets 4 ps
       (2.72, 3.73 and 2.30 ps) and misses the 3 ps stretch at ss.

A second reading of the plan found one more case, worked by hand. It holds for the plan as written and is
kept here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a first lock, with auto_relock set, a rate write starts calibration. The pump then starts with
       up to about 3 ns of phase error, and pulling that in shifts the first 32-cycle window by about 6 div2
       edges. Loss of lock is still armed from the first lock, so lol is set and calibration restarts, again
       and again, missing the 4 us lock time.
     - serious
     - Disarm loss-of-lock detection at the start of every calibration and arm it again only when that
       calibration's lock is declared.
     - ``rtl/octaphase_ctrl.sv`` disarms loss of lock at the start of every calibration. The ``logic``
       bench changes the rate with auto_relock set over a sweep of initial phases and fails on a repeated
       calibration.

A review of the first transistor loop reran its benches with more probes. Its findings and what now covers
them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With ``uic`` and no ``.ic`` on vdd, the pump's vbp started at vdd + 0.4 V and its 1 µA amplifier
       took about 1 µs to recover, so the ten-cycle transistor run corrected the wrong way.
     - serious
     - Every transistor run starts from the control path's solved operating point with the supplies in the
       ``.ic`` set. The pump's amplifier and the preset leg settle within 200 ns of power-up.
     - ``loop`` checks vbp, the mux bias, vpreset, vctrl and the filter's middle node before cp_en rises (row
       ``loop_bias_start``), and the
       ``startup`` deck powers the control path up and disturbs it at every corner (row ``startup_settle``).
   * - L2
     - Lock, spur and power figures were printed from runs that were not in lock.
     - serious
     - The lock error is given only when the transistor run counts right and corrects with the right sign,
       and spur and power only from a window in which every error lies within 5 ps of the mean.
     - ``loop`` leaves the figures out and says why, so their rows fail.
   * - L3
     - The oscillator bench built its own clock path, without the divider's dummy loads, and measured 0.8 ns
       after a 0.8 ns start.
     - moderate
     - One ``pll_clock`` level serves the core and the bench, and each frequency is taken over ten cycles
       or more after the converter has settled.
     - ``loop`` compares the core's frequency with the fitted oscillator (row ``oscillator_fit``, 0.03 to
       0.06% once the transistor runs hold their solved state for the first 3 ns).
   * - L4
     - The corners hide the crossings: at ff, 85 °C and 0.665 V band 0 runs at 5 GHz, and at ss and
       -40 °C the upper bands stall.
     - serious
     - The converter takes every current from iref, with a replica that holds the swing and a 2-bit range
       field for the passive spread.
     - ``edges`` at the four crossings at the searched range (sixteen rows, four of them pending; two more
       are met at ss with passives -20% only in the ring's small-swing mode).
   * - L5
     - The ring draws 0.76 mA, and a ring's phase noise rises as its power falls.
     - moderate
     - The ring is eight times wider and gives 1.10 to 1.57 ps. The iref-biased converter with filtered
       bias lines gives 1.68 to 7.70 ps at under 1 mW, so the estimate meets 4 ps at tt and ff and misses it
       at ss (pending).
     - ``model`` prints each source's share (row ``jitter``).

The clock-path revision (corners ss cold and ff hot, ring currents from iref with a range field, the ring and
D2S scaled for mismatch, agreement by superposition, a CI budget) was reviewed the same way. Its findings and
what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At N = 18, ss and 0.665 V, a loop calibrated hot that lands 2.5% below target and is then cooled to
       -40 °C slows by up to 14.8% if the ring may move ±8% about its 25 °C value, more than the 6.7 to
       10.3% of tuning room left.
     - serious
     - The frequency at a fixed band, range and vtune moves 6% or less end to end from -40 to 85 °C.
     - ``edges`` rows ``frequency_over_temperature`` (1.31, 4.71 and 1.36% at tt, ss and ff) and
       ``supply_pushing`` (0.11 to 0.15 %/%) at band 8, vmid and the searched range, and the logic bench's
       four drift cases of 6% both ways from each end of the landing error at N = 18 and 0.665 V, all met in
       the clean-clone CI run of d259c56. The ``held`` bench in that run calibrates at one end of -40 to 85 °C
       and holds the codes at the other at ss: every held loop locks, with 6.51 to 9.43 MHz and 63.96 deg or
       more (rows ``held_reach``, ``held_bandwidth_low``, ``held_bandwidth_high``, ``held_phase_margin`` and
       ``held_swing``); ``make held`` gives 8.14 to 12.12 MHz at tt and 8.30 to 11.21 MHz at ff.
   * - R12
     - The headroom was budgeted at 85 °C, the old slow corner, while the slowest case is now ss, 0.665 V
       and -40 °C with range 3 and band 15.
     - serious
     - Headroom budgeted at ss, 0.665 V, -40 °C, range 3, band 15, vtune at vdd - 0.15 V.
     - The ``osc`` bench's range rows at the ss corner at the searched range (6.59 GHz at range 1, met), and
       the ``edges`` row ``headroom_range3`` at range 3, band 15 and vdd - 0.15 V (10.7 GHz at ss, met).
   * - R13
     - The agreement's second transistor run and faults aimed at 40-minute benches push CI past 120
       minutes.
     - serious
     - The step and no-step runs start together, each fault is aimed at a short bench, and the benches
       have core-minute budgets that add up to 240.
     - The ``loop`` bench runs both transistor runs at once, beside the settling run. The ``order`` bench
       (bands 7 and 8 alone, row ``band_order_78``) and the ``margin`` bench (phase margin at N = 16, row
       ``phase_margin_n16``) are the short benches for the band-leg and ripple-capacitor faults, which cost
       12.7 and 13.8 core-minutes over the three corners in the clean-clone CI run of d259c56; the search
       fault reruns the ``logic`` bench and the SDC fault the ``flow`` bench (0.7 and 20.9 core-minutes). The
       faults took 9.5 minutes of that run, which took 59.3 minutes. The README's bench table gives each
       bench's and each fault's budget and measured cost; the budgets add up to 270 with the flow, the faults
       and the ``held`` bench. Not met: the run cost 428 core-minutes, over the 240, and the whole ``.ci/run``
       took 60.2 minutes, over the 60 (``ci_cost`` pending).
   * - R14
     - Six times the ring and four times the D2S leave 0.50 ps a crossing, about 2.4 ps worst spacing
       against 2.5, and the power lines added to 20.5 mW.
     - serious
     - Ring eight times, D2S four times, buffers twice, each at the same current density.
     - The ``mismatch`` bench: 1.34, 1.99 and 1.35 ps worst spacing and 0.34, 0.50 and 0.32 ps a crossing at
       tt, ss and ff (met, clean-clone CI run of d259c56). ``power``: 13.69 mW at tt (met), and 11.68 and
       17.36 mW at ss and ff from the unstepped run in lock. The D2S runs at a lower current (40-fin tail,
       about 1 mA) for the same offset.
   * - R15
     - A noise-filtered converter reference read before it settles mis-sets range and band, and nothing
       recovers since loss of lock is armed only after a lock.
     - serious
     - The first count waits 200 ns after reset release, the filter's bypass stays closed until cp_en
       rises, and a lock not declared within 2 µs of cp_en recalibrates once, then sets cal_fail.
     - The logic bench's cases of a slow bias, a lock that never comes and a watchdog retry that locks (all
       pass), the ``model`` bench's lock time with the wait and the range search (1.68 to 2.18 µs,
       clean-clone CI run of d259c56), and the ``startup`` deck with the converter's iref line,
       fixed-current line and references bypassed (``startup_settle``, 154.8 ns at ss, met).
   * - R16
     - A 1 mW converter costs about 2 ps of jitter, not 1.
     - minor
     - The converter's jitter line is 2.0 ps and the ring's 0.9 ps, 2.8 ps in all.
     - The ``model`` bench's jitter by source at every corner, with the converter's split by device: the
       converter gives 1.63, 2.35 and 1.24 ps at tt, ss and ff against its 2 ps line and the ring 1.07 to
       1.24 ps against 0.9 (row ``jitter`` met at every corner, 2.72, 3.73 and 2.30 ps, clean-clone CI run of
       d259c56). Not met at ss: the converter's 2 ps line there.

The ring's regime at the slow corner was reviewed the same way, with probe runs of the clock path at ss and
-40 °C over bands and ranges. Its findings and what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The divider deck ran 7 GHz, below 1.1 times the range search's first trial at ss, -40 °C with
       passives -20% (6.53 GHz), and a divider that drops edges walks the search up to cal_fail.
     - minor
     - The oscillator benches count the divider's periods on the ring, every range search trial among them,
       and the divider deck runs at 1.1 times the fastest search trial that they measure.
     - Rows ``osc_divide``, ``order_divide``, ``edges_divide`` and its crossing and doubled-wire rows: every fb
       period of 16 ring cycles at the range search and band-end points of the ``osc`` bench, at every point
       of the ``order`` bench and at the range search, drift, headroom and band-end points of the ``edges``
       bench, at every corner and crossing (clean-clone CI run of d259c56). The ``divider`` deck at 7.17 GHz, 1.1
       times the 6.52 GHz of that first trial (``divider_count``, met).
   * - R18
     - The band legs carry about 1.9 times the base's loads per tail fin, so the upper bands lose swing at
       ss and -40 °C.
     - serious
     - Each leg's loads follow its tail fins in the base's proportion on a 360-fin base, and the range field
       has three bits at about 1.08 a step with a successive-approximation range search.
     - Rows ``ring_swing`` (``osc``, every corner) and ``ring_swing_ss_hot``, ``ring_swing_ff_cold``,
       ``ring_swing_ss_low_passives`` and ``ring_swing_ff_high_passives`` (``edges``): the lowest swing over the
       sixteen bands of the searched range and the next one up, 0.332, 0.318 and 0.335 V at tt, ss and
       ff (clean-clone CI run of d259c56); 0.358, 0.352, 0.334 and 0.363 V at ss hot, ff cold, ss with
       passives -20% and ff with passives +20%. Under mismatch the least swing of twenty seeds is 0.338,
       0.286 and 0.350 V (``mismatch_swing``, met), with the converter's iref diode and swing-reference copy
       sized against offset.
   * - R19
     - Headroom was budgeted at the ss corner, where the current is not largest.
     - serious
     - Headroom budgeted at ss with passives -20% too, and the swing row over the next range up.
     - The ``edges`` bench's headroom point (range 7, band 15, vtune at vdd - 0.15 V) at every corner and at
       ss with passives -20%: rows ``headroom_top_range``, ``headroom_swing_ss``, ``headroom_tail_ss``,
       ``headroom_rails_ss`` and their ``_low_passives`` rows. At ss with passives -20% (clean-clone CI
       run of d259c56): 7.73 GHz, 0.396 V of swing, 0.133 V across the tail, vcn and vcp 0.281 V inside the
       rails.
   * - R20
     - Spur and power were read from a run still recovering from its step, and the core started off N·fref.
     - serious
     - The in-lock runs start with vctrl moved by the fit's residual over Kv, and spur and power come from
       the run with no step, with its spread and static offset printed beside them.
     - The ``loop`` bench at every corner: the core starts within 0.03% of N·fref (read over the unstepped
       run's hold), and ``reference_spur`` (-67.7, -74.1 and -67.3 dBc, met) and the power come from the
       unstepped run (clean-clone CI run of d259c56).
   * - R21
     - The whole loop is about 800 devices, so CI cannot carry it, and its transistor runs had no budget of
       their own.
     - serious
     - CI runs the two-run substitute at every corner with the transistor runs in their own budget line, and
       the settling run's cost at ss is cut.
     - The README's bench-cost table and CI's measured time. In the clean-clone CI run of d259c56 the
       settling run took 6.8 to 7.1 minutes of one core a corner and the three transistor runs, with three
       reference cycles of the pump before the step and ten after it, 19.2 to 19.8. Not met: the whole run
       cost 428 core-minutes against the 240 aimed at, and 60.2 minutes for the whole ``.ci/run`` against the
       60 that it must stay under (``ci_cost`` pending).
   * - R22
     - Kv at ff (1.8 to 1.9 GHz/V) is a second cause, the swing amplifier running out of range, not the slow
       corner's.
     - minor
     - The converter's swing copy cascoded, so the target no longer reads high hot, a 20 µA bleed on vcp
       instead of 320 µA, an slvt tuning pair, and the pair's currents fed crosswise into the swing
       amplifier with tuning legs 1.6 times larger, so the swing target rises with vtune.
     - Rows ``kv_low``, ``kv_high`` and ``band_span`` (``osc``): Kv 2.94, 3.20 and 2.83 GHz/V and spans of
       31.4, 34.5 and 30.2% at tt, ss and ff, and ``frequency_over_temperature`` (``edges``) 1.31, 4.71 and
       1.36% (all met, clean-clone CI run of d259c56). At the crossing of ss and 85 °C ``make crossings`` on
       these circuits gives 2.569 GHz/V and a span of 24.67%, just short (``crossings_run`` pending).
   * - R23
     - In lock the pump gives 0.70 of its held-on current at ff, so the model's bandwidth at ff stands on a
       current that the loop does not see.
     - serious
     - The ``model`` and ``margin`` benches take the pump's current through the detector at the trims that
       the calibration picks. Not built yet: every code to give its held-on current within 5% in lock.
     - Partly covered. ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` are judged on the current
       through the detector, 0.924, 0.807 and 0.960 of the held-on current at tt, ss and ff (least bandwidth
       9.04, 8.98 and 10.12 MHz, clean-clone CI run of d259c56). The pump itself is not mended
       (``pump_pulse_current`` pending): its 16-unit leg gives 0.50 to 0.55 at ss. At the crossing of ss and
       85 °C the least bandwidth is 6.73 MHz; at ss with passives -20% the model bench stops on the pump
       deck's operating point (``crossings_run`` pending).
   * - R24
     - At ss, calibrated at -40 °C and held at 85 °C, a loop lost its tuning room (4.17 MHz).
     - serious
     - slvt tuning mirrors at four times the fins; R 12.5 kOhm.
     - ``held`` rows (CI, d259c56), ``make held``.

The controller's physical flow turned up one more case. It is kept here with its fix:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The first SDC bounded rst_n with a maximum delay but gave it no input delay, so every path from the
       reset input was left unclocked and untimed.
     - minor
     - rst_n has an input delay of 0 against clk beside its 1 ns bound, and the ``flow`` bench fails on any
       ``check_setup`` warning.
     - The ``flow`` bench's rows ``setup_slack``, ``hold_slack`` and ``route_violations`` (0.0828 ns,
       0.0175 ns and none), and the planted fault ``sdc_period_in_ns`` (the reference period written as 4
       in the ps SDC), which fails ``setup_slack`` at -2.357 ns, both in the clean-clone CI run of
       d259c56.
