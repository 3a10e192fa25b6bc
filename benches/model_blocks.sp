* fossa-tick model parameters from block sweeps
* The model bench puts the kit's header and the cells in front of this deck.
* Every sweep runs from a supply ramp, because the DLS stages' operating
* points land on spurious solutions without one.
.include $ROOT/ip/fossa_tick.sp
vsup vdd 0 pwl 0 0 1m {vdd}

* Hold every source for 2 s before the sweeps. The current cell takes
* about half a ramp time to start, up to 0.6 s at ss, 1.4 V, 0 C.

* current cell into a ramp held by a source
vchg ramp 0 pwl 0 0 2 0 2.2 0.6
xsource vdd 0 ramp bias nbias dls_isrc

* Comparator on the same bias, loaded by its restorer. Its input steps to
* 0.2 V, sweeps up to 0.4 V and down to 0.1 V at 0.3 V/s, near the ramp's
* rate at ss, so that the trip adds little of the comparator's delay. The
* restorer is held, so that it does not snap busy, and the loop bench gives
* its share of the delay.
vin in 0 pwl 0 0 2 0 2.05 0.2 2.717 0.4 3.717 0.1
xcompare vdd 0 bias nbias in busy cmp dls_schmitt
xrestore vdd 0 busy vdd tck restorer

.include $ROOT/benches/model_loads.inc

* Integrate with Gear. The trapezoidal rule rings on the held sources'
* currents, by a third of the cell's current from step to step.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ramp) i(vchg) v(in) v(busy) v(cap) i(vcap) v(leak) i(vleak) v(capbusy)

* run the corner's own supply and temperature first
tran 250u 3.717 0 250u
wrdata blocks-corner.dat v(ramp) i(vchg) v(in) v(busy) v(cap) i(vcap) v(leak) i(vleak) v(capbusy)
echo model: blocks at the corner
destroy all

* Sweep the supply levels at the grid's temperatures. option temp holds for
* every later analysis, so these runs come last.
foreach celsius 0 27 35 70
  option temp=$celsius
  foreach level 1.4 1.6 1.8 1.95
    alter @vsup[pwl] = [ 0 0 1e-3 $level ]
    alter @vtrim2[dc] = $level
    tran 250u 3.717 0 250u
    wrdata blocks-{$celsius}-{$level}.dat v(ramp) i(vchg) v(in) v(busy) v(cap) i(vcap) v(leak) i(vleak) v(capbusy)
    echo model: blocks at $celsius C, $level V
    destroy all
  end
end
.endc
.end
