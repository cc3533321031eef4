* TSPC divide-by-2
.subckt tspc_div2 clk out div2 vdd vss

* input latch
N1 s1 q vdd vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07 $ two-high pull-up must settle within the 7 GHz half period
N2 a clk s1 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07 $ clock devices at 2 fins load phase 0 lightly, and the seven other phases carry a copy
N3 a q vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07 $ single device, needs no stack width

* precharged stage
N4 b clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N5 b a s2 vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07 $ two-high stack discharges b early in the clock-high half
N6 s2 clk vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07

* output latch
N7 q b vdd vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07 $ q drives both buffers
N8 q clk s3 vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N9 s3 b vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07

* counter clock buffer
N10 out q vdd vdd pmos_lvt l=21n nfin=4 asej=5.840e-15 adej=5.840e-15 psej=3.240e-07 pdej=3.240e-07 $ 27 fins of counter clock gates and their wires
N11 out q vss vss nmos_lvt l=21n nfin=4 asej=5.840e-15 adej=5.840e-15 psej=3.240e-07 pdej=3.240e-07

* controller copy
N12 div2 q vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07 $ a few fF of logic input at 3.5 GHz at most
N13 div2 q vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

Cw_s1 s1 vss {0.15f*cscale*wire}
Cw_a a vss {0.15f*cscale*wire}
Cw_b b vss {0.15f*cscale*wire}
Cw_s2 s2 vss {0.15f*cscale*wire}
Cw_q q vss {0.15f*cscale*wire}
Cw_s3 s3 vss {0.15f*cscale*wire}
Cw_out out vss {0.15f*cscale*wire}
Cw_div2 div2 vss {0.15f*cscale*wire}
.ends tspc_div2
