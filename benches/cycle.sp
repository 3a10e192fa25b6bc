* fossa-tick one settled cycle of the inner nodes
.include $ROOT/ip/fossa_tick.sp

* ramp the supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* drive the pins through 10 kOhm, trim code 4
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

* Integrate with Gear, as the osc bench does, because the trapezoidal rule
* steps across whole tck edges.
.option method=gear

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
let limit = 40
let needed = 5

* Declare every setting before the first run. let then updates the constants
* plot's vector in place, and destroy all keeps it.
let first = 0
let second = 0
let period = 0
let tstart = 0
let tmax = 0
let rise2 = 0
let fall2 = 0
let rise3 = 0
let fall3 = 0
let tstop = 0
let resolved = 0
let edge = 0
let now = 0
let inside = 0
let k = 0

* find the first two ticks with the step capped at 0.5 ms
save v(tck)
let tmax = 0.5e-3
stop when v(tck) > $&high
tran $&tmax $&limit 0 $&tmax
let first = time[length(time) - 1]
if first >= limit
  echo cycle: no tick within $&limit s
  quit 1
end
delete all
stop when v(tck) < $&low
resume
delete all
stop when v(tck) > $&high
resume
let second = time[length(time) - 1]
if second >= limit
  echo cycle: no second tick within $&limit s
  quit 1
end
let period = second - first
echo cycle: ticks at $&first s and $&second s
delete all

* Record from just before the second tick to just after the third. The cap
* is a share of the first settled period, at most 0.5 ms, so the ramp gets
* several hundred samples at every corner. A rerun with a finer cap follows
* whenever an edge was stepped across.
foreach share 400 700 1000
  destroy all
  let tmax = period / $share
  if tmax > 0.5e-3
    let tmax = 0.5e-3
  end
  let tstart = second - 0.1 * period
  let resolved = 1
  save v(xdut.ramp) v(xdut.busy) v(xdut.xcore.cmp) v(tck) v(xdut.hold) v(xdut.bias) v(xdut.nbias)
  save v(xdut.xcore.rst)
  save v(xdut.xcore.xrestore.s1) v(xdut.xcore.xrestore.s2) v(xdut.xcore.xrestore.late)
  save v(xdut.xcore.xrestore.lateb) v(xdut.xcore.xrestore.setarm) v(xdut.xcore.xrestore.rstarm)
  save v(xdut.xcore.xrestore.downmid) v(xdut.xcore.xrestore.upmid)
  save v(xdut.xcore.xpower.alive) v(xdut.xcore.xpower.mem) v(xdut.xcore.xpower.dip)
  save v(xdut.xcore.xpower.dipmid) v(xdut.xcore.xpower.rise) v(xdut.xcore.xpower.rep)
  save v(xdut.xcore.xpower.lift)
  save i(vsup)
  echo cycle: step capped at $&tmax s from $&tstart s

  * stop on each edge of the second and third ticks
  let edge = 0
  while edge < 4
    if edge = 0
      stop when v(tck) > $&high
      tran $&tmax $&limit $&tstart $&tmax
    else
      delete all
      if edge = 2
        stop when v(tck) > $&high
      else
        stop when v(tck) < $&low
      end
      resume
    end
    let now = time[length(time) - 1]
    if now >= limit
      echo cycle: the run ended at $&now s, edge $&edge not reached
      quit 1
    end

    * count the samples inside the edge that has just ended
    let inside = 0
    let k = length(time) - 2
    while k > 0
      if edge = 0 or edge = 2
        if v(tck)[k] le low
          break
        end
        if v(tck)[k] lt high
          let inside = inside + 1
        end
      else
        if v(tck)[k] ge high
          break
        end
        if v(tck)[k] gt low
          let inside = inside + 1
        end
      end
      let k = k - 1
    end
    if inside < needed
      echo cycle: edge $&edge at $&now s has $&inside samples inside
      let resolved = 0
      break
    end

    * keep the edge time
    if edge = 0
      let rise2 = now
    end
    if edge = 1
      let fall2 = now
    end
    if edge = 2
      let rise3 = now
    end
    if edge = 3
      let fall3 = now
    end
    let edge = edge + 1
  end
  if resolved = 1
    break
  end
end
if resolved = 0
  echo cycle: an edge was stepped across at every cap
  quit 1
end

* The second tick must be the first one in the record, and the third a whole
* period later.
if rise2 > tstart + 0.5 * period
  echo cycle: the first tick in the record at $&rise2 s is not the second one
  quit 1
end
if rise3 - rise2 < 0.5 * period
  echo cycle: ticks at $&rise2 s and $&rise3 s are too close
  quit 1
end

* run on past the third tick
delete all
let tstop = fall3 + 0.1 * period
stop when time > $&tstop
resume
delete all
echo cycle: ticks at $&rise2 s and $&rise3 s, record ends at $&tstop s

* write the record and the settings
wrdata cycle.dat v(xdut.ramp) v(xdut.busy) v(xdut.xcore.cmp) v(tck) v(xdut.hold) v(xdut.bias) v(xdut.nbias) v(xdut.xcore.rst) v(xdut.xcore.xrestore.s1) v(xdut.xcore.xrestore.s2) v(xdut.xcore.xrestore.late) v(xdut.xcore.xrestore.lateb) v(xdut.xcore.xrestore.setarm) v(xdut.xcore.xrestore.rstarm) v(xdut.xcore.xrestore.downmid) v(xdut.xcore.xrestore.upmid) v(xdut.xcore.xpower.alive) v(xdut.xcore.xpower.mem) v(xdut.xcore.xpower.dip) v(xdut.xcore.xpower.dipmid) v(xdut.xcore.xpower.rise) v(xdut.xcore.xpower.rep) v(xdut.xcore.xpower.lift) i(vsup)
setplot const
print first second tstart tmax rise2 rise3 tstop > cycle.cfg
.endc
.end
