* Behavioural converter, ring and dividers, fitted to the oscillator bench (not part of the IP)
* The phase is kept as a deviation from fmid*time, so a long run keeps sub-femtosecond resolution.
* f(vtune) = fmid + slope*(vtune - vmid) + curve*(vtune - vmid)^2, and fb rises once every n ring cycles.
.subckt behavioural_oscillator vtune fb vdd vss fmid=4g slope=3g curve=0 vmid=0.35 n=16
Bdeviation 0 deviation i={slope*(v(vtune)-vmid)+curve*(v(vtune)-vmid)*(v(vtune)-vmid)}
Cdeviation deviation 0 1
Rdeviation deviation 0 1e12
Bfb fb vss v={v(vdd)/2*(1+tanh(20*sin(2*pi*(fmid*time+v(deviation))/n)))}
.ends
