* Control mux testbench: taps while the filter presets from 0 V, then each tap on vtune

vsup vdd 0 {vdd}
iref vdd iref {20u/rscale}
riref vdd iref 1meg

.subckt bit_driver a y vdd vss
N1 m a vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N2 m a vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N3 y m vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N4 y m vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
.ends bit_driver

* sel = 2 (vmid) while preset charges the filter from 2 ns, then sel = 1, 3 and 0 from 110 ns
vsel0 sel0_src 0 pwl(0 0 110n 0 110.02n {vdd} 150n {vdd} 150.02n 0)
vsel1 sel1_src 0 pwl(0 {vdd} 110n {vdd} 110.02n 0 130n 0 130.02n {vdd} 150n {vdd} 150.02n 0)
vpreset preset_src 0 pwl(0 0 2n 0 2.02n {vdd})
xb0 sel0_src sel0 vdd 0 bit_driver
xb1 sel1_src sel1 vdd 0 bit_driver
xbp preset_src preset vdd 0 bit_driver

xmux vctrl sel0 sel1 iref vtune vpreset vdd 0 control_mux
xfilter vctrl vpreset preset 0 loop_filter
croute vtune 0 {5f*cscale*wire}
* the bias split's 1:16 copy of iref into the converter
iclock vdd irefclock {320u/rscale}
riclock vdd irefclock 1meg
xbr0 vdd range0 vdd 0 bit_driver
xbr1 0 range1 vdd 0 bit_driver
xbrb0 0 rangeb0 vdd 0 bit_driver
xbrb1 vdd rangeb1 vdd 0 bit_driver
xbr2 0 range2 vdd 0 bit_driver
xbrb2 vdd rangeb2 vdd 0 bit_driver
xbce 0 converter_en vdd 0 bit_driver
xconverter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 converter_en irefclock vdd 0 converter
.ic v(vctrl)=0 v(xfilter.mid)=0

.options method=trap
.tran 10p 160n

.control
run
let half = v(vdd)[0]/2
meas tran t_preset when v(preset)=$&half rise=1
meas tran vpreset_v find v(vpreset) at=105n
meas tran vmid_v find v(vtune) at=105n
meas tran vlo_v find v(vtune) at=125n
meas tran vhi_v find v(vtune) at=145n
let t_window = t_preset + 50n
meas tran vtune_max max v(vtune) from=$&t_preset to=$&t_window
meas tran vtune_min min v(vtune) from=$&t_preset to=$&t_window
let tap_shift_mv = 1e3*max(vtune_max - vmid_v, vmid_v - vtune_min)
let band = vpreset_v - 5m
meas tran t_settled when v(vctrl)=$&band cross=last
let preset_settle_ns = 1e9*(t_settled - t_preset)
print tap_shift_mv preset_settle_ns
.endc
.end
