* dls_isrc current and comparator threshold

* current cell on a swept output
vsup vdd 0 {vdd}
vout out 0 0
xsource vdd 0 out dls_isrc

* comparator on a ramp charged by its own current cell
* Its supply ramps up from 0 V, so the ramp starts empty in a transient and
* this copy sits unpowered during the DC sweep.
vramp vddr 0 pwl(0 0 {t_power} {vdd})
xcharge vddr 0 ramp dls_isrc
cramp ramp 0 {c_ramp}
xcompare vddr 0 ramp cmp busy dls_schmitt
cwirebusy busy 0 3f
cwirecmp cmp 0 5f
