* power_hold through a 1 ms supply ramp
.include $ROOT/ip/dls_isrc.sp
vsup vdd 0 pwl 0 0 1m {vdd}
vchg out 0 0.15
xcell vdd 0 out bias nbias dls_isrc
xpower vdd 0 bias hold power_hold
chold hold 0 10f

.control
set num_threads=1
save v(hold) v(vdd)
tran 1u 1.2 0 20u
let top = vecmax(v(vdd))
let mid = top / 2
meas tran release when v(hold)=$&mid fall=1
meas tran held find v(hold) at=0.8m
meas tran supply find v(vdd) at=0.8m
let held_pct = 100 * held / supply
let release_ms = (release - 1m) * 1e3
echo "held_pct = $&held_pct"
echo "release_ms = $&release_ms"
.endc
.end
