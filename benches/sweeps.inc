* slow sweeps of the current cell, comparator and ramp node

* current cell into a ramp held by a source, at 0.1 V for the noise analysis
vchg ramp 0 dc 0.1 ac 1 pwl 0 0.1 10m 0.1 15m 0 20m 0 220m 0.6
xsource vdd 0 ramp bias nbias dls_isrc

* Comparator on the same bias, loaded by its restorer. Its input rises at
* 3 V/s, near the real ramp's rate at tt, so the trip includes about the
* same delay as in the timer. The restorer is held, because an armed one
* snaps busy to vss within nanoseconds of its trip, which the 50 us steps
* of these sweeps cannot follow, and the thresholds are the comparator's own.
vin in 0 pwl 0 0 20m 0 220m 0.6
xcompare vdd 0 bias nbias in busy cmp dls_schmitt
xrestore vdd 0 busy vdd tck restorer

* Other loads of the ramp node: the bank at mid trim, the comparator input on
* a current cell of its own, the reset switch off, the wire. The cell's
* output is held apart, so that the node's current is their leakage alone.
xfeed vdd 0 feedout feedbias feednbias dls_isrc
vfeed feedout 0 0.1
xbank vdd 0 bank 0 0 vdd ramp_bank
xload vdd 0 feedbias feednbias bank busyload cmpload dls_schmitt
xswitch vdd 0 vdd 0 0 bank rst reset_sw
cwire bank 0 20f

* Hold the node at 0.1 V, then step it between 0.02 and 0.22 V for its
* capacitance, below VL so that the comparator stays at rest and its
* switching charge is not taken for capacitance, then hold it at 0 to 0.6 V
* in 0.1 V steps of 20 ms for the leakage.
vbank bank 0 dc 0.1 pwl 0 0.1 224m 0.1 224.5m 0.02 225m 0.02 226m 0.22 228m 0.22 229m 0.02
+ 230m 0 250m 0 251m 0.1 270m 0.1 271m 0.2 290m 0.2 291m 0.3 310m 0.3 311m 0.4 330m 0.4
+ 331m 0.5 350m 0.5 351m 0.6 370m 0.6

* Start the operating point from the resting state. Without this the solver
* falls back to a pseudo-transient and can end with the comparators half way.
.nodeset v(busy)={vdd} v(cmp)=0 v(tck)=0 v(busyload)={vdd} v(cmpload)=0
