* fossa-tick free-running run and record
* Integrate with Gear. The trapezoidal rule took a tck edge in one 20 ns step
* at tt and put the power 7 % low, where Gear gave the same frequency and
* power with the step capped anywhere from 20 us to 2 ms.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* take the supply level from its source
let corners = @vsup[pwl]
let top = corners[3]
let high = 0.9 * top
let low = 0.1 * top

* Cap the step at 0.5 ms. The integrator's smallest step is 1e-11 of the
* cap, and the reset needs steps near 4e-14 s just after tck rises, so a cap
* of a few milliseconds ends the run with "timestep too small".
let limit = 40
let needed = 5
let attempt = 0

* Run pulse by pulse, pausing when tck has risen and when it has fallen, for
* six pulses. The first one settles the timer. Truncation error control
* lets a step across a whole tck edge through when the solver converges on
* it, so count the samples inside every later edge as it ends, and run
* again with a smaller cap when one has fewer than needed. The post script
* applies the same rule to the record.
foreach cap 0.5m 0.35m 0.25m
  let attempt = attempt + 1
  if attempt > 1
    destroy all
  end
  let tmax = $cap
  let pulses = 0
  let settle = 0
  let last = 0
  let tstop = 0
  let resolved = 1
  save v(tck) i(vsup) v(xdut.busy)
  stop when v(tck) > $&high
  tran $&tmax $&limit 0 $&tmax
  while pulses < 6
    let risen = time[length(time) - 1]
    if risen >= limit
      break
    end

    * samples inside the rise that has just ended
    if pulses > 0
      let inside = 0
      let k = length(time) - 2
      while k > 0
        if v(tck)[k] le low
          break
        end
        if v(tck)[k] lt high
          let inside = inside + 1
        end
        let k = k - 1
      end
      if inside < needed
        echo osc: a rise at $&risen s has $&inside samples inside
        let resolved = 0
        break
      end
    end

    delete all
    stop when v(tck) < $&low
    resume
    let last = time[length(time) - 1]
    if last >= limit
      break
    end
    if last <= risen
      echo osc: the run stopped at $&last s
      quit 1
    end

    * samples inside the fall that has just ended
    if pulses > 0
      let inside = 0
      let k = length(time) - 2
      while k > 0
        if v(tck)[k] ge high
          break
        end
        if v(tck)[k] gt low
          let inside = inside + 1
        end
        let k = k - 1
      end
      if inside < needed
        echo osc: a fall at $&last s has $&inside samples inside
        let resolved = 0
        break
      end
    end

    let pulses = pulses + 1
    echo osc: pulse $&pulses ends at $&last s
    if pulses = 1
      let settle = last
    end
    delete all
    if pulses < 6
      stop when v(tck) > $&high
      resume
      if time[length(time) - 1] <= last
        echo osc: the run stopped at $&last s
        quit 1
      end
    end
  end
  delete all
  if resolved = 1
    break
  end
  echo osc: an edge was stepped across with the step capped at $cap s
end

* keep the record, then print the settings from the constants plot, where
* the loop keeps them, so that their names print bare
wrdata osc.dat v(tck) i(vsup) v(xdut.busy)
let tstop = last
setplot const
print settle tstop > osc.cfg
.endc
