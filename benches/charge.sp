* restorer charge per edge and the hold's stored charge
.include $ROOT/ip/fossa_tick.sp
.param tpower=1m

* supplies: core, restorer, power-up hold and buffer each on its own
vsch vsch 0 pwl 0 0 {tpower} {vdd}
vres vres 0 pwl 0 0 {tpower} {vdd}
vhold vhold 0 pwl 0 0 {tpower} {vdd}
vbuf vbuf 0 pwl 0 0 {tpower} {vdd}

* en tied to the core supply, trim 100, pins through 10 kOhm
ren vsch en 10k
vtrim0 t0pin 0 0
rtrim0 t0pin trim0 10k
vtrim1 t1pin 0 0
rtrim1 t1pin trim1 10k
rtrim2 vsch trim2 10k

* the timer as in fossa_core, with the top level's wire loads from fossa_tick.sp
xsource vsch 0 ramp bias nbias dls_isrc
xbank vsch 0 ramp trim0 trim1 trim2 ramp_bank
xcompare vsch 0 bias nbias ramp busy cmp dls_schmitt
xrestore vres 0 busy hold tck restorer
xpower vhold 0 bias hold power_hold
xreset vsch 0 en tck hold ramp rst reset_sw
xwires 0 ramp bias nbias busy hold tck fossa_wires
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

* a second hold with its own current cell for the charge pulses
vstore vstore 0 pwl 0 0 {tpower} {vdd}
xstoresource vstore 0 storeout storebias storenbias dls_isrc
cstoreout storeout 0 1p
xstore vstore 0 storebias storehold power_hold

* charge pulses of 1 ns every 50 us, pulse k carrying 0.5 fC times 1.25^k
* The trains are typed out by fossa.power.pulse_train. They start far beyond
* the run and are moved in by their td only for the pulse runs, so the long run
* keeps its time steps. Each pulse fades out as its node nears vss (alive) or
* 1.5 V above vdd (mem), because a stronger one drives the node into its
* junctions and stalls the integrator. The post takes the charge that each
* pulse delivered from its recorded current.
vclockalive clockalive 0 pwl(
+ 0 0 2e-10 1 1e-09 1 1.2e-09 0 5e-05 0 5.00002e-05 1.25
+ 5.0001e-05 1.25 5.00012e-05 0 0.0001 0 0.0001000002 1.5625 0.000100001 1.5625 0.0001000012 0
+ 0.00015 0 0.0001500002 1.95312 0.000150001 1.95312 0.0001500012 0 0.0002 0 0.0002000002 2.44141
+ 0.000200001 2.44141 0.0002000012 0 0.00025 0 0.0002500002 3.05176 0.000250001 3.05176 0.0002500012 0
+ 0.0003 0 0.0003000002 3.8147 0.000300001 3.8147 0.0003000012 0 0.00035 0 0.0003500002 4.76837
+ 0.000350001 4.76837 0.0003500012 0 0.0004 0 0.0004000002 5.96046 0.000400001 5.96046 0.0004000012 0
+ 0.00045 0 0.0004500002 7.45058 0.000450001 7.45058 0.0004500012 0 0.0005 0 0.0005000002 9.31323
+ 0.000500001 9.31323 0.0005000012 0 0.00055 0 0.0005500002 11.6415 0.000550001 11.6415 0.0005500012 0
+ 0.0006 0 0.0006000002 14.5519 0.000600001 14.5519 0.0006000012 0 0.00065 0 0.0006500002 18.1899
+ 0.000650001 18.1899 0.0006500012 0 0.0007 0 0.0007000002 22.7374 0.000700001 22.7374 0.0007000012 0
+ 0.00075 0 0.0007500002 28.4217 0.000750001 28.4217 0.0007500012 0 0.0008 0 0.0008000002 35.5271
+ 0.000800001 35.5271 0.0008000012 0 0.00085 0 0.0008500002 44.4089 0.000850001 44.4089 0.0008500012 0
+ 0.0009 0 0.0009000002 55.5112 0.000900001 55.5112 0.0009000012 0 0.00095 0 0.0009500002 69.3889
+ 0.000950001 69.3889 0.0009500012 0 0.001 0 0.0010000002 86.7362 0.001000001 86.7362 0.0010000012 0
+ 0.00105 0 0.0010500002 108.42 0.001050001 108.42 0.0010500012 0 0.0011 0 0.0011000002 135.525
+ 0.001100001 135.525 0.0011000012 0 0.00115 0 0.0011500002 169.407 0.001150001 169.407 0.0011500012 0
+ 0.0012 0 0.0012000002 211.758 0.001200001 211.758 0.0012000012 0 0.00125 0 0.0012500002 264.698
+ 0.001250001 264.698 0.0012500012 0 0.0013 0 0.0013000002 330.872 0.001300001 330.872 0.0013000012 0
+ 0.00135 0 0.0013500002 413.59 0.001350001 413.59 0.0013500012 0 0.0014 0 0.0014000002 516.988
+ 0.001400001 516.988 0.0014000012 0 0.00145 0 0.0014500002 646.235 0.001450001 646.235 0.0014500012 0
+ 0.0015 0 0.0015000002 807.794 0.001500001 807.794 0.0015000012 0) td=1e3
vclockmem clockmem 0 pwl(
+ 0 0 2e-10 1 1e-09 1 1.2e-09 0 5e-05 0 5.00002e-05 1.25
+ 5.0001e-05 1.25 5.00012e-05 0 0.0001 0 0.0001000002 1.5625 0.000100001 1.5625 0.0001000012 0
+ 0.00015 0 0.0001500002 1.95312 0.000150001 1.95312 0.0001500012 0 0.0002 0 0.0002000002 2.44141
+ 0.000200001 2.44141 0.0002000012 0 0.00025 0 0.0002500002 3.05176 0.000250001 3.05176 0.0002500012 0
+ 0.0003 0 0.0003000002 3.8147 0.000300001 3.8147 0.0003000012 0 0.00035 0 0.0003500002 4.76837
+ 0.000350001 4.76837 0.0003500012 0 0.0004 0 0.0004000002 5.96046 0.000400001 5.96046 0.0004000012 0
+ 0.00045 0 0.0004500002 7.45058 0.000450001 7.45058 0.0004500012 0 0.0005 0 0.0005000002 9.31323
+ 0.000500001 9.31323 0.0005000012 0 0.00055 0 0.0005500002 11.6415 0.000550001 11.6415 0.0005500012 0
+ 0.0006 0 0.0006000002 14.5519 0.000600001 14.5519 0.0006000012 0 0.00065 0 0.0006500002 18.1899
+ 0.000650001 18.1899 0.0006500012 0 0.0007 0 0.0007000002 22.7374 0.000700001 22.7374 0.0007000012 0
+ 0.00075 0 0.0007500002 28.4217 0.000750001 28.4217 0.0007500012 0 0.0008 0 0.0008000002 35.5271
+ 0.000800001 35.5271 0.0008000012 0 0.00085 0 0.0008500002 44.4089 0.000850001 44.4089 0.0008500012 0
+ 0.0009 0 0.0009000002 55.5112 0.000900001 55.5112 0.0009000012 0 0.00095 0 0.0009500002 69.3889
+ 0.000950001 69.3889 0.0009500012 0 0.001 0 0.0010000002 86.7362 0.001000001 86.7362 0.0010000012 0
+ 0.00105 0 0.0010500002 108.42 0.001050001 108.42 0.0010500012 0 0.0011 0 0.0011000002 135.525
+ 0.001100001 135.525 0.0011000012 0 0.00115 0 0.0011500002 169.407 0.001150001 169.407 0.0011500012 0
+ 0.0012 0 0.0012000002 211.758 0.001200001 211.758 0.0012000012 0 0.00125 0 0.0012500002 264.698
+ 0.001250001 264.698 0.0012500012 0 0.0013 0 0.0013000002 330.872 0.001300001 330.872 0.0013000012 0
+ 0.00135 0 0.0013500002 413.59 0.001350001 413.59 0.0013500012 0 0.0014 0 0.0014000002 516.988
+ 0.001400001 516.988 0.0014000012 0 0.00145 0 0.0014500002 646.235 0.001450001 646.235 0.0014500012 0
+ 0.0015 0 0.0015000002 807.794 0.001500001 807.794 0.0015000012 0) td=1e3
bpullalive xstore.alive 0 i = v(clockalive) * 0.5e-6 * min(1, max(0, v(xstore.alive) / 0.1))
bpushmem 0 xstore.mem i = v(clockmem) * 0.5e-6 * min(1, max(0, (v(vstore) + 1.5 - v(xstore.mem)) / 0.1))

* Integrate with Gear. The trapezoidal rule stepped across whole tck edges at
* tt and ss, which the post refuses.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set wr_vecnames
save @bpullalive[i] @bpushmem[i] v(vstore) v(tck) i(vres) i(vsch) i(vhold) v(xpower.alive) v(xpower.mem) v(storehold) v(xstore.alive) v(xstore.mem)

* Declare every figure before the first run, so that let updates the const
* plot's vector in place and destroy all keeps it.
let tstop = 0.02
let rises = 0
let runs = 0
let level = 0
let half = 0
let release = 0
let pulses = 0
let pulsestop = 0

* wait for the second hold to release
let held = 1
while held > 0
  if runs > 0
    destroy all
  end
  let runs = runs + 1
  let tmax = tstop / 20000
  tran $&tmax $&tstop 0 $&tmax
  let level = vecmax(v(vstore))
  let half = level / 2
  let count = length(v(storehold))
  let held = v(storehold)[count-1] gt half
  echo charge: hold released $&held at $&tstop s
  if tstop > 100
    break
  end
  if held > 0
    let tstop = tstop * 3
  end
end
meas tran released when v(storehold)=$&half fall=1
let release = released

* pull charge out of alive, then push charge into mem
* The pulses start 5 ms after the release. The timer's own hold releases at
* the same moment, and at ss with the low cap corner a pulse that met it
* stalled the integrator.
let pulses = floor((release + 5e-3) / 50e-6) * 50e-6 + 25e-6
let pulsestop = pulses + 31 * 50e-6
let tmax = pulsestop / 20000
alter @vclockalive[td] = $&pulses
destroy all
tran $&tmax $&pulsestop 0 $&tmax
wrdata alive.dat v(storehold) v(xstore.alive) @bpullalive[i]
alter @vclockalive[td] = 1e3
alter @vclockmem[td] = $&pulses
destroy all
tran $&tmax $&pulsestop 0 $&tmax
wrdata mem.dat v(storehold) v(xstore.mem) @bpushmem[i]
alter @vclockmem[td] = 1e3
echo "pulses = $&pulses" > charge.cfg

* lengthen the timer run until four periods follow the first edge
let tstop = 0.03
let runs = 0
while rises < 5
  destroy all
  let runs = runs + 1
  let tmax = tstop / 100000
  tran $&tmax $&tstop 0 $&tmax
  let high = v(tck) gt half
  let count = length(high)
  let steps = high[1,count-1] - high[0,count-2]
  let rises = mean(steps gt 0.5) * (count - 1)
  echo charge: $&rises rising edges in $&tstop s
  if tstop > 150
    break
  end
  if rises < 5
    let tstop = tstop * 5
    if rises > 1
      let tstop = tstop * 6 / (5 * rises)
    end
  end
end

wrdata charge.dat v(tck) i(vres) i(vsch) i(vhold) v(xpower.alive) v(xpower.mem)
.endc
.end
