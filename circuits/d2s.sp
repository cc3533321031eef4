* Octaphase differential to single-ended converter
.subckt d2s inp inn out vdd vss

Ninp mid inp tail vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06 $ 15 mV/sqrt(64) offset keeps the crossing error small
Ninn mirror inn tail vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06 $ matched to Ninp
Ntail tail vdd vss vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07 $ gate on vdd, as the cell has no bias input; about 0.4 mA at tt
Nmirror mirror mirror vdd vdd pmos_lvt l=21n nfin=22 asej=3.212e-14 adej=3.212e-14 psej=1.296e-06 pdej=1.296e-06 $ sized with the inverter for 50% duty
Nload mid mirror vdd vdd pmos_lvt l=21n nfin=22 asej=3.212e-14 adej=3.212e-14 psej=1.296e-06 pdej=1.296e-06
Ninvn out mid vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07 $ trip point near the mirror voltage
Ninvp out mid vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07

* wire loads; clkwire scales the clock path's wires alone
Cw_mid mid vss {0.15f*cscale*wire*clkwire}
Cw_mirror mirror vss {0.15f*cscale*wire*clkwire}
Cw_tail tail vss {0.15f*cscale*wire*clkwire}
Cw_out out vss {0.15f*cscale*wire*clkwire}
.ends
