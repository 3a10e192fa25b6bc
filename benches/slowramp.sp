* fossa-tick start-up from a slow supply ramp
.include $ROOT/ip/fossa_tick.sp
.param tramp=1

* supplies, the buffer on its own, both straight from 0 to VDD in tramp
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

* Integrate with Gear. The trapezoidal rule can take a tck edge in one step
* and ring, which shows as a false second edge.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17

* take the ramp time and the supply level from the source
let corners = @vsup[pwl]
let ramp = corners[2]
let top = corners[3]
let high = 0.9 * top
let low = 0.1 * top

* Cap the step at 0.5 ms, as in the other whole-circuit benches, and at
* 1/200 of the ramp, so that a short ramp is still followed closely. The
* integrator's smallest step is 1e-11 of the cap, and the reset needs steps
* near 4e-14 s just after tck rises.
let tmax = 0.5e-3
if ramp / 200 < tmax
  let tmax = ramp / 200
end
let limit = ramp + 40

* Run in one transient from t = 0, pausing when tck rises through 90 % and
* falls through 10 % of the final VDD. Pulses during the ramp that stay
* under 90 % of the final VDD do not pause the run, but stay in the record.
* Stop after six pulses that rise after the ramp has ended, or at the limit.
save v(vdd) v(tck)
let pulses = 0
let last = 0
stop when v(tck) > $&high
tran $&tmax $&limit 0 $&tmax
while pulses < 6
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
    echo slowramp: the run stopped at $&last s
    quit 1
  end
  if risen > ramp
    let pulses = pulses + 1
    echo slowramp: pulse $&pulses after the ramp ends at $&last s
  end
  delete all
  if pulses < 6
    stop when v(tck) > $&high
    resume
    if time[length(time) - 1] <= last
      echo slowramp: the run stopped at $&last s
      quit 1
    end
  end
end
echo slowramp: $&pulses pulses after the ramp, record ends at $&last s

* the post reads the record under the ramps bench's name
wrdata ramps.dat v(vdd) v(tck)
.endc
.end
