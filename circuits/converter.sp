* Octaphase control converter
.subckt converter vtune vcn vcp vdd vss

* Every branch is 56 times wider than the levels alone need, because the channel noise referred to
* vtune falls only as the square root of the current. The stack is as wide as Noffset, so its noise
* reaches vcp at 1:1.

* offset current
Nstack1 vdd vdd stack1 vss nmos_lvt l=42n nfin=7840 asej=1.14464e-11 adej=1.14464e-11 psej=0.000423468 pdej=0.000423468 $ three equal diodes put vdd/3 on stack2
Nstack2 stack1 stack1 stack2 vss nmos_lvt l=42n nfin=7840 asej=1.14464e-11 adej=1.14464e-11 psej=0.000423468 pdej=0.000423468
Nstack3 stack2 stack2 vss vss nmos_lvt l=42n nfin=7840 asej=1.14464e-11 adej=1.14464e-11 psej=0.000423468 pdej=0.000423468 $ no more than 10% lower at ss or ff
Noffset vcp stack2 vss vss nmos_lvt l=42n nfin=7840 asej=1.14464e-11 adej=1.14464e-11 psej=0.000423468 pdej=0.000423468 $ most of the vmid current, from the steady stack
Nhalf1 vdd vdd half vss nmos_lvt l=42n nfin=168 asej=2.4528e-13 adej=2.4528e-13 psej=9.18e-06 pdej=9.18e-06 $ vdd/2 on half
Nhalf2 half half vss vss nmos_lvt l=42n nfin=168 asej=2.4528e-13 adej=2.4528e-13 psej=9.18e-06 pdej=9.18e-06
Noffsetb vcp half vss vss nmos_lvt l=42n nfin=168 asej=2.4528e-13 adej=2.4528e-13 psej=9.18e-06 pdej=9.18e-06 $ rises at ff, where the ring is slowest per unit current

* tuning current
Ninput vcp vtune degen vss nmos_lvt l=42n nfin=224 asej=3.2704e-13 adej=3.2704e-13 psej=1.2204e-05 pdej=1.2204e-05 $ draws more as vtune rises
Ndegen degen vdd vss vss nmos_lvt l=142n nfin=56 asej=8.176e-14 adej=8.176e-14 psej=3.132e-06 pdej=3.132e-06 $ sets the upper half of the tuning slope
Npinput vcp vtune pdegen vdd pmos_lvt l=42n nfin=112 asej=1.6352e-13 adej=1.6352e-13 psej=6.156e-06 pdej=6.156e-06 $ feeds less as vtune rises
Npdegen pdegen vss vdd vdd pmos_lvt l=142n nfin=56 asej=8.176e-14 adej=8.176e-14 psej=3.132e-06 pdej=3.132e-06 $ sets the lower half of the tuning slope

* outputs
Npdiode vcp vcp vdd vdd pmos_lvt l=42n nfin=1400 asej=2.044e-12 adej=2.044e-12 psej=7.5708e-05 pdej=7.5708e-05 $ vcp falls as the sum current rises
Npmirror vcn vcp vdd vdd pmos_lvt l=42n nfin=1400 asej=2.044e-12 adej=2.044e-12 psej=7.5708e-05 pdej=7.5708e-05
Nndiode vcn vcn vss vss nmos_lvt l=42n nfin=1064 asej=1.55344e-12 adej=1.55344e-12 psej=5.7564e-05 pdej=5.7564e-05 $ ring tails mirror this; sets the frequency scale

* wire loads
Cw_degen degen vss {0.15f*cscale*wire}
Cw_pdegen pdegen vss {0.15f*cscale*wire}
Cw_stack1 stack1 vss {0.15f*cscale*wire}
Cw_stack2 stack2 vss {0.15f*cscale*wire}
Cw_half half vss {0.15f*cscale*wire}
Cw_vcn vcn vss {0.15f*cscale*wire}
Cw_vcp vcp vss {0.15f*cscale*wire}
.ends
