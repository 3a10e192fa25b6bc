* reset_sw discharge of the ramp
vsup vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vtck tckpin 0 pwl 0 0 10u 0 10.01u {vdd} 30u {vdd} 30.01u 0
rtck tckpin tck 10k
cramp ramp 0 1p
xswitch vdd 0 en tck hold ramp rst reset_sw
.ic v(ramp)=0.35

.control
set num_threads=1
save v(ramp) v(tck)
tran 1n 25u 0 5n uic
let half = vecmax(v(tck)) / 2
meas tran start when v(tck)=$&half rise=1
meas tran empty when v(ramp)=0.01 fall=1
let empty_ns = (empty - start) * 1e9
echo "empty_ns = $&empty_ns"
.endc
.end
