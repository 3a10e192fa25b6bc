* DLS-biased Schmitt comparator
.subckt dls_schmitt vdd vss bias nbias in busy cmp

* first stage pull-up, a copy of the DLS cell current
xhold busy bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tens of diode units, sets VH and the return of busy

* input stack on the ramp
xupper busy in mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on the ramp, stacked for low DIBL
xlower mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupper

* regeneration, fifteen times the stack width once cmp is high
* It stays in series with a ramp-gated device, so the reset of the ramp
* releases busy whatever cmp does.
xwide busy cmp wide vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xwide0 wide in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ three give 15 times the stack, a switching ratio over 10 at sf
xwide1 wide in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ three give 15 times the stack, a switching ratio over 10 at sf
xwide2 wide in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ three give 15 times the stack, a switching ratio over 10 at sf

* second stage, busy to cmp, starved on both sides
* The switch pfet sits on the vdd side, so its drain never sees the full
* supply under its gate and its drain leakage stays small.
xsw2p top2 busy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns on about 0.5 V under vdd
xsrc2 cmp bias top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xhold, cmp rises in tens of us
xsw2n cmp busy foot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
* Pull cmp down at once when the restorer snaps busy back to vdd, so the
* regeneration path lets go of busy before the restorer's set branch re-arms.
xclr2 cmp busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while busy is snapped low, a small gate on busy
xsnk2 foot2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four foot units down, outweighs the drain leakage of xsrc2

.ends dls_schmitt
