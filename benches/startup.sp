* Control path start-up: every bias from a cold supply, then recovery from disturbances

* The supply ramps from 1 ns to 2 ns. The points every 50 ps are breakpoints that hold the time
* step short on the ramp, where longer steps stopped the run at iref.
vsup vdd 0 pwl(0 0 1n 0
+ 1.05n {0.05*vdd} 1.10n {0.10*vdd} 1.15n {0.15*vdd} 1.20n {0.20*vdd} 1.25n {0.25*vdd} 1.30n {0.30*vdd} 1.35n {0.35*vdd} 1.40n {0.40*vdd} 1.45n {0.45*vdd} 1.50n {0.50*vdd}
+ 1.55n {0.55*vdd} 1.60n {0.60*vdd} 1.65n {0.65*vdd} 1.70n {0.70*vdd} 1.75n {0.75*vdd} 1.80n {0.80*vdd} 1.85n {0.85*vdd} 1.90n {0.90*vdd} 1.95n {0.95*vdd} 2.00n {1.00*vdd})
vlow low 0 0

* bias split of pll_control, which signoff does not hand to a deck
Nbias iref iref vdd vdd pmos_lvt l=84n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06 $ diode, iref drawn out of it; 64 fins against offset; four times minimum length, whose weaker DIBL keeps the copies' ratio over temperature
Npumpbias irefpump iref vdd vdd pmos_lvt l=84n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06 $ 1:1 copy to the pump
Nmuxbias irefmux iref vdd vdd pmos_lvt l=84n nfin=64 asej=9.3440e-14 adej=9.3440e-14 psej=3.5640e-06 pdej=3.5640e-06 $ 1:1 copy to the mux
Nclockbias irefclock iref vdd vdd pmos_lvt l=84n nfin=1024 asej=1.4950e-12 adej=1.4950e-12 psej=5.5404e-05 pdej=5.5404e-05 $ 1:16 copy to the converter's 640-fin diode
Cw_iref iref 0 {0.15f*cscale*wire}
Cw_irefpump irefpump 0 {0.15f*cscale*wire}
Cw_irefmux irefmux 0 {0.15f*cscale*wire}
Cw_irefclock irefclock 0 {0.15f*cscale*wire}
iref iref 0 {20u/rscale}
riref iref 0 1meg

.subckt bit_driver a y vdd vss
N1 m a vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N2 m a vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N3 y m vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N4 y m vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
.ends bit_driver

* trim 14 and pump enabled, mux on vmid, preset closed
xb0 low trim0 vdd 0 bit_driver
xb1 vdd trim1 vdd 0 bit_driver
xb2 vdd trim2 vdd 0 bit_driver
xb3 vdd trim3 vdd 0 bit_driver
xb4 low trim4 vdd 0 bit_driver
xben vdd cp_en vdd 0 bit_driver
xbs0 low sel0 vdd 0 bit_driver
xbs1 vdd sel1 vdd 0 bit_driver
xbpre vdd preset vdd 0 bit_driver

* One edge on ref and fb together at 20 ns leaves the detector idle, whatever state it woke in.
vedge edge 0 pwl(0 0 20n 0 20.02n {vdd})
xbref edge ref vdd 0 bit_driver
xbfb edge fb vdd 0 bit_driver

xdetector ref fb up upb dn dnb vdd 0 pfd
xpump upb dn trim0 trim1 trim2 trim3 trim4 cp_en irefpump vctrl vdd 0 charge_pump
xfilter vctrl vpreset preset 0 loop_filter
xmux vctrl sel0 sel1 irefmux vtune vpreset vdd 0 control_mux
cvtuneload vtune 0 {5f*cscale*wire}
* the converter at range 1 with its filters bypassed, as the controller holds them from reset
xbr0 vdd range0 vdd 0 bit_driver
xbr1 low range1 vdd 0 bit_driver
xbrb0 low rangeb0 vdd 0 bit_driver
xbrb1 vdd rangeb1 vdd 0 bit_driver
xbr2 low range2 vdd 0 bit_driver
xbrb2 vdd rangeb2 vdd 0 bit_driver
xbce low converter_en vdd 0 bit_driver
xconverter vtune vcn vcp range0 range1 range2 rangeb0 rangeb1 rangeb2 converter_en irefclock vdd 0 converter

* Disturbances, 10 ns each: 50 uA out of the pump's vbp at 300 ns, 5 uA out of vtune on vmid at
* 400 ns and 100 uA out of vpreset at 500 ns. From 600 ns a 5 uA step out of vbp stays on, small
* enough for the amplifier to stay linear, so the ringing it shows is the loop's own.
* idist names the pump's internal node, which ngspice joins with the flattened node of that name.
idist xpump.vbp 0 pwl(0 0 300n 0 301n 50u 310n 50u 311n 0 600n 0 601n 5u)
itapdist vtune 0 pwl(0 0 400n 0 401n 5u 410n 5u 411n 0)
ipresetdist vpreset 0 pwl(0 0 500n 0 501n 100u 510n 100u 511n 0)

.ic v(vdd)=0
.options method=trap reltol=5e-4 chgtol=1e-16
.tran 0.1n 800n 0 0.5n uic

* A bias has settled when it stays within 1 mV of its value at the end of its window. vbp is
* taken from vdd. t_last starts at the window's end, so a failed crossing reads as unsettled.
.control
run
let vbp = v(vdd) - v(xpump.vbp)
let vhi = v(xmux.vhi)
let vmid = v(vtune)
let vlo = v(xmux.vlo)
let vpre = v(vpreset)
let vref = v(xconverter.vref)
let vswing = v(vdd) - v(xconverter.vswing)
let vfix = v(vdd) - v(xconverter.fix)
let vcnout = v(vcn)
let vcpout = v(vdd) - v(vcp)
let worst = 0

* power-up at 1 ns, window to 299 ns
foreach bias vbp vhi vmid vlo vpre vref vswing vfix vcnout vcpout
  meas tran final find $bias at=299n
  let deviation = abs($bias - final)
  let t_last = 299n
  meas tran t_last when deviation=1m cross=last from=1n to=299n
  let {$bias}_settle = t_last - 1n
  let worst = max(worst, t_last - 1n)
end

* each bias's own disturbance, window to 100 ns after it
let vhi_start = 400n
let vmid_start = 400n
let vlo_start = 400n
let vbp_start = 300n
let vpre_start = 500n
foreach bias vbp vhi vmid vlo vpre
  let start = {$bias}_start
  let stop = start + 99n
  meas tran final find $bias at=$&stop
  let deviation = abs($bias - final)
  meas tran peak max deviation from=$&start to=$&stop
  let t_last = start
  if peak > 1m
    let t_last = stop
    meas tran t_last when deviation=1m cross=last from=$&start to=$&stop
  end
  let {$bias}_recover = t_last - start
  let {$bias}_dip = peak
  let worst = max(worst, t_last - start)
end

let vbp_settle_ns = 1e9*vbp_settle
let taps_settle_ns = 1e9*max(vhi_settle, max(vmid_settle, vlo_settle))
let vpreset_settle_ns = 1e9*vpre_settle
let converter_settle_ns = 1e9*max(max(max(vref_settle, vswing_settle), vfix_settle), max(vcnout_settle, vcpout_settle))
let vbp_recover_ns = 1e9*vbp_recover
let taps_recover_ns = 1e9*max(vhi_recover, max(vmid_recover, vlo_recover))
let vpreset_recover_ns = 1e9*vpre_recover
let worst_settle_ns = 1e9*worst
let vbp_dip_mv = 1e3*vbp_dip
let vmid_dip_mv = 1e3*vmid_dip
let vpreset_dip_mv = 1e3*vpre_dip

* slew of vbp on its way down from vdd
let slope = deriv(vbp)
meas tran vbp_slew max slope from=2n to=299n
let vbp_slew_mv_per_ns = 1e-6*vbp_slew

* small step: ringing as the swing past the final value, of the first peak
meas tran step_final avg vbp from=750n to=800n
meas tran step_peak max vbp from=600n to=700n
meas tran step_low min vbp from=602n to=800n
meas tran step_base avg vbp from=580n to=600n
let vbp_ring_pct = 100*max(0, step_final - step_low)/(step_peak - step_base)

print vbp_settle_ns taps_settle_ns vpreset_settle_ns converter_settle_ns vbp_recover_ns taps_recover_ns vpreset_recover_ns
print worst_settle_ns vbp_slew_mv_per_ns vbp_dip_mv vmid_dip_mv vpreset_dip_mv vbp_ring_pct
.endc
.end
