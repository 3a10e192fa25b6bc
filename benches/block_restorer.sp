* restorer edges from a slow input
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vhold hold 0 0

* busy-like input: high, a 20 us fall, low for 2 ms as busy is at ss, a
* 1 ms rise
* The restorer snaps its input to the far rail once it trips, so the source
* reaches in through 100 MOhm, at most 18 nA, weak against the snap as the
* comparator's picoamp pull-up is.
vin src 0 pwl 0 {vdd} 50u {vdd} 70u 0 2.07m 0 3.07m {vdd}
rin src in 100meg
cin in 0 15f
xrestore vdd 0 in hold out restorer
cwire out 0 10f
xload out 0 0 vbuf vbuf buffered sky130_fd_sc_hd__buf_2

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
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
