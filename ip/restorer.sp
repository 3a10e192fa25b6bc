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
* The feedback pair conducts from the rail while s1 crawls through this
* stage, so it is kept long: at L = 1 it carried most of the 8 pC of a rising
* edge at tt.
xpa2 pm2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so s1 carries about 6 fF and crosses this stage fast
xpb2 s2 s1 pm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpa2
xpf2 vss s2 pm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis, L = 2 halves the crowbar and still snaps at ss
xna2 s2 s1 nm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpa2
xnb2 nm2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpa2
xnf2 vdd s2 nm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpf2

* buffer pair
* The drawn cell loads s2 with its track, and at ss s2 then rose over more
* than 100 ns. Two small inverters restore the edge before the output.
xbufap s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a light load on s2
xbufan s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbufbp s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output gates in a nanosecond at ss
xbufbn s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output, low while hold is high
xoutp out s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 fF of tck load in 1 ns at ss
xoutn out s4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outweighs xoutp while the supply is still under the thresholds
xclamp out hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps tck at vss while the supply is too low for the chain

.ends restorer
