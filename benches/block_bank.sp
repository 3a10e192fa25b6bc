* ramp_bank capacitance at mid code
vsup vdd 0 {vdd}
vramp ramp 0 dc 0.15 ac 1
vtrim2 trim2 0 {vdd}
xbank vdd 0 ramp 0 0 trim2 ramp_bank

.control
set num_threads=1
op
ac lin 1 1k 1k
let cramp = abs(imag(i(vramp))) / (2 * pi * 1k) * 1e12
echo "cramp_pf = $&cramp"
.endc
.end
