* DLS charging current cell
.subckt dls_isrc vdd vss out

* reference leakage
* Both lengths run at Vgs = 0. The L = 0.15 devices carry the steep drain-induced
* barrier lowering and the L = 0.25 devices the flat part, so the mix rises with
* vdd as the comparator window does.
xsteep0 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest L, DIBL 1.3 per volt
xsteep1 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest L, DIBL 1.3 per volt
xsteep2 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest L, DIBL 1.3 per volt
xsteep3 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest L, DIBL 1.3 per volt
xflat0 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DIBL 0.36 per volt, 57 % of the reference at tt
xflat1 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DIBL 0.36 per volt, 57 % of the reference at tt
xflat2 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DIBL 0.36 per volt, 57 % of the reference at tt
xflat3 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DIBL 0.36 per volt, 57 % of the reference at tt

* mirror into the ramp
xdiode0 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode1 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode2 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode3 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode4 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode5 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode6 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xdiode7 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the outputs, 1 to 2 mirror
xout0 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 2 for DIBL 0.24 per volt, four give 23 pA at tt
xout1 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 2 for DIBL 0.24 per volt, four give 23 pA at tt
xout2 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 2 for DIBL 0.24 per volt, four give 23 pA at tt
xout3 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 2 for DIBL 0.24 per volt, four give 23 pA at tt

.ends dls_isrc
