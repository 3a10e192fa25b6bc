* power-up hold
.subckt power_hold vdd vss bias hold

* supply memory
* The fill diode and the dip sense sit in a well on mem, so mem keeps the last
* high vdd through a dip instead of following vdd down through a junction.
xfill mem mem vdd mem sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode from vdd, mem lags a rising vdd
xmemcap vss mem vss vss sky130_fd_pr__nfet_01v8 w=5 l=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.3 pF, mem stays within 0.5 V through a 100 us dip at ff, 70 C

* dip sense
xdip dip vdd mem mem sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on once vdd falls a threshold under mem
xdipoff0 dip vdd dipmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two of L = 16, so the dip sense drains mem slowly at 0.4 V
xdipoff1 dipmid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two of L = 16, so the dip sense drains mem slowly at 0.4 V

* slew sense
xrisecap vdd rise vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=11.8 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 0.5 pF from vdd, 50 pA per 100 V/s of supply slew; as wide as xholdcap
xrisediode rise rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes the slew current, a unit of the copies
xrisecopy0 alive rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies against the two xalive units
xrisecopy1 alive rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies against the two xalive units

* comparator replica
* The replica meets alive through a diode. When the release snaps alive to
* vdd, rep follows on the replica's own picoamps, so the snap no longer
* couples through the xalive gates into bias, which the current cell shares.
xalive0 rep bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two reference units, a thirty-second of the comparator pull-up
xalive1 rep bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two reference units, a thirty-second of the comparator pull-up
xrepd alive alive rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so its gate couples little of the snap into rep
xrepcap vdd rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rep moves millivolts, not tens, when alive snaps
xdipset alive dip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overpowers xkeep at 0.4 V
xkeep alive hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latches the release, loses to the dip sense at 0.4 V

* hold output
* The lift's leakage at Vgs = 0 sets the hold's supply current once it has
* released. Two lvt devices in series, each 1.2 um wide, carry at least the
* current of the single 0.42/4 they replace at every corner from 0.2 to 0.7 V
* and leak 15 % less at ff.
xinvp0 lift alive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, so hold follows vdd below the standard thresholds
xinvp1 hold alive lift vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xinvp0
xinvn hold alive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on alive, so the replica's picoamps reach the trip sooner
xholdcap vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=7.6 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 0.33 pF to vdd carries hold up a 10 us supply ramp before the lift conducts

.ends power_hold
