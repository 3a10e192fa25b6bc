* dls_schmitt rising threshold
.include $ROOT/ip/dls_isrc.sp
vsup vdd 0 {vdd}
vin in 0 0
vchg out 0 0.15
xcell vdd 0 out bias nbias dls_isrc
xcompare vdd 0 bias nbias in busy cmp dls_schmitt
.nodeset v(busy)={vdd} v(cmp)=0

.control
set num_threads=1
dc vin 0 0.6 0.001
let half = vecmax(v(vdd)) / 2
meas dc vh_half when v(busy)=$&half fall=1
echo "vh_v = $&vh_half"
.endc
.end
