* fossa-tick cycle jitter estimate from .noise
vsup vdd 0 {vdd}
.include $ROOT/benches/sweeps.inc

* ramp node current read as a voltage
hsense sense 0 vbank 1e12

* second comparator biased just below VH for the noise on busy
vprobe probe 0 dc 0 ac 1
xprobe vdd 0 probe pcmp pbusy dls_schmitt
xprestore vdd 0 pcmp ptck restorer

* start the probe at rest as well
.nodeset v(pbusy)={vdd} v(pcmp)=0 v(ptck)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* current noise of the ramp node at mid-ramp
* Run it first: its operating point does not converge when started from a
* transient's last state. The post script refuses the run if any operating
* point needed source stepping to fail first.
noise v(sense) vbank dec 10 1m 100k
setplot noise1
wrdata jitter_isrc.dat onoise_spectrum

* find VH, the current and the capacitance as the spread bench does
tran 50u 130m 0 50u
wrdata jitter.dat v(ramp) i(vchg) v(in) v(busy) v(bank) i(vbank)
let top = vecmax(v(vdd))
let crossing = 0
let count = length(time)
let k = 1
while k < count
  if time[k] gt 0.02
    if v(busy)[k] lt top / 2
      let crossing = v(in)[k]
      break
    end
  end
  let k = k + 1
end
let bias = crossing - 0.02
set probe = "$&bias"

* noise on busy, 20 mV below VH
reset
alter vprobe dc = $probe
noise v(pbusy) vprobe dec 10 1m 1g
setplot noise3
wrdata jitter_cmp.dat onoise_spectrum
.endc
.end
