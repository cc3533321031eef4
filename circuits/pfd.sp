* Phase-frequency detector, two flip-flops with delayed reset
.subckt pfd ref fb up upb dn dnb vdd vss

* up flip-flop
Nux_pr ux_m rst vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nux_pc xu ref ux_m vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nux_nr xu rst vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nuxk_p xuk xu vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nuxk_n xuk xu vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nukx_p xu xuk vdd vdd pmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ weak keeper, LVT nodes leak away in a few ns
Nukx_n xu xuk vss vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nuq_p qbu xu vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nuq_nc qbu ref uq_m vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nuq_nx uq_m xu vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nui_p qu qbu vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nui_n qu qbu vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nukq_p qbu qu vdd vdd pmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ weak keeper
Nukq_n qbu qu vss vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nua_p ua qu vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nua_n ua qu vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nuo_p up ua vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nuo_n up ua vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nut_p ut vss qu vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ pass gate in place of an inverter, aligns the complement
Nut_n ut vdd qu vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nub_p upb ut vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nub_n upb ut vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* dn flip-flop
Ndx_pr dx_m rst vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndx_pc xd fb dx_m vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndx_nr xd rst vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndxk_p xdk xd vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndxk_n xdk xd vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndkx_p xd xdk vdd vdd pmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ weak keeper, LVT nodes leak away in a few ns
Ndkx_n xd xdk vss vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndq_p qbd xd vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndq_nc qbd fb dq_m vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndq_nx dq_m xd vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndi_p qd qbd vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndi_n qd qbd vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndkq_p qbd qd vdd vdd pmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ weak keeper
Ndkq_n qbd qd vss vss nmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nda_p da qd vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nda_n da qd vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndo_p dn da vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndo_n dn da vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndt_p dt vss qd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ pass gate in place of an inverter, aligns the complement
Ndt_n dt vdd qd vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndb_p dnb dt vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndb_n dnb dt vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* reset
Nr_pu r0 qu vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
Nr_pd r0 qd vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
Nr_nu r0 qu r_m vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nr_nd r_m qd vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
* The resistor takes part of the reset delay from gate to RC, which tracks rscale
* instead of the transistors and keeps the minimum pulse within 40 to 80 ps.
Rdel r0 r0d {33k*rscale}
Nr1_p r1 r0d vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
Nr1_n r1 r0d vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
Nr2_p r2 r1 vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
Nr2_n r2 r1 vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
Nr3_p rst r2 vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07 $ drives four reset gates
Nr3_n rst r2 vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07

* wire loads
Cw_ux_m ux_m vss {0.15f*cscale*wire}
Cw_xu xu vss {0.15f*cscale*wire}
Cw_xuk xuk vss {0.15f*cscale*wire}
Cw_qbu qbu vss {0.15f*cscale*wire}
Cw_uq_m uq_m vss {0.15f*cscale*wire}
Cw_qu qu vss {0.15f*cscale*wire}
Cw_ua ua vss {0.15f*cscale*wire}
Cw_ut ut vss {0.15f*cscale*wire}
Cw_up up vss {0.15f*cscale*wire}
Cw_upb upb vss {0.15f*cscale*wire}
Cw_dx_m dx_m vss {0.15f*cscale*wire}
Cw_xd xd vss {0.15f*cscale*wire}
Cw_xdk xdk vss {0.15f*cscale*wire}
Cw_qbd qbd vss {0.15f*cscale*wire}
Cw_dq_m dq_m vss {0.15f*cscale*wire}
Cw_qd qd vss {0.15f*cscale*wire}
Cw_da da vss {0.15f*cscale*wire}
Cw_dt dt vss {0.15f*cscale*wire}
Cw_dn dn vss {0.15f*cscale*wire}
Cw_dnb dnb vss {0.15f*cscale*wire}
Cw_r0 r0 vss {0.15f*cscale*wire}
Cw_r_m r_m vss {0.15f*cscale*wire}
Cw_r0d r0d vss {0.15f*cscale*wire}
Cw_r1 r1 vss {0.15f*cscale*wire}
Cw_r2 r2 vss {0.15f*cscale*wire}
Cw_rst rst vss {0.15f*cscale*wire}
.ends pfd
