* ring: four ring_stage in a loop with the wrap crossed

.subckt ring band0 band1 band2 start vreg ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss

* STAGES
* Each stage is non-inverting between its differential input and output, so the crossed wrap closes the
* loop with one inversion and stage k drives ph(k+1) and ph(k+5).
* The ring also has a static state with the two outputs of each stage equal. Only the first stage's start
* hold is powered, and it holds that stage's outp low while vreg comes up, so the ring wakes with its
* stages apart. The others carry the same devices unpowered, so that all eight nodes see the same load.
xstage1 ph0 ph4 ph1 ph5 band0 band1 band2 start vreg vss ring_stage
xstage2 ph1 ph5 ph2 ph6 band0 band1 band2 vss vreg vss ring_stage
xstage3 ph2 ph6 ph3 ph7 band0 band1 band2 vss vreg vss ring_stage
xstage4 ph3 ph7 ph4 ph0 band0 band1 band2 vss vreg vss ring_stage

* WIRE LOADS
Cw_ph0 ph0 vss {0.15f*wire_scale}
Cw_ph1 ph1 vss {0.15f*wire_scale}
Cw_ph2 ph2 vss {0.15f*wire_scale}
Cw_ph3 ph3 vss {0.15f*wire_scale}
Cw_ph4 ph4 vss {0.15f*wire_scale}
Cw_ph5 ph5 vss {0.15f*wire_scale}
Cw_ph6 ph6 vss {0.15f*wire_scale}
Cw_ph7 ph7 vss {0.15f*wire_scale}
Cw_band0 band0 vss {0.15f*wire_scale}
Cw_band1 band1 vss {0.15f*wire_scale}
Cw_band2 band2 vss {0.15f*wire_scale}
Cw_start start vss {0.15f*wire_scale}
Cw_vreg vreg vss {0.15f*wire_scale}
.ends ring
