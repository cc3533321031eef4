Design failures
===============

Each failure met while building the first loop, with its cause and its fix.

Oscillator
----------

First-guess ring at 9 GHz
   The first delay cell ran at 9 GHz, its loads light for its current. The converter now mirrors a bias
   current into vcp and vcn at a lower level.

Wide corner spread at fixed control voltages
   With fixed vcn and vcp the ff to ss frequency ratio was 1.4 to 1.5. The converter's offset current now
   comes from a stack of three equal NMOS diodes (vdd/3) plus a small vdd/2 stack, which brings the spread at
   vmid to about 6%.

Tail current alone did not slow the ring
   Cutting only the tail mirror made the ring faster, because the frequency follows the vcp load. The vcn and
   vcp mirrors are scaled together.

Uneven band steps from fixed switch sizes
   One-fin transmission gates on the large legs gave steps of up to 13%. The gates now scale with the leg's
   weight.

Uneven band steps from gate-net wiring
   The fixed wire load on each leg's gate nets weakened the small legs (the 7 to 8 step was 9%). The diode of
   one side and the cross-coupled device of the other now share one switched gate net, and each leg has one
   extra tail fin.

D2S duty at 57%
   The mirror load was too small for the input pair. It is now 22 fins, with a 6N/4P inverter after it.

Oscillator window too short to see a slow start
   The oscillator bench measured each frequency over 0.8 ns after a 0.8 ns start, which could not tell a ring
   that was still starting or a converter still settling from a slow ring. Each point now starts with the
   converter outputs at their operating point, leaves out the first 1 ns, measures over a window of 3.2 ns or
   more (five cycles or more, see below) and fails when vcn or vcp moves by more than 1 mV over the window.

Crossings of the corners out of range
   At ff, 85 °C and 0.665 V the bands spanned 5.04 to 9.08 GHz, and at ss and -40 °C band 15 reached about
   2.1 GHz, so the range rows failed there although they held at every corner. The low-threshold devices run
   faster when hot at this supply, so process and temperature cancel at the corners (ss hot, ff cold) and add
   at the crossings, and the converter's offset current comes from diode stacks on vdd whose current follows
   temperature exponentially. The crossings are now project rows of a short ``edges`` bench. A first rework
   biased the ring from iref with a replica-held swing. It held the frequency better over temperature, but
   the frequency then follows iref and so 1/rscale, a 1.5 to 1 spread over the passive corners, and sixteen
   binary-weighted bands with steps of 5% or less reach only about 1.75 to 1 between band 0 and band 15
   against the 2.05 that the vmid targets need over that spread. It also left band 15 without oscillation at
   ss and -40 °C. That rework was not adopted. The crossing rows stay open until the band range can follow
   the passive spread (a calibrated range trim on the converter current, or a fifth band bit).

Band range lost at the true corners
   At this supply the low-threshold devices run faster hot, so the first corners (ss at 85 °C, ff at
   -40 °C) were the mild diagonal, where process and temperature cancel. At the true corners the ``edges``
   bench gives 0.45 GHz (band 0 at 0.15 V) to 2.16 GHz (band 15 at vdd - 0.15 V) at ss, 0.665 V and -40 °C,
   and 7.27 to 12.25 GHz at ff, 0.735 V and 85 °C, so neither covers 3.5 to 4.5 GHz. The converter's offset
   current comes from diode stacks on vdd, which follow temperature and supply exponentially near threshold.
   Not fixed yet. The clock path is to be biased from iref, with a range field on the converter for iref's
   spread with rscale, and its rows stand in ``signoff/pending`` until then.

Slow points hidden by a stopped bench
   The ``edges`` bench stopped at the first point with fewer than ten cycles in its window, so at ss and
   -40 °C band 0 at 0.15 V (two cycles in 4.6 ns) hid the three other points. A point with too few cycles
   is now run again with a longer window sized from the rate it showed (up to 24 ns), and only a point still
   short there counts as dead. Every bench prints each figure it can measure and names the point that keeps
   any other out. Sized for ten cycles, those windows cost the ``osc`` bench 62 core-minutes at ss, where
   every point needs one, so a frequency is now taken over five cycles or more. At the ``edges`` bench's points
   at ss that moved each figure by 0.15% or less from the ten-cycle one and cut its cost by a third.

Time step collapse in the longer windows
   The first longer windows took 50 steps a cycle, 46 ps at 0.4 GHz, and at ss and -40 °C ngspice stopped
   with "timestep too small" at the control bits' driver inverters within the first 0.3 ns. Steps of 20 ps
   stopped the same run at 1.2 ns, and 10 ps ran it to the end. With three range bits the model bench's
   band 0 at range 0 on vlo at ss stopped at 10 ps too (at 0.92 ns), so the longer windows now keep the
   5 ps step of the first one.

Ring frequency over temperature with the bias from iref
   With the tail current fixed from iref and vcp taken from a PMOS diode that carries a copy of it, as the
   first cut did, band 8 at vmid ran 12% faster at 85 °C than at -40 °C at tt, 9.7% at ss and 15.7% at ff
   (scratch runs of the ring with its loads, rscale = cscale = 1). The swing is then a diode's gate voltage,
   which falls by some 40 mV as the threshold drops hot, and the frequency follows the swing. The converter
   now holds the swing with a replica of one sixteenth of a cell's base and an amplifier that sets vcp, so
   the swing is iref times a resistor.

Replica swing too small for the cold ring
   A 0.30 V swing left the diode carrying little of the tail current at -40 °C, with vcp driving the
   controlled loads hard, and the ring ran in a small-signal mode at 0.2 V of swing: 5.08 GHz at -40 °C
   against 3.91 at 25 °C at tt, and the D2S lost its full swing at ss. With the diode at three quarters of
   the controlled device and the swing at 0.345 V the frequency moved 1.6% at tt, 5.7% at ss and 2.6% at
   ff with passives -20% over -40 to 85 °C. A swing reference that partly follows a PMOS threshold
   overshot the other way (39% faster hot at ss) and was dropped.

Replica saturated at ff and 85 °C
   Without the passive spread, at ff, 85 °C and range 0, the diode alone carries the tail current at less
   than the replica's swing, so the amplifier runs out of range with vcp near vdd and the frequency rose
   9.7% from -40 °C. The ff corner's own passives (-20%) raise iref by a quarter, which keeps the replica in
   range there; the same case is held by the range search, which picks a higher range when iref is low.

Swing reference drifting with temperature and supply
   The ``edges`` bench gave 10.8% at ss and 6.4% at ff over -40 to 85 °C at band 8 and vmid. Scratch runs
   of the clock path (outside CI, on the converter before its fourth noise attempt) found three causes. The
   swing reference (vdd minus vswing) rose about 3.7% from -40 to 85 °C at every process, 2.6% of it from
   iref through the bias split's PMOS copy and 1 MΩ shunt and the rest from the swing mirror, whose drain
   sits some 100 mV above iref's. At ss and -40 °C the ring sits on a cliff: below about 0.345 V of target
   swing it no longer reaches the replica's low level (85% of the target cold against 92% hot), so it runs
   fast cold, and a 0.30 V target stops it. At ff and 85 °C the diode alone nearly holds 0.35 V, so the
   amplifier runs out of range and the real swing falls. An ideal, flat 0.345 V reference gave 2.7%, 1.7%
   and 2.3% at ss, tt and ff. Seventeen attempts were recorded: a lower vcp bleed (no change at ff), wider
   or narrower cross-coupled devices and diodes (16.6% at ss with both at three quarters), resistor-like
   loads (7.6% at ss and 7.4% at ff), a deliberately offset amplifier pair (0.6 to 6.7% at ss but up to
   10.8% at ff), and a cascoded swing mirror with a resistor from vdd that trims its supply dependence. The
   last, with the swing near 0.35 V at every corner, gave 1.66%, 0.90% and 3.04% with pushing of 0.575 %/%
   or less, but band 15 at vmid at ss fell from 4.99 to 4.40 GHz (range 1, band 8 at 3.68 GHz), below its
   4.65 GHz limit, and so did band 15 with doubled wires at ss. It is not adopted yet. The swing that ss
   needs for its band 15 and the flat swing that the drift needs have to be reconciled first, for example by
   a wider band set or a range search that leaves band 8 higher in its range.

vcp too weak for the ring's ripple
   The first replica drove vcp through a 40-fin diode at a few microamperes, so the ring's coupling left
   ±4 mV of ripple on it and the replica loop took nanoseconds to settle: the osc bench saw vcp move 6 mV in
   its window at vtune 0.15 V. The vcp diode is now 320 fins and its sink 80 fins, and the benches hold
   every inner node of the converter at its operating point until the ring starts.

Band set too narrow for the range step
   With the first cut's legs scaled by eight (an extra eight tail fins a leg), the bands at tt spanned only
   1.55 to 1 from band 0 to band 15, with steps of 5.5% at the bottom and 1.1% and 2.1% where legs 3 and 2
   come in. A range search that leaves band 8 anywhere within one 1.2 range step needs about 1.64 to 1 to
   keep band 15 on vmid over 4.65 GHz. Scratch runs of bands 0, 1, 4, 8 and 15 over the base tail and the
   legs' load share (tt, range 0) gave 1.49 to 1 with exactly binary legs on a 480-fin base, 1.57 on 400 and
   1.64 with legs twice as heavy, whose first step is then 5.8%. The cell now has binary legs from 24 fins on
   a 432-fin base, with legs 1.2 times as heavy: 1.62 to 1 and a first step of 5.07% at tt (``osc`` bench),
   against the 5% target, which stays in ``signoff/pending``.

Band legs heavier than the base at the slow corner
   At ss and -40 °C the first iref-biased ring lost its swing as the band rose: 0.330, 0.251 and 0.182 V at
   bands 0, 8 and 15 at range 2 (3.37, 5.33 and 7.67 GHz), and with passives -20% at range 0 0.315, 0.198
   and 0.137 V (3.58, 6.53 and 9.55 GHz), with the frequency rising faster than the current. These are runs
   of the ``osc`` bench's deck on the clock path of commit 99c740e with a ring node probed, outside CI. Each
   band leg carried about 1.9 times the base's loads per tail fin (leg 3 had 134 controlled and 101 diode
   fins on 192 tail fins, against 160 and 120 on the base's 432), so a band's loads rose to 1.4 times the
   base's proportion at band 15, while the converter's replica copies the base alone, and the amplifier
   could no longer set the swing of the upper bands. The same runs with each leg's loads at the base's
   proportion held 0.329 to 0.330 V at ss (range 2: 3.79, 4.84 and 5.53 GHz) and 0.314 to 0.315 V with
   passives -20% (range 0: 4.03, 5.13 and 5.87 GHz), and 0.32 to 0.37 V at tt, ff and the other three
   crossings. So the legs were the cause. Their diode and cross-coupled gate nets follow the outputs within
   1.4 to 1.9 ps at ss and -40 °C, also with passives -20% and at 7.8 GHz (same kind of run), so the
   switched gates are not a second cause. The cell now has every leg's loads in the base's proportion to the
   nearest fin, and every band is a scaled copy of band 0.

Band set too narrow for one range step of 1.2
   With the legs in the base's proportion the bands at vmid spanned only 1.45 to 1.47 to 1 from band 0 to
   band 15 on the 432-fin base, because the input pairs and the next stage's gates are a fixed load that
   does not grow with the band. The range search leaves band 8 anywhere within one range step, and keeping
   band 0 at vmid at most 3.4 GHz and band 15 at least 4.65 GHz takes a span of about 1.37 times the range
   step, 1.64 to 1 for a step of 1.2. A 336-fin base gave 1.62 to 1.65 to 1 at every corner and crossing but
   a first step of 5.0 to 5.1%, so the base is now 360 fins (15 units of 24). The range field became three
   bits at about 1.08 a step, which the band set covers with room, and the range search became a successive
   approximation on band 8 at vmid that keeps the smallest range whose count passes the target by N/8
   (about 1.5%), so band 8 lands between the target and one step above it, near the middle of what band 0
   and band 15 allow. The search takes at most four trials, as the two-bit search did.

Kv low at ff and 85 °C
   At ff, 85 °C the swing holds but Kv near vmid is 1.80 GHz/V and a band spans 19% of its centre, against
   2.5 GHz/V and 25%. Runs of the clock path outside CI found the swing amplifier's output at 0.03 to 0.10 V
   with vcp stuck at 0.553 V, for two reasons: the 80 µA bleed on vcp holds it there, and the swing reference
   reads 0.367 V instead of 0.345 V because the uncascoded copy of iref gives about 5% more current hot. A
   converter with a 20 µA bleed, a cascoded copy for the swing reference and the tuning current copied at
   1.5 with 5 kΩ of degeneration gave 2.63 GHz/V and a 27.7% span at ff in the clean-clone CI run of commit
   8c504e0 (stopped before its end), but 3.32 GHz/V at tt and 4.17 at ss, and the model's jitter estimate
   rose to 4.11 ps at tt (converter 3.54 ps) and 6.55 ps at ss, so tt no longer met 4 ps. It was not adopted.
   The same converter's runs gave 4.71 GHz/V at ss with passives -20% and 3.65 at ff and -40 °C: the tuning
   pair's tails sit at the edge of saturation when cold, which adds about 1.2 times to its slope. Wider,
   shorter or self-cascoded pair devices, longer tails, a lower pair current and a moved vmid reference each
   gained 1 to 4%, and a smaller vcp sink was too sensitive to adopt (60 fins gave 3.33 GHz/V at ss, 50 fins
   2.45). Not fixed. The fix at ff needs the converter's noise to fall first.

   On the present converter (four times the current) the causes were split further on the converter alone:
   the swing copy's drain sat 0.13 V above Nref's at ff, so the reference read 0.370 V and the amplifier
   railed with vcp held by the bleed, and the converter's own tuning slope was 14% above tt's at ss and 11%
   below at ff. Five attempts on scratch runs of the osc bench's deck gave Kv at ff, tt and ss of 2.28, 3.09
   and 3.78 GHz/V (cascoded swing copy, smaller bleed), 2.19, 2.87 and 3.25 (with an slvt pair), 2.22, 2.81 and
   3.29 (a 20 µA bleed), 2.17 to 2.75 at ff and 2.65 to 3.62 at ss (the pair's currents fed crosswise into the
   swing amplifier, so the target rises with vtune), and 2.69, 3.02 and 3.09 (that feed with tuning legs 1.625
   times larger). Made up as the cell with 0.3 pF on the pair's outputs, the last lost the mismatch bench's seed
   swing at ss (0.268 V, the reference reading 0.340 V there); with Rswing 1.5% higher it gave, in
   ``signoff sim`` outside CI, Kv 2.96, 3.15 and 2.70 GHz/V, spans of 28.5, 32.4 and 26.0%, seed swing 0.2915 V
   at ss, jitter 2.91 ps at ss, drift 5.26% at ss and 0.51% at ff, and every loop row at ff. Its first
   clean-clone CI run stopped on the pump tried beside it (Pump legs on their own nodes without an operating
   point). It is now the converter, with the previous pump, and in the clean-clone CI run of 9440758 it gives
   Kv 2.96, 3.15 and 2.70 GHz/V, spans of 28.5, 32.4 and 26.0% and a drift of 2.55, 5.26 and 0.51% at tt,
   ss and ff, with every other row met but the flow's.

Kv and band span short at ss and 85 °C
   With the converter whose swing target rises with vtune, ``make crossings`` gave Kv near vmid of 2.496 GHz/V
   and a least band span of 22.1% at ss, 85 °C (range 6), against the project's 2.5 GHz/V and 25%, while the
   other three crossings gave 2.85 to 3.31 GHz/V and 27.4 to 35.9%. The loop at that crossing still locks
   with every loop row met, and the model's bandwidth is 7.76 MHz at least. Which of the swing feed and the
   tuning pair's slope takes the gain there was not split. Not mended.

Converter noise from the filter on the mirrors' gate line
   The first iref-biased converter with noise filters put a 400 kΩ, 0.5 pF filter on the gate line of the
   tuning pair's tails and the fixed current. The resistor's own noise then reached those gates in full below
   the filter's pole, and ``.noise`` of the converter referred to vtune (3 to 100 MHz) gave half of its noise
   to that resistor: 31.3 ps of jitter from the converter in the model at tt. Without that filter the
   converter gave 12.3 ps. The references (vmid and the swing) keep their filters, since their resistors
   sit after the reference and below 800 kHz, where the loop suppresses the oscillator's input noise.

Converter noise with the bias from iref
   In the clean-clone CI run the model's jitter estimate is 10.4 ps at tt, 19.7 ps at ss and 5.3 ps at ff,
   of which the converter gives 10.2, 19.4 and 5.0 ps. ``.noise`` of the converter referred to vtune over 3
   to 100 MHz splits its share over its mirror stages: the iref diode (whose noise the mirrors multiply),
   the fixed current, the summing diode, the output mirror, the vcn diode, the replica and the swing
   amplifier, each 50 to 60 nV/√Hz at vtune. Three attempts are recorded: the first converter (reference
   mirrors at 20 µA and a 400 kΩ filter on their gate line, 31.3 ps at tt), the same without that filter
   (12.3 ps), and twice the tuning and output currents with 3 pF on the iref line (10.2 ps). The converter's
   noise referred to vtune falls only as the square root of its current, so its 2 ps line would take several
   times its 1 mW, or a converter with fewer mirror stages. Not fixed.

Converter noise, fourth attempt
   ``.noise`` of the converter alone at tt, referred to vtune over 1 to 100 MHz, put 46% of its noise on the
   iref diode, whose noise every mirror multiplied, 17% on the swing amplifier's four devices, 6% on the
   replica, 5.7% on the transmission gates in the range legs' gate lines, and 5 to 6% on each full-current
   stage (fixed current, summing diode, output mirror, vcn diode). The converter now filters what it can
   and keeps one stage at full current. The fixed current runs through its own PMOS line, filtered at 16 kHz
   (5 MΩ, 2 pF) and degenerated by about 90 mV, straight into the vcn diode. Only the tuning current passes the
   summing diode and its mirror. The range legs are switched at their drains, and the iref line is filtered
   at 27 kHz. The swing amplifier runs at four times its current, the replica is a quarter of a cell's base,
   and the swing reference's filter is 4 MΩ and 1 pF. Each filter keeps the resistor's own noise low where
   the loop passes the oscillator's noise, because its corner sits at tens of kHz, and each is bypassed
   until ``cp_en`` rises, so the start-up deck still settles within 200 ns (164.5 ns at ss). The model
   bench then gave 3.91 ps at tt, 8.98 ps at ss and 2.44 ps at ff in all, of which the converter gives
   3.35, 8.25 and 1.71 ps (runs outside CI on the same circuits), against 10.2, 19.4 and 5.0 ps before. The
   vcn diode is now the largest single source at tt and ff. At ss and -40 °C the ring's frequency is four
   times as sensitive to vcp as at tt, so the replica and the amplifier still give about half the
   converter's share there. Not fixed at ss.

Seeds far off in frequency
   The mismatch bench stopped at tt at seed 709, which runs more than three bands from the nominal one, and at
   ss at seed 704, whose ring gave no cycle in its short run. The converter's reference mirrors (40 fins in
   weak inversion) move the swing reference and the fixed current by several percent under mismatch, and
   with them the frequency. The bench now retunes a seed on the next band, up to three, as the band search
   would; larger mirrors, or resistors of the filter's kind as their degeneration, would cut the spread. At
   ff the bench ran whole: 1.41 ps worst spacing and 0.34 ps a crossing with the ring, D2S and buffers
   scaled eight, four and two times.

A second oscillation mode at ss and -40 °C
   With the converter's reference mirrors filtered and larger, the mismatch bench at ss stopped at seed 704,
   which ran at 6.62 GHz on band 8 and still 5.13 GHz three bands lower. The seed's vcn and vcp were within
   13 mV of the nominal ones. A rerun with the ring's nodes probed (outside CI) showed the eight phases in
   their proper order at 6.64 GHz, but with 0.14 V of swing on each output against the nominal ring's
   0.29 V at 4.00 GHz. The ring at ss and -40 °C has a second, small-swing mode in which the cross-coupled
   devices never flip, and mismatch or the start-up kick can leave it there. Band 15 at ss with passives
   -20%, which earlier gave no cycle, now runs at 9.49 GHz (``edges`` bench outside CI), 2.7 times band 0,
   most likely in the same mode; its swing was not probed. A loop calibrated in one mode and moved to the
   other would lose lock. The cross-coupled devices are as wide as the diodes, so only the vcp device keeps
   the load positive, and at ss and -40 °C vcp sits near 0.33 V. Why the small-swing mode holds there was
   not analysed. Not fixed.

Seeds outside the regime at ss with the legs in proportion
   With every band a scaled copy of band 0, the nominal ring at ss and -40 °C holds 0.33 V of swing on every
   band, but under mismatch two seeds still leave the regime there. In a run of the ``mismatch`` bench on
   these circuits outside CI, before it checked the swing, seed 709 ran at 7.38 GHz on band 6 with 0.15 V of
   swing and still 6.62 GHz three bands lower, in the small-swing mode noted below. The bench now measures
   each seed's swing on its first run and stops at a seed under 80% of the replica's target, and in the
   clean-clone CI run it stops at seed 704 (4.71 GHz on band 5 with 0.266 V). The cause in the cell is not
   found yet. At tt the same bench runs whole, with the least seed swing 0.297 V (seed 709). Not fixed.

Swing target set by 40-fin mirrors
   The seeds that leave the regime at ss are the converter's, not the cell's. Short runs of the mismatch
   bench's clock path outside CI (ss, range 6, band 5, vtune at vmid, offsets on a subset of devices) gave
   seed 704 4.64 GHz and 0.271 V of swing with offsets on the converter alone, and 3.99 GHz and 0.327 V with
   offsets everywhere else; seed 709 7.11 GHz and 0.157 V, against 3.97 GHz and 0.331 V. Inside the converter
   the iref diode and the swing reference's copy did it, 40 fins each (15 mV over the square root of the fins,
   2.4 mV): seed 709's 3.0 mV on the diode alone moved every copy of iref by about 9%, the swing target to
   0.310 V and vref by 30 mV, and gave 4.83 GHz and 0.242 V; its 1.8 mV on the copy alone gave 4.56 GHz and
   0.283 V. At ss and -40 °C a swing target 5% lower (Rswing at 0.95) raised the ring's frequency by 12% and
   lowered its swing by 11%, against 6.6% and 5.5% at tt; the cross-coupled devices at 0.8 of the diode's
   fins and the input pair at 1.5 or 0.67 of its fins gave the same at ss, so the cell passes the reference's
   error on doubled. Of the twenty seeds at that setting five ran under 0.276 V (the least 0.153 V); with every
   mirror of iref and of pbias at 8 times its fins and the core's bias split at 32 fins none did (the least
   0.292 V), and at 16 times the least was 0.318 V. 16 times alone took the mirrors into weak inversion, where
   their drain voltages moved the copies' ratio: vref rose from 0.357 to 0.403 V at tt and spread 86 mV over
   the corners; at twice the length the spread was 56 mV, and Rref at 14.8 kΩ brought vref back to 0.36 V at
   tt. With Rswing kept at 16.5 kΩ (the target about 0.37 V below vdd at tt and 0.35 V at ss; 15.7 kΩ put
   seed 709 at 0.254 V again), a run of the whole sign-off on the working tree outside CI ran the mismatch
   bench whole at ss (least seed swing 0.316 V, seed 709; worst spacing 1.87 ps; duty 48.05 to 50.38%) and
   gave Kv 3.27 GHz/V at ss, but the drift over temperature at ff rose from 4.66 to 13.4%, since the higher
   target moves the regulated frequency at ff and -40 °C while the swing amplifier rails above 25 °C (R22),
   and in the ``loop`` bench the core at ff ran 1.32% below the fitted oscillator (the ``oscillator_fit`` limit
   is 0.2%; 0.09% at tt, 0.06% at ss). The mirrors' gates leak through the iref line's 4 MΩ filter: the
   converter's operating point at ff put ig 1.1 mV higher, vcn 1.4 mV higher and the swing reference 12 mV
   nearer vdd with cp_en high (filter in) than with it low (filter bypassed), against 0.03 mV for the 40-fin
   mirrors, so the ring's current moved when the pump started. Its tails of 1920 fins also load the tuning
   pair's degenerated sources enough that vcn follows a vtune step within about 20 ps with an overshoot,
   faster than the model bench's pole fit resolves, so that bench stopped at every corner. This converter was
   not adopted. The bias split's 8-fin
   devices, which set every current of the clock path, are a further source that these seeds did not stress.

Swing target under mismatch, and the converter's noise at ss
   The converter's iref diode now has 640 fins at 0.5 µA a fin, fed by a 1:16 copy in the core's bias split,
   whose diode and copies are 64 fins at four times the minimum length, and every branch after that diode
   is four times the size that vcn and vcp need, the swing reference's copy 2560 fins. Short runs
   of the mismatch bench's clock path outside CI (ss, range 6, band 5, vmid, the first run of each seed, where
   the bench checks the regime) gave the least swing over the twenty seeds as below.

   .. list-table::
      :header-rows: 1

      * - Converter and split
        - Least swing (V)
        - Drift at tt / ss / ff (%)
      * - 40-fin diode and copy, 8-fin split (as before)
        - 0.153 (seed 709, 7.26 GHz)
        - 3.7 / 7.6 / 4.6
      * - diode and copy at 320 fins and 160 µA, split as before
        - 0.258 (seed 709)
        -
      * - the same with the split at 64 fins, twice minimum length
        - 0.292
        - ff 7.4
      * - the split at four times minimum length
        - 0.278
        - 3.2 / 6.6 / 5.1
      * - diode and copy at 640 fins and 320 µA
        - 0.295
        - 3.2 / 6.6 / 5.2
      * - every branch after the diode four times that (adopted)
        - seed 709 0.312, 704 0.323, 714 0.326
        - ff 5.0

   The drift is the frequency at the searched range, band 8 and vmid from -40 to 85 °C in the same short runs.
   The split's 8-fin diode (5.3 mV of offset sigma) moved every copy as much as the converter's own diode did.
   At 0.31 µA a fin and twice the minimum length its devices run in weak inversion, where the drain-voltage
   difference between the diode and the converter's copy (about 0.15 V) moves their ratio with temperature,
   so the frequency at ff rose 7.4% from -40 to 85 °C against 4.6%; at four times the length that rise is 5.1%.
   With offsets on single devices of seed 709 (320-fin diode and copy), the diode alone gave 0.318 V, the copy
   0.326 V, the vcn diode 0.336 V and the replica's controlled device 0.331 V, so what is left is spread.

   ``.noise`` of the converter referred to vtune, weighted by the loop model at each corner's parameters and
   split by device (the model bench now prints this split), put the converter's share at ss at 4.45 ps with
   the 640-fin diode: the vcn diode 1.9 ps, the replica's tail, controlled device and diode 1.7, 1.3 and
   1.0 ps, the tuning tails 1.05 ps, each of the amplifier's four devices 0.86 to 0.99 ps and the fixed
   current's degeneration resistor 0.95 ps, so no one device sets it. With every device's fins times k, every
   resistor over k and every capacitor times k, vcn, vcp and the ring's frequency stay within 0.1% at tt, ss and
   ff and the noise at vtune falls as 1/k: the share at ss was 3.22 ps for k = 2 and 2.69 ps for k = 3, and at
   tt 2.93, 2.11 and 1.76 ps for k = 1, 2 and 3. The filters keep their corners, and their resistors' drop
   from the mirrors' gate leakage stays as it was, since the leakage rises by k as the resistance falls by k.
   At k = 4 with the diode scaled too, the split's 4096-fin copy left the pump deck without an operating point
   at ss even with its drain grounded (1024 fins solved), and the loop bench's settling run started with the
   filter's middle node 12 to 18 mV off its operating point at ss and ff. The diode therefore stays at 640
   fins and 320 µA and feeds the copies at their own density. The converter then draws 4.8 mW at tt against
   about 1.0 mW before (loop bench), within the power limit, and its share of the jitter is 2.38 ps at ss and
   1.56 ps at tt in the same weighting. In the clean-clone CI run of 38fda52 the mismatch bench runs whole
   at every corner, with a least swing of 0.317 V at ss (seed 709) and a worst spacing of 2.02 ps there, and
   the model bench gives the converter 1.61, 2.42 and 1.02 ps of 2.61, 3.66 and 2.01 ps at tt, ss and ff.

Control path without an operating point at trims 8 and 10
   At ss and -40 °C the loop bench's control points found no operating point with the pump's 8-unit leg on:
   the locked point at trim 10 (clean-clone CI run of the first converter with three range bits), even from
   the preset's iref guess, and the preset point with the pump enabled at trim 8 (the same run of the final
   converter), while the same points at trim 7 converged. The bench now solves a control point that fails
   from trim 7's solution, which then converges (both cases tried on the failing decks outside CI).

Preset state without an operating point at trim 13
   With the converter whose swing target rises with vtune, the calibration at ss picks trim 13, and there
   the loop bench's preset state found no operating point from the enabled pump's solution or from trim 7's
   (a singular matrix at the pump's idle leg nodes, then time step too small in the transient op), so the
   bench stopped (``signoff sim`` outside CI). The same deck with no first guess solved. A point that fails
   is now solved again with no guess before trim 7's solution is tried. In the rerun at ss the preset state
   solved with no guess and the locked state from trim 7's, and the bench ran whole.

Locked control path without an operating point at ss
   With the converter's iref copy in the control path (``irefclock``), the locked operating point at ss and
   -40 °C did not converge, and the loop bench stopped there. The bench now takes that node from the preset
   state's solution as the solver's first guess, and the loop bench runs whole at ss (clean-clone CI run):
   lock error 1.31 ps, agreement 7.4%, the core 0.11% off the fit.

Filter leakage that the fit did not see
   With the fixed current's line filtered through 5 MΩ, the loop bench's transistor core ran 0.40% faster
   than the oscillator fitted to the calibration's runs at tt and ff (clean-clone CI run outside this
   landing), against 0.09% before, and the in-lock errors spread over 11 to 12 ps. The PMOS gates on that
   line leak about 0.2 nA, which dropped 1 mV across the resistor. The calibration's runs hold the line at
   that open-filter value, while the core's runs start with cp_en low, so the bypass pulls the line back to
   the diode's voltage, and the 10 µs filter keeps it there for the whole run. The filter is now 1 MΩ and
   4 pF (0.2 mV of drop, a 40 kHz corner, about 1 nV/√Hz left at 5 MHz as before), which cut the difference
   in vcn and vcp between the open and bypassed filter to a tenth of a millivolt.

The settling run at ss written with equal times
   At ss and -40 °C the loop bench's settling run took time steps of about 1e-17 s near 311 ns, which
   ngspice wrote with ten digits as equal times, and the measurement refused the file. The benches' written
   runs now carry fifteen digits. The same run did not settle within 400 ns at ss, and its 700 ns rerun made
   the loop bench at ss the longest chain of CI, so every corner now runs the 700 ns length once. With the
   next oscillator fit at ss, trap at the run's tight tolerances crawled at femtosecond steps from the
   preset's release on: its 32 ns open run had not finished after 10 minutes of one core, where gear at the
   same tolerances, and trap at the default ones, took about 20 s and placed the fb edges within 5 ps of each
   other. The settling run now uses gear.

Band 15 dead at ss with passives -20%
   At ss, -40 °C and passives -20% the range search picks range 0, and band 15 gave no cycle in 22 ns at vmid
   and at vdd - 0.15 V (``edges`` bench). Not looked into yet.

Converter noise far over the jitter budget
   The jitter estimate of the model bench gives the converter 12 to 13 ps at tt and ss against its 1.0 ps
   line. Its noise is white from 1 to 100 MHz, so longer devices do not help. Most of it comes from the
   vdd/3 diode stack, whose noise the 8 to 140 fin offset mirror multiplies 17.5 times, and the rest from
   the channel noise of the offset device and the output diodes. A rework was tried on copies of the cells:
   the offset gates behind 40 kOhm and 150 pF (about 27 kHz), every converter branch 50 times wider, resistors
   for the degeneration devices, and a ring four times wider with a 470-fin load on each output to keep the
   bands in place. Its estimate was 2.1 ps at tt and 2.7 ps at ss in all (converter 0.95 and 1.18 ps, ring
   1.22 and 1.37 ps), but the converter then draws 3.75 mW, its filtered gates take about 6 us to settle
   against the 200 ns bias start-up rule, and the largest band step rose over 5% at every corner. It was not
   adopted.

   The converter now keeps its structure and sizes ratios, and every branch is 56 times wider: for a given
   Kv its tuning transconductance is a fixed fraction of its current, while weak-inversion channel noise grows
   only as the square root of the current, so the noise referred to vtune falls as one over the square root
   of the current. The stack is as wide as the offset device, so its noise reaches vcp at 1:1 instead of
   17.5 times, and it settles within 1 ns of power-up with no filter. vcn and vcp keep their levels, and the
   oscillator bench gave the same figures to four digits at tt, ss and ff. The model bench's estimate of the
   converter and mux share fell to 1.04 ps at ss (3.65 ps in all, with the ring at 2.91 ps). The cost is
   about 8.3 mA (5.8 mW) at tt, over the plan's 0.8 mW for the whole control path.

Phase spacing over its limit under mismatch
   The first run of the ``mismatch`` bench gave a worst spacing error of 4.25 ps at tt, 3.75 at ss and 5.35 at
   ff against 2.5 ps, with each crossing moving by 0.95 to 1.07 ps rms against the plan's 0.4. The plan sized
   the input pairs for the budget (48 fins in the ring, 64 in the D2S), and runs with offsets on one group
   of devices at a time show that the pairs meet it (0.35 and 0.27 ps). The ring's base loads (three 20-fin
   devices a side) give 0.74 ps and the enabled band legs' loads 0.53 ps, which the budget left out, and the
   D2S inverters another 0.37 ps. The duty cycle holds its limits (47.6 to 52.4%). Not fixed yet. Without
   the ring's loads the other groups still add up to 0.66 ps, so no single group's sizing reaches the budget.
   Scaling the ring and the D2S together keeps the bands in place, but the estimate for the budget is about
   four times their fins and their current, some 12 mA more at tt (8.4 mW), which would leave no room under
   the 20 mW limit at ff. The row stays in ``signoff/pending``.

Operating point of the ring at ff
   With the start-up kick held, the operating point did not converge in 6 of 48 oscillator runs. The
   oscillator bench starts without an operating point (``uic``) and leaves out the first 0.8 ns.

Stale measurement
   A failed ``.meas`` kept its old value and reported 7 GHz for a ring that had not started. Scratch runs
   check the swing, and the bench deletes old waveform files before each run.

Divider
-------

No operating point for the counter at ff
   At -40 °C nodes between two off transistors float, and the solver returned nan with the counter clock high
   at t = 0. Every deck that holds the counter starts its transient without an operating point.

Glitch on the counter output
   When stage 3 held high through a clock edge it dipped to 0.16 V, and ``out`` pulsed to 0.27 V. At ss with
   doubled wire loads the pulses crossed mid-supply and 12 periods were miscounted. Stage 3's pull-down is now
   1 fin and its precharged stage 3 fins, which cost 8 ps of clock-to-output delay at tt.

Lock-up in the unused ratio code
   The first feedback term left ratio 3 with a second, three-clock cycle. A different term was chosen after
   analysis of all 32 register states.

Divider judged from a fixed release
   The oscillator benches hold the divider in the count state just before fb rises and release it at 0.3 ns
   with the converter, so a complete fb period fits early in each run. At two ff points of the osc bench the
   release fell while ph0 had been high for about 145 ps and was about to fall, the /2 made a runt, and the
   counter left its count cycle for the one period judged, which came out 12 ring cycles (2 of 51 periods).
   A switch with hysteresis driven from ph0 aborted the run with a sharp control and gave no clean release
   with a smooth one. The run now halts at 0.3 ns and opens the hold there only if ph0 is in the middle half of
   a low half-cycle (ph1 low, ph3 high), and otherwise at ph2's next fall, the middle of ph0's next low half.
   Where ph0's low half is too short for that (about 20% duty at 11.1 GHz, band 15 at ss with passives -20%)
   it opens when ph0 next falls below a quarter of vdd. Every fb period of the osc bench at ff then counted 16
   (0 of 51 wrong, ``signoff sim`` outside CI). A first version halted at a computed time, which put a
   breakpoint on the 5 ps time grid, moved the interpolated crossings by up to 0.5 ps and Kv at ff from 1.787
   to 1.828 GHz/V, so the halts are on voltages only.

Divider state set by .ic
   An ``.ic`` on the counter's registers did not hold, since the FinFETs start their own charges from 0 V,
   and the first judged period came out 14 cycles. The registers are now held through ideal switches until
   the release, as the converter's nodes are.

Runs halted to wait for fb
   Each oscillator run halts at its window's end and resumes until fb has risen twice. The next run of the
   same session then lost its end, refused as a breakpoint in the past, so every run now starts from a reset
   circuit with its settings made again. The fb rises are counted with vector sums, because a ``meas`` that
   finds nothing prints an error, which voids the run.

Detector, pump and mux
----------------------

Pump current in lock at ff
   The loop model's step response at ff moved 30% faster than the transistors' (agreement 23.4% in the
   clean-clone CI run of 5df8e7f). Changing one model parameter at a time on that run's stored responses
   showed only the product of Kv and the pump current mattering, and Kv from the core's own runs agreed with
   the model's within 3%. A block run of the detector driving the pump, with fb 25 ps late and then early,
   gave 44.0 µA at trim 23 at ff against 62.6 µA held on (0.70), 26.4 against 28.5 µA at tt (0.93) and 14.4
   against 13.2 µA at ss (1.09). Each leg takes its bias gates through a one-fin pass device whatever its
   size, the 16-unit leg's switches kick those gates by 35 to 50 mV, and they take 100 to 150 ps to recover,
   longer than a pulse in lock. The loop bench's model now takes the pulse current at the trim (agreement
   4.2% at ff in a ``signoff sim`` outside CI), and two ring points 25 mV either side of vmid, since at ss
   three points 0.1 V apart put Kv 15% above the ring's slope at the lock point (6.0% at ff with both). The
   pump itself is not mended yet (Pump legs on their own nodes without an operating point), and the model
   and margin benches still use held currents.

Pump legs on their own nodes without an operating point
   Sizing each leg's bias pass devices with the leg brought trim 24 at ff to 1.00 and 1.02 of its held-on
   current in lock (block runs of the detector and pump outside CI), but the low codes then gave more than
   theirs (1.14 at trim 14 and 3.1 at trim 0), because the stack nodes that all 32 units share recharge
   between pulses. A pump with each leg on its own switch and stack nodes, its bias gates on iref and vbp and
   its trim bit on its switch gates alone gave 2.6, 3.0 and 2.9% from the held-on current at trims 14 and 24
   at tt, ss and ff (``signoff sim`` of a pump deck with the detector, outside CI), with trims 0 to 2 still 6
   to 10% high. Its idle source nodes hang on leakage, and ngspice found no operating point at -40 °C
   without a bleeder to the rail on each: 1 GΩ failed in the pump deck at ss (``signoff sim`` outside CI),
   300 MΩ in the loop bench's preset state at ss (clean-clone CI run of 57661f3), and 100 MΩ in the model
   bench's pump run at tt, time step too small (clean-clone CI run of e3d2eb5, stopped there). Both runs had
   the converter whose swing target rises with vtune, with which the calibration at ss picks trim 13, and
   there the present pump's preset state fails from the same first guesses too (Preset state without an
   operating point at trim 13), so the 300 MΩ failure may not come from the bleeders; it was not rerun. That
   pump is not adopted. A bleeder is a convergence aid rather than a design, and the idle nodes need a
   defined state of their own, such as a park device that ties each open leg's source node to its rail.

Parked pump legs without an operating point at ss
   A third pump kept each leg's own switch and stack nodes, put its lower devices' gates on iref and vbp
   directly and its upper devices' gates through pass devices sized with the leg, and parked an off leg's
   switches on and its upper gates at the rails, so an off leg's nodes sit at a rail. In the pump deck with a
   second pump behind the detector (fb 25 ps late and early, trims 7 to 24) it gave its held-on current
   within 3.69% at tt and 4.17% at ff (``signoff sim`` outside CI), but at ss ngspice found no operating point
   (time step too small after gmin and source stepping). An on leg whose switches are open leaves its source
   and middle nodes on leakage alone, which at -40 °C is too little for the solver. That pump is not adopted,
   and the pump in CI is the one with the shared stack node.

Current-steering pump without an operating point at ss
   A fourth pump kept every leg's current devices on at all times, their gates straight on iref and vbp,
   and steered each leg's current through a drain-side switch pair into vctrl or into a dummy node that a
   five-transistor follower holds at vctrl (1 pF on the node); an off leg steers into the dummy for good.
   Through the detector it gave 1.005 to 1.028 of its held-on current at tt, ss, ff, ss at 85 °C, ss with
   passives -20% and ff at -40 °C, with bandwidths of 9.2 to 9.7 MHz (``signoff sim`` of the margin bench
   outside CI, on a branch outside the project; the tt figure with an earlier sizing of the two largest
   legs' drivers, since the final one stopped there in its held-current run). It is not adopted: the loop bench's preset state at ss found
   no operating point, with the per-leg gating logic as the cause (tying the legs' switch gates to their
   idle levels let it solve), and with a 20 ps step limit the pump deck at ss and the held-current runs at
   tt stopped, time step too small a few tens of ps after a source edge; 5 or 10 ps steps ran through. The
   up half gave 1.05 to 1.07 of its held-on current and the down half 0.96 to 0.98, whose cause was not
   split, and the follower's tail (56 µA at tt) is short of the highest trims held on.

Bandwidth at the slow crossings on the pump's current in lock
   Once the model bench took the pump's current through the detector, ``bandwidth_low`` fell to 5.27 MHz at
   ss and 85 °C and to 5.97 MHz at ss with passives -20% (``signoff sim`` of the model bench at the crossings
   on e5b82e0, outside CI), where the held currents had given 7.76 and 8.16 MHz. At ss and 85 °C the
   calibration picks trim 18, which turns the 16-unit leg on, and the pump gives 0.668 of its held-on current
   in lock; with passives -20% it gives 0.712 at trims 13 and 14. The cause is the pump's, and the fix waits
   for a pump that gives its held-on current in lock (``pump_pulse_current`` pending).

Up source short of headroom
   A plain mirrored up source lost 6 to 12% at vctrl = vdd - 0.15 V at ss, with 0.15 V of headroom at 85 °C.
   A replica unit and an amplifier now set the up-source bias so that one up unit matches one down unit with
   its drain at vctrl.

Amplifier output range
   The amplifier cannot pull its output below about vctrl minus one gate voltage, which left 6.5 to 6.9%
   mismatch at 0.515 V at ss with passives -20%. Doubling the unit to 8 + 4 fins moved the bias about 50 mV
   into range (2.4% at that crossing).

Floating pump nodes at ff and -40 °C
   Per-leg switch nodes and stacked leg drivers left nodes floating with the switches open, and the operating
   point failed. The legs now share their switch nodes and enable their switches through pass gates.

Pump current against code
   With a shared switch but no per-leg enable, the switch drop depended on the code (+8% at trim 0, -3% at
   trim 31). Each leg's switch is now enabled with the leg, and an 88-fin input device centres the error.

Net charge from a doubled up switch
   A doubled up switch gave -0.35 fC a cycle. The up and down units are matched, one switch fin a unit.

Slow bias start-up
   The pump's replica amplifier ran a 1 µA tail into 2 pF, so vbp slewed at 0.5 mV/ns and needed about
   300 ns after power-up, and its loop had only 33° of phase margin. A 28 µA tail with an SLVT pair now slews
   vbp at 8 mV/ns or more, and a 300 Ω resistor in series with Cbp with 0.2 pF directly on vbp keeps the
   margin at 48° or more. With LVT devices the amplifier's tail stopped conducting at vctrl = 0.15 V at ff,
   and the pump missed matching there (6.8%). A 1 pF capacitor on the preset leg's pg node left vpreset
   210 ns to settle at ss, and 0.2 pF brings it to 133 ns.

Pump start kicked its own bias
   The pump's enable gated each leg's current-source gates as well as its switches, so when cp_en rose the
   legs' gates swung from the rails to vbp and iref, kicked vbp by 0.7 mV and drew about 2 fC from vctrl
   in each of the first cycles. The enable now acts on the two switch drivers alone (a NAND for up, a NOR
   for dn), and the trim bits select the legs directly. The stack nodes that idle while the switches are
   open still give up about 4 fC over the first two cycles after a long hold, so the loop bench applies its
   phase step only after five cycles of running pump.

PFD pulse spread
   A reset delay of gates alone gave 52 to 103 ps from ff to ss. Larger gates and a 33 kΩ·rscale RC in the
   reset path bring it to 44 to 75 ps.

PFD deck start-up
   With the pump attached the operating point failed at -40 °C for some supplies and passive spreads. The
   deck starts without an operating point, with the flip-flops set idle.

vpreset starved
   The source feeding the level shift had too little headroom, so vpreset sat 20 to 37 mV low. A 200-fin
   level-shift device, a 400-fin follower and a 43-fin source fixed it.

Taps 1.6% high
   The mirror's drain-voltage error raised the taps. The input device is now 42 fins instead of 40.

Pump deck accuracy
   A 20 ps maximum step underestimated the net charge by about 30%. The deck runs the charge at 2 ps steps
   and the current windows at 20 ps.

Loop
----

Core slower than the fitted oscillator
   The transistor run's core, with the pump off, ran 0.13% (tt) to 0.29% (ff) below the oscillator bench's
   fit at the same vtune. Under ``uic`` the BSIM-CMG devices take their starting charge from 0 V and not from
   the ``.ic`` values, so every node held only by device capacitance jumped at the first time step: at ff
   vctrl fell from 0.346 to 0.318 V and the pump's open stack nodes fell to about 0.1 V. The stack nodes then
   refilled from vctrl and took about 15 fC out of the filter, which left vtune 1.5 to 2.9 mV below its
   solved value for the whole run. The transistor runs now hold every node of the solved state through
   ideal switches for the first 3 ns (at ff the fit error fell to 0.06% in a scratch run of the same
   decks), and the bench checks vctrl and the filter's middle node with the other biases before cp_en rises.

Agreement read on trajectories
   The loop bench compared the model's phase-error trajectory with the transistors' from the same state and
   missed at every corner (20.2, 56.3 and 67.5%). A trajectory also carries the fitted oscillator's offset
   from the core (0.03 to 0.06% of 4 GHz, 1.2 to 2.4 ps of phase a reference cycle, which the loop integrates
   away slowly) and the static phase offset, neither of which is the loop's response. Two transistor runs now
   start together from the same state, one with the step and one without, and their difference is compared
   with the model's difference made the same way: 4.6% at tt. The core's offset from the fit (+0.033%) and the
   static offset (-2.0 ps) are printed beside it.

Settling run too short at ss
   The settling run stopped 400 ns after cp_en rose, and at ss its error was still 22 ps and falling by about
   12% every 20 ns (CI run of the previous landing). The band chosen there sits 1% below 4 GHz, so the filter
   must move vctrl by about 19 mV, and the overdamped loop takes that up through its slow real pole, near the
   filter zero. The lock error of the last 20 cycles was therefore the tail of the settling (14.1 ps), and
   the transistor run started 30 ps off. The settling run now goes on for 700 ns. At ss it came within 5 ps
   of its final mean 540 ns after cp_en rose, and its lock error is 1.1 ps.

Pump bias started above the supply
   With ``uic``, ngspice sets each capacitor's starting voltage from the ``.ic`` values of its two nodes and
   takes 0 V for a node without one, the supply included. ``Cbp`` (vbp to vdd, 2 pF) therefore started vbp at
   vdd + 0.4 V, and the replica amplifier's 1 µA tail slewed it back at 0.5 mV/ns, so for about a microsecond
   the up sources gave no charge and the filter lost charge through the down half of each reset overlap.
   That was the cause of the wrong-sign corrections of the ten-cycle transistor run, and the mux's bias
   started the same way and pulled vpreset low in the whole-loop run. Every transistor run now starts from
   the control path's solved operating point, with the supplies, iref and vtune in the ``.ic`` set, and the
   loop bench checks vbp, the mux bias and vpreset against that point just before cp_en rises.

Control path without an operating point at ff
   With the pump's switches open and cp_en low, the control path's operating point at ff and -40 °C did not
   converge once the pump's enable moved to its drivers, since the legs' stack nodes then hang on leakage.
   The preset state is now solved from the solution with the pump enabled as the solver's first guess, and
   the settling run starts from that state with ``uic`` like the transistor runs.

Correction judged on the filter's ripple
   The correction figure compared vctrl one cycle apart. In a cycle with a steady 20 ps error the pump's
   net charge moves vctrl by only 0.05 mV, less than what is left of the proportional ripple at the sampling
   points, so cycles with the right charge counted as wrong. The bench now judges the filter's charge,
   C1 v(mid) + C2 v(vctrl), whose change over a cycle is the pump's net charge.

Correction judged against zero
   The loop bench takes the sign of each cycle's error after the step against zero, so once a static offset
   passes the 5 ps threshold, a recovery that overshoots past that offset reads as wrong corrections; at
   ss, 85 °C on an earlier clock path three such cycles withheld lock, spur and power. On this clock path the
   loop bench at the four crossings (``signoff sim`` outside CI) judged no cycle wrong, but the static offset
   at ff with passives +20% was +4.95 ps, at the threshold. A judge of the stepped run's error less the
   unstepped run's, against the difference of their filter charges, with tests of an offset and a real
   wrong-way case, was written but is not landed yet.

Loop slewed the wrong way at start
   In the first bring-up the divider's power-up edge set dn before the first reference edge, so the PFD saw
   fb a whole cycle early (dn high for 3.9 ns a cycle) and the loop slewed through a cycle slip. The loop
   bench now puts fb 100 ps ahead of ref when the pump starts, a state that the PFD reaches from any power-up
   state, and the reference starts two cycles after the divider runs.

Bias nodes starting at 0 V
   Started without an operating point, the pump's bias nodes charged up during the run and vctrl moved while
   the pump was off. Runs with the oscillator behavioural solve the operating point with the filter held at
   its start voltage. The whole core's operating point does not converge (ring, TSPC nodes), so its runs start
   cold. The ten-cycle transistor run sets every node of the control path to its operating point at the
   locked filter voltages, from a separate run of the control path alone; that did not change its wrong-sign
   corrections, whose cause is still open.

Time step collapse at detector resets
   The settling run stopped with "timestep too small" at node ref, about 95 ps after a reference edge, while
   the detector reset (192 ns into the run at the default tolerances, 104 ns with gear integration, 72 ns with
   the reference through kit inverters). A 10 fF route capacitor on ref made it fail at the first time
   point. The loop decks now run at reltol = 5e-4 and chgtol = 1e-16, which finished the same run, and feed
   ref through the 50 Ω source alone.

Settling run at ss an hour long
   The loop bench's settling run took 57 minutes of one core at ss (81.8 core-minutes for the bench, in a
   ``signoff sim`` of the previous landing's bench), against about 2 minutes for its first 124 ns. The
   behavioural oscillator kept its phase as a deviation from fmid·time on a 1 F capacitor, and with the band
   1% off 4 GHz that deviation grew to about 27 ring cycles (27 V) over the run. The solver's relative
   tolerance on it then allowed several picoseconds of fb edge between Newton iterations, and the detector
   nodes that follow fb took stretches of 0.3 ps steps for up to 2 ns at a time. The deviation is now kept
   from N·fref·time, the locked ring's phase, so it stays within a few cycles, and the same 724 ns deck at ss
   ran in 20 minutes with a lock error of 1.278 ps against 1.272 ps and the same start error (-77.0 ps).
   Tried and not kept, each on the deck's first 124 ns at ss: a 20, 25 or 50 ps time-step limit in place of
   10 ps (timestep too small at an fb edge or a detector reset, with gear or trap, with or without 10 fF on
   ref), the default tolerances with gear (timestep too small at the first reference edge, and three times
   slower where it ran), trap at the default tolerances with fb through a 10 ps RC (three times faster over
   124 ns, then timestep too small at 125 ns of the whole run, and at 113 ns with xmu = 0.4), and gear at the
   tight tolerances with that RC (no faster than without it).
   The run at ss still cost 17.1 core-minutes in the clean-clone CI run of 5df8e7f, 2.6 times tt's 6.5 with
   about the same number of time points. Rerun over its first 150 ns with ngspice's statistics (the CI deck,
   outside CI), Newton took 7.3 iterations a time point at ss against 3.2 at tt, and 3.3 with the same deck at
   25 °C: at -40 °C the currents of the devices that are off converged slowly against the default abstol of
   1 pA. With abstol at 10 pA (a quarter of the pump's smallest leakage, 37 pA there) it took 3.0 iterations a
   point and 72 s against 224 s; 100 pA was no faster, and vntol at 10 µV alone did not finish in the time the
   others took. In a ``signoff sim`` of the loop bench at ss the settling run then cost 5.73 core-minutes,
   with a lock error of 1.247 ps against 1.281 ps, a mean error of -4.473 ps against -4.448 ps, and the same
   start error, settling time, final vctrl and biases.

Block supplies starting at 0 V
   The in-lock runs' first version of the power by block put each block on its own supply node, fed from vdd
   through a 0 V source, without an ``.ic`` on those nodes. Under ``uic`` every capacitor to a block supply
   then started as though that supply were at 0 V, the converter's filtered lines among them, and the core
   ran 0.34% below the fit at ss against 0.11% above it with one supply (first ss run of the new bench). Each
   block supply now starts at vdd in the ``.ic`` set, and the core's offset from the fit is the same as before
   at every corner.

Reference aligned by the start of its edge
   The loop bench put the start of the reference's 20 ps rise at the fb edge that it meant the reference's
   edge to meet, so the reference crossed half the supply, where the detector and the error measurement see
   it, about 10 ps later. Every start error then read about 10 ps more negative than set: in the transistor
   runs in lock, set to start with no error, the comparisons before cp_en rose read -9.2 to -12.3 ps with the
   pump off (two clean-clone CI runs of 71d5152). The bench now aligns the crossing, half way up the rise.
   Those comparisons read -2.4 to +0.9 ps, and the settling run's first comparison, set at -100 ps, moved from
   -82.8, -77.0 and -110.1 to -74.4, -68.3 and -100.1 ps at tt, ss and ff (clean-clone CI run of 7e318eb).

Converter's iref input loaded with a diode of the old size
   The loop bench's control-path decks, which leave the clock path out, load the converter's iref input
   with a copy of the converter's iref diode, typed into the bench as 40 fins. With the trial converter's
   diode at 640 fins and twice the length (above) the control path's operating point at ss found no solution
   at trim 11 nor at trim 7 (run of the working tree outside CI). The bench now reads the diode's line from
   the converter's cell, and with that the trial's point solved.

Converter pole measured on the wrong range code
   The model bench's converter-pole deck set range bits 0 and 1 only, a leftover of the two-bit field, so at
   ss (range 6) and any code from 4 up its pole came from the code four lower. The deck now sets every range
   bit.

Pump deck without an operating point after the bias split grew
   The model bench's block decks feed iref through the core's bias split and left the copies that their blocks
   do not use floating. With the converter's copy at 1024 fins the pump deck found no operating point at ss
   (transient op, time step too small), in the model bench and in the loop bench's step parameters, which
   stopped both. The unused copies now run into ground, as in the oscillator benches, and the same deck then
   solved (rerun outside CI).

Converter pole too fast to fit at ss with low passives
   At ss with rscale and cscale at 0.8, vcn reached 85% of its step about 16 ps after the middle of the
   vtune ramp, too few samples for the pole fit, and the loop bench stopped in its step parameters although
   vcp's pole (8.4 GHz) had fitted (``signoff sim`` outside CI). The fit now sets a fast node aside where its
   bound from the 85% crossing is at least twice the other node's fitted pole. With it that run completed,
   with every row met except ``oscillator_fit`` (0.250% against 0.2%); the crossing now stops earlier, at the
   preset state (Control path without an operating point at ss with low passives).

Settling run stopped at ff and -40 °C
   In ``make crossings`` on the converter whose swing target rises with vtune, the loop bench at ff, -40 °C
   ran its transistor runs and then stopped in the settling run, time step too small at 124.7 ns with the
   trouble on the reference node. The run uses gear with a 10 ps step limit, which held at every corner and
   at the other crossings. The step collapsed where an fb edge met a detector reset, and the same deck at
   abstol 1 pA collapsed at the same kind of event at 40.7 ns. At reltol 1e-4 instead of 5e-4, and also with
   a 5 ps step limit, it ran through (ngspice on the stored deck, outside the bench), for about a third more
   processor time. A settling run whose step collapses is now run again at reltol 1e-4, so that only such a
   run pays for it. With that, ``signoff sim`` of the loop bench at ff, -40 °C on commit a956c5a ran through
   and met every row (the settling run 20 core-minutes with the stopped one, the bench 70).

Control path without an operating point at ss with low passives
   In the same ``make crossings``, at ss with rscale and cscale at 0.8, the loop bench's preset state with
   the pump enabled, which has no first guess, found no operating point at the calibrated trim 14 nor at
   trim 7 (transient op, time step too small at the first point, on the reference node), so the bench
   stopped before any loop run. The cause was not split. The pump's open legs leave stack nodes held by
   leakage alone, which made the other control points hard to solve (Preset state without an operating point
   at trim 13). Not mended.

Shortened oscillator windows inside the converter's settling
   To cut CI's cost, the oscillator points that give a frequency alone were made to halt at six cycles and
   to leave out 0.6 ns of start-up instead of 1 ns (0.6 ns had held at tt: six cycles from there gave the
   frequency of six cycles from 1.0 ns within 0.18%, with vcn and vcp moving 0.06 mV). In the clean-clone CI
   run of 4a31ace the ``model`` bench at ff (band 8 at range 0) and the ``edges`` bench at ff with passives
   +20% (range 4, its range search) then stopped on the converter check, vcn or vcp moving 2.12 and 1.84 mV
   over the window. Once the hold opens, vcp settles from the converter's own operating point to its level in
   the running clock path, 2.3 to 2.8 mV higher at ff, with a time constant of about 0.3 ns, and a short
   window early in that tail fits a steeper line than the 3.2 ns windows did (from 1.0 ns, 1.1 mV over a
   halted point's cycles against 0.70 mV up to 4.2 ns). The oscillator benches now leave out 1.2 ns (0.55 mV
   there). The mismatch bench keeps 0.6 ns, where its runs moved 0.55 mV at most in that CI run. The hold
   value itself, the converter's operating point without the ring, is not mended.

Speed bench stopped on its own decks
   ``make speed`` stopped at its first run: its ring deck instantiated ``pll_clock`` without including it, and
   its core deck set ``.ic`` on ring nodes named as they were before the ring moved into ``pll_clock``. The
   ring deck now includes the level and kicks ``xclock.r0`` and ``xclock.r4``, and the core deck
   ``xcore.xclock.r0`` and ``xcore.xclock.r4`` with its supplies started. ``signoff sim`` of the bench at tt
   runs through. Its figures were not checked against the datasheet's simulation cost table, which keeps its
   earlier figures, and whether its ring deck oscillates was not looked at.

Loop held over temperature at ss
   The controller calibrates once and holds band, range and trim while the die's temperature moves. At ss a
   loop calibrated at -40 °C and held at 85 °C missed in the ``held`` bench (clean-clone CI run of e578258):
   it locked at 0.44 V with Kv 1.53 GHz/V at N = 16 (4.17 MHz against 6), and at N = 18, where the
   calibration ends on range 7, the top code, band 7 reached 4.493 GHz at most, so that loop had no lock point.
   The ``edges`` bench measured the drift as a frequency change at band 8 and vmid, and the logic bench's drift
   cases run on a typed parameter set, so neither saw the tuning room left at the lock point.
   Cause, from DC sweeps of the converter at ss, 0.665 V and 85 °C: the tuned node sat one lvt diode drop
   below vdd (0.34 V at vtune 0.5 V) while Ntune's source rose with vtune, so Ntune's drain met its source near
   0.5 V (17 mV apart there) and vcn stopped near 0.32 V. Fix: the summing diode, its dummy and every mirror of
   the tuning current in pmos_slvt at four times the fins, so the tuned node sits about 0.15 V higher (0.48 V at
   0.5 V) and Ntune keeps 0.13 V there; band 7 at range 7 then reaches 4.52 GHz at 0.45 V at 85 °C. The same
   change lifted band 15 at vmid at ff with passives +20% and 0.665 V from 4.643 to 4.706 GHz (``edges`` at ff
   with ``--at vdd=0.665``, outside CI), which met the project's 4.65 GHz there.
   A second cause stood behind the first: with the tuning room back the held loops at ss still gave 5.30 MHz
   at N = 18 and 5.71 at N = 16 (``signoff sim`` of the ``held`` bench, outside CI), because at ss Kv at the
   lock point at 85 °C is 0.63 to 0.74 of Kv where the loop was calibrated at -40 °C (the tuning pair gives
   about 11% less current a volt hot, the ring about 10% less frequency for the current, and the lock point
   moves up the curve), while the trim is set cold. Raising the controller's gain constant from 36 to 46 was
   tried and dropped: the trims rose to 16 to 22 and turned on the pump's 16-unit leg, which gives 0.50 to 0.55
   of its held-on current through the detector at ss, so the least bandwidth at ss fell to 6.26 MHz and the
   jitter at ss rose to 4.61 ps against 4 (``model`` bench, outside CI). The filter resistor went from 10 to
   12.5 kΩ instead, which lifts every loop's bandwidth by about a quarter and leaves the trims where they were;
   the figures are in the datasheet's held section.

Pump pulse run without an operating point at tt and -40 °C
   With the converter's new mirrors the calibration at tt and -40 °C picks trim 12, and ``make held`` at tt
   stopped on the pump's run through the detector there, with vctrl at 0.336 V: the operating point failed from
   the nominal code's solution as a first guess ("trouble with node iref") and solved without it. That run now
   runs once more without the guess when its operating point fails from it; a second failure still fails the
   bench.
   The held-on pump deck (``measure_pump``) fails the same way at ss with passives -20% in ``make crossings``
   on the circuits of d259c56, so the ``model`` and ``loop`` benches stop there; not mended yet
   (``crossings_run`` pending).

Controller
----------

Reset input left untimed by the first constraints
   The first SDC bounded rst_n with a maximum delay but gave it no input delay, so OpenSTA left every path
   from it unclocked and ``check_setup`` reported one input port without ``set_input_delay``. rst_n now has
   an input delay of 0 against clk beside its 1 ns bound, and the ``flow`` bench fails on any
   ``check_setup`` warning, so a constraint that leaves a path untimed cannot pass as slack.

Planted search fault not built into the controller
   The first run of the inverted band-search comparison, on a copy of the project whose build was copied in
   after the patch, reported no failure of the logic bench: the copy's Verilated model was newer than the
   patched RTL, so ``make -C model`` did not rebuild it, and the bench ran the correct controller. The fault's
   build is now ``make -B -C model``, which rebuilds whatever the times say; with it the logic bench reports
   1307 failed checks (``signoff sim`` of the patched copy).
