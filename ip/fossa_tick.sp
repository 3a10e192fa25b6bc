* fossa-tick wake-up timer
.include fossa_core.sp

.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck
xcore vdd vss en trim0 trim1 trim2 tck ramp bias nbias busy hold fossa_core

* top-level wiring, estimates until the drawn core is extracted
cwireramp ramp vss 20f
cwirebias bias vss 10f
cwirenbias nbias vss 5f
cwirebusy busy vss 3f
cwirehold hold vss 5f
cwiretck tck vss 10f

.ends fossa_tick
