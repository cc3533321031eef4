* Octaphase phase buffer
.subckt phase_buffer in out vdd vss

N1n mid in vss vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
N1p mid in vdd vdd pmos_lvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07
N2n out mid vss vss nmos_lvt l=21n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=1.404e-06 pdej=1.404e-06 $ four sampler loads and the route; twice the first cut for mismatch
N2p out mid vdd vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06

* wire loads, the output carries the 5 fF route; clkwire scales the clock path's wires alone
Cw_mid mid vss {0.15f*cscale*wire*clkwire}
Cw_out out vss {5f*cscale*wire*clkwire}
.ends
