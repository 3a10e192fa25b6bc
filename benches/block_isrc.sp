* dls_isrc copy ratio
vsup vdd 0 {vdd}
vout out 0 0.15
xcell vdd 0 out bias nbias dls_isrc

.control
set num_threads=1
op
let ichg = i(vout)
let iref = -i(vsup) - ichg
let copy = 100 * (ichg / (iref * 2 / 8) - 1)
let depth = -v(nbias)
echo "copy_pct = $&copy"
let ichg_pa = ichg * 1e12
echo "ichg_pa = $&ichg_pa"
echo "vgs_set_v = $&depth"
.endc
.end
