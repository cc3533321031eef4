* Two 4 GHz pulses 31.25 ps apart, written with wrdata for the measure tests
va a 0 pulse(0 0.7 0 20p 20p 105p 250p)
vb b 0 pulse(0 0.7 31.25p 20p 20p 105p 250p)
ra a 0 1k
rb b 0 1k
.options method=trap
.tran 1p 2.5n 0 10p
.control
run
echo "# Written by ngspice -b ngspice_pulses.sp" > ngspice_pulses.txt
set appendwrite
set wr_singlescale
set wr_vecnames
wrdata ngspice_pulses.txt v(a) v(b) i(va)
.endc
.end
