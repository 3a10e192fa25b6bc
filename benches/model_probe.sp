* fossa-tick model bench, the comparator's resting branch up to the probe level
* The model bench puts the kit's header and the cells in front of this deck,
* with .param start and top around VH and .param target, the probe's busy
* level. A lone operating point of the comparator lands on its tripped branch
* at ss and ff, and a DC sweep jumps between the branches, so a slow
* transient carries it along its resting branch instead.
vsup vdd 0 {vdd}

* comparator on a current cell of its own, loaded by its restorer
* The restorer is held, because an armed one snaps busy to vss once it trips.
xprobesource vdd 0 probeout probebias probenbias dls_isrc
vprobeout probeout 0 0.2
xprobe vdd 0 probebias probenbias probe pbusy pcmp dls_schmitt
xprestore vdd 0 pbusy vdd ptck restorer

* Hold the input at 0.1 V for 2 s while the cells start, step it to start in
* 0.5 s, then sweep it at 0.03 V/s, slow against the comparator's delay.
vprobe probe 0 pwl 0 0.1 2 0.1 2.5 {start} {2.5 + (top - start) / 0.03} {top}

* the probe's busy level and the sweep's end, read back in the control section
vtarget target 0 {target}
rtarget target 0 1meg
vspan span 0 {2.5 + (top - start) / 0.03}
rspan span 0 1meg

.option method=gear

.control
set num_threads=1
set filetype=ascii
let level = @vtarget[dc]
let tstop = @vspan[dc]
save allv
stop when v(pbusy) < $&level
tran 1m $&tstop 0 1m
write probe.raw
.endc
.end
