* Octaphase phase buffer
.subckt phase_buffer in out vdd vss

N1n mid in vss vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07 $ the first stage's offset sets most of the buffer's crossing spread
N1p mid in vdd vdd pmos_lvt l=21n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06 $ with N1n, a trip point that keeps the duty near 50%
N2n out mid vss vss nmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06 $ four sampler loads, the divider's input and the route
N2p out mid vdd vdd pmos_lvt l=21n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ rises as fast as N2n falls, about 5.4 ps at ss

* wire loads, the output carries the 5 fF route; clkwire scales the clock path's wires alone
Cw_mid mid vss {0.15f*cscale*wire*clkwire}
Cw_out out vss {5f*cscale*wire*clkwire}
.ends
