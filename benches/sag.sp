* fossa-tick supply sags just before a tick
.include $ROOT/ip/fossa_tick.sp
.param level=1.2 length=1m
.csparam sag_level={level}
.csparam sag_length={length}

* supplies, the buffer on its own and steady
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* en tied to the supply, trim 100, pins through 10 kOhm
ren vdd en 10k
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k
rtrim2 vdd trim2 10k

xdut vdd 0 en trim0 trim1 trim2 tck fossa_tick
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

* Integrate with Gear. The trapezoidal rule can take a tck edge in one step
* and ring, which shows as a false second edge.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(vdd) v(tck)

* Declare every figure before the first run, so that let updates the const
* plot's vector in place and destroy all keeps it.
let corners = @vsup[pwl]
let top = corners[3]
let half = top / 2
let high = 0.9 * top
let low = 0.1 * top
let level = sag_level
let duration = sag_length
let edge = 1e-6
let gap = 3
let tolerance = 10e-6
compose leads values 1e-3 0.75e-3 0.5e-3 0.25e-3 0
let sags = length(leads)
let period = 0
let settled = 0
let reference = 0
let after = 1e-3
let needed = 5
let ticks = 0
let stepped = 0
let tstop = 0.03
let tmax = 0
let shrink = 1
let runs = 0
let cuts = 0
let restart = 0
let moves = 0
let stage = 0
let start = 0
let finish = 0
let lead = 0
let last = 0
let prior = 0
let due = 0
let miss = 0
let mark = 0
let found = 0
let tick = 0
let third = 0
let base = 0
let point = 0
let stage = 1
while stage <= sags
  set number = $&stage
  let start{$number} = 0
  let lead{$number} = 0
  let stage = stage + 1
end
let stage = 0

* Give vsup room for every sag now, parked long after the run at the
* supply's level. ngspice steps differently once a PWL source has been
* altered, so the free run must use an altered source too. Each 1 us sag
* edge is cut into ten straight pieces, so that every piece ends on a
* breakpoint and tck, which follows the supply while high, is resolved.
let wave = vector(4 + 44 * sags) * 0
let point = 2
while point < 2 + 22 * sags
  let wave[2 * point] = 1000 + point
  let wave[2 * point + 1] = top
  let point = point + 1
end
let wave[2] = 1e-3
let wave[3] = top
let parked = wave
alter @vsup[pwl] = wave

* Stage 0 runs free until five full ticks have passed. Each later stage
* places one more sag, gap periods after the second full tick that followed
* the last one, less its lead, and runs on from t = 0 until two full ticks
* follow the new sag.
while stage <= sags
  if stage > 0
    destroy all
    let lead = leads[stage - 1]
    let finish = start + 2 * edge + duration
    let base = 4 + 44 * (stage - 1)
    let point = 0
    while point <= 10
      let wave[base + 2 * point] = start + point * edge / 10
      let wave[base + 2 * point + 1] = top + (level - top) * point / 10
      let wave[base + 22 + 2 * point] = finish - edge + point * edge / 10
      let wave[base + 23 + 2 * point] = level + (top - level) * point / 10
      let point = point + 1
    end
    alter @vsup[pwl] = wave
    let after = finish
    let needed = 2
    let tstop = finish + 2.5 * period
    echo sag: sag $&stage from $&start s to $&finish s
  end

  let runs = 0
  let ticks = 0
  let stepped = 1
  while (ticks < needed) | (stepped > 0)
    if runs > 0
      destroy all
    end
    let runs = runs + 1
    if stage = 0
      let tmax = shrink * tstop / 100000
    else
      let tmax = shrink * period / 5000
    end
    tran $&tmax $&tstop 0 $&tmax

    * full ticks, each timed where it crosses 90 % of VDD
    let count = length(time)
    let now = time[0,count-2]
    let next = time[1,count-1]
    let tcknow = v(tck)[0,count-2]
    let tcknext = v(tck)[1,count-1]
    let full = (tcknow lt high) * (tcknext ge high)
    let fullat = now + (high - tcknow) * (next - now) / (tcknext - tcknow + 1 - full)
    let up = full * (now gt after)
    let ticks = floor(mean(up) * (count - 1) + 0.5)

    * count the samples inside the tck edges after the supply ramp, in a
    * window of eight around each crossing of VDD/2
    let inside = (v(tck) gt low) * (v(tck) lt high)
    let swing = (tcknow lt half) * (tcknext ge half) + (tcknow ge half) * (tcknext lt half)
    let around = inside[1,count-8] + inside[2,count-7] + inside[3,count-6] + inside[4,count-5] + inside[5,count-4] + inside[6,count-3] + inside[7,count-2] + inside[8,count-1]
    let late = time[4,count-5] gt 1e-3
    let stepped = vecmax(swing[4,count-5] * late * (around lt 5))
    echo sag: stage $&stage, $&ticks full ticks after $&after s in $&tstop s, step cap $&tmax s

    * A smaller step cap moves every tick before the sags, so after a cut
    * all sags are placed again from the first.
    if stepped > 0
      echo sag: an edge was stepped across with the step capped at $&tmax s
      let cuts = cuts + 1
      let shrink = shrink * 0.6
      if stage > 0
        let restart = 1
        break
      end
    end
    if ticks < needed
      if stage = 0
        let tstop = tstop * 5
        if ticks > 1
          let tstop = tstop * (needed + 1) / (5 * ticks)
        end
      else
        let tstop = tstop + 2 * period
      end
    end
    if (runs > 8) | (cuts > 3) | (tstop > 150)
      break
    end
  end
  if (cuts > 3) | ((restart = 0) & ((ticks < needed) | (stepped > 0)))
    echo sag: stage $&stage failed after $&runs runs and $&cuts step cap cuts
    quit 1
  end

  if restart > 0
    let wave = parked
    let stage = 1
    let start = settled + gap * period - leads[0]
    let moves = 0
    let restart = 0
  else
    * Check the lead against the two full ticks before the sag in this
    * run, and move the sag by what it missed.
    let miss = 0
    if stage > 0
      let last = vecmax(full * (fullat lt start) * fullat)
      let prior = vecmax(full * (fullat lt last) * fullat)
      let due = last + (last - prior) * floor((start + lead - last) / (last - prior) + 0.5)
      let miss = due - lead - start
      echo sag: sag $&stage lies $&miss s from its place, tick due at $&due s
    end
    if abs(miss) > tolerance
      let moves = moves + 1
      if moves > 4
        echo sag: sag $&stage could not be placed within $&tolerance s
        quit 1
      end
      let start = start + miss
    else
      * the needed-th full tick after the sag is the next reference
      let found = 0
      let mark = after
      while found < needed
        let tick = vecmin(up * (fullat gt mark) * fullat + (1 - up * (fullat gt mark)) * 1e9)
        let found = found + 1
        let mark = tick
        if found = 3
          let third = tick
        end
      end
      let reference = mark
      if stage = 0
        let period = (reference - third) / 2
        let settled = reference
        echo sag: period $&period s, last full tick at $&reference s
      else
        set number = $&stage
        let start{$number} = start
        let lead{$number} = lead
      end
      let stage = stage + 1
      let moves = 0
      if stage <= sags
        let start = reference + gap * period - leads[stage - 1]
      end
    end
  end
end

* keep the record, then print the settings from the constants plot, where
* the loop keeps them, so that their names print bare
wrdata sag.dat v(vdd) v(tck)
setplot const
print level duration edge sags > sag.cfg
let stage = 1
while stage <= sags
  set number = $&stage
  print start{$number} lead{$number} >> sag.cfg
  let stage = stage + 1
end
.endc
.end
