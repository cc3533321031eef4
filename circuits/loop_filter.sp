* Loop filter with preset switches
.subckt loop_filter vctrl vpreset preset vss
R1 vctrl mid {12.5k*rscale} $ 6.5 to 12.1 MHz over the corners and rates, run where calibrated or held at the other end of -40 to 85 C; 10k gave 5.3 MHz at ss
C1 mid vss {12p*cscale}
C2 vctrl vss {0.25p*cscale}

* preset
Npre_v vctrl preset vpreset vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07 $ charges C2 and holds vctrl
Npre_m mid preset vpreset vss nmos_lvt l=21n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=2.7e-06 pdej=2.7e-06 $ charges C1 within 50 ns at ss

* wire loads
Cw_vctrl vctrl vss {0.15f*cscale*wire}
Cw_mid mid vss {0.15f*cscale*wire}
.ends loop_filter
