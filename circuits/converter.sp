* Octaphase control converter
.subckt converter vtune vcn vcp vdd vss

* offset current
Nstack1 vdd vdd stack1 vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07 $ three equal diodes put vdd/3 on stack2
Nstack2 stack1 stack1 stack2 vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nstack3 stack2 stack2 vss vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07 $ about 2 uA, and no more than 10% lower at ss or ff
Noffset vcp stack2 vss vss nmos_lvt l=42n nfin=140 asej=2.044e-13 adej=2.044e-13 psej=7.668e-06 pdej=7.668e-06 $ most of the vmid current, from the steady stack
Nhalf1 vdd vdd half vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ vdd/2 on half
Nhalf2 half half vss vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Noffsetb vcp half vss vss nmos_lvt l=42n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07 $ rises at ff, where the ring is slowest per unit current

* tuning current
Ninput vcp vtune degen vss nmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07 $ draws more as vtune rises
Ndegen degen vdd vss vss nmos_lvt l=142n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ sets the upper half of the tuning slope
Npinput vcp vtune pdegen vdd pmos_lvt l=42n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ feeds less as vtune rises
Npdegen pdegen vss vdd vdd pmos_lvt l=142n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ sets the lower half of the tuning slope

* outputs
Npdiode vcp vcp vdd vdd pmos_lvt l=42n nfin=25 asej=3.65e-14 adej=3.65e-14 psej=1.458e-06 pdej=1.458e-06 $ vcp falls as the sum current rises
Npmirror vcn vcp vdd vdd pmos_lvt l=42n nfin=25 asej=3.65e-14 adej=3.65e-14 psej=1.458e-06 pdej=1.458e-06
Nndiode vcn vcn vss vss nmos_lvt l=42n nfin=19 asej=2.774e-14 adej=2.774e-14 psej=1.134e-06 pdej=1.134e-06 $ ring tails mirror this; sets the frequency scale

* wire loads
Cw_degen degen vss {0.15f*cscale*wire}
Cw_pdegen pdegen vss {0.15f*cscale*wire}
Cw_stack1 stack1 vss {0.15f*cscale*wire}
Cw_stack2 stack2 vss {0.15f*cscale*wire}
Cw_half half vss {0.15f*cscale*wire}
Cw_vcn vcn vss {0.15f*cscale*wire}
Cw_vcp vcp vss {0.15f*cscale*wire}
.ends
