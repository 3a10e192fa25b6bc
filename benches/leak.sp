* reset switch off current against the charging current
vsup vdd 0 {vdd}

* en high, tck and hold low, each through 10 kOhm
ven enpin 0 {vdd}
ren enpin en 10k
vtck tckpin 0 0
rtck tckpin tck 10k
vhold holdpin 0 0
rhold holdpin hold 10k

* ramp held, each current measured apart
vramp ramp 0 0
vleak switched ramp 0
vchg charged ramp 0

xswitch vdd 0 en tck hold switched rst reset_sw
xsource vdd 0 charged bias nbias dls_isrc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* step the ramp from 0 to 0.6 V, past VH and its overshoot at every corner
save v(ramp) i(vleak) i(vchg)
dc vramp 0 0.6 0.01
wrdata leak.dat v(ramp) i(vleak) i(vchg)
destroy all
.endc
.end
