* fossa-tick wake-up timer
.include fossa_core.sp

* top-level wiring of the drawn core, lumped to vss
* The values are those of python3 -m fossa.routing after signoff run
* signoff/fossa_core.toml: the core's extracted capacitance on each net less
* what the leaves' own extractions hold.
.subckt fossa_wires vss ramp bias nbias busy hold tck
cwireramp ramp vss 12.0f
cwirebias bias vss 13.4f
cwirenbias nbias vss 3.6f
cwirebusy busy vss 16.9f
cwirehold hold vss 21.1f
cwiretck tck vss 10.5f
.ends fossa_wires

.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck
xcore vdd vss en trim0 trim1 trim2 tck ramp bias nbias busy hold fossa_core
xwires vss ramp bias nbias busy hold tck fossa_wires
.ends fossa_tick
