* control converter
.subckt converter vtune vcn vcp vdd vss

* offset current
Nstack1 vdd vdd stack1 vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nstack2 stack1 stack1 stack2 vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nstack3 stack2 stack2 vss vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Noffset vcp stack2 vss vss nmos_lvt l=42n nfin=150 asej=2.19e-13 adej=2.19e-13 psej=8.208e-06 pdej=8.208e-06
Nhalf1 vdd vdd half vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nhalf2 half half vss vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Noffsetb vcp half vss vss nmos_lvt l=42n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07

* tuning current
Ninput vcp vtune degen vss nmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Ndegen degen vdd vss vss nmos_lvt l=210n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Npinput vcp vtune pdegen vdd pmos_lvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Npdegen pdegen vss vdd vdd pmos_lvt l=210n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07

* outputs
Npdiode vcp vcp vdd vdd pmos_lvt l=42n nfin=25 asej=3.65e-14 adej=3.65e-14 psej=1.458e-06 pdej=1.458e-06
Npmirror vcn vcp vdd vdd pmos_lvt l=42n nfin=25 asej=3.65e-14 adej=3.65e-14 psej=1.458e-06 pdej=1.458e-06
Nndiode vcn vcn vss vss nmos_lvt l=42n nfin=19 asej=2.774e-14 adej=2.774e-14 psej=1.134e-06 pdej=1.134e-06

* wire loads
Cw_degen degen vss {0.15f*cscale*wire}
Cw_pdegen pdegen vss {0.15f*cscale*wire}
Cw_stack1 stack1 vss {0.15f*cscale*wire}
Cw_stack2 stack2 vss {0.15f*cscale*wire}
Cw_vcn vcn vss {0.15f*cscale*wire}
Cw_vcp vcp vss {0.15f*cscale*wire}
Cw_half half vss {0.15f*cscale*wire}
.ends
