* Behavioural PFD and charge pump for loop bring-up (not part of the IP)
.model bringup_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bringup_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model bringup_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
.model bringup_and d_and(rise_delay=50p fall_delay=5p)

.subckt behavioural_pfd ref fb up dn vdd vss
Aadc [ref fb] [dref dfb] bringup_adc
Aone one bringup_one
.model bringup_one d_pullup
Aup one dref zero reset dup nup bringup_dff
Adn one dfb zero reset ddn ndn bringup_dff
Azero zero bringup_zero
.model bringup_zero d_pulldown
Areset [dup ddn] reset bringup_and
Adac [dup ddn] [up dn] bringup_dac
.ends

* Icp into vctrl while up, out of it while dn, when en is high
.subckt behavioural_pump up dn en vctrl vdd vss icp=30u
Bpump 0 vctrl i={icp*(v(up)-v(dn))/0.7*(v(en) > 0.35 ? 1 : 0)}
.ends
