* Octaphase ring delay cell
.subckt delay_cell inp inn outp outn vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss

* input pair and base tail
Ninp outn inp tail vss nmos_lvt l=21n nfin=384 asej=5.6064e-13 adej=5.6064e-13 psej=2.0844e-05 pdej=2.0844e-05 $ eight times the first cut, for the phase-spacing budget
Ninn outp inn tail vss nmos_lvt l=21n nfin=384 asej=5.6064e-13 adej=5.6064e-13 psej=2.0844e-05 pdej=2.0844e-05 $ matched to Ninp
Ntail tail vcn vss vss nmos_lvt l=42n nfin=360 asej=5.2560e-13 adej=5.2560e-13 psej=1.9548e-05 pdej=1.9548e-05 $ base weight 15 at 24 fins a weight, so the first band step stays under 5%; always on

* base loads
Ndiodep outp outp vdd vdd pmos_lvt l=21n nfin=100 asej=1.4600e-13 adej=1.4600e-13 psej=5.5080e-06 pdej=5.5080e-06 $ 5 diode fins to 18 tail fins, so the diode alone never holds the converter's swing at ff and 85 C
Nctrlp outp vcp vdd vdd pmos_lvt l=21n nfin=133 asej=1.9418e-13 adej=1.9418e-13 psej=7.2900e-06 pdej=7.2900e-06 $ carries what the diode does not at the converter's swing
Ncrossp outp outn vdd vdd pmos_lvt l=21n nfin=100 asej=1.4600e-13 adej=1.4600e-13 psej=5.5080e-06 pdej=5.5080e-06 $ equal to the diode; the vcp device keeps the net load positive, so the cell cannot latch
Ndioden outn outn vdd vdd pmos_lvt l=21n nfin=100 asej=1.4600e-13 adej=1.4600e-13 psej=5.5080e-06 pdej=5.5080e-06
Nctrln outn vcp vdd vdd pmos_lvt l=21n nfin=133 asej=1.9418e-13 adej=1.9418e-13 psej=7.2900e-06 pdej=7.2900e-06
Ncrossn outn outp vdd vdd pmos_lvt l=21n nfin=100 asej=1.4600e-13 adej=1.4600e-13 psej=5.5080e-06 pdej=5.5080e-06

* Band legs, binary from 24 tail fins. Each leg's loads follow its tail fins in the base's proportion (to the
* nearest fin), so every band is a scaled copy of band 0 and the converter's replica of the base sets the
* swing of all sixteen. Heavier legs let the swing fall with the band at ss and -40 C.
* The diode of one side and the cross-coupled device of the other both take their gate from the same
* output, so they share one switched gate net, which halves that fixed load. The gate switches carry about
* as many fins as the gates they drive, so those nets follow the outputs within a few ps at ss and -40 C.

* leg 0, weight 1
Ntail0 tail gt0 vss vss nmos_lvt l=42n nfin=24 asej=3.504e-14 adej=3.504e-14 psej=1.404e-06 pdej=1.404e-06
Ntgt0n vcn band0 gt0 vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Ntgt0p vcn bandb0 gt0 vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Nofft0 gt0 bandb0 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nctrl0p outp gc0 vdd vdd pmos_lvt l=21n nfin=9 asej=1.3140e-14 adej=1.3140e-14 psej=5.9400e-07 pdej=5.9400e-07
Nctrl0n outn gc0 vdd vdd pmos_lvt l=21n nfin=9 asej=1.3140e-14 adej=1.3140e-14 psej=5.9400e-07 pdej=5.9400e-07
Ntgc0n vcp band0 gc0 vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Ntgc0p vcp bandb0 gc0 vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Noffc0 gc0 band0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode0p outp g0p vdd vdd pmos_lvt l=21n nfin=7 asej=1.0220e-14 adej=1.0220e-14 psej=4.8600e-07 pdej=4.8600e-07
Ncross0n outn g0p vdd vdd pmos_lvt l=21n nfin=7 asej=1.0220e-14 adej=1.0220e-14 psej=4.8600e-07 pdej=4.8600e-07
Ntg0pn outp band0 g0p vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Ntg0pp outp bandb0 g0p vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Noff0p g0p band0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode0n outn g0n vdd vdd pmos_lvt l=21n nfin=7 asej=1.0220e-14 adej=1.0220e-14 psej=4.8600e-07 pdej=4.8600e-07
Ncross0p outp g0n vdd vdd pmos_lvt l=21n nfin=7 asej=1.0220e-14 adej=1.0220e-14 psej=4.8600e-07 pdej=4.8600e-07
Ntg0nn outn band0 g0n vss nmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Ntg0np outn bandb0 g0n vdd pmos_lvt l=21n nfin=8 asej=1.168e-14 adej=1.168e-14 psej=5.4e-07 pdej=5.4e-07
Noff0n g0n band0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07

* leg 1, weight 2
Ntail1 tail gt1 vss vss nmos_lvt l=42n nfin=48 asej=7.008e-14 adej=7.008e-14 psej=2.7e-06 pdej=2.7e-06
Ntgt1n vcn band1 gt1 vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Ntgt1p vcn bandb1 gt1 vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Nofft1 gt1 bandb1 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nctrl1p outp gc1 vdd vdd pmos_lvt l=21n nfin=18 asej=2.6280e-14 adej=2.6280e-14 psej=1.0800e-06 pdej=1.0800e-06
Nctrl1n outn gc1 vdd vdd pmos_lvt l=21n nfin=18 asej=2.6280e-14 adej=2.6280e-14 psej=1.0800e-06 pdej=1.0800e-06
Ntgc1n vcp band1 gc1 vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Ntgc1p vcp bandb1 gc1 vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Noffc1 gc1 band1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode1p outp g1p vdd vdd pmos_lvt l=21n nfin=13 asej=1.8980e-14 adej=1.8980e-14 psej=8.1000e-07 pdej=8.1000e-07
Ncross1n outn g1p vdd vdd pmos_lvt l=21n nfin=13 asej=1.8980e-14 adej=1.8980e-14 psej=8.1000e-07 pdej=8.1000e-07
Ntg1pn outp band1 g1p vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Ntg1pp outp bandb1 g1p vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Noff1p g1p band1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode1n outn g1n vdd vdd pmos_lvt l=21n nfin=13 asej=1.8980e-14 adej=1.8980e-14 psej=8.1000e-07 pdej=8.1000e-07
Ncross1p outp g1n vdd vdd pmos_lvt l=21n nfin=13 asej=1.8980e-14 adej=1.8980e-14 psej=8.1000e-07 pdej=8.1000e-07
Ntg1nn outn band1 g1n vss nmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Ntg1np outn bandb1 g1n vdd pmos_lvt l=21n nfin=16 asej=2.336e-14 adej=2.336e-14 psej=9.72e-07 pdej=9.72e-07
Noff1n g1n band1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07

* leg 2, weight 4
Ntail2 tail gt2 vss vss nmos_lvt l=42n nfin=96 asej=1.4016e-13 adej=1.4016e-13 psej=5.292e-06 pdej=5.292e-06
Ntgt2n vcn band2 gt2 vss nmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Ntgt2p vcn bandb2 gt2 vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Nofft2 gt2 bandb2 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nctrl2p outp gc2 vdd vdd pmos_lvt l=21n nfin=36 asej=5.2560e-14 adej=5.2560e-14 psej=2.0520e-06 pdej=2.0520e-06
Nctrl2n outn gc2 vdd vdd pmos_lvt l=21n nfin=36 asej=5.2560e-14 adej=5.2560e-14 psej=2.0520e-06 pdej=2.0520e-06
Ntgc2n vcp band2 gc2 vss nmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Ntgc2p vcp bandb2 gc2 vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Noffc2 gc2 band2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode2p outp g2p vdd vdd pmos_lvt l=21n nfin=27 asej=3.9420e-14 adej=3.9420e-14 psej=1.5660e-06 pdej=1.5660e-06
Ncross2n outn g2p vdd vdd pmos_lvt l=21n nfin=27 asej=3.9420e-14 adej=3.9420e-14 psej=1.5660e-06 pdej=1.5660e-06
Ntg2pn outp band2 g2p vss nmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Ntg2pp outp bandb2 g2p vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Noff2p g2p band2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode2n outn g2n vdd vdd pmos_lvt l=21n nfin=27 asej=3.9420e-14 adej=3.9420e-14 psej=1.5660e-06 pdej=1.5660e-06
Ncross2p outp g2n vdd vdd pmos_lvt l=21n nfin=27 asej=3.9420e-14 adej=3.9420e-14 psej=1.5660e-06 pdej=1.5660e-06
Ntg2nn outn band2 g2n vss nmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Ntg2np outn bandb2 g2n vdd pmos_lvt l=21n nfin=32 asej=4.672e-14 adej=4.672e-14 psej=1.836e-06 pdej=1.836e-06
Noff2n g2n band2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07

* leg 3, weight 8
Ntail3 tail gt3 vss vss nmos_lvt l=42n nfin=192 asej=2.8032e-13 adej=2.8032e-13 psej=1.0476e-05 pdej=1.0476e-05
Ntgt3n vcn band3 gt3 vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Ntgt3p vcn bandb3 gt3 vdd pmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Nofft3 gt3 bandb3 vss vss nmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Nctrl3p outp gc3 vdd vdd pmos_lvt l=21n nfin=71 asej=1.0366e-13 adej=1.0366e-13 psej=3.9420e-06 pdej=3.9420e-06
Nctrl3n outn gc3 vdd vdd pmos_lvt l=21n nfin=71 asej=1.0366e-13 adej=1.0366e-13 psej=3.9420e-06 pdej=3.9420e-06
Ntgc3n vcp band3 gc3 vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Ntgc3p vcp bandb3 gc3 vdd pmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Noffc3 gc3 band3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode3p outp g3p vdd vdd pmos_lvt l=21n nfin=53 asej=7.7380e-14 adej=7.7380e-14 psej=2.9700e-06 pdej=2.9700e-06
Ncross3n outn g3p vdd vdd pmos_lvt l=21n nfin=53 asej=7.7380e-14 adej=7.7380e-14 psej=2.9700e-06 pdej=2.9700e-06
Ntg3pn outp band3 g3p vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Ntg3pp outp bandb3 g3p vdd pmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Noff3p g3p band3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07
Ndiode3n outn g3n vdd vdd pmos_lvt l=21n nfin=53 asej=7.7380e-14 adej=7.7380e-14 psej=2.9700e-06 pdej=2.9700e-06
Ncross3p outp g3n vdd vdd pmos_lvt l=21n nfin=53 asej=7.7380e-14 adej=7.7380e-14 psej=2.9700e-06 pdej=2.9700e-06
Ntg3nn outn band3 g3n vss nmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Ntg3np outn bandb3 g3n vdd pmos_lvt l=21n nfin=64 asej=9.344e-14 adej=9.344e-14 psej=3.564e-06 pdej=3.564e-06
Noff3n g3n band3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.46e-15 adej=1.46e-15 psej=1.62e-07 pdej=1.62e-07

* wire loads; clkwire scales the clock path's wires alone (delay cells, D2S, phase buffers)
Cw_outp outp vss {0.15f*cscale*wire*clkwire}
Cw_outn outn vss {0.15f*cscale*wire*clkwire}
Cw_tail tail vss {0.15f*cscale*wire*clkwire}
Cw_gt0 gt0 vss {0.15f*cscale*wire*clkwire}
Cw_gt1 gt1 vss {0.15f*cscale*wire*clkwire}
Cw_gt2 gt2 vss {0.15f*cscale*wire*clkwire}
Cw_gt3 gt3 vss {0.15f*cscale*wire*clkwire}
Cw_gc0 gc0 vss {0.15f*cscale*wire*clkwire}
Cw_gc1 gc1 vss {0.15f*cscale*wire*clkwire}
Cw_gc2 gc2 vss {0.15f*cscale*wire*clkwire}
Cw_gc3 gc3 vss {0.15f*cscale*wire*clkwire}
Cw_g0p g0p vss {0.15f*cscale*wire*clkwire}
Cw_g0n g0n vss {0.15f*cscale*wire*clkwire}
Cw_g1p g1p vss {0.15f*cscale*wire*clkwire}
Cw_g1n g1n vss {0.15f*cscale*wire*clkwire}
Cw_g2p g2p vss {0.15f*cscale*wire*clkwire}
Cw_g2n g2n vss {0.15f*cscale*wire*clkwire}
Cw_g3p g3p vss {0.15f*cscale*wire*clkwire}
Cw_g3n g3n vss {0.15f*cscale*wire*clkwire}
.ends
