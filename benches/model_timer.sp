* fossa-tick model bench, the whole timer
* The model bench puts the kit's header, the cells and .param tperiod, the
* model's period, in front of this deck. Only the frequency is taken, so the
* edges need not be resolved, and the step is capped at 1/4000 of a period
* to place each tck crossing within 0.025 % of T.
.include $ROOT/ip/fossa_tick.sp

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* pins through 10 kOhm, en high, trim 100
ven enpin 0 pwl 0 0 1m {vdd}
ren enpin en 10k
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k
vtrim2 t2pin 0 pwl 0 0 1m {vdd}
rtrim2 t2pin trim2 10k

xdut vdd 0 en trim0 trim1 trim2 tck fossa_tick
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

* the model's period, read back in the control section
vperiod period 0 {tperiod}
rperiod period 0 1meg

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* run six periods past the first tick
let span = @vperiod[dc]
let tmax = span / 4000
let tstop = 7 * span
save v(tck)
tran $&tmax $&tstop 0 $&tmax
wrdata timer.dat v(tck)
.endc
.end
