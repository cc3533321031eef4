* TSPC divide-by-7/8/9 counter
.subckt tspc_counter clk ratio0 ratio1 out vdd vss

* ratio decode
N1 ratio1b ratio1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07 $ static
N2 ratio1b ratio1 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

* stage 0, feedback in the input latch
* Each stage inverts, so the five stages form a twisted shift register. The input latch pulls a0 low
* on out + q2.ratio1b + q1.q4.(ratio0 + ratio1), which counts 7, 8 and 9 for ratio 0, 1 and 2 (9 for
* ratio 3). We chose this term because every one of the 32 register states enters the count cycle
* within ten clocks at every ratio, so the counter has no lock-up state.
N3 a0 out vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07 $ minimum, pull-down stacks are at most three high
N4 a0 q2 n01 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N5 n01 ratio1b vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N6 a0 q1 n02 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N7 n02 q4 n03 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N8 n03 ratio0 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N9 n03 ratio1 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N10 p01 out vdd vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07 $ pull-up is up to five high and must settle within the clock-low half
N11 p02 q2 p01 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N12 p02 ratio1b p01 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N13 p04 q1 p02 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N14 p04 q4 p02 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N15 p03 ratio0 p02 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N16 p04 ratio1 p03 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N17 a0 clk p04 vdd pmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N18 b0 clk vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07 $ precharge and output stages at minimum width, the counter clock is 3.5 GHz at most
N19 b0 a0 m0 vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07 $ twice the output stack, so b falls before a high q dips far at the clock edge
N20 m0 clk vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N21 q0 b0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N22 q0 clk k0 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N23 k0 b0 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

* stage 1
N24 s1 q0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N25 a1 clk s1 vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N26 a1 q0 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N27 b1 clk vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N28 b1 a1 m1 vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N29 m1 clk vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N30 q1 b1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N31 q1 clk k1 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N32 k1 b1 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

* stage 2
N33 s2 q1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N34 a2 clk s2 vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N35 a2 q1 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N36 b2 clk vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N37 b2 a2 m2 vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N38 m2 clk vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N39 q2 b2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N40 q2 clk k2 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N41 k2 b2 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

* stage 3
N42 s3 q2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N43 a3 clk s3 vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N44 a3 q2 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N45 b3 clk vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N46 b3 a3 m3 vss nmos_lvt l=21n nfin=3 asej=4.380e-15 adej=4.380e-15 psej=2.700e-07 pdej=2.700e-07 $ q3 drives out, so its dip must stay well clear of the buffer threshold
N47 m3 clk vss vss nmos_lvt l=21n nfin=3 asej=4.380e-15 adej=4.380e-15 psej=2.700e-07 pdej=2.700e-07
N48 q3 b3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N49 q3 clk k3 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07 $ the fall of q3 makes the rising edge of out
N50 k3 b3 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

* stage 4
N51 s4 q3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N52 a4 clk s4 vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N53 a4 q3 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N54 b4 clk vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N55 b4 a4 m4 vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N56 m4 clk vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07
N57 q4 b4 vdd vdd pmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N58 q4 clk k4 vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07
N59 k4 b4 vss vss nmos_lvt l=21n nfin=1 asej=1.460e-15 adej=1.460e-15 psej=1.620e-07 pdej=1.620e-07

* output buffer
N60 out q3 vdd vdd pmos_lvt l=21n nfin=3 asej=4.380e-15 adej=4.380e-15 psej=2.700e-07 pdej=2.700e-07 $ PFD clock input and wire, about 2 fF, plus the feedback gates
N61 out q3 vss vss nmos_lvt l=21n nfin=2 asej=2.920e-15 adej=2.920e-15 psej=2.160e-07 pdej=2.160e-07

Cw_ratio1b ratio1b vss {0.15f*cscale*wire}
Cw_n01 n01 vss {0.15f*cscale*wire}
Cw_n02 n02 vss {0.15f*cscale*wire}
Cw_n03 n03 vss {0.15f*cscale*wire}
Cw_p01 p01 vss {0.15f*cscale*wire}
Cw_p02 p02 vss {0.15f*cscale*wire}
Cw_p03 p03 vss {0.15f*cscale*wire}
Cw_p04 p04 vss {0.15f*cscale*wire}
Cw_a0 a0 vss {0.15f*cscale*wire}
Cw_b0 b0 vss {0.15f*cscale*wire}
Cw_m0 m0 vss {0.15f*cscale*wire}
Cw_q0 q0 vss {0.15f*cscale*wire}
Cw_k0 k0 vss {0.15f*cscale*wire}
Cw_s1 s1 vss {0.15f*cscale*wire}
Cw_a1 a1 vss {0.15f*cscale*wire}
Cw_b1 b1 vss {0.15f*cscale*wire}
Cw_m1 m1 vss {0.15f*cscale*wire}
Cw_q1 q1 vss {0.15f*cscale*wire}
Cw_k1 k1 vss {0.15f*cscale*wire}
Cw_s2 s2 vss {0.15f*cscale*wire}
Cw_a2 a2 vss {0.15f*cscale*wire}
Cw_b2 b2 vss {0.15f*cscale*wire}
Cw_m2 m2 vss {0.15f*cscale*wire}
Cw_q2 q2 vss {0.15f*cscale*wire}
Cw_k2 k2 vss {0.15f*cscale*wire}
Cw_s3 s3 vss {0.15f*cscale*wire}
Cw_a3 a3 vss {0.15f*cscale*wire}
Cw_b3 b3 vss {0.15f*cscale*wire}
Cw_m3 m3 vss {0.15f*cscale*wire}
Cw_q3 q3 vss {0.15f*cscale*wire}
Cw_k3 k3 vss {0.15f*cscale*wire}
Cw_s4 s4 vss {0.15f*cscale*wire}
Cw_a4 a4 vss {0.15f*cscale*wire}
Cw_b4 b4 vss {0.15f*cscale*wire}
Cw_m4 m4 vss {0.15f*cscale*wire}
Cw_q4 q4 vss {0.15f*cscale*wire}
Cw_k4 k4 vss {0.15f*cscale*wire}
Cw_out out vss {0.15f*cscale*wire}
.ends tspc_counter
