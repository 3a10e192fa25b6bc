* fossa-tick model ramp loads at the eight trim codes
* The model bench puts the kit's header and the cells in front of this deck.
.include $ROOT/ip/fossa_tick.sp
vsup vdd 0 pwl 0 0 1m {vdd}

.include $ROOT/benches/model_loads.inc

* Integrate with Gear. The trapezoidal rule rings on the held sources'
* currents, by a third of the cell's current from step to step.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(cap) i(vcap) v(leak) i(vleak) v(capbusy)

* drive the trim pins of both nodes code by code
let top = @vsup[pwl][3]
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  alter @vtrim0[dc] = top * (bits % 2)
  alter @vtrim1[dc] = top * (floor(bits / 2) % 2)
  alter @vtrim2[dc] = top * floor(bits / 4)
  tran 250u 2.15 0 250u
  wrdata trim-{$code}.dat v(cap) i(vcap) v(leak) i(vleak) v(capbusy)
  echo model: ramp loads at code $code
  destroy all
end
.endc
.end
