* dls_schmitt block bench
.param vtop=0.5 tstart=0.2 trise=4

* Integrate with Gear. The trapezoidal rule can take a tck edge in one step
* and ring, which shows as a false second edge.
.option method=gear

* bias from a current cell, its output held mid-window
vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vout out 0 dc 0.18
xsource vdd 0 out bias nbias dls_isrc
cwirebias bias 0 10f
cwirenbias nbias 0 5f

* comparator on a slow triangle through 10 kOhm, loaded as in the timer
vin inpin 0 dc 0 pwl(0 0 {tstart} 0 {tstart + trise} {vtop} {tstart + 2 * trise} 0)
rin inpin in 10k
cwirein in 0 20f
xcompare vdd 0 bias nbias in busy cmp dls_schmitt
cwirebusy busy 0 3f
cwirecmp cmp 0 3f
vhold hold 0 0
xrestore vdd 0 busy hold tck restorer
cwiretck tck 0 10f
vbuf vbuf 0 dc {vdd} pwl(0 0 1m {vdd})
xload tck 0 0 vbuf vbuf buffered sky130_fd_sc_hd__buf_2

* a second comparator with its input and both outputs held, on its own supply
vpsup vprobe 0 dc {vdd}
vpin pin 0 dc 0
vpbusy pbusy 0 dc 0
vpcmp pcmp 0 dc 0
xprobe vprobe 0 bias nbias pin pbusy pcmp dls_schmitt

* levels for the held states
vtopnode topnode 0 dc {vtop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17

* read the levels
op
let supply = v(vdd)
let middle = v(vdd) / 2
let top = v(topnode)
set supply = $&supply
set middle = $&middle
set top = $&top
destroy all
echo "vtop = $top" > comparator.cfg

* Hold each stage at mid-swing with its input at the far level. The
* supply, busy and cmp currents of each state go to the post, which
* separates the pull-up and pull-down currents.
* state 1: input at the top, busy falling, cmp still low
alter vpin dc = $top
alter vpbusy dc = $middle
alter vpcmp dc = 0
op
let first_fall_isup = i(vpsup)
let first_fall_ibusy = i(vpbusy)
let first_fall_icmp = i(vpcmp)
print first_fall_isup first_fall_ibusy first_fall_icmp >> comparator.cfg
destroy all

* state 2: input at 0 V, busy rising, cmp still high
alter vpin dc = 0
alter vpbusy dc = $middle
alter vpcmp dc = $supply
op
let first_rise_isup = i(vpsup)
let first_rise_ibusy = i(vpbusy)
let first_rise_icmp = i(vpcmp)
print first_rise_isup first_rise_ibusy first_rise_icmp >> comparator.cfg
destroy all

* state 3: busy low, cmp rising
alter vpin dc = $top
alter vpbusy dc = 0
alter vpcmp dc = $middle
op
let second_rise_isup = i(vpsup)
let second_rise_ibusy = i(vpbusy)
let second_rise_icmp = i(vpcmp)
print second_rise_isup second_rise_ibusy second_rise_icmp >> comparator.cfg
destroy all

* state 4: busy high, cmp falling
alter vpin dc = 0
alter vpbusy dc = $supply
alter vpcmp dc = $middle
op
let second_fall_isup = i(vpsup)
let second_fall_ibusy = i(vpbusy)
let second_fall_icmp = i(vpcmp)
print second_fall_isup second_fall_ibusy second_fall_icmp >> comparator.cfg
destroy all

* One slow triangle, started once the comparator is alive. Truncation
* error control can let one step cross a whole tck edge, so a run with an
* edge of fewer than five samples is run again with a smaller cap, and the
* post fails any record in which one remains.
let high = 0.9 * $supply
let low = 0.1 * $supply
set high = $&high
set low = $&low
foreach cap 0.1m 0.07m 0.05m
  save v(in) v(busy) v(cmp) v(tck)
  tran $cap 8.4 0 $cap
  wrdata comparator.dat v(in) v(busy) v(cmp) v(tck)

  * count the samples inside the tck edges after power-up, in a window of
  * eight around each crossing of VDD/2
  let count = length(time)
  let inside = (v(tck) gt $low) * (v(tck) lt $high)
  let swing = (v(tck)[0,count-2] lt $middle) * (v(tck)[1,count-1] ge $middle) + (v(tck)[0,count-2] ge $middle) * (v(tck)[1,count-1] lt $middle)
  let around = inside[1,count-8] + inside[2,count-7] + inside[3,count-6] + inside[4,count-5] + inside[5,count-4] + inside[6,count-3] + inside[7,count-2] + inside[8,count-1]
  let late = time[4,count-5] gt 0.1
  let stepped = vecmax(swing[4,count-5] * late * (around lt 5))
  set stepped = $&stepped
  destroy all
  if $stepped = 0
    break
  end
  echo comparator: a tck edge was stepped across with the step capped at $cap s
end
.endc
.end
