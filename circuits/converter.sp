* Octaphase control converter
.subckt converter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 cp_en iref vdd vss

* Every branch after the iref diode is four times the size that vcn and vcp need, since the noise referred
* to vtune falls as the square root of the current (about 7.8 mA at tt).

* iref and its copies
Nref iref iref vss vss nmos_lvt l=42n nfin=640 asej=9.3440e-13 adej=9.3440e-13 psej=3.4668e-05 pdej=3.4668e-05 $ 320 uA at 0.5 uA a fin, the copies' density, which keeps the tails saturated at 0.1 V; its offset moves every copy
Rig iref ig {1meg*rscale} $ 27 kHz with Cig; the mirrors see 0.7 nV/rtHz of it at 5 MHz
Cig ig vss {6p*cscale}
Nigbypassn iref cp_enb ig vss nmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Nigbypassp iref cp_en ig vdd pmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Npcopy pbias ig vss vss nmos_lvt l=42n nfin=160 asej=2.3360e-13 adej=2.3360e-13 psej=8.7480e-06 pdej=8.7480e-06
Npbias pbias pbias vdd vdd pmos_lvt l=42n nfin=160 asej=2.3360e-13 adej=2.3360e-13 psej=8.7480e-06 pdej=8.7480e-06 $ sources for the references and the amplifier

* Noise filters on the references, each bypassed from reset and every recalibration until cp_en rises, so
* they settle within the controller's 200 ns wait. The mirrors' gate line is left unfiltered, since a
* filter resistor there adds more noise than it removes.
Ninvn cp_enb cp_en vss vss nmos_lvt l=21n nfin=8 asej=1.1680e-14 adej=1.1680e-14 psej=5.4000e-07 pdej=5.4000e-07
Ninvp cp_enb cp_en vdd vdd pmos_lvt l=21n nfin=8 asej=1.1680e-14 adej=1.1680e-14 psej=5.4000e-07 pdej=5.4000e-07

* references, iref times a resistor, so they move with neither vdd nor rscale

* The swing copy is cascoded at two diode drops. Uncascoded, its drain sat 0.13 V above Nref's at ff and
* 85 C and the swing target read 0.370 V there, too high for the replica to reach with vcp near vdd.
* At ss the cascode runs in triode, which costs little since there the two drains are within 40 mV anyway.
Ncasp vcas pbias vdd vdd pmos_lvt l=42n nfin=40 asej=5.8400e-14 adej=5.8400e-14 psej=2.2680e-06 pdej=2.2680e-06 $ 20 uA
Ncastop vcas vcas vcasm vss nmos_lvt l=42n nfin=40 asej=5.8400e-14 adej=5.8400e-14 psej=2.2680e-06 pdej=2.2680e-06 $ the cascode's density
Ncasbot vcasm vcasm vss vss nmos_lvt l=42n nfin=40 asej=5.8400e-14 adej=5.8400e-14 psej=2.2680e-06 pdej=2.2680e-06 $ Nref's density
Nvref vrefraw pbias vdd vdd pmos_lvt l=42n nfin=160 asej=2.3360e-13 adej=2.3360e-13 psej=8.7480e-06 pdej=8.7480e-06
Rref vrefraw vss {4k*rscale} $ 0.35 V, vmid of the taps
Rvref vrefraw vref {50k*rscale} $ 200 ns with Cvref, a pole well under the loop bandwidth
Cvref vref vss {4p*cscale} $ small, so the reference settles fast when bypassed; large against the switches' charge
Nvbypassn vrefraw cp_enb vref vss nmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Nvbypassp vrefraw cp_en vref vdd pmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Nswing swingc ig vss vss nmos_lvt l=42n nfin=2560 asej=3.7376e-12 adej=3.7376e-12 psej=1.3835e-04 pdej=1.3835e-04 $ 1.28 mA at Nref's density, so its offset moves the swing target an eighth as much as at 40 fins
Nswingcas vswingraw vcas swingc vss nmos_lvt l=42n nfin=2560 asej=3.7376e-12 adej=3.7376e-12 psej=1.3835e-04 pdej=1.3835e-04 $ Nswing's density, so swingc sits at Nref's drain voltage
Rswing vdd vswingraw {261.68*rscale} $ 0.345 V below vdd at ss, where the ring's frequency at a fixed current holds over temperature; 1.5% up on the bare copy's value, as the cascoded copy carries that much less at ss (0.36 V at ff)
Rvswing vswingraw vswing {1meg*rscale} $ 40 kHz with Cvswing; the ring's frequency follows this reference as closely as vcn
Cvswing vswing vdd {4p*cscale} $ to vdd, as the swing is taken from vdd
Nsbypassn vswingraw cp_enb vswing vss nmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Nsbypassp vswingraw cp_en vswing vdd pmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06

* tuning pair, degenerated so its gain holds over temperature; at vmid it splits evenly at any temperature
* The pair is slvt so that its sources sit about 60 mV higher and the tails stay saturated at ss cold. With
* lvt the tails sat near 0.1 V there and the relative tuning slope was 14% above tt's, against 7% now.
* The drains' diodes and every mirror of the tuning current are slvt and four times the first cut's fins, so
* the tuned node sits about 0.15 V higher and Ntune stays out of triode up to vtune near 0.55 V at ss and 85 C.
* With lvt at a quarter of the fins Ntune's drain met its source near 0.5 V there, the curve went flat and a
* loop calibrated at -40 C had no tuning left above its lock point at 85 C.
Ntaila sa ig vss vss nmos_lvt l=42n nfin=480 asej=7.0080e-13 adej=7.0080e-13 psej=2.6028e-05 pdej=2.6028e-05 $ 240 uA a side; the converter's noise referred to vtune falls as the square root of its current
Ntailb sb ig vss vss nmos_lvt l=42n nfin=480 asej=7.0080e-13 adej=7.0080e-13 psej=2.6028e-05 pdej=2.6028e-05
Rdegen sa sb {1.025k*rscale} $ gm R/2 near 3.6, for Kv near 3 GHz/V
Ntune tuned vtune sa vss nmos_slvt l=42n nfin=2048 asej=2.9901e-12 adej=2.9901e-12 psej=1.1070e-04 pdej=1.1070e-04 $ wide and long against flicker; sources near 0.16 V at ss cold
Nvmid dummy vref sb vss nmos_slvt l=42n nfin=2048 asej=2.9901e-12 adej=2.9901e-12 psej=1.1070e-04 pdej=1.1070e-04
Ndummy dummy dummy vdd vdd pmos_slvt l=42n nfin=640 asej=9.3440e-13 adej=9.3440e-13 psej=3.4668e-05 pdej=3.4668e-05 $ matched to Nsum, so it holds the other drain near the tuned one; its current feeds the swing amplifier
Nsum tuned tuned vdd vdd pmos_slvt l=42n nfin=640 asej=9.3440e-13 adej=9.3440e-13 psej=3.4668e-05 pdej=3.4668e-05 $ the tuning current alone, 240 uA at vmid, so its noise is a fifth of a full-current stage's; weak inversion at 0.4 uA a fin keeps its drop low
Ctuned tuned vdd {0.3p*cscale} $ the converter's pole at 2.9 to 3.6 GHz at the corners and 1.7 GHz at ss and 85 C, far above the loop's 6.5 to 12 MHz; it damped a 35% overshoot of vcn after a vtune step in the lvt first cut, not rerun since
Cdummy dummy vdd {0.3p*cscale} $ matched to Ctuned, so the swing amplifier sees both currents alike

* fixed current, through a PMOS line filtered against the noise of every stage before it
Nfcopy fixraw ig vss vss nmos_lvt l=42n nfin=336 asej=4.9056e-13 adej=4.9056e-13 psej=1.8252e-05 pdej=1.8252e-05 $ 168 uA, which centres the bands on 4 GHz at tt
Nfdiode fixraw fixraw sfd vdd pmos_lvt l=42n nfin=128 asej=1.8688e-13 adej=1.8688e-13 psej=7.0200e-06 pdej=7.0200e-06
Rsfd vdd sfd {0.54k*rscale} $ every fixed device drops 86 mV on its own resistor, which halves its noise current
Rfix fixraw fix {0.25meg*rscale} $ 40 kHz with Cfix, 1 nV/rtHz left at 5 MHz; the PMOS gates' leakage drops 0.2 mV on it
Cfix fix vdd {16p*cscale}
Nfbypassn fixraw cp_enb fix vss nmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Nfbypassp fixraw cp_en fix vdd pmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06

* Both currents go into the vcn diode, scaled by the range code: bits 0 and 1 add legs for 1, 1.08, 1.166 and 1.26,
* and bit 2 takes part of the diode off for another 1.36, so each code is about 1.08 times the one below.
* The legs are switched at their drains, since a switch in a gate line adds its own noise.
Nfix0 vcn fix sf0 vdd pmos_lvt l=42n nfin=776 asej=1.1330e-12 adej=1.1330e-12 psej=4.2012e-05 pdej=4.2012e-05 $ 0.97 mA, two thirds of the vcn current at vmid
Rsf0 vdd sf0 {88.9*rscale}
Ntune0 vcn tuned vdd vdd pmos_slvt l=42n nfin=1248 asej=1.8221e-12 adej=1.8221e-12 psej=6.7500e-05 pdej=6.7500e-05 $ 1.95 times the tuning current, against the swing's share of Kv below
Nfix1 leg1 fix sf1 vdd pmos_lvt l=42n nfin=60 asej=8.7600e-14 adej=8.7600e-14 psej=3.3480e-06 pdej=3.3480e-06 $ 8% of the base leg's vmid current with Ntune1
Rsf1 vdd sf1 {1.15k*rscale}
Ntune1 leg1 tuned vdd vdd pmos_slvt l=42n nfin=104 asej=1.5184e-13 adej=1.5184e-13 psej=5.7240e-06 pdej=5.7240e-06
Nswitch1 leg1 rangeb0 vcn vdd pmos_lvt l=21n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06
Nfix2 leg2 fix sf2 vdd pmos_lvt l=42n nfin=132 asej=1.9272e-13 adej=1.9272e-13 psej=7.2360e-06 pdej=7.2360e-06 $ 16.6%
Rsf2 vdd sf2 {0.5227k*rscale}
Ntune2 leg2 tuned vdd vdd pmos_slvt l=42n nfin=208 asej=3.0368e-13 adej=3.0368e-13 psej=1.1340e-05 pdej=1.1340e-05
Nswitch2 leg2 rangeb1 vcn vdd pmos_lvt l=21n nfin=128 asej=1.8688e-13 adej=1.8688e-13 psej=7.0200e-06 pdej=7.0200e-06
Nfix3 leg3 fix sf3 vdd pmos_lvt l=42n nfin=10 asej=1.4600e-14 adej=1.4600e-14 psej=6.4800e-07 pdej=6.4800e-07 $ 1.3%, on for codes 3 and 7, through two switches in series
Rsf3 vdd sf3 {6.9k*rscale}
Ntune3 leg3 tuned vdd vdd pmos_slvt l=42n nfin=24 asej=3.5040e-14 adej=3.5040e-14 psej=1.4040e-06 pdej=1.4040e-06
Nswitch3a leg3 rangeb0 leg3m vdd pmos_lvt l=21n nfin=32 asej=4.6720e-14 adej=4.6720e-14 psej=1.8360e-06 pdej=1.8360e-06
Nswitch3b leg3m rangeb1 vcn vdd pmos_lvt l=21n nfin=32 asej=4.6720e-14 adej=4.6720e-14 psej=1.8360e-06 pdej=1.8360e-06
Nvcn vcn vcn vss vss nmos_lvt l=42n nfin=848 asej=1.2381e-12 adej=1.2381e-12 psej=4.5900e-05 pdej=4.5900e-05 $ with Nvcnb 3.2 times a cell's 360 base tail fins, so band 8 at range 0 stays under 4.3 GHz at ss with passives -20%
Nvcnb vcnb vcn vss vss nmos_lvt l=42n nfin=308 asej=4.4968e-13 adej=4.4968e-13 psej=1.6740e-05 pdej=1.6740e-05 $ off for range codes 4 to 7, which raises every ring current by 1156/848 = 1.36
Nvcnsw vcn rangeb2 vcnb vss nmos_lvt l=21n nfin=128 asej=1.8688e-13 adej=1.8688e-13 psej=7.0200e-06 pdej=7.0200e-06 $ in the drain, so no switch sits in the ring's gate line

* replica of a cell's base, fully steered, with the other side's cross device off
* Its current noise moves the ring's swing as much as the same share of vcn's current would.
Nrtail rtail vcn vss vss nmos_lvt l=42n nfin=360 asej=5.2560e-13 adej=5.2560e-13 psej=1.9548e-05 pdej=1.9548e-05 $ a cell's 360 base tail fins
Nrin replica vdd rtail vss nmos_lvt l=21n nfin=384 asej=5.6064e-13 adej=5.6064e-13 psej=2.0844e-05 pdej=2.0844e-05
Nrdiode replica replica vdd vdd pmos_lvt l=21n nfin=108 asej=1.5768e-13 adej=1.5768e-13 psej=5.9400e-06 pdej=5.9400e-06
Nrctrl replica vcp vdd vdd pmos_lvt l=21n nfin=132 asej=1.9272e-13 adej=1.9272e-13 psej=7.2360e-06 pdej=7.2360e-06
Nrcross replica vdd vdd vdd pmos_lvt l=21n nfin=108 asej=1.5768e-13 adej=1.5768e-13 psej=5.9400e-06 pdej=5.9400e-06

* swing amplifier: vcp falls until the replica's low level sits at vswing
Natail atail pbias vdd vdd pmos_lvt l=42n nfin=640 asej=9.3440e-13 adej=9.3440e-13 psej=3.4668e-05 pdej=3.4668e-05 $ 320 uA, against the amplifier's noise
Nain amid vswing atail vdd pmos_lvt l=42n nfin=1024 asej=1.4950e-12 adej=1.4950e-12 psej=5.5404e-05 pdej=5.5404e-05
Nainb amp replica atail vdd pmos_lvt l=42n nfin=1024 asej=1.4950e-12 adej=1.4950e-12 psej=5.5404e-05 pdej=5.5404e-05
* The tuning pair's two currents enter the mirror crosswise, so the swing target rises about 11% over the
* vtune window. The ring's frequency follows its swing most at ss cold and least at ff hot, so this takes
* the most Kv where the current path gives the most, and the tuning legs above are larger to make up for it.
Ninjt amid tuned vdd vdd pmos_slvt l=42n nfin=192 asej=2.8032e-13 adej=2.8032e-13 psej=1.0476e-05 pdej=1.0476e-05 $ 0.3 of Nsum, for about 0.09 V of swing a volt of vtune at tt
Ninjd amp dummy vdd vdd pmos_slvt l=42n nfin=192 asej=2.8032e-13 adej=2.8032e-13 psej=1.0476e-05 pdej=1.0476e-05 $ matched to Ninjt, so the two cancel at vmid
Namir amid amid vss vss nmos_lvt l=42n nfin=320 asej=4.6720e-13 adej=4.6720e-13 psej=1.7388e-05 pdej=1.7388e-05
Namirb amp amid vss vss nmos_lvt l=42n nfin=320 asej=4.6720e-13 adej=4.6720e-13 psej=1.7388e-05 pdej=1.7388e-05
Nvcpsink vcp amp vss vss nmos_lvt l=42n nfin=320 asej=4.6720e-13 adej=4.6720e-13 psej=1.7388e-05 pdej=1.7388e-05
Nvcp vcp vcp vdd vdd pmos_lvt l=21n nfin=1280 asej=1.8688e-12 adej=1.8688e-12 psej=6.9228e-05 pdej=6.9228e-05 $ wide, so it carries tens of uA at vcp and holds it against the ring's ripple
Nbleed vcp ig vss vss nmos_lvt l=42n nfin=40 asej=5.8400e-14 adej=5.8400e-14 psej=2.2680e-06 pdej=2.2680e-06 $ 20 uA, so vcp can rise to about vdd - 0.09 V at ff hot; 320 uA held it 0.18 V below vdd, where the amplifier ran out of range

* wire loads
Cw_iref iref vss {0.15f*cscale*wire}
Cw_ig ig vss {0.15f*cscale*wire}
Cw_cp_enb cp_enb vss {0.15f*cscale*wire}
Cw_pbias pbias vss {0.15f*cscale*wire}
Cw_vrefraw vrefraw vss {0.15f*cscale*wire}
Cw_vref vref vss {0.15f*cscale*wire}
Cw_vswingraw vswingraw vss {0.15f*cscale*wire}
Cw_vswing vswing vss {0.15f*cscale*wire}
Cw_swingc swingc vss {0.15f*cscale*wire}
Cw_vcas vcas vss {0.15f*cscale*wire}
Cw_vcasm vcasm vss {0.15f*cscale*wire}
Cw_sa sa vss {0.15f*cscale*wire}
Cw_sb sb vss {0.15f*cscale*wire}
Cw_tuned tuned vss {0.15f*cscale*wire}
Cw_dummy dummy vss {0.15f*cscale*wire}
Cw_sfd sfd vss {0.15f*cscale*wire}
Cw_sf0 sf0 vss {0.15f*cscale*wire}
Cw_fixraw fixraw vss {0.15f*cscale*wire}
Cw_fix fix vss {0.15f*cscale*wire}
Cw_leg1 leg1 vss {0.15f*cscale*wire}
Cw_leg2 leg2 vss {0.15f*cscale*wire}
Cw_leg3 leg3 vss {0.15f*cscale*wire}
Cw_leg3m leg3m vss {0.15f*cscale*wire}
Cw_vcnb vcnb vss {0.15f*cscale*wire}
Cw_rtail rtail vss {0.15f*cscale*wire}
Cw_replica replica vss {0.15f*cscale*wire}
Cw_atail atail vss {0.15f*cscale*wire}
Cw_amid amid vss {0.15f*cscale*wire}
Cw_amp amp vss {0.15f*cscale*wire}
Cw_vcn vcn vss {0.15f*cscale*wire}
Cw_vcp vcp vss {0.15f*cscale*wire}
.ends
