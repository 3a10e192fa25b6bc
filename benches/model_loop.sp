* fossa-tick model delays from the switching loop
* The model bench puts the kit's header, the cells and .param icharge and
* tperiod in front of this deck. An ideal source stands in for the current
* cell, at the current that the block sweeps give at VH, so that the ramp
* crosses VH at its own slope. tperiod is the period that the sweeps predict.
.include $ROOT/ip/fossa_tick.sp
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

* bias from a current cell whose output is held apart
xsource vdd 0 held bias nbias dls_isrc
vheld held 0 0.1

* Ramp the charging current with the supply. A current present at t = 0 left
* the operating point nowhere to put it, and gmin and source stepping failed.
ichg 0 ramp pwl 0 0 1m {icharge}

* the timer's switching blocks and wires, as in fossa_core
xbank vdd 0 ramp trim0 trim1 trim2 ramp_bank
xcompare vdd 0 bias nbias ramp busy cmp dls_schmitt
xrestore vdd 0 busy hold tck restorer
xpower vdd 0 bias hold power_hold
xreset vdd 0 en tck hold ramp rst reset_sw
xwires 0 ramp bias nbias busy hold tck fossa_wires
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

* the predicted period, read back in the control section
vperiod period 0 {tperiod}
rperiod period 0 1meg

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* Run six predicted periods with the step capped at 1/4000 of one, so that
* an edge stepped across moves its crossing by at most 0.025 % of T.
let span = @vperiod[dc]
let tmax = span / 4000
let tstop = 6 * span
save v(ramp) v(tck) v(busy)
tran $&tmax $&tstop 0 $&tmax
wrdata loop.dat v(ramp) v(tck) v(busy)
.endc
.end
