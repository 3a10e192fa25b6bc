* restorer charge per edge and the hold's stored charge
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

* the timer as in fossa_core, with the top level's wire loads
xsource vsch 0 ramp bias nbias dls_isrc
xbank vsch 0 ramp trim0 trim1 trim2 ramp_bank
xcompare vsch 0 bias nbias ramp busy cmp dls_schmitt
xrestore vres 0 busy hold tck restorer
xpower vhold 0 bias hold power_hold
xreset vsch 0 en tck hold ramp rst reset_sw
cwireramp ramp 0 10.7f
cwirebias bias 0 16.0f
cwirenbias nbias 0 3.5f
cwirebusy busy 0 10.9f
cwirehold hold 0 9.5f
cwiretck tck 0 4.1f
xload tck 0 0 vbuf vbuf out sky130_fd_sc_hd__buf_2

* a second hold with its own current cell for the charge pulses
vstore vstore 0 pwl 0 0 {tpower} {vdd}
xstoresource vstore 0 storeout storebias storenbias dls_isrc
cstoreout storeout 0 1p
xstore vstore 0 storebias storehold power_hold

* pulses of 1 ns every 50 us from the time on the start node, each 1.25 times the last
* Pulse k carries 0.5 fC times 1.25^k. The clocks start far beyond the run and are
* moved in only for the pulse runs, so the long run keeps its time steps. The
* pulses stop once hold has flipped, because larger ones drive the node past its
* junctions and stall the integrator.
vclock clock 0 pulse(0 1 1e3 0.2n 0.2n 0.8n 50u)
vstartalive startalive 0 1e3
vstartmem startmem 0 1e3
bpullalive xstore.alive 0 i = v(clock) * (time > v(startalive)) * (v(storehold) < 0.5 * v(vstore)) * 0.5e-6 * pow(1.25, floor((time - v(startalive)) / 50u))
bpushmem 0 xstore.mem i = v(clock) * (time > v(startmem)) * (v(storehold) < 0.5 * v(vstore)) * 0.5e-6 * pow(1.25, floor((time - v(startmem)) / 50u))

* Integrate with Gear. The trapezoidal rule stepped across whole tck edges at
* tt and ss, which the post refuses.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set wr_vecnames
save v(vstore) v(tck) i(vres) i(vsch) i(vhold) v(xpower.alive) v(xpower.mem) v(storehold) v(xstore.alive) v(xstore.mem)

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
let pulses = floor((release + 1e-3) / 50e-6) * 50e-6 + 25e-6
let pulsestop = pulses + 31 * 50e-6
let tmax = pulsestop / 20000
alter @vclock[pulse] = [ 0 1 $&pulses 0.2n 0.2n 0.8n 50u ]
alter @vstartalive[dc] = $&pulses
destroy all
tran $&tmax $&pulsestop 0 $&tmax
wrdata alive.dat v(storehold) v(xstore.alive)
alter @vstartalive[dc] = 1e3
alter @vstartmem[dc] = $&pulses
destroy all
tran $&tmax $&pulsestop 0 $&tmax
wrdata mem.dat v(storehold) v(xstore.mem)
alter @vstartmem[dc] = 1e3
alter @vclock[pulse] = [ 0 1 1e3 0.2n 0.2n 0.8n 50u ]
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
