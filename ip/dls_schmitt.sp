* DLS Schmitt comparator
.subckt dls_schmitt vdd vss in out busy

* first stage, ramp to busy
* The header body sits on its own source (isolated p-well), so the header
* carries no body effect and busy reaches vdd.
xhead1 vdd busy top1 top1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shortest, 37 pA at tt against 6 pA needed
xup1 busy in top1 top1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest standard pfet under 1 pA per um, sets VH
xdown1 busy in foot1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 has the lowest DIBL of the lvt lengths
xfoot1 vss busy foot1 foot1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down leakage, in super-cutoff at rest
xhold1 vdd busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3.6 fF of gate holds busy high at power-up

* second stage, busy to out
xhead2 vdd out top2 top2 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the first stage
xup2 out busy top2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first stage
xdown2 out busy foot2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first stage
xfoot2 vss out foot2 foot2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first stage

.ends dls_schmitt
