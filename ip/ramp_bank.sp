* ramp capacitor bank
.subckt ramp_bank vdd vss ramp trim0 trim1 trim2

* Each unit is 6.92 um square: 2 fF/um2 on (6.92 + 0.15) um per side gives 99.97 fF.
* fixed units
xc0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* A deselected plate is parked at vss, so the off switch leaks only its Vgs = 0
* current over Vds = V(ramp). The ramp stays under 0.5 V, so an nfet alone
* passes it; a pfet here would add drain leakage that grows 25 times with vdd.

* switch one unit, bit 0
xinv0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xinv0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xtg0n ramp trim0 plate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on at Vgs over 0.9 V, L = 8 leaks least, 0.4 pA at ff
xpark0 plate0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate, and leaks least off when its bit is on
xu0 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* switch two units, bit 1
xinv1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xinv1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xtg1n ramp trim1 plate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on at Vgs over 0.9 V, L = 8 leaks least, 0.4 pA at ff
xpark1 plate1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate, and leaks least off when its bit is on
xu1a plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu1b plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* switch four units, bit 2
xinv2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xinv2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xtg2n ramp trim2 plate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on at Vgs over 0.9 V, L = 8 leaks least, 0.4 pA at ff
xpark2 plate2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the plate, and leaks least off when its bit is on
xu2a plate2 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu2b plate2 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu2c plate2 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xu2d plate2 vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends ramp_bank
