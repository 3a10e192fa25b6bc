* ramp reset switch
.subckt reset_sw vdd vss en tck hold ramp rst

* latch the enable
xset ensb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the keeper pfet 35 to 1 at ss
xclra clr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clear path, en low; L = 0.35, since at L = 0.15 the pair leaked 0.5 nA at ff, and it still clears within 40 ns at ss
xclrb ensb rstb clr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and rstb low, which means tck high; as xclra
xdrvp ens ensb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, and its gate area pulls ensb up with vdd at power-up
xdrvn ens ensb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so ens powers up low
xkeepp ensb ens vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outweighs the set leakage, loses to the set nfet
xkeepn ensb ens vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weakest, so ensb powers up high and the clear pair wins; L = 4 makes room for the tck clamp

* form rstb = not (tck or not ens or hold)
xnorpa norm ensb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum area, rstb only drives gates
xnorpb norh tck norm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tck gate kept small for the restorer
xnorpc rstb hold norh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum area
xnorna rstb tck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tck gate kept small for the restorer
xnornb rstb ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum area
xnornc rstb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum area

* hold tck low on a fast supply ramp
* Everything on tck couples it up with vdd until a clamp conducts. An lvt
* clamp on hold conducts from about 0.3 V at ss, before the restorer's own,
* and a gate to vss slows the coupled rise.
xtckhold tck hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leaks only while tck is high, under 1 fC a cycle at ff
xtckcap vss tck vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF with tck high, so a tick costs 0.11 pJ more at tt

* drive the discharge gates
xbufp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges about 15 fF of stack gate and wire in nanoseconds
xbufn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release edge is not critical

* empty the ramp
xtop ramp rst mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 0.35 V in about 0.5 us at ss and injects about 2 mV on release
xbot mid rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the top device
xlift mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds mid against nfet leakage

.ends reset_sw
