* TSPC divider block testbench

* The input runs at 7.17 GHz at every corner, over 1.1 times the fastest trial of the controller's searches
* that the oscillator benches measure: the range search's first trial (range 4, band 8 on vmid) at ss, -40 C
* and passives -20%, 5.73 GHz.
.param fin=7.17e9
.param tin={1/fin}
.param edge=15p
.param settle={16*tin}
.param seg1={88*tin}
.param seg2={seg1+98*tin}
.param tstop={seg2+108*tin}
.options method=trap

vsup vdd 0 {vdd}
vgnd vss 0 0

* kit-device drivers
.subckt driver in out vdd vss
N1 mid in vdd vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N2 mid in vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N3 out mid vdd vdd pmos_lvt l=21n nfin=6 asej=8.760e-15 adej=8.760e-15 psej=4.320e-07 pdej=4.320e-07
N4 out mid vss vss nmos_lvt l=21n nfin=6 asej=8.760e-15 adej=8.760e-15 psej=4.320e-07 pdej=4.320e-07
Cw_mid mid vss {0.15f*cscale*wire}
.ends driver

.subckt bit_driver in out vdd vss
N1 mid in vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N2 mid in vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N3 out mid vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N4 out mid vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
Cw_mid mid vss {0.15f*cscale*wire}
.ends bit_driver

* clock with the 5 fF route of phase 0
vclk clk_src 0 pulse(0 {vdd} {tin/2} {edge} {edge} {tin/2-edge} {tin})
xclk clk_src clk vdd vss driver
Croute clk vss {5f*cscale*wire}

* ratio 0, 1, 2 in turn
vratio0 ratio0_src 0 pwl(0 0 {seg1} 0 {seg1+edge} {vdd} {seg2} {vdd} {seg2+edge} 0)
vratio1 ratio1_src 0 pwl(0 0 {seg2} 0 {seg2+edge} {vdd})
xratio0 ratio0_src ratio0 vdd vss bit_driver
xratio1 ratio1_src ratio1 vdd vss bit_driver

* divider with its loads
xdiv2 clk div_clk div2 vdd vss tspc_div2
xcounter div_clk ratio0 ratio1 fb vdd vss tspc_counter
Cdiv2 div2 vss 2f
Cfb fb vss 2f

* start outside the count cycle
* The run starts from uic because the operating point fails at ff for some register states, where
* nodes between two off devices float.
.ic v(xdiv2.q)={vdd} v(xcounter.q0)={vdd} v(xcounter.q1)={vdd} v(xcounter.q2)=0 v(xcounter.q3)=0 v(xcounter.q4)={vdd}

.tran 2p {tstop} 0 2.5p uic

* input period
.meas tran clk_first when v(clk)={vdd/2} rise=1 td={settle}
.meas tran clk_last when v(clk)={vdd/2} rise=201 td={settle}
.meas tran period param='(clk_last-clk_first)/200'
.meas tran fmax_test_ghz param='1e-9/period'

* controller copy
.meas tran div2_first when v(div2)={vdd/2} rise=1 td={settle}
.meas tran div2_last when v(div2)={vdd/2} rise=101 td={settle}
.meas tran div2_ratio param='(div2_last-div2_first)/(100*period)'

* N = 14
.meas tran n14e1 when v(fb)={vdd/2} rise=1 td={settle}
.meas tran n14e2 when v(fb)={vdd/2} rise=2 td={settle}
.meas tran n14e3 when v(fb)={vdd/2} rise=3 td={settle}
.meas tran n14e4 when v(fb)={vdd/2} rise=4 td={settle}
.meas tran n14e5 when v(fb)={vdd/2} rise=5 td={settle}
.meas tran errors14 param='(abs((n14e2-n14e1)/period-14) > 0.5 ? 1 : 0) + (abs((n14e3-n14e2)/period-14) > 0.5 ? 1 : 0) + (abs((n14e4-n14e3)/period-14) > 0.5 ? 1 : 0) + (abs((n14e5-n14e4)/period-14) > 0.5 ? 1 : 0) + (n14e5 > seg1 ? 4 : 0)'

* N = 16
.meas tran n16e1 when v(fb)={vdd/2} rise=1 td={seg1+settle}
.meas tran n16e2 when v(fb)={vdd/2} rise=2 td={seg1+settle}
.meas tran n16e3 when v(fb)={vdd/2} rise=3 td={seg1+settle}
.meas tran n16e4 when v(fb)={vdd/2} rise=4 td={seg1+settle}
.meas tran n16e5 when v(fb)={vdd/2} rise=5 td={seg1+settle}
.meas tran errors16 param='(abs((n16e2-n16e1)/period-16) > 0.5 ? 1 : 0) + (abs((n16e3-n16e2)/period-16) > 0.5 ? 1 : 0) + (abs((n16e4-n16e3)/period-16) > 0.5 ? 1 : 0) + (abs((n16e5-n16e4)/period-16) > 0.5 ? 1 : 0) + (n16e5 > seg2 ? 4 : 0)'

* N = 18
.meas tran n18e1 when v(fb)={vdd/2} rise=1 td={seg2+settle}
.meas tran n18e2 when v(fb)={vdd/2} rise=2 td={seg2+settle}
.meas tran n18e3 when v(fb)={vdd/2} rise=3 td={seg2+settle}
.meas tran n18e4 when v(fb)={vdd/2} rise=4 td={seg2+settle}
.meas tran n18e5 when v(fb)={vdd/2} rise=5 td={seg2+settle}
.meas tran errors18 param='(abs((n18e2-n18e1)/period-18) > 0.5 ? 1 : 0) + (abs((n18e3-n18e2)/period-18) > 0.5 ? 1 : 0) + (abs((n18e4-n18e3)/period-18) > 0.5 ? 1 : 0) + (abs((n18e5-n18e4)/period-18) > 0.5 ? 1 : 0)'

.meas tran count_errors param='errors14+errors16+errors18'

* output glitches
* A dip of the counter's last stage at a clock edge shows on fb as a pulse that can clock the PFD.
* The N = 18 edges are taken again at a quarter of the supply, where such a pulse splits a period.
.meas tran low18e1 when v(fb)={vdd/4} rise=1 td={seg2+settle}
.meas tran low18e2 when v(fb)={vdd/4} rise=2 td={seg2+settle}
.meas tran low18e3 when v(fb)={vdd/4} rise=3 td={seg2+settle}
.meas tran low18e4 when v(fb)={vdd/4} rise=4 td={seg2+settle}
.meas tran low18e5 when v(fb)={vdd/4} rise=5 td={seg2+settle}
.meas tran glitch_errors param='(abs((low18e2-low18e1)/period-18) > 0.5 ? 1 : 0) + (abs((low18e3-low18e2)/period-18) > 0.5 ? 1 : 0) + (abs((low18e4-low18e3)/period-18) > 0.5 ? 1 : 0) + (abs((low18e5-low18e4)/period-18) > 0.5 ? 1 : 0)'

* counter clock to output
* The fb edge is taken modulo the counter clock period from a known counter clock edge.
.meas tran counter_clk when v(div_clk)={vdd/2} rise=1 td={seg2+settle}
.meas tran clk_to_out_ps param='(n18e5-counter_clk-2*period*floor((n18e5-counter_clk)/(2*period)))*1e12'

.end
