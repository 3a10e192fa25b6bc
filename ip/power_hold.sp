* power-up hold
.subckt power_hold vdd vss bias hold

* replica of the comparator's resting state
xsense alive bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the comparator's xhold
xslow vss alive vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 fF to vss, so alive does not follow vdd up
xidle alive vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the comparator's input at 0 V

* hold while the replica is not at rest
xholdp hold alive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so hold follows vdd below the standard thresholds
xholdn hold alive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases once alive passes its threshold

.ends power_hold
