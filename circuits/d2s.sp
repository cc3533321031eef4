* Octaphase differential to single-ended converter
.subckt d2s inp inn out vdd vss

Ninp mid inp tail vss nmos_lvt l=21n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05 $ 0.9 mV of offset a side, as many fins as the ring's input capacitance allows
Ninn mirror inn tail vss nmos_lvt l=21n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05 $ matched to Ninp
Ntail tail vdd vss vss nmos_lvt l=21n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ gate on vdd, as the cell has no bias input; about 1.0 mA at tt, where more current buys little
Nmirror mirror mirror vdd vdd pmos_lvt l=21n nfin=96 asej=1.4016e-13 adej=1.4016e-13 psej=5.292e-06 pdej=5.292e-06 $ the mirror sets most of the falling edge's spread; more fins slow the mirror node and pull the duty low
Nload mid mirror vdd vdd pmos_lvt l=21n nfin=96 asej=1.4016e-13 adej=1.4016e-13 psej=5.292e-06 pdej=5.292e-06 $ matched to Nmirror
Ninvn out mid vss vss nmos_lvt l=21n nfin=36 asej=5.256e-14 adej=5.256e-14 psej=2.052e-06 pdej=2.052e-06 $ large for a small trip-point offset, with Ninvp for 50% duty
Ninvp out mid vdd vdd pmos_lvt l=21n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=2.7e-06 pdej=2.7e-06 $ drives the buffer's 36 input fins in 4 to 7 ps

* wire loads; clkwire scales the clock path's wires alone
Cw_mid mid vss {0.15f*cscale*wire*clkwire}
Cw_mirror mirror vss {0.15f*cscale*wire*clkwire}
Cw_tail tail vss {0.15f*cscale*wire*clkwire}
Cw_out out vss {0.15f*cscale*wire*clkwire}
.ends
