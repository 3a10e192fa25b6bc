* fossa-tick frequency against supply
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* step the supply, ends and bend included
echo "points = 7" > supply.cfg
let index = 0
foreach level 1.4 1.5 1.6 1.7 1.8 1.9 1.95
  let index = index + 1
  alterparam vdd = $level
  reset

  * lengthen the run until six periods fit
  let tstop = 0.1
  let rises = 0
  while rises < 7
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
    echo supply: $level V, $&rises rising edges in $&tstop s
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

  set wave = "supply$&index"
  wrdata $wave v(tck)
  let settle = tstop / 4
  echo "vdd$&index = $level" >> supply.cfg
  echo "settle$&index = $&settle" >> supply.cfg
  echo "tstop$&index = $&tstop" >> supply.cfg
end
.endc
.end
