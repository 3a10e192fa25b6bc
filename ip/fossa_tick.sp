* fossa-tick wake-up timer
.include fossa_core.sp

.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck
xcore vdd vss en trim0 trim1 trim2 tck ramp bias nbias busy hold fossa_core

* top-level wiring of the drawn core, lumped to vss
* The values are those of python3 -m fossa.routing after signoff run
* signoff/fossa_core.toml: the core's extracted capacitance on each net less
* what the leaves' own extractions hold.
cwireramp ramp vss 10.7f
cwirebias bias vss 16.0f
cwirenbias nbias vss 3.5f
cwirebusy busy vss 10.9f
cwirehold hold vss 9.5f
cwiretck tck vss 4.1f

.ends fossa_tick
