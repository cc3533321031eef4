* Octaphase clock path: converter, ring, phase chains and divider
.subckt pll_clock vtune iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb div2 band0 band1 band2 band3 range0 range1 range2 ratio0
+ ratio1 cp_en vdd vss

* converter
xconverter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 cp_en iref vdd vss converter

* band and range complements
Nbandn0 bandb0 band0 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ static bits, small
Nbandp0 bandb0 band0 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbandn1 bandb1 band1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbandp1 bandb1 band1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbandn2 bandb2 band2 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbandp2 bandb2 band2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbandn3 bandb3 band3 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nbandp3 bandb3 band3 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Cw_bandb0 bandb0 vss {0.15f*cscale*wire}
Cw_bandb1 bandb1 vss {0.15f*cscale*wire}
Cw_bandb2 bandb2 vss {0.15f*cscale*wire}
Cw_bandb3 bandb3 vss {0.15f*cscale*wire}
Nrangen0 rangeb0 range0 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrangep0 rangeb0 range0 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrangen1 rangeb1 range1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrangep1 rangeb1 range1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrangen2 rangeb2 range2 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nrangep2 rangeb2 range2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Cw_rangeb0 rangeb0 vss {0.15f*cscale*wire}
Cw_rangeb1 rangeb1 vss {0.15f*cscale*wire}
Cw_rangeb2 rangeb2 vss {0.15f*cscale*wire}

* ring, nodes r0 to r7
xring r0 r1 r2 r3 r4 r5 r6 r7 vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss ring

* eight phases: phase k from stage k mod 4, inverted for k = 4 to 7
xd2s0 r0 r4 c0 vdd vss d2s
xd2s1 r1 r5 c1 vdd vss d2s
xd2s2 r2 r6 c2 vdd vss d2s
xd2s3 r3 r7 c3 vdd vss d2s
xd2s4 r4 r0 c4 vdd vss d2s
xd2s5 r5 r1 c5 vdd vss d2s
xd2s6 r6 r2 c6 vdd vss d2s
xd2s7 r7 r3 c7 vdd vss d2s
xbuffer0 c0 ph0 vdd vss phase_buffer
xbuffer1 c1 ph1 vdd vss phase_buffer
xbuffer2 c2 ph2 vdd vss phase_buffer
xbuffer3 c3 ph3 vdd vss phase_buffer
xbuffer4 c4 ph4 vdd vss phase_buffer
xbuffer5 c5 ph5 vdd vss phase_buffer
xbuffer6 c6 ph6 vdd vss phase_buffer
xbuffer7 c7 ph7 vdd vss phase_buffer

* divider on phase 0
xdiv2 ph0 dividerclk div2 vdd vss tspc_div2
xcounter dividerclk ratio0 ratio1 fb vdd vss tspc_counter

* divider input dummies on phases 1 to 7, the gates of tspc_div2's clock devices
Ndummy1p0 vdd ph1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ as tspc_div2's clock devices, so every phase sees the same load
Ndummy1p1 vdd ph1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy1n2 vss ph1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy1n3 vss ph1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy2p0 vdd ph2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy2p1 vdd ph2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy2n2 vss ph2 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy2n3 vss ph2 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy3p0 vdd ph3 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy3p1 vdd ph3 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy3n2 vss ph3 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy3n3 vss ph3 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy4p0 vdd ph4 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy4p1 vdd ph4 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy4n2 vss ph4 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy4n3 vss ph4 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy5p0 vdd ph5 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy5p1 vdd ph5 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy5n2 vss ph5 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy5n3 vss ph5 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy6p0 vdd ph6 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy6p1 vdd ph6 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy6n2 vss ph6 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy6n3 vss ph6 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy7p0 vdd ph7 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy7p1 vdd ph7 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy7n2 vss ph7 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndummy7n3 vss ph7 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
.ends pll_clock
