* DLS charging current cell
.subckt dls_isrc vdd vss out

* reference leakage
* Both lengths run at Vgs = 0. The L = 0.15 devices carry the steep drain-induced
* barrier lowering and the L = 0.25 devices the flat part, so the mix rises with
* vdd as the comparator window does.
xsteep0 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slope about 1.4 per volt
xsteep1 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slope about 1.4 per volt
xsteep2 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slope about 1.4 per volt
xsteep3 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slope about 1.4 per volt
xflat0 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slope about 0.3 per volt, five parts in six of the reference
xflat1 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slope about 0.3 per volt, five parts in six of the reference
xflat2 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slope about 0.3 per volt, five parts in six of the reference
xflat3 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slope about 0.3 per volt, five parts in six of the reference

* mirror into the ramp
xdiode0 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode1 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode2 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode3 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode4 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode5 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode6 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xdiode7 ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low DIBL and mismatch
xout0 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 of 8 copies the reference down to about 24 pA
xout1 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 of 8 copies the reference down to about 24 pA
xout2 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 of 8 copies the reference down to about 24 pA
xout3 out ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 of 8 copies the reference down to about 24 pA

.ends dls_isrc
