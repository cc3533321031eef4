* Octaphase control converter
.subckt converter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 cp_en iref vdd vss

* iref and its copies
Nref iref iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ 0.5 uA a fin in every copy of ig
Rig iref ig {4meg*rscale} $ 27 kHz with Cig; the mirrors see 1.4 nV/rtHz of it at 5 MHz
Cig ig vss {1.5p*cscale}
Nigbypassn iref cp_enb ig vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nigbypassp iref cp_en ig vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Npcopy pbias ig vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Npbias pbias pbias vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ sources for the references and the amplifier

* Noise filters on the references, each bypassed from reset and every recalibration until cp_en rises, so
* they settle within the controller's 200 ns wait. The mirrors' gate line is left unfiltered, since a
* filter resistor there adds more noise than it removes.
Ninvn cp_enb cp_en vss vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ninvp cp_enb cp_en vdd vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07

* references, iref times a resistor, so they move with neither vdd nor rscale
Nvref vrefraw pbias vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Rref vrefraw vss {16k*rscale} $ 0.35 V, vmid of the taps
Rvref vrefraw vref {200k*rscale} $ 200 ns with Cvref, a pole well under the loop bandwidth
Cvref vref vss {1p*cscale} $ small, so the reference settles fast when bypassed; large against the switches' charge
Nvbypassn vrefraw cp_enb vref vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nvbypassp vrefraw cp_en vref vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* Swing reference. The copy of ig is cascoded from a stack of two diodes at the copies' density, so its drain
* sits where Nref's does. Without the cascode it gave 5% more than iref at ff and 85 C, and the replica could
* not reach that target there.
Nswing swingcas ig vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Nswingcas vswingraw cb swingcas vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Ncbsource cb pbias vdd vdd pmos_lvt l=42n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=6.48e-07 pdej=6.48e-07 $ 5 uA, a quarter of iref
Ncbtop cb cb cbm vss nmos_lvt l=42n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=6.48e-07 pdej=6.48e-07
Ncbbottom cbm cbm vss vss nmos_lvt l=42n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=6.48e-07 pdej=6.48e-07
Rswing vdd vswingraw {16.5k*rscale} $ 0.343 V below vdd at tt with the 20.8 uA that reaches iref there
Rvswing vswingraw vswing {4meg*rscale} $ 40 kHz with Cvswing; the ring's frequency follows this reference as closely as vcn
Cvswing vswing vdd {1p*cscale} $ to vdd, as the swing is taken from vdd
Nsbypassn vswingraw cp_enb vswing vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nsbypassp vswingraw cp_en vswing vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* tuning pair, degenerated so its gain holds over temperature; at vmid it splits evenly at any temperature
Ntaila sa ig vss vss nmos_lvt l=42n nfin=120 asej=1.752e-13 adej=1.752e-13 psej=6.588e-06 pdej=6.588e-06 $ 60 uA a side; the converter's noise referred to vtune falls as the square root of its current
Ntailb sb ig vss vss nmos_lvt l=42n nfin=120 asej=1.752e-13 adej=1.752e-13 psej=6.588e-06 pdej=6.588e-06
Rdegen sa sb {5.0k*rscale} $ for Kv near 3 GHz/V at tt with the tuning current copied at 1.5
Ntune tuned vtune sa vss nmos_lvt l=42n nfin=512 asej=7.4752e-13 adej=7.4752e-13 psej=2.7756e-05 pdej=2.7756e-05 $ wide and long against flicker; its source sits near 0.09 V at ss and -40 C, at the edge of the tail's saturation
Nvmid dummy vref sb vss nmos_lvt l=42n nfin=512 asej=7.4752e-13 adej=7.4752e-13 psej=2.7756e-05 pdej=2.7756e-05
Ndummy dummy dummy vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ holds the other drain near the tuned one
Nsum tuned tuned vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ the tuning current alone, 60 uA at vmid

* fixed current, through a PMOS line filtered against the noise of every stage before it
Nfcopy fixraw ig vss vss nmos_lvt l=42n nfin=84 asej=1.2264e-13 adej=1.2264e-13 psej=4.644e-06 pdej=4.644e-06 $ 42 uA
Nfdiode fixraw fixraw sfd vdd pmos_lvt l=42n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Rsfd vdd sfd {2.16k*rscale} $ every fixed device drops 86 mV on its own resistor, which halves its noise current
Rfix fixraw fix {1meg*rscale} $ 40 kHz with Cfix, 1 nV/rtHz left at 5 MHz; the PMOS gates' leakage drops 0.2 mV on it
Cfix fix vdd {4p*cscale}
Nfbypassn fixraw cp_enb fix vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nfbypassp fixraw cp_en fix vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* Both currents into the vcn diode. Range bits 0 and 1 add legs of 0.09, 0.19 and, for code 3 alone, 0.02 of
* the first, for steps of 1.09. The legs are switched at their drains, since a switch in a gate line adds its
* own noise.
Nfix0 vcn fix sf0 vdd pmos_lvt l=42n nfin=216 asej=3.1536e-13 adej=3.1536e-13 psej=1.1772e-05 pdej=1.1772e-05 $ 300 uA at tt, three quarters of the vcn current at vmid
Rsf0 vdd sf0 {319*rscale}
Ntune0 vcn tuned vdd vdd pmos_lvt l=42n nfin=60 asej=8.76e-14 adej=8.76e-14 psej=3.348e-06 pdej=3.348e-06 $ 1.5 times the tuning current
Nfix1 leg1 fix sf1 vdd pmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Rsf1 vdd sf1 {3.45k*rscale}
Ntune1 leg1 tuned vdd vdd pmos_lvt l=42n nfin=6 asej=8.76e-15 adej=8.76e-15 psej=4.32e-07 pdej=4.32e-07
Nswitch1 leg1 rangeb0 vcn vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nfix2 leg2 fix sf2 vdd pmos_lvt l=42n nfin=42 asej=6.132e-14 adej=6.132e-14 psej=2.376e-06 pdej=2.376e-06
Rsf2 vdd sf2 {1.64k*rscale}
Ntune2 leg2 tuned vdd vdd pmos_lvt l=42n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07
Nswitch2 leg2 rangeb1 vcn vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nfix3 leg3 fix sf3 vdd pmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07 $ on for code 3 alone, through two switches in series
Rsf3 vdd sf3 {17.25k*rscale}
Ntune3 leg3 tuned vdd vdd pmos_lvt l=42n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nswitch3a leg3 rangeb0 leg3m vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07
Nswitch3b leg3m rangeb1 vcn vdd pmos_lvt l=21n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07

* Range bit 2 takes part of the vcn diode off at its drain, so the ring's tails and the replica's carry 1.40
* times more. The diode sets band 8 at range 0 and vmid near 4.2 GHz at ss, -40 C with passives -20%.
Nvcn vcn vcn vss vss nmos_lvt l=42n nfin=207 asej=3.0222e-13 adej=3.0222e-13 psej=1.1286e-05 pdej=1.1286e-05
Nvcnpart vcnpart vcn vss vss nmos_lvt l=42n nfin=85 asej=1.241e-13 adej=1.241e-13 psej=4.698e-06 pdej=4.698e-06
Nswitch4 vcn rangeb2 vcnpart vss nmos_lvt l=21n nfin=128 asej=1.8688e-13 adej=1.8688e-13 psej=7.02e-06 pdej=7.02e-06 $ wide, as its gate has only 0.33 V of drive at ss and -40 C

* replica of one quarter of a cell's base, fully steered, with the other side's cross device off
* Its current noise moves the ring's swing as much as the same share of vcn's current would.
Nrtail rtail vcn vss vss nmos_lvt l=42n nfin=90 asej=1.314e-13 adej=1.314e-13 psej=4.968e-06 pdej=4.968e-06
Nrin replica vdd rtail vss nmos_lvt l=21n nfin=96 asej=1.4016e-13 adej=1.4016e-13 psej=5.292e-06 pdej=5.292e-06
Nrdiode replica replica vdd vdd pmos_lvt l=21n nfin=27 asej=3.942e-14 adej=3.942e-14 psej=1.566e-06 pdej=1.566e-06 $ the previous replica's loads scaled by 360/432, 7% more diode than a quarter of the base
Nrctrl replica vcp vdd vdd pmos_lvt l=21n nfin=33 asej=4.818e-14 adej=4.818e-14 psej=1.89e-06 pdej=1.89e-06
Nrcross replica vdd vdd vdd pmos_lvt l=21n nfin=27 asej=3.942e-14 adej=3.942e-14 psej=1.566e-06 pdej=1.566e-06

* swing amplifier: vcp falls until the replica's low level sits at vswing
Natail atail pbias vdd vdd pmos_lvt l=42n nfin=160 asej=2.336e-13 adej=2.336e-13 psej=8.748e-06 pdej=8.748e-06 $ 80 uA, against the amplifier's noise
Nain amid vswing atail vdd pmos_lvt l=42n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05
Nainb amp replica atail vdd pmos_lvt l=42n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05
Namir amid amid vss vss nmos_lvt l=42n nfin=80 asej=1.168e-13 adej=1.168e-13 psej=4.428e-06 pdej=4.428e-06
Namirb amp amid vss vss nmos_lvt l=42n nfin=80 asej=1.168e-13 adej=1.168e-13 psej=4.428e-06 pdej=4.428e-06
Nvcpsink vcp amp vss vss nmos_lvt l=42n nfin=80 asej=1.168e-13 adej=1.168e-13 psej=4.428e-06 pdej=4.428e-06 $ its largest current holds vcp above about 0.27 V at ss, -40 C with passives -20%, where range 7 then swings 0.36 V; twice as wide, it let that fall to 0.25 V
Nvcp vcp vcp vdd vdd pmos_lvt l=21n nfin=320 asej=4.672e-13 adej=4.672e-13 psej=1.7388e-05 pdej=1.7388e-05 $ wide, so it carries tens of uA at vcp and holds it against the ring's ripple
Nbleed vcp ig vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ 20 uA, so vcp can rise to 0.60 V at ff and 85 C; at 80 uA it stopped at 0.55 V with the amplifier's output at its rail

* wire loads
Cw_iref iref vss {0.15f*cscale*wire}
Cw_ig ig vss {0.15f*cscale*wire}
Cw_cp_enb cp_enb vss {0.15f*cscale*wire}
Cw_pbias pbias vss {0.15f*cscale*wire}
Cw_vrefraw vrefraw vss {0.15f*cscale*wire}
Cw_vref vref vss {0.15f*cscale*wire}
Cw_vswingraw vswingraw vss {0.15f*cscale*wire}
Cw_vswing vswing vss {0.15f*cscale*wire}
Cw_sa sa vss {0.15f*cscale*wire}
Cw_sb sb vss {0.15f*cscale*wire}
Cw_tuned tuned vss {0.15f*cscale*wire}
Cw_dummy dummy vss {0.15f*cscale*wire}
Cw_sfd sfd vss {0.15f*cscale*wire}
Cw_sf0 sf0 vss {0.15f*cscale*wire}
Cw_sf1 sf1 vss {0.15f*cscale*wire}
Cw_sf2 sf2 vss {0.15f*cscale*wire}
Cw_sf3 sf3 vss {0.15f*cscale*wire}
Cw_fixraw fixraw vss {0.15f*cscale*wire}
Cw_fix fix vss {0.15f*cscale*wire}
Cw_leg1 leg1 vss {0.15f*cscale*wire}
Cw_leg2 leg2 vss {0.15f*cscale*wire}
Cw_leg3 leg3 vss {0.15f*cscale*wire}
Cw_leg3m leg3m vss {0.15f*cscale*wire}
Cw_vcnpart vcnpart vss {0.15f*cscale*wire}
Cw_rtail rtail vss {0.15f*cscale*wire}
Cw_replica replica vss {0.15f*cscale*wire}
Cw_atail atail vss {0.15f*cscale*wire}
Cw_amid amid vss {0.15f*cscale*wire}
Cw_amp amp vss {0.15f*cscale*wire}
Cw_vcn vcn vss {0.15f*cscale*wire}
Cw_vcp vcp vss {0.15f*cscale*wire}
Cw_swingcas swingcas vss {0.15f*cscale*wire}
Cw_cb cb vss {0.15f*cscale*wire}
Cw_cbm cbm vss {0.15f*cscale*wire}
.ends
