* reset switch off current against the charging current
vsup vdd 0 {vdd}
ven enpin 0 {vdd}
ren enpin en 10k
vtck tck 0 0

* ramp held, each current measured apart
vramp ramp 0 0
vleak switched ramp 0
vchg charged ramp 0

xswitch vdd 0 en tck switched rst reset_sw
xsource vdd 0 charged dls_isrc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* step the ramp from 0 to just above VH
op
let top = v(vdd) - 0.1
dc vramp 0 $&top 0.01
wrdata leak.dat v(ramp) i(vleak) i(vchg)
.endc
.end
