* fossa-tick energy per leaf over one settled cycle
.include $ROOT/ip/fossa_tick.sp

* supplies, one a leaf, ramped together
visrc visrc 0 pwl 0 0 1m {vdd}
vbank vbank 0 pwl 0 0 1m {vdd}
vschmitt vschmitt 0 pwl 0 0 1m {vdd}
vrestorer vrestorer 0 pwl 0 0 1m {vdd}
vhold vhold 0 pwl 0 0 1m {vdd}
vreset vreset 0 pwl 0 0 1m {vdd}
vbuf vbuf 0 pwl 0 0 1m {vdd}
vpins vpins 0 pwl 0 0 1m {vdd}

* pins through 10 kOhm, trim code 4
ren vpins en 10k
rtrim2 vpins trim2 10k
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k

* the leaves as fossa_core connects them
* Keep these lines in step with ip/fossa_core.sp when a leaf gains a port.
xsource visrc 0 ramp bias nbias dls_isrc
xbank vbank 0 ramp trim0 trim1 trim2 ramp_bank
xcompare vschmitt 0 bias nbias ramp busy cmp dls_schmitt
xrestore vrestorer 0 busy hold tck restorer
xpower vhold 0 bias hold power_hold
xreset vreset 0 en tck hold ramp rst reset_sw

* top-level wiring and the tck load
xwires 0 ramp bias nbias busy hold tck fossa_wires
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

* Integrate with Gear, as the osc bench does, because the trapezoidal rule
* steps across whole tck edges.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* take the supply level from a source
let corners = @visrc[pwl]
let top = corners[3]
let high = 0.9 * top
let low = 0.1 * top
let limit = 60
let needed = 3
let wanted = 4
let attempt = 0

* Run pulse by pulse, pausing on every tck edge, until the first pulse has
* settled the timer and three more have passed. The integrator can step
* across a whole edge when it converges on it, so the samples inside every
* later edge are counted as it ends, and the run is repeated with a smaller
* cap when one has fewer than needed.
foreach cap 0.5m 0.35m 0.25m 0.1m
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
  save i(visrc) i(vbank) i(vschmitt) i(vrestorer) i(vhold) i(vreset) i(vbuf) i(vpins)
  save v(tck) v(busy) v(ramp)
  stop when v(tck) > $&high
  tran $&tmax $&limit 0 $&tmax
  while pulses < wanted
    let risen = time[length(time) - 1]
    if risen >= limit
      break
    end

    * count the samples inside the rise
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
        echo energy: a rise at $&risen s has $&inside samples inside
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
      echo energy: the run stopped at $&last s
      quit 1
    end

    * count the samples inside the fall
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
        echo energy: a fall at $&last s has $&inside samples inside
        let resolved = 0
        break
      end
    end

    let pulses = pulses + 1
    echo energy: pulse $&pulses ends at $&last s
    if pulses = 1
      let settle = last
    end
    delete all
    if pulses < wanted
      stop when v(tck) > $&high
      resume
      if time[length(time) - 1] <= last
        echo energy: the run stopped at $&last s
        quit 1
      end
    end
  end
  delete all
  if resolved = 1
    break
  end
  echo energy: an edge was stepped across with the step capped at $cap s
end

* write the record, then the settings from the constants plot
wrdata energy.dat i(visrc) i(vbank) i(vschmitt) i(vrestorer) i(vhold) i(vreset) i(vbuf) i(vpins) v(tck) v(busy) v(ramp)
let tstop = last
setplot const
print settle tstop tmax > energy.cfg
.endc
.end
