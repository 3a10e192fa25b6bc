* fossa-tick cycle jitter estimate from .noise
vsup vdd 0 {vdd}
.include $ROOT/benches/sweeps.inc

* current cell output read as a voltage
hsense sense 0 vchg 1e12

* second comparator, on a current cell of its own, biased where busy has
* fallen to 80 % of VDD on the sweep, for the noise on busy, loaded by its
* restorer held so that it does not snap busy
xprobesource vdd 0 probeout probebias probenbias dls_isrc
vprobeout probeout 0 0.2
vprobe probe 0 dc 0 ac 1
xprobe vdd 0 probebias probenbias probe pbusy pcmp dls_schmitt
xprestore vdd 0 pbusy vdd ptck restorer

* start the probe at rest as well
.nodeset v(pbusy)={vdd} v(pcmp)=0 v(ptck)=0

* Integrate with Gear. The trapezoidal rule rings on the held sources'
* currents, and at ff the ringing drove the sampled cell current negative.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* current noise of the cell into the ramp at 0.1 V
* Run it first: its operating point does not converge when started from a
* transient's last state. The post script refuses the run if any operating
* point needed source stepping to fail first.
noise v(sense) vchg dec 10 1m 100k
setplot noise1
wrdata jitter_isrc.dat onoise_spectrum
destroy all

* find VH, the current and the capacitance as the spread bench does, and
* the input level where busy passes 80 % of VDD
save v(ramp) i(vchg) v(in) v(busy) v(bank) i(vbank)
tran 50u 370m 0 50u
wrdata jitter.dat v(ramp) i(vchg) v(in) v(busy) v(bank) i(vbank)
let top = @vsup[dc]
let crossing = 0
let count = length(time)
let k = 1
while k < count
  if time[k] gt 0.02
    if v(busy)[k] lt 0.8 * top
      let crossing = v(in)[k]
      break
    end
  end
  let k = k + 1
end
echo "probe = $&crossing" > jitter.cfg
set probe = "$&crossing"
destroy all
delete all

* noise on busy at that level
reset
alter vprobe dc = $probe
noise v(pbusy) vprobe dec 10 1m 1g
setplot noise1
wrdata jitter_cmp.dat onoise_spectrum
destroy all
.endc
.end
