* Octaphase four-stage ring
.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss

* stage k drives ph<k> and ph<k+4>; the inputs of stage 0 are crossed
Xstage0 ph7 ph3 ph0 ph4 vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss delay_cell
Xstage1 ph0 ph4 ph1 ph5 vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss delay_cell
Xstage2 ph1 ph5 ph2 ph6 vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss delay_cell
Xstage3 ph2 ph6 ph3 ph7 vcn vcp band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 vdd vss delay_cell
.ends
