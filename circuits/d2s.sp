* Octaphase differential to single-ended converter
.subckt d2s inp inn out vdd vss

Ninp mid inp tail vss nmos_lvt l=21n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05 $ four times the first cut with the rest of the cell, for the phase-spacing budget
Ninn mirror inn tail vss nmos_lvt l=21n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05 $ matched to Ninp
Ntail tail vdd vss vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06 $ gate on vdd, as the cell has no bias input; about 1.6 mA at tt
Nmirror mirror mirror vdd vdd pmos_lvt l=21n nfin=88 asej=1.2848e-13 adej=1.2848e-13 psej=4.86e-06 pdej=4.86e-06 $ sized with the inverter for 50% duty
Nload mid mirror vdd vdd pmos_lvt l=21n nfin=88 asej=1.2848e-13 adej=1.2848e-13 psej=4.86e-06 pdej=4.86e-06
Ninvn out mid vss vss nmos_lvt l=21n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=1.404e-06 pdej=1.404e-06 $ trip point near the mirror voltage
Ninvp out mid vdd vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* wire loads; clkwire scales the clock path's wires alone
Cw_mid mid vss {0.15f*cscale*wire*clkwire}
Cw_mirror mirror vss {0.15f*cscale*wire*clkwire}
Cw_tail tail vss {0.15f*cscale*wire*clkwire}
Cw_out out vss {0.15f*cscale*wire*clkwire}
.ends
