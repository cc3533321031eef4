* Charge pump, switched-source, 2 uA a unit
.subckt charge_pump upb dn trim0 trim1 trim2 trim3 trim4 en iref vctrl vdd vss

* input mirror, ten units
Nin_a iref iref in_m vss nmos_lvt l=42n nfin=88 asej=1.285e-13 adej=1.285e-13 psej=4.86e-06 pdej=4.86e-06 $ 88 fins, not 80, centre a unit on 2 uA at vctrl = 0.35 V
Nin_b in_m iref in_s vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Nin_s in_s vdd vss vss nmos_lvt l=21n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=6.48e-07 pdej=6.48e-07 $ closed copy of the down switch, same fins a unit
Cbn iref vss {1p*cscale}

* The replica unit and its amplifier set vbp so that one up unit matches one down
* unit with its drain at vctrl, so up and down stay matched over the whole vctrl range.
Nrep_sp rep_ps vss vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ closed copy of the up switch
Nrep_pb rep_pm vbp rep_ps vdd pmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nrep_pa rep vbp rep_pm vdd pmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nrep_na rep iref rep_nm vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nrep_nb rep_nm iref rep_ns vss nmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nrep_sn rep_ns vdd vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ closed copy of the down switch
Namp_t amp_t iref vss vss nmos_lvt l=42n nfin=28 asej=4.088e-14 adej=4.088e-14 psej=1.62e-06 pdej=1.62e-06 $ about 28 uA tail, slews vbp at 8 mV/ns or more
Namp_p amp_d rep amp_t vss nmos_slvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06 $ SLVT, the tail still conducts at vctrl = 0.15 V and -40 C
Namp_m vbp vctrl amp_t vss nmos_slvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Namp_ld amp_d amp_d vdd vdd pmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Namp_lo vbp amp_d vdd vdd pmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06

* The replica node is a second slow pole, so Rc puts a zero in front of it and keeps the
* phase margin above 45 degrees at every corner. Chf takes the switch kicks that Rc keeps away from Cbp.
Rc vbp vbp_c {300*rscale}
Cbp vbp_c vdd {2p*cscale}
Chf vbp vdd {0.2p*cscale}

* switch drivers
Nup1_p upon upb vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07 $ same input load as dn
Nup1_n upon upb vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nup2_p su upon vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07 $ drives 32 fins of switch gate
Nup2_pe su en vdd vdd pmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07 $ holds the up switches off while en is low
Nup2_n su upon up_m vss nmos_lvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07 $ two high, twice the inverter's fins
Nup2_ne up_m en vss vss nmos_lvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07
Ndn1_p dnb dn vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndn1_n dnb dn vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ndn2_p sd dnb dn_m vdd pmos_lvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07 $ two high, twice the inverter's fins
Ndn2_pe dn_m enb vdd vdd pmos_lvt l=21n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07
Ndn2_n sd dnb vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Ndn2_ne sd enb vss vss nmos_lvt l=21n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07 $ holds the dn switches off while en is low
Nen_p enb en vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nen_n enb en vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07

* All legs share the switch and stack nodes. A leg's switch gate is passed from the
* driver or parked off by its trim bit, so the switch fins per unit never change with the
* code. Separate nodes for each leg float when the switches are open, and then ngspice
* cannot find the operating point at -40 C. The enable acts on the drivers alone: gating
* the legs' bias gates with it kicked vbp and drew 2 to 3 fC from vctrl a cycle for the
* first three cycles after the pump started.

* leg base, 1 unit
Nbase_tup su_base vss su vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nbase_tun su_base vdd su vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nbase_uoff su_base vdd vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ off, loads su_base as the legs' park devices load theirs
Nbase_tdp sd_base vss sd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nbase_tdn sd_base vdd sd vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nbase_doff sd_base vss vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ off, as Nbase_uoff
Nbase_sn sw_n sd_base vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07 $ one fin a unit
Nbase_nb mid_n iref sw_n vss nmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07 $ 8 + 4 fin stack a unit, weak inversion
Nbase_na vctrl iref mid_n vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nbase_sp sw_p su_base vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nbase_pb mid_p vbp sw_p vdd pmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07 $ wide enough that vbp stays in the amplifier's range
Nbase_pa vctrl vbp mid_p vdd pmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07

* leg t0, 1 unit
Nt0_ebp eb_t0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_ebn eb_t0 trim0 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_gn gn_t0 trim0 iref vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_gnoff gn_t0 eb_t0 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_gp gp_t0 eb_t0 vbp vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_gpoff gp_t0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_tup su_t0 eb_t0 su vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_tun su_t0 trim0 su vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_uoff su_t0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_tdp sd_t0 eb_t0 sd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_tdn sd_t0 trim0 sd vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_doff sd_t0 eb_t0 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_sn sw_n sd_t0 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_nb mid_n gn_t0 sw_n vss nmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt0_na vctrl gn_t0 mid_n vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt0_sp sw_p su_t0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt0_pb mid_p gp_t0 sw_p vdd pmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt0_pa vctrl gp_t0 mid_p vdd pmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07

* leg t1, 2 units
Nt1_ebp eb_t1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_ebn eb_t1 trim1 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_gn gn_t1 trim1 iref vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_gnoff gn_t1 eb_t1 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_gp gp_t1 eb_t1 vbp vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_gpoff gp_t1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_tup su_t1 eb_t1 su vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_tun su_t1 trim1 su vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_uoff su_t1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_tdp sd_t1 eb_t1 sd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_tdn sd_t1 trim1 sd vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_doff sd_t1 eb_t1 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt1_sn sw_n sd_t1 vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nt1_nb mid_n gn_t1 sw_n vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt1_na vctrl gn_t1 mid_n vss nmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nt1_sp sw_p su_t1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nt1_pb mid_p gp_t1 sw_p vdd pmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt1_pa vctrl gp_t1 mid_p vdd pmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* leg t2, 4 units
Nt2_ebp eb_t2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_ebn eb_t2 trim2 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_gn gn_t2 trim2 iref vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_gnoff gn_t2 eb_t2 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_gp gp_t2 eb_t2 vbp vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_gpoff gp_t2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_tup su_t2 eb_t2 su vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nt2_tun su_t2 trim2 su vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nt2_uoff su_t2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_tdp sd_t2 eb_t2 sd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nt2_tdn sd_t2 trim2 sd vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Nt2_doff sd_t2 eb_t2 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt2_sn sw_n sd_t2 vss vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt2_nb mid_n gn_t2 sw_n vss nmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nt2_na vctrl gn_t2 mid_n vss nmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Nt2_sp sw_p su_t2 vdd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt2_pb mid_p gp_t2 sw_p vdd pmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nt2_pa vctrl gp_t2 mid_p vdd pmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06

* leg t3, 8 units
Nt3_ebp eb_t3 trim3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_ebn eb_t3 trim3 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_gn gn_t3 trim3 iref vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_gnoff gn_t3 eb_t3 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_gp gp_t3 eb_t3 vbp vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_gpoff gp_t3 trim3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_tup su_t3 eb_t3 su vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt3_tun su_t3 trim3 su vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt3_uoff su_t3 trim3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_tdp sd_t3 eb_t3 sd vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt3_tdn sd_t3 trim3 sd vss nmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nt3_doff sd_t3 eb_t3 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt3_sn sw_n sd_t3 vss vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt3_nb mid_n gn_t3 sw_n vss nmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Nt3_na vctrl gn_t3 mid_n vss nmos_lvt l=42n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Nt3_sp sw_p su_t3 vdd vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt3_pb mid_p gp_t3 sw_p vdd pmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Nt3_pa vctrl gp_t3 mid_p vdd pmos_lvt l=42n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06

* leg t4, 16 units
Nt4_ebp eb_t4 trim4 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_ebn eb_t4 trim4 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_gn gn_t4 trim4 iref vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_gnoff gn_t4 eb_t4 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_gp gp_t4 eb_t4 vbp vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_gpoff gp_t4 trim4 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_tup su_t4 eb_t4 su vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07 $ pass gate scaled with the leg, same RC on every switch gate
Nt4_tun su_t4 trim4 su vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt4_uoff su_t4 trim4 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_tdp sd_t4 eb_t4 sd vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt4_tdn sd_t4 trim4 sd vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nt4_doff sd_t4 eb_t4 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nt4_sn sw_n sd_t4 vss vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nt4_nb mid_n gn_t4 sw_n vss nmos_lvt l=42n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Nt4_na vctrl gn_t4 mid_n vss nmos_lvt l=42n nfin=128 asej=1.869e-13 adej=1.869e-13 psej=7.02e-06 pdej=7.02e-06
Nt4_sp sw_p su_t4 vdd vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nt4_pb mid_p gp_t4 sw_p vdd pmos_lvt l=42n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Nt4_pa vctrl gp_t4 mid_p vdd pmos_lvt l=42n nfin=128 asej=1.869e-13 adej=1.869e-13 psej=7.02e-06 pdej=7.02e-06

* wire loads
Cw_iref iref vss {0.15f*cscale*wire}
Cw_in_m in_m vss {0.15f*cscale*wire}
Cw_in_s in_s vss {0.15f*cscale*wire}
Cw_rep_ps rep_ps vss {0.15f*cscale*wire}
Cw_rep_pm rep_pm vss {0.15f*cscale*wire}
Cw_rep rep vss {0.15f*cscale*wire}
Cw_rep_nm rep_nm vss {0.15f*cscale*wire}
Cw_rep_ns rep_ns vss {0.15f*cscale*wire}
Cw_amp_t amp_t vss {0.15f*cscale*wire}
Cw_amp_d amp_d vss {0.15f*cscale*wire}
Cw_vbp vbp vss {0.15f*cscale*wire}
Cw_vbp_c vbp_c vss {0.15f*cscale*wire}
Cw_upon upon vss {0.15f*cscale*wire}
Cw_su su vss {0.15f*cscale*wire}
Cw_dnb dnb vss {0.15f*cscale*wire}
Cw_sd sd vss {0.15f*cscale*wire}
Cw_up_m up_m vss {0.15f*cscale*wire}
Cw_dn_m dn_m vss {0.15f*cscale*wire}
Cw_enb enb vss {0.15f*cscale*wire}
Cw_su_base su_base vss {0.15f*cscale*wire}
Cw_sd_base sd_base vss {0.15f*cscale*wire}
Cw_eb_t0 eb_t0 vss {0.15f*cscale*wire}
Cw_gn_t0 gn_t0 vss {0.15f*cscale*wire}
Cw_gp_t0 gp_t0 vss {0.15f*cscale*wire}
Cw_su_t0 su_t0 vss {0.15f*cscale*wire}
Cw_sd_t0 sd_t0 vss {0.15f*cscale*wire}
Cw_eb_t1 eb_t1 vss {0.15f*cscale*wire}
Cw_gn_t1 gn_t1 vss {0.15f*cscale*wire}
Cw_gp_t1 gp_t1 vss {0.15f*cscale*wire}
Cw_su_t1 su_t1 vss {0.15f*cscale*wire}
Cw_sd_t1 sd_t1 vss {0.15f*cscale*wire}
Cw_eb_t2 eb_t2 vss {0.15f*cscale*wire}
Cw_gn_t2 gn_t2 vss {0.15f*cscale*wire}
Cw_gp_t2 gp_t2 vss {0.15f*cscale*wire}
Cw_su_t2 su_t2 vss {0.15f*cscale*wire}
Cw_sd_t2 sd_t2 vss {0.15f*cscale*wire}
Cw_eb_t3 eb_t3 vss {0.15f*cscale*wire}
Cw_gn_t3 gn_t3 vss {0.15f*cscale*wire}
Cw_gp_t3 gp_t3 vss {0.15f*cscale*wire}
Cw_su_t3 su_t3 vss {0.15f*cscale*wire}
Cw_sd_t3 sd_t3 vss {0.15f*cscale*wire}
Cw_eb_t4 eb_t4 vss {0.15f*cscale*wire}
Cw_gn_t4 gn_t4 vss {0.15f*cscale*wire}
Cw_gp_t4 gp_t4 vss {0.15f*cscale*wire}
Cw_su_t4 su_t4 vss {0.15f*cscale*wire}
Cw_sd_t4 sd_t4 vss {0.15f*cscale*wire}
Cw_sw_n sw_n vss {0.15f*cscale*wire}
Cw_mid_n mid_n vss {0.15f*cscale*wire}
Cw_sw_p sw_p vss {0.15f*cscale*wire}
Cw_mid_p mid_p vss {0.15f*cscale*wire}
Cw_vctrl vctrl vss {0.15f*cscale*wire}
.ends charge_pump
