* Bench drivers with the devices of the kit's INVx1_ASAP7_75t_R (3 fins, rvt)
.subckt kit_inverter a y vdd vss
N1 y a vss vss nmos_rvt l=20n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.70e-07 pdej=2.70e-07
N2 y a vdd vdd pmos_rvt l=20n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.70e-07 pdej=2.70e-07
.ends

* A control bit or clock through two kit inverters, so it reaches the IP with real edges
.subckt bit_driver a y vdd vss
x1 a mid vdd vss kit_inverter
x2 mid y vdd vss kit_inverter
.ends
