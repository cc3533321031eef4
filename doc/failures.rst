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

Detector, pump and mux
----------------------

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
