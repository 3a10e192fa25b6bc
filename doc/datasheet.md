# fossa-tick datasheet

fossa-tick is an always-on wake-up timer for SKY130. A stacked DLS current
cell charges a MIM ramp capacitor with a few picoamps, a DLS Schmitt
comparator trips at VH (about 0.3 V), an output restorer snaps tck high, and
tck empties the ramp through the reset switch. tck is a full-swing clock that
drives one sky130_fd_sc_hd__buf_2 input. A power-up hold keeps tck low and the
ramp empty until the comparator is alive.

Every figure below says where it comes from:

- extracted: the leaves extracted from the drawn layout by `signoff`, with the
  top-level wiring as the lumped loads of ip/fossa_tick.sp, which come from the
  drawn core's extraction;
- schematic: the hand-written netlists in ip/;
- model: fossa/model.py with the parameters that the model bench measured on
  the extracted leaves at the same corner.

The runs are named by the command that made them. CI runs
`signoff run signoff/fossa_tick.toml`, and the long sweeps are make targets
(see the README). The tables of the model are in doc/model_sweeps.md, written
by `python3 -m fossa.sweeps`, and the long sweeps on the extracted layout are
in doc/sweeps.md.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | ground | substrate and return |
| en | input | CMOS level. Low holds the ramp empty and tck low. A tck pulse in flight completes |
| trim0, trim1, trim2 | input | static CMOS levels, code = trim2 trim1 trim0, C = Cu (6 + code) |
| tck | output | full-swing clock into one sky130_fd_sc_hd__buf_2 input |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.4 to 1.95 V |
| Temperature | 0 to 70 C |
| Supply ramp at power-up | 1 ms is specified; up to 17 ms is covered at every locked corner (see Start-up) |
| Load | one sky130_fd_sc_hd__buf_2 input |

The locked corners are tt (1.8 V, 27 C), ss (1.4 V, 0 C, res and cap high)
and ff (1.95 V, 70 C, res and cap low).

## Frequency

| Figure | tt | ss | ff | Source and run |
|---|---|---|---|---|
| Frequency, code 4 | 8.387 Hz | 0.7764 Hz | 120.6 Hz | extracted, `signoff run signoff/fossa_tick.toml` (osc) |
| Frequency, code 4 | 9.224 Hz | 0.8425 Hz | 133.8 Hz | schematic, `signoff sim signoff/fossa_tick.toml osc --schematic` |
| Frequency change, 1.4 to 1.95 V | 0.96 % | 6.49 % | 0.73 % | extracted, `make points-drawn` (supply bench) |
| Cycle jitter, rms | 0.041 % | | | estimate from .noise, extracted, `signoff run` (jitter) |
| Mismatch, sigma over mean, 50 samples | 4.63 % | | | extracted, `signoff run` (spread) |
| Mismatch, sigma over mean, 200 samples | 5.52 % | | | extracted, `make mismatch` |

The supply change at tt reads 0.95 % in the README and 0.96 % here. Both
come from the same supply bench on the same extracted leaves, in two runs.
The README's figure is CI's run (`signoff run signoff/fossa_tick.toml`). The
figure here is the run of `make points-drawn`, which "Sweeps on the extracted
layout" (section "Frequency over supply and temperature") records to three
digits as 0.955 %. `signoff sim signoff/fossa_tick.toml supply --corner tt`
prints 0.9547 % on the current layout, so the two differ only in rounding.

The frequency is not compensated in temperature. It rises about 38 times
from 0 to 70 C at tt, because the current cell's super-cutoff current does.
The supply change stays small because VH and the current both sit almost
still in VDD.

![Frequency over supply and temperature, model](frequency.png)

The model follows the extracted timer at every point where both ran:

| Point | Extracted (Hz) | Model (Hz) | Model error |
|---|---|---|---|
| tt, 1.4 V, 27 C | 8.3068 | 8.4367 | +1.6 % |
| tt, 1.95 V, 27 C | 8.4520 | 8.6867 | +2.8 % |
| tt, 1.8 V, 0 C | 1.6714 | 1.6671 | -0.3 % |
| tt, 1.8 V, 35 C | 12.796 | 13.148 | +2.7 % |
| tt, 1.8 V, 70 C | 63.500 | 65.492 | +3.1 % |
| ss, 1.4 V, 0 C | 0.77641 | 0.75958 | -2.2 % |
| ss, 1.95 V, 0 C | 0.85153 | 0.83889 | -1.5 % |
| ss, 1.8 V, 35 C | 6.5416 | 6.7593 | +3.3 % |
| ss, 1.8 V, 70 C | 34.117 | 35.558 | +4.2 % |
| ff, 1.4 V, 70 C | 119.17 | 122.14 | +2.5 % |
| ff, 1.95 V, 70 C | 120.57 | 124.68 | +3.4 % |
| ff, 1.8 V, 0 C | 3.5756 | 3.6296 | +1.5 % |
| ff, 1.8 V, 35 C | 25.628 | 26.352 | +2.8 % |

The extracted points come from `make points-drawn` (doc/sweeps.md), the model
points from the parameter files of `make model`. The model row of the
specification compares the model with the extracted timer at 1.8 V at each
locked corner's process and temperature: 2.47 % at tt, 1.69 % at ss and
3.21 % at ff (limit 10 %, `make model`; CI makes the same comparison).

## Frequency error by cause

The error split comes from the model (`make sweeps`). Before trim, each cause
moves the typical part at 1.8 V, 27 C, code 4 (8.594 Hz in the model). After
trim, the code nearest 10 Hz is chosen for each part at 1.8 V, 27 C, so
process and mismatch leave only the distance to that code. Supply,
temperature and noise move a trimmed part as much as an untrimmed one.

| Cause | Before trim | After trim |
|---|---|---|
| Process (ss, ff at 1.8 V, 27 C) | -49.4 %, +103.7 % | -28.6 % (code 0), +31.5 % (code 7) |
| Process (tt) | 0 | +3.4 % (code 2) |
| Supply, 1.4 to 1.95 V | -1.8 % to +1.1 % | the same |
| Temperature, 0 to 70 C | -80.6 % to +662 % | the same |
| Mismatch, sigma over mean (largest) | 5.39 % (21.0 %) | 3.59 % (6.59 %) |
| Noise, cycle rms (estimate from .noise) | 0.052 % | 0.052 % |

The mismatch figure before trim counts the delays tup and thi, which do not
spread, so it sits under the 5.52 % that the spread bench gives for the ramp
time alone.

The trim steps are 12 to 21 % apart at the low codes and 5 to 10 % at the
high codes, so a typical part trims to within 5 % of 10 Hz only where a code
lands near it. Of 200 mismatch samples at tt, 158 trim to within 5 % of
10 Hz and the other 42 keep between 5 and 6.6 %. The residual of each code:

| Code | Samples | Least residual | Greatest residual |
|---|---|---|---|
| 1 | 15 | -0.01 % | +5.55 % |
| 2 | 148 | -5.68 % | +6.54 % |
| 3 | 36 | -6.59 % | +0.67 % |
| 4 | 1 | +2.48 % | +2.48 % |

Each sample's code and residual are in doc/trim_samples.csv. The samples are
the 200 mismatch runs of the spread bench (`make mismatch`, extracted), each
turned into a frequency at every code by the model's code ratios and delays at
tt. A part of the ss or ff process can't reach 10 Hz with any code, because
the trim spans about 2.1 to 1 and the process about 4 to 1.

The noise term is an estimate from .noise of the current cell and the
comparator, because ngspice has no periodic noise analysis. The model bench
gives 0.052 % rms at tt, 0.041 % at ss and 0.092 % at ff, each at 1.8 V
(`make model`). The jitter bench of CI gives 0.041 % at tt. The two differ
in how they bias and refer the comparator (the jitter bench takes the gain of
a 3 V/s sweep, the model bench that of a 0.03 V/s sweep along the resting
branch) and in the ramp figures that they use. The difference was not split
further.

## Trim table

Frequency at each code on the extracted layout, at each corner's own supply
and temperature (`make trim-drawn`):

| Code | trim2..0 | tt | ss | ff | Step at tt |
|---|---|---|---|---|---|
| 0 | 000 | 13.424 Hz | 1.2541 Hz | 192.84 Hz | |
| 1 | 001 | 11.228 Hz | 1.0497 Hz | 160.32 Hz | 19.6 % |
| 2 | 010 | 10.049 Hz | 0.93609 Hz | 143.81 Hz | 11.7 % |
| 3 | 011 | 8.8311 Hz | 0.82288 Hz | 125.85 Hz | 13.8 % |
| 4 | 100 | 8.3867 Hz | 0.77636 Hz | 120.56 Hz | 5.3 % |
| 5 | 101 | 7.4865 Hz | 0.69400 Hz | 107.08 Hz | 12.0 % |
| 6 | 110 | 6.9796 Hz | 0.64548 Hz | 100.02 Hz | 7.3 % |
| 7 | 111 | 6.3785 Hz | 0.59035 Hz | 91.048 Hz | 9.4 % |

The table is monotonic at every corner. The steps are uneven because each
closed trim switch adds about 33 fF of channel capacitance to the ramp, so
code 3 to 4 (one switch open, one closed) is the smallest step.

![Trim table, model and extracted](trim.png)

## Power

Average supply power, buffer apart, extracted (`make points-drawn`, osc
bench):

| VDD | tt, 27 C | ss, 0 C | ff, 70 C |
|---|---|---|---|
| 1.4 V | 0.103 nW | 0.209 nW | 1.65 nW |
| 1.6 V | 0.198 nW | 0.649 nW | 2.16 nW |
| 1.8 V | 0.438 nW | not measured | 3.01 nW |
| 1.95 V | 0.801 nW | 3.49 nW | 4.10 nW |

The specification's power row holds at tt, 1.8 V: 0.437 nW against 10 nW in
CI's run (`signoff run signoff/fossa_tick.toml`, osc bench, extracted), which
the README gives too. That run was recorded before the power-up hold's second
slew copy was drawn. The table above comes from the later run of
`make points-drawn` on the current layout, which gives 0.438 nW at the same
point, and the osc bench of CI's configuration at tt now prints 0.4376 nW
(`make sim`). The energy per cycle at tt, 1.8 V is 52 pJ extracted (0.437 nW
at 8.387 Hz, CI's run) and 19 pJ on the schematic, against a design target of
30 pJ. At ss it is 270 pJ a cycle (1.4 V) and at ff 34 pJ (1.95 V).
Most of the energy at ss flows while the restorer's front crawls through its
trip (design failures, "Restorer front at ss and sf"), and at higher supply
the same front conducts longer, which is why the power rises with VDD at a
nearly fixed frequency. The osc bench gives no figure at ss, 1.8 V, 0 C,
because one of its tck edges was taken in a single step at every step cap.

## Start-up

| Figure | Value | Source and run |
|---|---|---|
| First full-swing tck edge after a 1 ms supply ramp | 1.27 to 1.41 periods at the 12 points (tt, ss, ff at 1.4 and 1.95 V, 0 and 70 C), no runt | extracted, `signoff run` (startup) |
| Slowest supply ramp with no runt at tt, ss and ff | 17 ms (ff sets it; tt covers 200 ms and ss 2 s) | extracted, `make ramps-drawn` |
| tck held low during the ramp | up to the final VDD on every ramp up to 17 ms | extracted, `make ramps-drawn` |
| Lowest steady VDD that still ticks full swing, tt | 0.5 V (0.781 Hz); none at 0.45 V | extracted, `make lowvdd-drawn` |

On a slower ramp the timer starts ticking before the supply has settled. The
power-up hold releases on the supply's slope, not its level, so each tick
during the ramp swings to the supply of that moment and reads as a runt
against the final VDD. At ff the first tick comes at 1.58 V on a 20 ms ramp
and at 0.48 V on a 10 s ramp. Below 0.45 V at tt the hold never releases.

## Cycle

![One cycle of the inner nodes at tt, extracted](cycle.png)

`make cycle` records one settled cycle of the inner nodes on the extracted
layout. At tt the ramp's charging line starts 3.5 mV below vss, the ramp
reaches 0.300 V at the tck rise and
overshoots by 5.4 mV, the reset empties it in 65 ns, and tck stays high for
624 us. At ff busy falls only to 1.09 V, where the restorer already trips, and
the comparator's second stage (cmp) finishes its swing only after the ramp
has been emptied at every corner.

## Area

The drawn core, with its grounded substrate guard, is 87.25 um by 128.66 um,
11225 um2 (build/gds/fossa_core.gds from `make gds`).

![The drawn core](core.png)
