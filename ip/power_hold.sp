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
xrisecap vdd rise vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.5 pF from vdd, 50 pA per 100 V/s of supply slew
xrisediode rise rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes the slew current, a unit of the copies
xrisecopy0 alive rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies against the two xalive units
xrisecopy1 alive rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies against the two xalive units

* comparator replica
xalive0 alive bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two reference units, a thirty-second of the comparator pull-up
xalive1 alive bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two reference units, a thirty-second of the comparator pull-up
xdipset alive dip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overpowers xkeep at 0.4 V
xkeep alive hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latches the release, loses to the dip sense at 0.4 V

* hold output
xinvp hold alive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so hold follows vdd below the standard thresholds
xinvn hold alive vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 fF of gate to vss outweighs the coupling of xinvp from a fast vdd

.ends power_hold
