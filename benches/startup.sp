* fossa-tick start-up from a 1 ms supply ramp
.include $ROOT/ip/fossa_tick.sp

* Ramp the supply in 20 straight pieces. Their corners are breakpoints, so
* the integrator steps through the ramp at 50 us or less, and any excursion
* of tck during power-up is recorded.
vsup vdd 0 pwl 0 0 50u {0.05*vdd} 100u {0.1*vdd} 150u {0.15*vdd} 200u {0.2*vdd}
+ 250u {0.25*vdd} 300u {0.3*vdd} 350u {0.35*vdd} 400u {0.4*vdd} 450u {0.45*vdd}
+ 500u {0.5*vdd} 550u {0.55*vdd} 600u {0.6*vdd} 650u {0.65*vdd} 700u {0.7*vdd}
+ 750u {0.75*vdd} 800u {0.8*vdd} 850u {0.85*vdd} 900u {0.9*vdd} 950u {0.95*vdd} 1m {vdd}

* the buffer on its own supply
vbuf vbuf 0 pwl 0 0 1m {vdd}

* en tied to the supply, pins through 10 kOhm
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

* take the supply level from its source
let corners = @vsup[pwl]
let top = corners[length(corners) - 1]
let high = 0.9 * top
let low = 0.1 * top

* Cap the step at 0.5 ms. The integrator's smallest step is 1e-11 of the
* cap, and the reset needs steps near 4e-14 s just after tck rises, so a cap
* of a few milliseconds ends the run with "timestep too small".
let tmax = 0.5m
let limit = 40

* Run pulse by pulse from t = 0, pausing when tck has risen and when it has
* fallen, for six pulses.
save v(tck)
let pulses = 0
let last = 0
let tstop = 0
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
    echo startup: the run stopped at $&last s
    quit 1
  end
  let pulses = pulses + 1
  echo startup: pulse $&pulses ends at $&last s
  delete all
  if pulses < 6
    stop when v(tck) > $&high
    resume
    if time[length(time) - 1] <= last
      echo startup: the run stopped at $&last s
      quit 1
    end
  end
end

* keep the record, then print the settings from the constants plot, where
* the loop keeps them, so that their names print bare
wrdata startup.dat v(tck)
let tstop = last
setplot const
echo "ramp_end = 1e-3" > startup.cfg
print tstop >> startup.cfg
.endc
.end
