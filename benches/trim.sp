* fossa-tick frequency at each trim code
.include $ROOT/ip/fossa_tick.sp

* Integrate with Gear. The trapezoidal rule can take a tck edge in one step
* and ring, which shows as a false second edge.
.option method=gear

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* pins through 10 kOhm, trim levels set for each code below
ven enpin 0 pwl 0 0 1m {vdd}
ren enpin en 10k
vtrim0 t0pin 0 pwl 0 0 1m 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 pwl 0 0 1m 0
rtrim1 t1pin trim1 10k
vtrim2 t2pin 0 pwl 0 0 1m 0
rtrim2 t2pin trim2 10k

xdut vdd 0 en trim0 trim1 trim2 tck fossa_tick
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17

* take the supply level from its source
let corners = @vsup[pwl]
let top = corners[3]
let high = 0.9 * top
let low = 0.1 * top
set top = $&top
set high = $&high
set low = $&low

* Run each code pulse by pulse, pausing when tck has risen and when it has
* fallen, and stop after the sixth pulse or at 100 s. The step is left to
* the truncation error control between the 0.5 ms caps.
foreach code 0 1 2 3 4 5 6 7
  set level0 = 0
  set level1 = 0
  set level2 = 0
  if $code = 1 or $code = 3 or $code = 5 or $code = 7
    set level0 = $top
  end
  if $code = 2 or $code = 3 or $code = 6 or $code = 7
    set level1 = $top
  end
  if $code > 3
    set level2 = $top
  end
  alter @vtrim0[pwl] = [ 0 0 1m $level0 ]
  alter @vtrim1[pwl] = [ 0 0 1m $level1 ]
  alter @vtrim2[pwl] = [ 0 0 1m $level2 ]

  save v(tck)
  let pulses = 0
  let last = 0
  stop when v(tck) > $high
  tran 0.5m 100 0 0.5m
  while pulses < 6
    let last = time[length(time) - 1]
    if last >= 100
      break
    end
    let risen = last
    delete all
    stop when v(tck) < $low
    resume
    let last = time[length(time) - 1]
    if last >= 100
      break
    end
    if last <= risen
      echo trim: the run stopped at $&last s
      quit 1
    end
    let pulses = pulses + 1
    delete all
    if pulses < 6
      stop when v(tck) > $high
      resume
    end
  end
  delete all
  echo trim: code $code, $&pulses pulses in $&last s
  wrdata trim_{$code}.dat v(tck)
  destroy all
end
.endc
.end
