* Clock devices of one StrongARM lane sampler
.subckt sampler_load clk vdd vss

Ntail tail clk vss vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nprecharge1 outp clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nprecharge2 outn clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* wire loads
Cw_tail tail vss {0.15f*cscale*wire}
Cw_outp outp vss {0.15f*cscale*wire}
Cw_outn outn vss {0.15f*cscale*wire}
.ends
