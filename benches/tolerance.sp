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
let half = 0.5 * top
let high = 0.9 * top
let low = 0.1 * top
set top = $&top
set half = $&half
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
* Truncation error control can let one step cross a whole tck edge, and
* the solver can then land on the far level for one sample and come back,
* which reads as a false second edge. A run with an edge of fewer than five
* samples is run again with another cap, and the post fails any record in
* which one remains.
* The cap also sets the smallest step, 1e-11 of it, and the reset needs
* steps under 4e-15 s when chgtol is cut by 10, so the caps start at 0.2 ms.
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

    foreach cap 0.2m 0.14m 0.1m 0.07m
      destroy all
      save v(tck)
      let pulses = 0
      let last = 0
      stop when v(tck) > $high
      tran $cap 100 0 $cap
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
      delete all

      * count the samples inside the tck edges after the supply ramp, in a
      * window of eight around each crossing of VDD/2
      let count = length(time)
      let inside = (v(tck) gt $low) * (v(tck) lt $high)
      let swing = (v(tck)[0,count-2] lt $half) * (v(tck)[1,count-1] ge $half) + (v(tck)[0,count-2] ge $half) * (v(tck)[1,count-1] lt $half)
      let around = inside[1,count-8] + inside[2,count-7] + inside[3,count-6] + inside[4,count-5] + inside[5,count-4] + inside[6,count-3] + inside[7,count-2] + inside[8,count-1]
      let late = time[4,count-5] gt 1e-3
      let stepped = vecmax(swing[4,count-5] * late * (around lt 5))

      * the run ends on the last fall, so count that edge back from the end
      let k = count - 1
      let tail = 0
      while k > count - 200
        if v(tck)[k] ge $high
          break
        end
        if v(tck)[k] gt $low
          let tail = tail + 1
        end
        let k = k - 1
      end
      if tail < 5
        let stepped = 1
      end
      if stepped = 0
        break
      end
      echo tolerance: code $code, $setting, an edge was stepped across with the step capped at $cap s
    end
    echo tolerance: code $code, $setting, $&pulses pulses in $&last s, step capped at $cap s
    wrdata tolerance_{$code}_{$setting}.dat v(tck)
    delete all
    destroy all
  end
end
.endc
.end
