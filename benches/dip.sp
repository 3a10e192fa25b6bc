* fossa-tick supply dip
.include $ROOT/ip/fossa_tick.sp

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

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(vdd) v(tck)

* Declare every figure before the first run, so that let updates the const
* plot's vector in place and destroy all keeps it.
let tstop = 0.02
let rises = 0
let runs = 0
let level = 0
let half = 0
let period = 0
let dipstart = 0
let dipfall = 0
let diplow = 0
let dipend = 0

* run until three full tck edges give the period
while rises < 3
  if runs > 0
    destroy all
  end
  let runs = runs + 1
  let tmax = tstop / 100000
  tran $&tmax $&tstop 0 $&tmax
  let level = vecmax(v(vdd))
  let half = level / 2
  let high = v(tck) gt half
  let count = length(high)
  let steps = high[1,count-1] - high[0,count-2]
  let rises = mean(steps gt 0.5) * (count - 1)
  echo dip: $&rises rising edges in $&tstop s
  if tstop > 150
    break
  end
  if rises < 3
    let tstop = tstop * 4
  end
end
meas tran second when v(tck)=$&half rise=2
meas tran third when v(tck)=$&half rise=3
let period = third - second
let dipstart = third + period / 2

* drop to 0.4 V for 100 us in the middle of the fourth ramp, 1 us edges
let dipfall = dipstart + 1e-6
let diplow = dipfall + 100e-6
let dipend = diplow + 1e-6
alter @vsup[pwl] = [ 0 0 1e-3 $&level $&dipstart $&level $&dipfall 0.4 $&diplow 0.4 $&dipend $&level ]
echo dip: $&period s period, dip at $&dipstart s

* run on until four more full edges follow the dip
let tstop = dipend + 5 * period
let rises = 0
let runs = 0
while rises < 7
  destroy all
  let runs = runs + 1
  let tmax = tstop / 100000
  tran $&tmax $&tstop 0 $&tmax
  let high = v(tck) gt half
  let count = length(high)
  let steps = high[1,count-1] - high[0,count-2]
  let rises = mean(steps gt 0.5) * (count - 1)
  echo dip: $&rises rising edges in $&tstop s
  if runs > 4
    break
  end
  if rises < 7
    let tstop = tstop * 2
  end
end

wrdata dip.dat v(vdd) v(tck)
echo "dip_start = $&dipstart" > dip.cfg
echo "dip_end = $&dipend" >> dip.cfg
.endc
.end
