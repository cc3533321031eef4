* Control taps, preset buffer and vtune select
.subckt control_mux vctrl sel0 sel1 iref vtune vpreset vdd vss

* bias
Nin_a iref iref in_m vss nmos_lvt l=42n nfin=42 asej=6.132e-14 adej=6.132e-14 psej=2.376e-06 pdej=2.376e-06 $ 42 fins, not 40, centre the taps with the 1 MOhm iref source
Nin_b in_m iref vss vss nmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Nmn_a bp iref mn_m vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Nmn_b mn_m iref vss vss nmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Nbp_a bp bp bp_m vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Nbp_b bp_m bp vdd vdd pmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Cbn iref vss {1p*cscale}
Cbp bp vdd {1p*cscale}

* taps
Ntap_a vhi bp tap_m vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ self-cascode, little change with vdd
Ntap_b tap_m bp vdd vdd pmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Rhi vhi vmid {5k*rscale}
Rmid vmid vlo {5k*rscale}
Rlo vlo vss {12.5k*rscale}

* The preset leg is a copy of vmid shifted up by one gate voltage and brought back down
* by a follower of the same current density, so charging the filter never touches the taps.
Npre_a pg bp pre_m vdd pmos_lvt l=42n nfin=43 asej=6.278e-14 adej=6.278e-14 psej=2.43e-06 pdej=2.43e-06 $ 43 fins make up for its lower drain voltage
Npre_b pre_m bp vdd vdd pmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Nlvl pg pg ps vss nmos_lvt l=21n nfin=200 asej=2.92e-13 adej=2.92e-13 psej=1.091e-05 pdej=1.091e-05 $ deep weak inversion keeps pg low enough for Npre at ss
Rps ps vss {17.5k*rscale}
Cpg pg vss {0.2p*cscale} $ 1 pF with Rps left vpreset 210 ns to settle at ss
Nfol vdd pg vpreset vss nmos_lvt l=21n nfin=400 asej=5.84e-13 adej=5.84e-13 psej=2.171e-05 pdej=2.171e-05 $ twice Nlvl at twice its current
Rfol vpreset vss {8.75k*rscale}

* select, sel0 within a pair and sel1 between the pairs
Ns0_p sel0b sel0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ns0_n sel0b sel0 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ns1_p sel1b sel1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ns1_n sel1b sel1 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ngctl_n vctrl sel0b lo_pair vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ngctl_p vctrl sel0 lo_pair vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nglo_n vlo sel0 lo_pair vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nglo_p vlo sel0b lo_pair vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ngmid_n vmid sel0b hi_pair vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ngmid_p vmid sel0 hi_pair vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nghi_n vhi sel0 hi_pair vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nghi_p vhi sel0b hi_pair vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nglop_n lo_pair sel1b vtune vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nglop_p lo_pair sel1 vtune vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nghip_n hi_pair sel1 vtune vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nghip_p hi_pair sel1b vtune vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* wire loads
Cw_iref iref vss {0.15f*cscale*wire}
Cw_in_m in_m vss {0.15f*cscale*wire}
Cw_mn_m mn_m vss {0.15f*cscale*wire}
Cw_bp bp vss {0.15f*cscale*wire}
Cw_bp_m bp_m vss {0.15f*cscale*wire}
Cw_vhi vhi vss {0.15f*cscale*wire}
Cw_tap_m tap_m vss {0.15f*cscale*wire}
Cw_vmid vmid vss {0.15f*cscale*wire}
Cw_vlo vlo vss {0.15f*cscale*wire}
Cw_pg pg vss {0.15f*cscale*wire}
Cw_pre_m pre_m vss {0.15f*cscale*wire}
Cw_ps ps vss {0.15f*cscale*wire}
Cw_vpreset vpreset vss {0.15f*cscale*wire}
Cw_sel0b sel0b vss {0.15f*cscale*wire}
Cw_sel1b sel1b vss {0.15f*cscale*wire}
Cw_lo_pair lo_pair vss {0.15f*cscale*wire}
Cw_hi_pair hi_pair vss {0.15f*cscale*wire}
Cw_vtune vtune vss {0.15f*cscale*wire}
.ends control_mux
