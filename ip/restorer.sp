* output restorer
.subckt restorer vdd vss in hold out

* The front is a latch on s1 whose set and reset branches are armed by a late
* copy of tck: only the branch that the next edge needs can conduct, so busy
* may crawl through mid-rail for milliseconds with no path from rail to rail.
* Once s1 moves, it snaps busy to the far rail, which completes the
* comparator's swing before tck moves and closes the loop in nanoseconds.

* set branch, armed while late and hold are low
xseth sethold hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarms the set while the supply is held
xseta setarm late sethold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens once tck is high
xsetin s1 in setarm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips with busy about 0.6 V under vdd at tt

* reset branch, armed while late is high
xrstin s1 in rstarm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips with busy near 0.3 V at tt
xrsta rstarm late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens once tck is low

* keepers and park on s1
* Each keeper outweighs the leakage of the disarmed branch at every corner,
* and the armed branch overcomes it within about 100 mV of busy. The low
* keeper is limited by a native at Vgs = 0, the high one by an lvt pfet at
* Vgs = 0, which holds s1 at vdd while busy is held low for long.
xkeep s1 s2 keepmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
xkeeplim keepmid vss vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.23 nA at tt, 20 pA at ss, 2.4 nA at ff
xkeephighlim keephighmid vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Vgs = 0: 21 pA at tt, 0.1 pA at ss, 2.8 nA at ff
xkeephigh s1 s2 keephighmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
xpark s1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds s1 low from t = 0

* snap busy to the rails
* The down path conducts from s1 rising until lateb falls, the up path from
* s1 falling until lateb rises. Both gates on s1 are lvt, so the loop closes
* within a few hundred millivolts of s1 at ss.
xdowna in s1 downmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties busy before tck rises
xdownb downmid lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard, sets the leakage from busy at rest
xupa upmid2 s1 upmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked pair, under 1 nA of leakage into busy at ff
xupa2 in s1 upmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xupa
xupb upmid lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard, sets the leakage into busy at rest

* inverter on s1
xinvp s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output gates and the late copy in nanoseconds at ss
xinvn s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.35 for leakage, as the pfet

* output, low while hold is high
xoutp out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 30 fF of tck load in 1 ns at ss; narrower cost more crowbar downstream
xoutn out s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outweighs xoutp while the supply is still under the thresholds
xclamp out hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps tck at vss while the supply is too low for the chain

* late copies of tck
* Starved by L = 4 devices with their gates on the rails, they switch several
* times slower than busy snaps, so a branch is armed and a snap ends only
* once busy sits at its rail. Their inputs are fast, so they draw no crowbar.
xlatep latep s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on s2
xlateps late vss latep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starves the rise
xlatens late vdd laten vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starves the fall
xlaten laten s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on s2
xlatebp latebp out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on tck
xlatebps lateb vss latebp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starves the rise
xlatebns lateb vdd latebn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starves the fall
xlatebn latebn out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on tck

.ends restorer
