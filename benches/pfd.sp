* PFD testbench: minimum pulse and gain around zero phase error

* ref and fb aligned in the first two cycles, fb 10 ps late in the next two
.param edge=20p
vsup vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
vfb fb_src 0 pwl(0 0 1n 0 {1n+edge} {vdd} 3n {vdd} {3n+edge} 0 5n 0 {5n+edge} {vdd} 7n {vdd} {7n+edge} 0
+ 9.01n 0 {9.01n+edge} {vdd} 11.01n {vdd} {11.01n+edge} 0 13.01n 0 {13.01n+edge} {vdd} 15n {vdd})
rref ref_src ref 50
rfb fb_src fb 50

.subckt bit_driver a y vdd vss
N1 m a vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N2 m a vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N3 y m vdd vdd pmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
N4 y m vss vss nmos_lvt l=21n nfin=3 asej=4.38e-15 adej=4.38e-15 psej=2.7e-07 pdej=2.7e-07
.ends bit_driver

* the pump as load, trim 14, enabled
vlow low 0 0
xb0 low trim0 vdd 0 bit_driver
xb1 vdd trim1 vdd 0 bit_driver
xb2 vdd trim2 vdd 0 bit_driver
xb3 vdd trim3 vdd 0 bit_driver
xb4 low trim4 vdd 0 bit_driver
xben vdd en vdd 0 bit_driver
iref vdd iref {20u/rscale}
riref vdd iref 1meg
vctrl vctrl 0 0.35

xpfd ref fb up upb dn dnb vdd 0 pfd
xpump upb dn trim0 trim1 trim2 trim3 trim4 en iref vctrl vdd 0 charge_pump

* The run starts from uic with the flip-flops idle, because with the pump attached the operating
* point at -40 C fails for some supplies and passive spreads.
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(xpfd.qu)=0 v(xpfd.qd)=0

.options method=trap
.tran 1p 14n 0 2p uic

.meas tran up_aligned trig v(up) val={vdd/2} td=4.5n rise=1 targ v(up) val={vdd/2} td=4.5n fall=1
.meas tran dn_aligned trig v(dn) val={vdd/2} td=4.5n rise=1 targ v(dn) val={vdd/2} td=4.5n fall=1
.meas tran up_lead trig v(up) val={vdd/2} td=12.5n rise=1 targ v(up) val={vdd/2} td=12.5n fall=1
.meas tran dn_lead trig v(dn) val={vdd/2} td=12.5n rise=1 targ v(dn) val={vdd/2} td=12.5n fall=1
.meas tran min_pulse_ps param='1e12*min(up_aligned, dn_aligned)'
.meas tran gain_error_ps param='1e12*(up_lead - dn_lead - 10p)'
.end
