* fossa-tick enable bench
@HEADER@

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* enable follows the supply, then the edges under test
ven enpin 0 pwl 0 0 1m {vdd} @EDGES@
ren enpin en 10k

* trim 100
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k
vtrim2 t2pin 0 pwl 0 0 1m {vdd}
rtrim2 t2pin trim2 10k

xdut vdd 0 en trim0 trim1 trim2 tck fossa_tick
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

@CONTROL@
