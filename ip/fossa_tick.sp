* fossa-tick wake-up timer
.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck

xsource vdd vss ramp bias nbias dls_isrc
xbank vdd vss ramp trim0 trim1 trim2 ramp_bank
xcompare vdd vss bias nbias ramp busy cmp dls_schmitt
xrestore vdd vss busy hold tck restorer
xpower vdd vss bias hold power_hold
xreset vdd vss en tck hold ramp rst reset_sw

* wire loads, estimates until the core is drawn
cwireramp ramp vss 20f
cwirebias bias vss 10f
cwirenbias nbias vss 5f
cwirecmp cmp vss 3f
cwirebusy busy vss 3f
cwirehold hold vss 5f
cwiretck tck vss 10f
cwirerst rst vss 5f

.ends fossa_tick
