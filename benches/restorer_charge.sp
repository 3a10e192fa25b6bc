* restorer charge per edge

* supplies, one each so the restorer current is seen alone
* They ramp up from 0 V because the operating point at full supply does not
* converge directly (gmin stepping fails at tt, every method fails at ss).
vsch vsch 0 pwl(0 0 {t_power} {vdd})
vres vres 0 pwl(0 0 {t_power} {vdd})
vbuf vbuf 0 pwl(0 0 {t_power} {vdd})

* ramp input, slow rise then a reset-fast fall, repeated from t_start
vin src 0 pwl(0 0 {t_start} 0 {t_start + t_rise} {vdd} {t_start + t_rise + t_fall} 0
+ {t_start + t_rise + t_fall + t_low} 0) r={t_start}
rin src in {r_source}

* comparator, restorer and tck load, with the top level's wire estimates
xcompare vsch 0 in cmp busy dls_schmitt
cwirebusy busy 0 3f
cwirecmp cmp 0 5f
xrestore vres 0 cmp tck restorer
cwiretck tck 0 10f
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2
