* fossa-tick free-running at mid trim
.include $ROOT/ip/fossa_tick.sp

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* pins through 10 kOhm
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

.include $ROOT/benches/osc_run.inc
.end
