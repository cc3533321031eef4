* Charge pump testbench: up and down current against vctrl, and net charge with equal pulses

vsup vdd 0 {vdd}
iref vdd iref {20u/rscale}
riref vdd iref 1meg

* three cycles of equal 40 ps up and dn pulses at vctrl = 0.35 V, then up alone and dn alone
* for 10 ns each at vctrl = 0.15 V, 0.35 V and vdd - 0.15 V
vupb upb_src 0 pwl(0 {vdd}
+ 0.5n {vdd} 0.52n 0 0.56n 0 0.58n {vdd}
+ 4.5n {vdd} 4.52n 0 4.56n 0 4.58n {vdd}
+ 8.5n {vdd} 8.52n 0 8.56n 0 8.58n {vdd}
+ 25n {vdd} 25.02n 0 35n 0 35.02n {vdd}
+ 57n {vdd} 57.02n 0 67n 0 67.02n {vdd}
+ 89n {vdd} 89.02n 0 99n 0 99.02n {vdd})
vdn dn_src 0 pwl(0 0
+ 0.5n 0 0.52n {vdd} 0.56n {vdd} 0.58n 0
+ 4.5n 0 4.52n {vdd} 4.56n {vdd} 4.58n 0
+ 8.5n 0 8.52n {vdd} 8.56n {vdd} 8.58n 0
+ 35n 0 35.02n {vdd} 45n {vdd} 45.02n 0
+ 67n 0 67.02n {vdd} 77n {vdd} 77.02n 0
+ 99n 0 99.02n {vdd} 109n {vdd})
vctrl vctrl 0 pwl(0 0.35 13n 0.35 13.02n 0.15 45n 0.15 45.02n 0.35 77n 0.35 77.02n {vdd-0.15})

.subckt bit_driver a y vdd vss
N1 m a vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N2 m a vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N3 y m vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N4 y m vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
.ends bit_driver

* trim 14, enabled
vlow low 0 0
xb0 low trim0 vdd 0 bit_driver
xb1 vdd trim1 vdd 0 bit_driver
xb2 vdd trim2 vdd 0 bit_driver
xb3 vdd trim3 vdd 0 bit_driver
xb4 low trim4 vdd 0 bit_driver
xben vdd en vdd 0 bit_driver
xbup upb_src upb vdd 0 bit_driver
xbdn dn_src dn vdd 0 bit_driver

xpump upb dn trim0 trim1 trim2 trim3 trim4 en iref vctrl vdd 0 charge_pump

.options method=trap

* i(vctrl) is positive when the pump sources current into vctrl. The net charge needs 2 ps
* steps and the current windows do not, so the deck runs twice.
.control
tran 1p 13n 0 2p
meas tran q_net integ i(vctrl) from=8.4n to=12.4n
tran 1p 109n 0 20p
meas tran up_low avg i(vctrl) from=31n to=34.9n
meas tran dn_low avg i(vctrl) from=41n to=44.9n
meas tran up_mid avg i(vctrl) from=63n to=66.9n
meas tran dn_mid avg i(vctrl) from=73n to=76.9n
meas tran up_high avg i(vctrl) from=95n to=98.9n
meas tran dn_high avg i(vctrl) from=105n to=108.9n
let i_up_ua = 1e6*up_mid
let i_dn_ua = -1e6*dn_mid
let mismatch_low = 200*abs(up_low + dn_low)/(up_low - dn_low)
let mismatch_mid = 200*abs(up_mid + dn_mid)/(up_mid - dn_mid)
let mismatch_high = 200*abs(up_high + dn_high)/(up_high - dn_high)
let mismatch_pct = max(mismatch_low, max(mismatch_mid, mismatch_high))
let net_charge_fc = 1e15*abs(tran1.q_net)
print i_up_ua i_dn_ua mismatch_pct net_charge_fc
.endc
.end
