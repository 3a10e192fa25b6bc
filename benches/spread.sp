* fossa-tick frequency estimate from slow sweeps, one mismatch sample
vsup vdd 0 {vdd}

.include $ROOT/benches/sweeps.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* Sweep in a transient only. DC operating points of the DLS stages fail or
* land on spurious solutions in some mismatch samples.
save v(ramp) i(vchg) v(in) v(busy) v(bank) i(vbank)
tran 50u 370m 0 50u
wrdata spread.dat v(ramp) i(vchg) v(in) v(busy) v(bank) i(vbank)
destroy all
.endc
.end
