* Octaphase control converter
.subckt converter vtune vcn vcp range0 range1 rangeb0 rangeb1 iref vdd vss

* iref and its copies
Nref iref iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ 0.5 uA a fin keeps the tails saturated at 0.1 V
Npcopy pbias iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Npbias pbias pbias vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06 $ sources for the references and the amplifier

* references, iref times a resistor, so they move with neither vdd nor rscale
Nvref vref pbias vdd vdd pmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Rref vref vss {16k*rscale} $ 0.35 V, vmid of the taps
Nswing vswing iref vss vss nmos_lvt l=42n nfin=40 asej=5.84e-14 adej=5.84e-14 psej=2.268e-06 pdej=2.268e-06
Rswing vdd vswing {16.5k*rscale} $ 0.345 V below vdd, where the ring's frequency at a fixed current holds over temperature

* tuning pair, degenerated so its gain holds over temperature; at vmid it splits evenly at any temperature
Ntaila sa iref vss vss nmos_lvt l=42n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07 $ 6 uA a side
Ntailb sb iref vss vss nmos_lvt l=42n nfin=12 asej=1.752e-14 adej=1.752e-14 psej=7.56e-07 pdej=7.56e-07
Rdegen sa sb {33k*rscale} $ gm R/2 near 3
Ntune tuned vtune sa vss nmos_lvt l=42n nfin=128 asej=1.8688e-13 adej=1.8688e-13 psej=7.02e-06 pdej=7.02e-06 $ wide and long against flicker; sources near 0.12 V at ss cold
Nvmid dummy vref sb vss nmos_lvt l=42n nfin=128 asej=1.8688e-13 adej=1.8688e-13 psej=7.02e-06 pdej=7.02e-06
Ndummy dummy dummy vdd vdd pmos_lvt l=42n nfin=4 asej=5.84e-15 adej=5.84e-15 psej=3.24e-07 pdej=3.24e-07 $ holds the other drain near the tuned one
Nfixed tuned iref vss vss nmos_lvt l=42n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=2.7e-06 pdej=2.7e-06 $ 24 uA, four fifths of the sum at vmid
Nsum tuned tuned vdd vdd pmos_lvt l=42n nfin=17 asej=2.482e-14 adej=2.482e-14 psej=1.026e-06 pdej=1.026e-06 $ 30 uA at vmid

* sum into the vcn diode, scaled by the range code: 1, 1.2, 1.44, 1.73
Nout0 vcn tuned vdd vdd pmos_lvt l=42n nfin=100 asej=1.46e-13 adej=1.46e-13 psej=5.508e-06 pdej=5.508e-06 $ six times the sum
Nout1 vcn g1 vdd vdd pmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06
Ntg1n tuned range0 g1 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg1p tuned rangeb0 g1 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Noff1 g1 range0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nout2 vcn g2 vdd vdd pmos_lvt l=42n nfin=44 asej=6.424e-14 adej=6.424e-14 psej=2.484e-06 pdej=2.484e-06
Ntg2n tuned range1 g2 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg2p tuned rangeb1 g2 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Noff2 g2 range1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nout3 vcn g3 vdd vdd pmos_lvt l=42n nfin=9 asej=1.314e-14 adej=1.314e-14 psej=5.94e-07 pdej=5.94e-07 $ on for code 3 alone, through two gates in series
Ntg3an tuned range0 g3m vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg3ap tuned rangeb0 g3m vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg3bn g3m range1 g3 vss nmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Ntg3bp g3m rangeb1 g3 vdd pmos_lvt l=21n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-07 pdej=2.16e-07
Noff3a g3 range0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Noff3b g3 range1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nvcn vcn vcn vss vss nmos_lvt l=42n nfin=150 asej=2.19e-13 adej=2.19e-13 psej=8.208e-06 pdej=8.208e-06 $ 1:3.2 to a cell's 480 base tail fins, for 3.5 GHz at band 8, range 0 and vmid

* replica of one sixteenth of a cell's base, fully steered, with the other side's cross device off
Nrtail rtail vcn vss vss nmos_lvt l=42n nfin=30 asej=4.38e-14 adej=4.38e-14 psej=1.728e-06 pdej=1.728e-06
Nrin replica vdd rtail vss nmos_lvt l=21n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=1.404e-06 pdej=1.404e-06
Nrdiode replica replica vdd vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nrctrl replica vcp vdd vdd pmos_lvt l=21n nfin=10 asej=1.46e-14 adej=1.46e-14 psej=6.48e-07 pdej=6.48e-07
Nrcross replica vdd vdd vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07

* swing amplifier: vcp falls until the replica's low level sits at vswing
Natail atail pbias vdd vdd pmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07 $ 8 uA
Nain amid vswing atail vdd pmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nainb amp replica atail vdd pmos_lvt l=42n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Namir amid amid vss vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Namirb amp amid vss vss nmos_lvt l=42n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nvcpsink vcp amp vss vss nmos_lvt l=42n nfin=80 asej=1.168e-13 adej=1.168e-13 psej=4.428e-06 pdej=4.428e-06
Nvcp vcp vcp vdd vdd pmos_lvt l=21n nfin=320 asej=4.672e-13 adej=4.672e-13 psej=1.7388e-05 pdej=1.7388e-05 $ wide, so it carries tens of uA at vcp and holds it against the ring's ripple
Nbleed vcp iref vss vss nmos_lvt l=42n nfin=20 asej=2.92e-14 adej=2.92e-14 psej=1.188e-06 pdej=1.188e-06 $ 10 uA at least, so vcp stays stiff where the controlled loads are nearly off (hot)

* wire loads
Cw_iref iref vss {0.15f*cscale*wire}
Cw_pbias pbias vss {0.15f*cscale*wire}
Cw_vref vref vss {0.15f*cscale*wire}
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
