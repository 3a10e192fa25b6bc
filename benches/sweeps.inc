* slow sweeps of the current cell, comparator and ramp node
* current cell into a ramp held by a source
vchg ramp 0 pwl 0 0 20m 0 120m {vdd}
xsource vdd 0 ramp dls_isrc

* comparator with its restorer load, input ramped at about the rate of the
* real ramp
vin in 0 pwl 0 0 20m 0 120m {vdd}
xcompare vdd 0 in cmp busy dls_schmitt
xrestore vdd 0 cmp tck restorer

* ramp node loads at mid trim, reset switch off, held at mid-ramp and then
* driven up and down
vbank bank 0 dc 0.8 ac 1 pwl 0 0.8 124m 0.8 124.5m 0.2 125m 0.2 126m 1.4 128m 1.4 129m 0.2
xbank vdd 0 bank 0 0 vdd ramp_bank
xload vdd 0 bank cmpload busyload dls_schmitt
xswitch vdd 0 vdd 0 bank rst reset_sw
xfeed vdd 0 bank dls_isrc
cwire bank 0 20f

* Start the operating point from the resting state. Without this the solver
* falls back to a pseudo-transient and can end with the comparators half way.
.nodeset v(busy)={vdd} v(cmp)=0 v(tck)=0 v(cmpload)={vdd} v(busyload)=0
