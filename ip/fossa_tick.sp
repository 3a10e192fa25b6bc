* fossa-tick wake-up timer
.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck

xsource vdd vss ramp dls_isrc
xbank vdd vss ramp trim0 trim1 trim2 ramp_bank
xcompare vdd vss ramp cmp busy dls_schmitt
xrestore vdd vss cmp tck restorer
xreset vdd vss en tck ramp rst reset_sw

* wire loads, estimates until the core is drawn
cwireramp ramp vss 20f
cwirecmp cmp vss 5f
cwirebusy busy vss 3f
cwiretck tck vss 10f
cwirerst rst vss 5f

.ends fossa_tick
