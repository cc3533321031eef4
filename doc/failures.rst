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

Loop
----

Loop slewed the wrong way at start
   In the first bring-up the divider's power-up edge set dn before the first reference edge, so the PFD saw
   fb a whole cycle early (dn high for 3.9 ns a cycle) and the loop slewed through a cycle slip. The loop
   bench now puts fb 100 ps ahead of ref when the pump starts, a state that the PFD reaches from any power-up
   state, and the reference starts two cycles after the divider runs.

Bias nodes starting at 0 V
   Started without an operating point, the pump's bias nodes charged up during the run and pulled vctrl away
   while the pump was off. Runs with the oscillator behavioural solve the operating point with the filter
   held at its start voltage. The whole core's operating point does not converge (ring, TSPC nodes), so its
   runs start cold and hold the pump off for 20 ns first.

Time step collapse at detector resets
   The settling run stopped with "timestep too small" at node ref, about 95 ps after a reference edge, while
   the detector reset (192 ns into the run at the default tolerances, 104 ns with gear integration, 72 ns with
   the reference through kit inverters). A 10 fF route capacitor on ref made it fail at the first time
   point. The loop decks now run at reltol = 5e-4 and chgtol = 1e-16, which finished the same run, and feed
   ref through the 50 Ω source alone.
