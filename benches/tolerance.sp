* fossa-tick frequency against the solver tolerances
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

* The base values must equal the configuration's [spice] options, which
* the post checks against the deck's .option line.
set base_gmin = 1e-16
set base_abstol = 1e-16
set base_chgtol = 1e-18
set cut_gmin = 1e-17
set cut_abstol = 1e-17
set cut_chgtol = 1e-19
echo "base_gmin = $base_gmin" > tolerance.cfg
echo "base_abstol = $base_abstol" >> tolerance.cfg
echo "base_chgtol = $base_chgtol" >> tolerance.cfg
echo "cut_gmin = $cut_gmin" >> tolerance.cfg
echo "cut_abstol = $cut_abstol" >> tolerance.cfg
echo "cut_chgtol = $cut_chgtol" >> tolerance.cfg

* Run each code and setting pulse by pulse, pausing when tck has risen
* and when it has fallen, and stop after the sixth pulse or at 100 s.
foreach code 0 7
  set level = 0
  if $code = 7
    set level = $top
  end
  alter @vtrim0[pwl] = [ 0 0 1m $level ]
  alter @vtrim1[pwl] = [ 0 0 1m $level ]
  alter @vtrim2[pwl] = [ 0 0 1m $level ]

  foreach setting base gmin abstol chgtol
    set gmin = $base_gmin
    set abstol = $base_abstol
    set chgtol = $base_chgtol
    strcmp other $setting "gmin"
    if $other = 0
      set gmin = $cut_gmin
    end
    strcmp other $setting "abstol"
    if $other = 0
      set abstol = $cut_abstol
    end
    strcmp other $setting "chgtol"
    if $other = 0
      set chgtol = $cut_chgtol
    end
    option gmin=$gmin abstol=$abstol chgtol=$chgtol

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
        echo tolerance: the run stopped at $&last s
        quit 1
      end
      let pulses = pulses + 1
      delete all
      if pulses < 6
        stop when v(tck) > $high
        resume
      end
    end
    echo tolerance: code $code, $setting, $&pulses pulses in $&last s
    wrdata tolerance_{$code}_{$setting}.dat v(tck)
    delete all
    destroy all
  end
end
.endc
.end
