* fossa-tick model bench, noise of the current cell and the comparator
* The model bench puts the kit's header, the cells, .param probe (the
* comparator input where busy has fallen to 80 % of VDD on its resting
* branch) and a .nodeset of every node of that point in front of this deck.
* It holds only the two circuits that the analyses need. With every block of
* the sweeps in one deck, the operating point needed source stepping at ss,
* which failed.
vsup vdd 0 {vdd}

* current cell into a ramp held at 0.1 V, read as a voltage
vchg ramp 0 dc 0.1 ac 1
xsource vdd 0 ramp bias nbias dls_isrc
hsense sense 0 vchg 1e12

* comparator on a current cell of its own, at the probe bias, loaded by its
* restorer, held so that it does not snap busy
xprobesource vdd 0 probeout probebias probenbias dls_isrc
vprobeout probeout 0 0.2
vprobe probe 0 dc {probe} ac 1
xprobe vdd 0 probebias probenbias probe pbusy pcmp dls_schmitt
xprestore vdd 0 pbusy vdd ptck restorer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

noise v(sense) vchg dec 10 1m 100k
setplot noise1
wrdata noise_isrc.dat onoise_spectrum
destroy all

* record where the operating point put busy
op
let busy = v(pbusy)
print busy > noise_op.txt
destroy all

noise v(pbusy) vprobe dec 10 1m 1g
setplot noise1
wrdata noise_cmp.dat onoise_spectrum
destroy all
.endc
.end
