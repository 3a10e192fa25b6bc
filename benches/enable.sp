* fossa-tick enable falling and rising across a cycle
.include $ROOT/ip/fossa_tick.sp

* Integrate with Gear. The trapezoidal rule can take a tck edge in one step
* and ring, which shows as a false second edge.
.option method=gear

* supplies, the buffer on its own
vsup vdd 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}

* enable follows the supply, then the edges under test
ven enpin 0 pwl 0 0 1m {vdd}
ren enpin en 10k

* trim 100 through 10 kOhm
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
set numdgt=17

* take the supply level from its source
let corners = @vsup[pwl]
let top = corners[3]
let half = top / 2
let high = 0.9 * top
let low = 0.1 * top
set top = $&top
set half = $&half
set high = $&high
set low = $&low

* Give en its point waveform now, with both edges long after the run.
* ngspice steps differently once a PWL source has been altered, so every
* run, the reference included, must use an altered en.
let wave = vector(12) * 0
let wave[2] = 1m
let wave[3] = $top
let wave[4] = 1000
let wave[5] = $top
let wave[6] = 1000 + 10n
let wave[8] = 1001
let wave[10] = 1001 + 10n
let wave[11] = $top
alter @ven[pwl] = wave

* Learn the period from four free pulses, pausing at every tck edge.
save v(tck)
let pulses = 0
stop when v(tck) > $high
tran 0.2m 100 0 0.2m
while pulses < 4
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
    echo enable: the run stopped at $&last s
    quit 1
  end
  let pulses = pulses + 1
  delete all
  if pulses < 4
    stop when v(tck) > $high
    resume
  end
end
delete all
let count = length(time)
let rises = (v(tck)[0,count-2] lt $half) * (v(tck)[1,count-1] ge $half) * time[1,count-1]
let latest = vecmax(rises)
let previous = vecmax(rises * (time[1,count-1] lt latest))
let stop = latest + 5 * (latest - previous)
set stop = $&stop
destroy all

* Run the free-running reference over the whole length. Every point runs
* with the same length and step cap, so its record follows the reference
* until the en edges come near. Truncation error control can let one step
* cross a whole tck edge, and the solver can then land on the far level for
* one sample and come back, which reads as a false second edge. A run with
* an edge of fewer than five samples is run again with another cap, and the
* post fails any record in which one remains.
* The cap also sets the smallest step, 1e-11 of it, and the reset needs
* steps near 4e-15 s, so the caps start at 0.2 ms.
foreach cap 0.2m 0.14m 0.1m 0.07m
  save v(tck) v(en) v(xdut.ramp) v(xdut.busy)
  tran $cap $stop 0 $cap

  * count the samples inside the tck edges after the supply ramp, in a
  * window of eight around each crossing of VDD/2
  let count = length(time)
  let inside = (v(tck) gt $low) * (v(tck) lt $high)
  let swing = (v(tck)[0,count-2] lt $half) * (v(tck)[1,count-1] ge $half) + (v(tck)[0,count-2] ge $half) * (v(tck)[1,count-1] lt $half)
  let around = inside[1,count-8] + inside[2,count-7] + inside[3,count-6] + inside[4,count-5] + inside[5,count-4] + inside[6,count-3] + inside[7,count-2] + inside[8,count-1]
  let late = time[4,count-5] gt 1e-3
  let stepped = vecmax(swing[4,count-5] * late * (around lt 5))
  if stepped = 0
    break
  end
  echo enable: the reference stepped across an edge with the step capped at $cap s
end
set reference = $curplot
set refcap = $cap
wrdata enable_ref.dat v(tck) v(en) v(xdut.ramp) v(xdut.busy)

* Find the cycle's edges by interpolation. meas keeps only seven digits,
* which at ss is coarser than the tck pulse.
let count = length(time)
let now = time[0,count-2]
let next = time[1,count-1]
let tcknow = v(tck)[0,count-2]
let tcknext = v(tck)[1,count-1]
let busynow = v(xdut.busy)[0,count-2]
let busynext = v(xdut.busy)[1,count-1]
let up = (tcknow lt $half) * (tcknext ge $half)
let down = (tcknow ge $half) * (tcknext lt $half)
let upat = now + ($half - tcknow) * (next - now) / (tcknext - tcknow + 1 - up)
let downat = now + ($half - tcknow) * (next - now) / (tcknext - tcknow - 1 + down)
let first = vecmin(up * upat + (1 - up) * 1e9)
let late = now gt first
let before = vecmin(up * late * upat + (1 - up * late) * 1e9)
let late = now gt before
let rising = vecmin(up * late * upat + (1 - up * late) * 1e9)
let late = (now gt first) * (now lt rising)
let opening = vecmax(down * late * downat)
let late = now gt rising
let falling = vecmin(down * late * downat + (1 - down * late) * 1e9)

* The crossing is where busy falls half way to its lowest level in the
* cycle. At ff the restorer trips and the ramp is dumped while busy is
* still above VDD/2.
let late = (now gt opening) * (now lt falling)
let lowest = vecmin(busynow + (1 - late) * 10)
let busy_level = ($top + lowest) / 2
let busydown = (busynow ge busy_level) * (busynext lt busy_level)
let busyat = now + (busy_level - busynow) * (next - now) / (busynext - busynow - 1 + busydown)
let late = (now gt opening) * (now lt rising)
let crossing = vecmin(busydown * late * busyat + (1 - busydown * late) * 1e9)
let period = rising - before
let width = falling - rising
print period width opening crossing rising falling busy_level > enable.cfg

* Place the points. Phase 1 is tup (from busy falling to tck rising),
* phase 2 the ramp (from the last tck fall to busy falling) and phase 3
* the tck pulse. en falls at the given share of its phase and stays low for
* the given periods plus tck high times. The en edges move the steps near
* them, and with them tck's rise by up to a tenth of tup (14 us at sf), so
* the post takes the phase each point landed in from its own record.
compose phase values 1 1 1 1 2 2 3 3 3 3
compose share values 0.1 0.4 0.7 0.95 0.5 0.5 0.25 0.5 0.9 0.3
compose periods values 2.3 2.3 2.3 2.3 2.3 0.25 2.3 2.3 2.3 0
compose highs values 0 0 0 0 0 0 0 0 0 0.4
let begin = (phase eq 1) * crossing + (phase eq 2) * opening + (phase eq 3) * rising
let end = (phase eq 1) * rising + (phase eq 2) * crossing + (phase eq 3) * falling
let falls = begin + share * (end - begin)
let rises = falls + periods * period + highs * width
let wave = vector(12) * 0
let wave[2] = 1m
let wave[3] = $top
let wave[5] = $top
let wave[11] = $top

* run the points
let point = 0
while point < 10
  let number = point + 1
  set number = $&number
  let point{$number}_phase = phase[point]
  let point{$number}_fall = falls[point]
  let point{$number}_rise = rises[point]
  print point{$number}_phase point{$number}_fall point{$number}_rise >> enable.cfg
  let wave[4] = falls[point]
  let wave[6] = falls[point] + 10n
  let wave[8] = rises[point]
  let wave[10] = rises[point] + 10n
  alter @ven[pwl] = wave
  let point = point + 1
  foreach cap $refcap 0.12m 0.085m 0.06m
    save v(tck) v(en) v(xdut.ramp) v(xdut.busy)
    tran $cap $stop 0 $cap

    * count the samples inside the tck edges after the supply ramp, in a
    * window of eight around each crossing of VDD/2
    let count = length(time)
    let inside = (v(tck) gt $low) * (v(tck) lt $high)
    let swing = (v(tck)[0,count-2] lt $half) * (v(tck)[1,count-1] ge $half) + (v(tck)[0,count-2] ge $half) * (v(tck)[1,count-1] lt $half)
    let around = inside[1,count-8] + inside[2,count-7] + inside[3,count-6] + inside[4,count-5] + inside[5,count-4] + inside[6,count-3] + inside[7,count-2] + inside[8,count-1]
    let late = time[4,count-5] gt 1e-3
    let stepped = vecmax(swing[4,count-5] * late * (around lt 5))
    wrdata enable_{$number}.dat v(tck) v(en) v(xdut.ramp) v(xdut.busy)
    set stepped = $&stepped
    destroy $curplot
    setplot $reference
    if $stepped = 0
      break
    end
    echo enable: point $number stepped across an edge with the step capped at $cap s
  end
  echo enable: point $number done, step capped at $cap s
end
.endc
.end
