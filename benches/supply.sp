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

* Integrate with Gear. The trapezoidal rule took a tck edge in one 20 ns step
* at tt and put the power 7 % low, where Gear gave the same frequency and
* power with the step capped anywhere from 20 us to 2 ms.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* Cap the step at 0.5 ms. The integrator's smallest step is 1e-11 of the
* cap, and the reset needs steps near 4e-14 s just after tck rises, so a cap
* of a few milliseconds ends the run with "timestep too small".
let tmax = 0.5m
let limit = 40

* step the supply, ends and bend included
echo "points = 7" > supply.cfg
let index = 0
foreach level 1.4 1.5 1.6 1.7 1.8 1.9 1.95
  let index = index + 1
  set name = "supply$&index"
  alterparam vdd = $level
  reset

  * take the level from the source, as the other benches do
  let corners = @vsup[pwl]
  let top = corners[3]
  let high = 0.9 * top
  let low = 0.1 * top

  * run pulse by pulse for five pulses, the first one to settle
  save v(tck)
  let pulses = 0
  let settle = 0
  let last = 0
  let vdd = top
  let tstop = 0
  stop when v(tck) > $&high
  tran $&tmax $&limit 0 $&tmax
  while pulses < 5
    let risen = time[length(time) - 1]
    if risen >= limit
      break
    end
    delete all
    stop when v(tck) < $&low
    resume
    let last = time[length(time) - 1]
    if last >= limit
      break
    end
    if last <= risen
      echo supply: $level V, the run stopped at $&last s
      quit 1
    end
    let pulses = pulses + 1
    if pulses = 1
      let settle = last
    end
    delete all
    if pulses < 5
      stop when v(tck) > $&high
      resume
      if time[length(time) - 1] <= last
        echo supply: $level V, the run stopped at $&last s
        quit 1
      end
    end
  end
  echo supply: $level V, $&pulses pulses in $&last s

  * keep the record and its settings, then free the run
  delete all
  wrdata {$name}.dat v(tck)
  let tstop = last
  setplot const
  print vdd settle tstop > {$name}.cfg
  destroy all
end
.endc
.end
