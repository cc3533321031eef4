* Octaphase control converter
.subckt converter vtune vcn vcp range0 range1 rangeb0 rangeb1 cp_en iref vdd vss

* iref and its copies
Nref iref iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ 0.5 uA a fin keeps the tails saturated at 0.1 V
Ciref iref vss {3p*cscale} $ filters the iref diode's noise, which the mirrors multiply twelve times, above 30 MHz; iref slews it at 5 mV/ns
Npcopy pbias iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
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
Nswing vswingraw iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Rswing vdd vswingraw {16.5k*rscale} $ 0.345 V below vdd, where the ring's frequency at a fixed current holds over temperature
Rvswing vswingraw vswing {200k*rscale}
Cvswing vswing vdd {1p*cscale} $ to vdd, as the swing is taken from vdd; 0.2 mV of switch charge moves the ring by 0.06%
Nsbypassn vswingraw cp_enb vswing vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nsbypassp vswingraw cp_en vswing vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* tuning pair, degenerated so its gain holds over temperature; at vmid it splits evenly at any temperature
Ntaila sa iref vss vss nmos_lvt l=42n nfin=120 asej=1.752e-13 adej=1.752e-13 psej=6.588e-06 pdej=6.588e-06 $ 60 uA a side; the converter's noise referred to vtune falls as the square root of its current
Ntailb sb iref vss vss nmos_lvt l=42n nfin=120 asej=1.752e-13 adej=1.752e-13 psej=6.588e-06 pdej=6.588e-06
Rdegen sa sb {3.75k*rscale} $ gm R/2 near 3.3, for Kv near 3 GHz/V
Ntune tuned vtune sa vss nmos_lvt l=42n nfin=512 asej=7.4752e-13 adej=7.4752e-13 psej=2.7756e-05 pdej=2.7756e-05 $ wide and long against flicker; sources near 0.12 V at ss cold
Nvmid dummy vref sb vss nmos_lvt l=42n nfin=512 asej=7.4752e-13 adej=7.4752e-13 psej=2.7756e-05 pdej=2.7756e-05
Ndummy dummy dummy vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ holds the other drain near the tuned one
Nfixed tuned iref vss vss nmos_lvt l=42n nfin=480 asej=7.008e-13 adej=7.008e-13 psej=2.6028e-05 pdej=2.6028e-05 $ 240 uA, four fifths of the sum at vmid
Nsum tuned tuned vdd vdd pmos_lvt l=42n nfin=200 asej=2.92e-13 adej=2.92e-13 psej=1.0908e-05 pdej=1.0908e-05 $ 300 uA at vmid

* sum into the vcn diode, scaled by the range code: 1, 1.2, 1.44, 1.73
Nout0 vcn tuned vdd vdd pmos_lvt l=42n nfin=240 asej=3.504e-13 adej=3.504e-13 psej=1.3068e-05 pdej=1.3068e-05 $ 1.2 times the sum
Nout1 vcn g1 vdd vdd pmos_lvt l=42n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=2.7e-06 pdej=2.7e-06
Ntg1n tuned range0 g1 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg1p tuned rangeb0 g1 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Noff1 g1 range0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nout2 vcn g2 vdd vdd pmos_lvt l=42n nfin=106 asej=1.5476e-13 adej=1.5476e-13 psej=5.832e-06 pdej=5.832e-06
Ntg2n tuned range1 g2 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg2p tuned rangeb1 g2 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Noff2 g2 range1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nout3 vcn g3 vdd vdd pmos_lvt l=42n nfin=22 asej=3.212e-14 adej=3.212e-14 psej=1.296e-06 pdej=1.296e-06 $ on for code 3 alone, through two gates in series
Ntg3an tuned range0 g3m vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg3ap tuned rangeb0 g3m vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg3bn g3m range1 g3 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg3bp g3m rangeb1 g3 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Noff3a g3 range0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Noff3b g3 range1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nvcn vcn vcn vss vss nmos_lvt l=42n nfin=256 asej=3.7376e-13 adej=3.7376e-13 psej=1.3932e-05 pdej=1.3932e-05 $ 1:1.7 to a cell's 432 base tail fins, for 3.3 GHz at band 8, range 0 and vmid

* replica of one eighth of a cell's base, fully steered, with the other side's cross device off
Nrtail rtail vcn vss vss nmos_lvt l=42n nfin=54 asej=7.884e-14 adej=7.884e-14 psej=3.024e-06 pdej=3.024e-06
Nrin replica vdd rtail vss nmos_lvt l=21n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=2.7e-06 pdej=2.7e-06
Nrdiode replica replica vdd vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nrctrl replica vcp vdd vdd pmos_lvt l=21n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Nrcross replica vdd vdd vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07

* swing amplifier: vcp falls until the replica's low level sits at vswing
Natail atail pbias vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ 20 uA, against the amplifier's noise
Nain amid vswing atail vdd pmos_lvt l=42n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Nainb amp replica atail vdd pmos_lvt l=42n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Namir amid amid vss vss nmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Namirb amp amid vss vss nmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Nvcpsink vcp amp vss vss nmos_lvt l=42n nfin=80 asej=1.168e-13 adej=1.168e-13 psej=4.428e-06 pdej=4.428e-06
Nvcp vcp vcp vdd vdd pmos_lvt l=21n nfin=320 asej=4.672e-13 adej=4.672e-13 psej=1.7388e-05 pdej=1.7388e-05 $ wide, so it carries tens of uA at vcp and holds it against the ring's ripple
Nbleed vcp iref vss vss nmos_lvt l=42n nfin=160 asej=2.336e-13 adej=2.336e-13 psej=8.748e-06 pdej=8.748e-06 $ 80 uA at least, so vcp stays stiff where the controlled loads are nearly off (hot)

* wire loads
Cw_iref iref vss {0.15f*cscale*wire}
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
Cw_g1 g1 vss {0.15f*cscale*wire}
Cw_g2 g2 vss {0.15f*cscale*wire}
Cw_g3 g3 vss {0.15f*cscale*wire}
Cw_g3m g3m vss {0.15f*cscale*wire}
Cw_rtail rtail vss {0.15f*cscale*wire}
Cw_replica replica vss {0.15f*cscale*wire}
Cw_atail atail vss {0.15f*cscale*wire}
Cw_amid amid vss {0.15f*cscale*wire}
Cw_amp amp vss {0.15f*cscale*wire}
Cw_vcn vcn vss {0.15f*cscale*wire}
Cw_vcp vcp vss {0.15f*cscale*wire}
.ends
