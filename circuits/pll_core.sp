* Octaphase core: the control path around the clock path
* pll_control holds what stays on transistors in every loop run: bias split, detector, pump, filter and mux.
.subckt pll_control ref fb iref trim0 trim1 trim2 trim3 trim4 sel0 sel1 cp_en preset vtune irefclock vdd vss

* bias split
* iref is drawn out of the core; the three mirrors feed the pump's, the mux's and the converter's own diodes.
Nbias iref iref vdd vdd pmos_lvt l=84n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06 $ 64 fins against offset; four times minimum length, whose weaker DIBL keeps the copies' ratio over temperature
Npumpbias irefpump iref vdd vdd pmos_lvt l=84n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06 $ 1:1 copy to the pump
Nmuxbias irefmux iref vdd vdd pmos_lvt l=84n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06 $ 1:1 copy to the taps
Nclockbias irefclock iref vdd vdd pmos_lvt l=84n nfin=1024 asej=1.4950e-12 adej=1.4950e-12 psej=5.5404e-05 pdej=5.5404e-05 $ 1:16 copy to the converter's 640-fin diode
Cw_iref iref vss {0.15f*cscale*wire}
Cw_irefpump irefpump vss {0.15f*cscale*wire}
Cw_irefmux irefmux vss {0.15f*cscale*wire}
Cw_irefclock irefclock vss {0.15f*cscale*wire}

* detector, pump, filter, mux
xdetector ref fb up upb dn dnb vdd vss pfd
xpump upb dn trim0 trim1 trim2 trim3 trim4 cp_en irefpump vctrl vdd vss charge_pump
xfilter vctrl vpreset preset vss loop_filter
xmux vctrl sel0 sel1 irefmux vtune vpreset vdd vss control_mux
.ends pll_control

.subckt pll_core ref iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb div2 band0 band1 band2 band3 range0 range1
+ range2 trim0 trim1 trim2 trim3 trim4 ratio0 ratio1 sel0 sel1 cp_en preset vdd vss
xcontrol ref fb iref trim0 trim1 trim2 trim3 trim4 sel0 sel1 cp_en preset vtune irefclock vdd vss pll_control
xclock vtune irefclock ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb div2 band0 band1 band2 band3 range0 range1 range2 ratio0
+ ratio1 cp_en vdd vss pll_clock
.ends pll_core
