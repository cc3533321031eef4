* Charge pump testbench: up and down current against vctrl, net charge with equal pulses, and the current in lock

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

* In lock: a second pump behind the detector, with its own iref and trim drivers and vctrl held
* at 0.35 V. Its ref and fb are set by the runs below.
irefl vdd irefl {20u/rscale}
rirefl vdd irefl 1meg
vlock vlock 0 0.35
vrefl refl_src 0 pwl(0 0 1n 0)
vfbl fbl_src 0 pwl(0 0 1n 0)
rrefl refl_src refl 50
rfbl fbl_src fbl 50
vltrim0 ltrim0_src 0 0
vltrim1 ltrim1_src 0 0
vltrim2 ltrim2_src 0 0
vltrim3 ltrim3_src 0 0
vltrim4 ltrim4_src 0 0
xlb0 ltrim0_src ltrim0 vdd 0 bit_driver
xlb1 ltrim1_src ltrim1 vdd 0 bit_driver
xlb2 ltrim2_src ltrim2 vdd 0 bit_driver
xlb3 ltrim3_src ltrim3 vdd 0 bit_driver
xlb4 ltrim4_src ltrim4 vdd 0 bit_driver
xpfd refl fbl lup lupb ldn ldnb vdd 0 pfd
xlock lupb ldn ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 en irefl vlock vdd 0 charge_pump

* flip-flops idle at the start, as in the detector's deck
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.qu)=0 v(xpfd.qd)=0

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

* The current in lock at trims 14 and 24, in tran3 to tran6. ref and fb run at 250 MHz, fb on
* time for two cycles, then 25 ps late, then 25 ps early, and each of the last three cycles'
* charge is integrated. The extra 25 ps of up (late) or dn (early) over the aligned cycle gives
* the current in lock. The held-on current comes through the same path, with ref alone and then
* fb alone for 10 ns. Each run starts from a reset circuit, since at ss the operating point
* failed from the state that the run before left.
let level = @vsup[dc]
set high = $&level
let level = level/2
set half = $&level
reset
option method=gear reltol=5e-4 chgtol=1e-16
alter @vrefl[pwl] = [ 0 0 1n 0 1.02n $high 3n $high 3.02n 0 5n 0 5.02n $high 7n $high 7.02n 0 9n 0 9.02n $high 11n $high 11.02n 0 13n 0 13.02n $high 15n $high 15.02n 0 ]
alter @vfbl[pwl] = [ 0 0 1n 0 1.02n $high 3n $high 3.02n 0 5n 0 5.02n $high 7n $high 7.02n 0 9.025n 0 9.045n $high 11.025n $high 11.045n 0 12.975n 0 12.995n $high 14.975n $high 14.995n 0 ]
alter vltrim0 dc=0
alter vltrim1 dc=$high
alter vltrim2 dc=$high
alter vltrim3 dc=$high
alter vltrim4 dc=0
tran 1p 16n 0 2p
meas tran q_aligned14 integ i(vlock) from=4n to=8n
meas tran q_late14 integ i(vlock) from=8n to=12n
meas tran q_early14 integ i(vlock) from=12n to=16n
meas tran up_wide14 trig v(lup) val=$half rise=3 targ v(lup) val=$half fall=3
meas tran dn_wide14 trig v(ldn) val=$half rise=4 targ v(ldn) val=$half fall=4
reset
option method=gear reltol=5e-4 chgtol=1e-16
alter @vrefl[pwl] = [ 0 0 1n 0 1.02n $high 3n $high 3.02n 0 5n 0 5.02n $high 7n $high 7.02n 0 9n 0 9.02n $high 11n $high 11.02n 0 13n 0 13.02n $high 15n $high 15.02n 0 ]
alter @vfbl[pwl] = [ 0 0 1n 0 1.02n $high 3n $high 3.02n 0 5n 0 5.02n $high 7n $high 7.02n 0 9.025n 0 9.045n $high 11.025n $high 11.045n 0 12.975n 0 12.995n $high 14.975n $high 14.995n 0 ]
alter vltrim0 dc=0
alter vltrim1 dc=0
alter vltrim2 dc=0
alter vltrim3 dc=$high
alter vltrim4 dc=$high
tran 1p 16n 0 2p
meas tran q_aligned24 integ i(vlock) from=4n to=8n
meas tran q_late24 integ i(vlock) from=8n to=12n
meas tran q_early24 integ i(vlock) from=12n to=16n
meas tran up_wide24 trig v(lup) val=$half rise=3 targ v(lup) val=$half fall=3
meas tran dn_wide24 trig v(ldn) val=$half rise=4 targ v(ldn) val=$half fall=4
reset
option method=gear reltol=5e-4 chgtol=1e-16
alter @vrefl[pwl] = [ 0 0 1n 0 1.02n $high 12n $high 12.02n 0 23n 0 23.02n $high ]
alter @vfbl[pwl] = [ 0 0 11n 0 11.02n $high 12n $high 12.02n 0 13n 0 13.02n $high ]
alter vltrim0 dc=0
alter vltrim1 dc=$high
alter vltrim2 dc=$high
alter vltrim3 dc=$high
alter vltrim4 dc=0
tran 1p 24n 0 20p
meas tran held_up14 avg i(vlock) from=6n to=10.9n
meas tran held_dn14 avg i(vlock) from=18n to=22.9n
reset
option method=gear reltol=5e-4 chgtol=1e-16
alter @vrefl[pwl] = [ 0 0 1n 0 1.02n $high 12n $high 12.02n 0 23n 0 23.02n $high ]
alter @vfbl[pwl] = [ 0 0 11n 0 11.02n $high 12n $high 12.02n 0 13n 0 13.02n $high ]
alter vltrim0 dc=0
alter vltrim1 dc=0
alter vltrim2 dc=0
alter vltrim3 dc=$high
alter vltrim4 dc=$high
tran 1p 24n 0 20p
meas tran held_up24 avg i(vlock) from=6n to=10.9n
meas tran held_dn24 avg i(vlock) from=18n to=22.9n

* The widths of the late up and early dn pulses enter the figure, so that a run without pulses
* fails. A charge difference that is not positive gives an error of 100% or more.
let lock_up14_ua = 1e6*(tran3.q_late14 - tran3.q_aligned14)/25p
let lock_dn14_ua = 1e6*(tran3.q_aligned14 - tran3.q_early14)/25p
let held_up14_ua = 1e6*tran5.held_up14
let held_dn14_ua = -1e6*tran5.held_dn14
let error14 = max(abs(lock_up14_ua/held_up14_ua - 1), abs(lock_dn14_ua/held_dn14_ua - 1))
let pulses14 = 0*(tran3.up_wide14 + tran3.dn_wide14)
let lock_up24_ua = 1e6*(tran4.q_late24 - tran4.q_aligned24)/25p
let lock_dn24_ua = 1e6*(tran4.q_aligned24 - tran4.q_early24)/25p
let held_up24_ua = 1e6*tran6.held_up24
let held_dn24_ua = -1e6*tran6.held_dn24
let error24 = max(abs(lock_up24_ua/held_up24_ua - 1), abs(lock_dn24_ua/held_dn24_ua - 1))
let pulses24 = 0*(tran4.up_wide24 + tran4.dn_wide24)
let pulse_error_pct = 100*max(error14, error24) + pulses14 + pulses24
print lock_up14_ua lock_dn14_ua held_up14_ua held_dn14_ua lock_up24_ua lock_dn24_ua held_up24_ua held_dn24_ua pulse_error_pct
.endc
.end
