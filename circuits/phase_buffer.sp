* Octaphase phase buffer
.subckt phase_buffer in out vdd vss

N1n mid in vss vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
N1p mid in vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
N2n out mid vss vss nmos_lvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07 $ four sampler loads and the route
N2p out mid vdd vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* wire loads, the output carries the 5 fF route; clkwire scales the clock path's wires alone
Cw_mid mid vss {0.15f*cscale*wire*clkwire}
Cw_out out vss {5f*cscale*wire*clkwire}
.ends
