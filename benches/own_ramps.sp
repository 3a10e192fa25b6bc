* fossa-tick supply ramp start-up
@HEADER@

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 @RAMP@ {vdd}
vbuf vbuf 0 pwl 0 0 @RAMP@ {vdd}

* enable tied to the supply, trim 100
ven enpin 0 pwl 0 0 @RAMP@ {vdd}
ren enpin en 10k
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k
vtrim2 t2pin 0 pwl 0 0 @RAMP@ {vdd}
rtrim2 t2pin trim2 10k

xdut vdd 0 en trim0 trim1 trim2 tck fossa_tick
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

@CONTROL@
