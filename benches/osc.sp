* fossa-tick free-running at mid trim
.include $ROOT/ip/fossa_tick.sp

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* pins through 10 kOhm with 10 ns edges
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

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set wr_vecnames

* lengthen the run until eight periods fit
let tstop = 0.02
let rises = 0
while rises < 9
  * Keep the step under 1e-5 of the run. With larger steps the restorer's
  * regenerative edge can land half way and the integrator rings, which shows
  * as a double tck edge that a run with four times finer steps does not show.
  let tmax = tstop / 100000
  tran $&tmax $&tstop 0 $&tmax
  let half = vecmax(v(vdd)) / 2
  let high = v(tck) gt half
  let count = length(high)
  let steps = high[1,count-1] - high[0,count-2]
  let rises = mean(steps gt 0.5) * (count - 1)
  echo osc: $&rises rising edges in $&tstop s
  if tstop > 150
    break
  end
  if rises < 9
    let tstop = tstop * 5
    if rises > 2
      let tstop = tstop * 12 / (5 * rises)
    end
  end
end

wrdata osc.dat v(tck) i(vsup)
let settle = tstop / 4
echo "settle = $&settle" > osc.cfg
echo "tstop = $&tstop" >> osc.cfg
.endc
.end
