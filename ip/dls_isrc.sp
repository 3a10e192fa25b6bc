* DLS charging current cell
.subckt dls_isrc vdd vss out bias nbias

* super-cutoff reference stack
* The native devices have their gates on vss and their sources on nbias, so
* the foot diodes set Vgs = -V(nbias), about -0.16 V at every corner.
xset0 bias vss nbias vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, 16 um2 in four for mismatch, smallest tt/ss spread
xset1 bias vss nbias vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, 16 um2 in four for mismatch, smallest tt/ss spread
xset2 bias vss nbias vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, 16 um2 in four for mismatch, smallest tt/ss spread
xset3 bias vss nbias vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, 16 um2 in four for mismatch, smallest tt/ss spread
xfoot0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the super-cutoff depth, 16 um2 in four
xfoot1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the super-cutoff depth, 16 um2 in four
xfoot2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the super-cutoff depth, 16 um2 in four
xfoot3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the super-cutoff depth, 16 um2 in four

* mirror diode, shared as bias
xdiode0 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode1 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode3 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode4 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode5 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode6 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight
xdiode7 bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, Vsg 0.54 to 0.57 V, 64 um2 in eight

* copy into the ramp
xout0 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of eight give 10 Hz at tt, saturated with 1 V to spare
xout1 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of eight give 10 Hz at tt, saturated with 1 V to spare

.ends dls_isrc
