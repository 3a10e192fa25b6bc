* fossa-tick start-up from a fast or slow supply ramp
.include $ROOT/ip/fossa_tick.sp
.param tramp=1m

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 {tramp} {vdd}
vbuf vbuf 0 pwl 0 0 {tramp} {vdd}

* en tied to the supply, trim 100, pins through 10 kOhm
ren vdd en 10k
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k
rtrim2 vdd trim2 10k

xdut vdd 0 en trim0 trim1 trim2 tck fossa_tick
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(vdd) v(tck)

* lengthen the run until six periods follow the first edge
let tstop = 0.03
let rises = 0
let runs = 0
while rises < 7
  if runs > 0
    destroy all
  end
  let runs = runs + 1
  let tmax = tstop / 100000
  tran $&tmax $&tstop 0 $&tmax
  let half = vecmax(v(vdd)) / 2
  let high = v(tck) gt half
  let count = length(high)
  let steps = high[1,count-1] - high[0,count-2]
  let rises = mean(steps gt 0.5) * (count - 1)
  echo ramps: $&rises rising edges in $&tstop s
  if tstop > 150
    break
  end
  if rises < 7
    let tstop = tstop * 5
    if rises > 2
      let tstop = tstop * 9 / (5 * rises)
    end
  end
end

wrdata ramps.dat v(vdd) v(tck)
.endc
.end
