* ramp loads of the timer, for the model's capacitance and leakage
* ramp node for the capacitance: every load of the timer's ramp, the
* current cell's output included, at the trim code of the pins
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
xcapsource vdd 0 cap capbias capnbias dls_isrc
xcapbank vdd 0 cap trim0 trim1 trim2 ramp_bank
xcapcompare vdd 0 capbias capnbias cap capbusy capcmp dls_schmitt
xcapreset vdd 0 vdd 0 0 cap caprst reset_sw
xcapwires 0 cap capbias capnbias capbusy 0 0 fossa_wires
vcap cap 0 pwl 0 0.02 2.005 0.02 2.010 0.22 2.015 0.22 2.020 0.02

* ramp node for the leakage: the same loads without the current cell,
* whose output leakage the current sweep already holds
xleakfeed vdd 0 feed leakbias leaknbias dls_isrc
vfeed feed 0 0.1
xleakbank vdd 0 leak trim0 trim1 trim2 ramp_bank
xleakcompare vdd 0 leakbias leaknbias leak leakbusy leakcmp dls_schmitt
xleakreset vdd 0 vdd 0 0 leak leakrst reset_sw
vleak leak 0 pwl 0 0 2.030 0 2.031 0.1 2.050 0.1 2.051 0.2 2.070 0.2 2.071 0.3 2.090 0.3
+ 2.091 0.4 2.110 0.4 2.111 0.5 2.130 0.5 2.131 0.6 2.150 0.6
