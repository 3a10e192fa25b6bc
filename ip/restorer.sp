* output restorer
.subckt restorer vdd vss in hold out

* starved Schmitt front
xtop1 pt1 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at source, 8 nA at tt limits the crowbar
xpa1 pm1 in pt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.35, the shortest pfet that leaks under 1 pA
xpb1 s1 in pm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpa1
xpf1 pb1 s1 pm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis, returns through the starver
xna1 s1 in nm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb1 nm1 in pb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnf1 pt1 s1 nm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis, fed through the starver
xbot1 pb1 vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native at Vgs = 0 gives a flat 3 nA

* hold the front at rest
xpark1 s1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outweighs the starved pull-up 100 times

* regenerative second stage
xpa2 pm2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 keeps the crowbar near 0.6 uA at tt
xpb2 s2 s1 pm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 keeps the crowbar near 0.6 uA at tt
xpf2 vss s2 pm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis
xna2 s2 s1 nm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 keeps the crowbar near 0.6 uA at tt
xnb2 nm2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 keeps the crowbar near 0.6 uA at tt
xnf2 vdd s2 nm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis

* output, low while hold is high
xoutp out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises into 15 fF of tck load in 0.6 ns at ss
xoutn out s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls into the tck load in 0.1 ns at ss
xclamp out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps tck at vss while the supply is too low for the chain

.ends restorer
