* Behavioural converter, ring and dividers, fitted to the oscillator bench (not part of the IP)
* f(vtune) = fmid + slope*(vtune - vmid) + curve*(vtune - vmid)^2, and fb rises once every n ring cycles.
* The phase is kept as a deviation from flock*time, the locked ring's, so it stays within a few ring cycles.
* Kept from fmid*time instead, the deviation grew to tens of cycles (volts) in a long run away from fmid, the
* solver's relative tolerance on it let the fb edge wander between iterations, and the run took three times
* as long.
.subckt behavioural_oscillator vtune fb vdd vss fmid=4g slope=3g curve=0 vmid=0.35 n=16 flock=4g
Bdeviation 0 deviation i={fmid-flock+slope*(v(vtune)-vmid)+curve*(v(vtune)-vmid)*(v(vtune)-vmid)}
Cdeviation deviation 0 1
Rdeviation deviation 0 1e12
Bfb fb vss v={v(vdd)/2*(1+tanh(20*sin(2*pi*(flock*time+v(deviation))/n)))}
.ends
