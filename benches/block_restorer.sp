* restorer edges from a slow, weak input
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* hold parks the restorer for the first 20 us, as the power-up hold does
vhold hold 0 pwl 0 {vdd} 20u {vdd} 21u 0

* busy-like input on 15 fF: 100 pA up, as the comparator's pull-up, and 1 nA
* down from 50 us to 2.07 ms, as its input stack, so busy falls in about
* 20 us, stays low for 2 ms and returns in tens of microseconds. Both
* currents fade out within 50 mV of their rail, so the input stays weak
* against the restorer's snaps and never leaves the rails.
vdrive drive 0 pwl 0 0 50u 0 70u 1 2.07m 1 2.08m 0
bup vdd in i = 100p * min(1, max(0, (v(vdd) - v(in)) / 0.05))
bdown in 0 i = 1n * v(drive) * min(1, max(0, v(in) / 0.05))
cin in 0 15f

xrestore vdd 0 in hold out restorer
cwire out 0 10f
xload out 0 0 vbuf vbuf buffered sky130_fd_sc_hd__buf_2
.option method=gear

.control
set num_threads=1
save v(out) v(in)
tran 10n 3.3m 0 20n
let top = vecmax(v(out))
let low = 0.1 * top
let high = 0.9 * top
meas tran up10 when v(out)=$&low rise=1
meas tran up90 when v(out)=$&high rise=1
meas tran down90 when v(out)=$&high fall=1
meas tran down10 when v(out)=$&low fall=1
let rise_ns = (up90 - up10) * 1e9
let fall_ns = (down10 - down90) * 1e9

* count the full rising edges, one expected
let half = 0.5 * top
let above = v(out) gt half
let count = length(above)
let steps = above[1,count-1] - above[0,count-2]
let rises = mean(steps gt 0.5) * (count - 1)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rises = $&rises"
.endc
.end
