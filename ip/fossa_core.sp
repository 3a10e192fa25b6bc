* fossa-tick core as drawn
.subckt fossa_core vdd vss en trim0 trim1 trim2 tck ramp bias nbias busy hold

xsource vdd vss ramp bias nbias dls_isrc
xbank vdd vss ramp trim0 trim1 trim2 ramp_bank
xcompare vdd vss bias nbias ramp busy cmp dls_schmitt
xrestore vdd vss busy hold tck restorer
xpower vdd vss bias hold power_hold
xreset vdd vss en tck hold ramp rst reset_sw

.ends fossa_core
