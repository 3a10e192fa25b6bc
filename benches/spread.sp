* frequency estimate from DC benches, one mismatch sample
vsup vdd 0 {vdd}

* charging current against the ramp voltage
vchg ramp 0 0
xsource vdd 0 ramp dls_isrc

* comparator with its restorer load
vin in 0 0
xcompare vdd 0 in cmp busy dls_schmitt
xrestore vdd 0 cmp tck restorer

* ramp node loads at mid trim, reset switch off
vbank bank 0 dc 0.8 ac 1
xbank vdd 0 bank 0 0 vdd ramp_bank
xload vdd 0 bank cmpload busyload dls_schmitt
xswitch vdd 0 vdd 0 bank rst reset_sw
xfeed vdd 0 bank dls_isrc
cwire bank 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* Keep results in shell variables, since each analysis opens a new plot.
op
let level = v(vdd)
set top = "$&level"
let level = v(vdd) / 2
set half = "$&level"

* measure the ramp capacitance
ac lin 1 1k 1k
let cramp = -imag(i(vbank)) / (2 * pi * 1e3)
set capacitance = "$&cramp"

* find VH going up and VL coming down
dc vin 0 $top 0.002
meas dc vh when v(busy)=$half fall=1
set high = "$&vh"
dc vin $top 0 -0.002
meas dc vl when v(busy)=$half rise=1
set low = "$&vl"

* sweep the charging current past VH
let stop = $high + 0.05
dc vchg 0 $&stop 0.01
wrdata spread.dat v(ramp) i(vchg)

echo "vh = $high" > spread.cfg
echo "vl = $low" >> spread.cfg
echo "v0 = 0" >> spread.cfg
echo "cramp = $capacitance" >> spread.cfg

* Leave tup and thi out: the DC estimate is the ramp time alone.
echo "toverhead = 0" >> spread.cfg
.endc
.end
