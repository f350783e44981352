* window_load: the lock window's input as a load on one PFD output

* The lock window hangs this on up and on dn. orcdqs_analog hangs a copy on upb and dnb, so that the PFD's pass
* gate sees each complement loaded as its true output. The copy ends at the replica stage's outputs, where the
* window's next stage and late buffers hang; four stages past the input they no longer reach it.
.subckt window_load in band0 band1 band2 vreg vdd vss

* INPUT INVERTERS
* as the window's shaping pair, 8 fins on vreg
NMin1P b in vreg vreg pmos_slvt nfin=8 l=21n
NMin1N b in vss vss nmos_slvt nfin=8 l=21n
NMin2P t b vreg vreg pmos_slvt nfin=8 l=21n
NMin2N t b vss vss nmos_slvt nfin=8 l=21n

* SHAPING STAGE, ITS EARLY BUFFERS AND THE REPLICA STAGE
xshape t b ap an band0 band1 band2 vss vreg vss ring_stage
xearly ap an early vdd vss phase_buffer
xearly_dummy an ap early_unused vdd vss phase_buffer
xreplica ap an bp bn band0 band1 band2 vss vreg vss ring_stage

* WIRE LOADS
* The input's wire is the PFD output's own, which the deck that holds the PFD carries.
Cw_b b vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
Cw_ap ap vss {0.15f*wire_scale}
Cw_an an vss {0.15f*wire_scale}
Cw_early early vss {0.15f*wire_scale}
Cw_early_unused early_unused vss {0.15f*wire_scale}
Cw_bp bp vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}
.ends window_load

* window_input: the window's input inverters alone, for decks that find their operating point with vreg standing,
* where the ring stages past them give none. Past the second inverter the load no longer reaches the input.
.subckt window_input in vreg vss
NMin1P b in vreg vreg pmos_slvt nfin=8 l=21n
NMin1N b in vss vss nmos_slvt nfin=8 l=21n
NMin2P t b vreg vreg pmos_slvt nfin=8 l=21n
NMin2N t b vss vss nmos_slvt nfin=8 l=21n
Cw_b b vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends window_input
