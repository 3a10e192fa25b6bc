* dls_isrc block bench

* ramp window, about the comparator's VH at tt; --at vh= sets another
.param vh=0.3

* Integrate with Gear. The trapezoidal rule rings in the current of the
* source that holds the output, by a factor of 2.7 from step to step at ss.
.option method=gear

* cell under test, its output held by a source
vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vout out 0 dc 0
xsource vdd 0 out bias nbias dls_isrc
cwirebias bias 0 10f
cwirenbias nbias 0 5f

* a foot unit copy reads a quarter of the reference
vprobe probe 0 dc 0.3
xprobe probe nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate loads on bias and nbias, on a supply of their own
vload vload 0 dc {vdd} pwl(0 0 1m {vdd})
vidle idle 0 0
xcompare vload 0 bias nbias idle busy cmp dls_schmitt
xpower vload 0 bias hold power_hold
xrestore vload 0 busy hold tck restorer

* ramp bank at code 4, its ramp node driven up and down
vbanksup vbank 0 dc {vdd}
vtrim2 bankt2 0 dc {vdd}
vtrimoff banklow 0 dc 0
rtrim0 banklow bankt0 10k
rtrim1 banklow bankt1 10k
vbankramp bankramp 0 dc 0 pwl(0 0 2m 0 3m 0.5 4m 0.5 5m 0)
xbank vbank 0 bankramp bankt0 bankt1 bankt2 ramp_bank

* the window as a node, so the control block can read it
vwindow window 0 dc {vh}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17

* read the window
op
let vh = v(window)
let half = vh / 2
set half = $&half
echo "vh = $&vh" > isrc.cfg
destroy all

* sweep the output at both supply ends and at 1.8 V
save i(vsup) i(vout) i(vprobe) v(bias) v(nbias) v(vdd)
foreach supply 1.4 1.8 1.95
  alter vsup dc = $supply
  alter vload dc = $supply
  dc vout 0 0.6 0.005
  wrdata isrc_{$supply}.dat i(vsup) i(vout) i(vprobe) v(bias) v(nbias) v(vdd)
  destroy all
end

* measure the bank by its charging and discharging currents
save v(bankramp) i(vbankramp)
tran 5u 6m 0 5u
wrdata bank.dat v(bankramp) i(vbankramp)
destroy all

* start from 0 V at both supply ends, output held at mid-window
alter vout dc = $half
save i(vout) v(vdd)
foreach supply 1.4 1.95
  alter @vsup[pwl] = [ 0 0 1m $supply ]
  alter @vload[pwl] = [ 0 0 1m $supply ]
  tran 1m 2 0 1m
  wrdata startup_{$supply}.dat i(vout) v(vdd)
  destroy all
end
.endc
.end
