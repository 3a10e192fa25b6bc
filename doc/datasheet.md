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
| en | input | CMOS level. Low takes effect at the next tick: a ramp that is charging when en falls still gives one tck pulse, up to one period later, and then the ramp is held empty and tck low. A tck pulse in flight completes |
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
| Frequency, code 4 | 8.448 Hz | 0.7752 Hz | 121.4 Hz | extracted, `signoff run signoff/fossa_tick.toml` (osc) |
| Frequency, code 4 | 9.212 Hz | 0.8390 Hz | 133.8 Hz | schematic, `signoff sim signoff/fossa_tick.toml osc --schematic` |
| Frequency change, 1.4 to 1.95 V | 1.47 % | | | extracted, `signoff run signoff/fossa_tick.toml` (supply) |
| Cycle jitter, rms | 0.057 % | | | estimate from .noise, extracted, `signoff run` (jitter) |
| Mismatch, sigma over mean, 50 samples | 4.74 % | | | extracted, `signoff run` (spread) |

These come from the run with the latch restorer. The long sweeps below, the
error split, the trim table and the start-up table were run with the former
restorer, with which the timer ran 0.7 % slower at tt (8.387 Hz). They have not been run again for this restorer, and `make
sweeps`, `make trim-drawn`, `make ramps-drawn` and `make points-drawn`
re-make them. The former runs gave a supply change of 0.955 % at tt, 6.49 %
at ss and 0.73 % at ff (`make points-drawn`) and a mismatch of 5.52 % over
200 samples (`make mismatch`).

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
locked corner's process and temperature: 1.54 % to 2.20 % at tt, ss and ff
with the latch restorer (limit 10 %, CI's `signoff run`), and 2.47 %, 1.69 %
and 3.21 % with the former one (`make model`).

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

Average supply power at tt, 1.8 V, 27 C, buffer apart, is 0.0696 nW on the
extracted leaves (`signoff run signoff/fossa_tick.toml`, osc bench), against
the specification's 10 nW, and 0.0646 nW on the schematic
(`signoff sim signoff/fossa_tick.toml osc --schematic`). The osc bench gives
8.24 pJ a cycle at tt, 5.49 pJ at ss and 10.8 pJ at ff on the extracted
leaves (own rows energy_typ, at most 10 pJ, and energy_corners, at most
30 pJ), and 7.01, 4.72 and 9.13 pJ on the schematic.

The energy bench (`make energy`, `signoff sim benches/drawn.toml energy`)
gives each leaf its own supply over the last settled cycle of the timer, on
the extracted leaves. Energies are in pJ a cycle. The restorer's charge at
the trip, over the tck high time and at the return counts everything outside
the quiet middle of the low time, so at the slow corners it also holds
leakage.

| Corner | Period | Cycle | dls_isrc | ramp_bank | dls_schmitt | restorer | power_hold | reset_sw | Restorer, trip + high + return |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 118 ms | 8.24 pJ | 3.17 | 0.234 | 2.59 | 1.35 | 0.281 | 0.61 | 0.671 pC |
| ss, 1.4 V, 0 C | 1.29e+03 ms | 5.47 pJ | 2.56 | 0.107 | 1.72 | 0.732 | 0.0707 | 0.283 | 0.481 pC |
| ff, 1.95 V, 70 C | 8.23 ms | 10.8 pJ | 3.45 | 0.0904 | 3.63 | 1.46 | 1.73 | 0.444 | 0.706 pC |
| tt, 1.4 V, 27 C | 120 ms | 5.59 pJ | 2.49 | 0.0367 | 2.02 | 0.689 | 0.17 | 0.185 | 0.475 pC |
| tt, 1.95 V, 27 C | 117 ms | 10.4 pJ | 3.41 | 0.565 | 2.82 | 1.94 | 0.401 | 1.24 | 0.823 pC |
| ss, 1.95 V, 70 C | 29.1 ms | 10.3 pJ | 4.21 | 0.271 | 3.15 | 1.6 | 0.277 | 0.77 | 0.729 pC |
| ff, 1.4 V, 70 C | 8.37 ms | 7.32 pJ | 2.5 | 0.0421 | 2.61 | 0.726 | 1.22 | 0.229 | 0.488 pC |
| sf, 1.8 V, 27 C | 38 ms | 7.27 pJ | 3.06 | 0.109 | 2.34 | 1.28 | 0.0785 | 0.402 | 0.666 pC |
| fs, 1.8 V, 27 C | 368 ms | 39 pJ | 3.27 | 0.633 | 2.95 | 1.79 | 29.1 | 1.32 | 0.792 pC |
| ss, MIM low | 1.02e+03 ms | 4.5 pJ | 2.02 | 0.0846 | 1.39 | 0.691 | 0.0597 | 0.242 | 0.461 pC |
| ff, MIM high | 10.4 ms | 13.2 pJ | 4.36 | 0.114 | 4.5 | 1.53 | 2.17 | 0.515 | 0.73 pC |
| ss, 1.95 V, 0 C | 1.18e+03 ms | 34.5 pJ | 3.33 | 6.69 | 2.43 | 9.06 | 1.93 | 11 | 2.65 pC |

At tt the cycle costs 8.24 pJ. The floor of the architecture is the current
cell (3.17 pJ: its reference branch and the ramp's charge) and the
comparator's decision (2.59 pJ). The restorer takes 1.35 pJ, 0.671 pC at the
trip, over the high time and at the return, of which about 0.1 pC charges
tck and its wire. Its budget of 0.5 pC at tt is not met on the extracted
layout (0.48 pC at ss and tt at 1.4 V) and stands in signoff/pending. The
cycle at tt costs 1.86 times more at 1.95 V than at 1.4 V (10.4 against
5.59 pJ), against 7.6 times with the former restorer.

Two corners miss the 30 pJ budget and stand in signoff/pending. At fs the
power-up hold draws 44 pA, against 1.3 pA at tt, 29.1 pJ over the long period.
At ss, 1.95 V, 0 C the period is 1.18 s, so the gate-induced drain leakage
of pfets whose gates sit at vdd over a low drain (flat with process and
temperature) dominates: 11.0 pJ in the reset switch, 9.06 pJ in the
restorer (2.65 pC against 2 pC) and 6.69 pJ in the trim switches' inverters.

tck's edges into the buffer are 2.0 to 6.0 ns (rise) and 0.84 to 1.4 ns
(fall) at these corners, every edge resolved. busy is within 2.8 % of VDD of
vss when tck rises, because the restorer snaps it there.

The current per diode unit of the current cell, which the comparator's
pull-up and second-stage source and the hold's replica copy, is 1.48 pA at
tt, 0.141 pA at ss, 21.4 pA at ff, 4.45 pA at sf, 0.491 pA at fs, 7.37 pA at
ss, 1.95 V, 70 C and 21.3 pA at ff, 1.4 V, 70 C (schematic, own row isrc, an
eighth of the diodes' current).

The power over the supply and temperature grid (`make points-drawn`) was
taken with the former restorer and has not been run again for this one.

## Start-up

| Figure | Value | Source and run |
|---|---|---|
| First full-swing tck edge after a 1 ms supply ramp | 1.38 to 1.63 periods at the 12 points (tt, ss, ff at 1.4 and 1.95 V, 0 and 70 C), no runt | extracted, `signoff run` (startup), latch restorer |
| Slowest supply ramp with no runt at tt, ss and ff | 17 ms (ff sets it; tt covers 200 ms and ss 2 s) | extracted, `make ramps-drawn`, former restorer |
| tck held low during the ramp | up to the final VDD on every ramp up to 17 ms | extracted, `make ramps-drawn`, former restorer |
| Lowest steady VDD that still ticks full swing, tt | 0.5 V (0.781 Hz); none at 0.45 V | extracted, `make lowvdd-drawn`, former restorer |

On a slower ramp the timer starts ticking before the supply has settled. The
power-up hold releases on the supply's slope, not its level, so each tick
during the ramp swings to the supply of that moment and reads as a runt
against the final VDD. At ff the first tick comes at 1.58 V on a 20 ms ramp
and at 0.48 V on a 10 s ramp. Below 0.45 V at tt the hold never releases.

### Supply sags

The timer keeps running through a sag that stays inside its supply range
and ticks at the supply of the moment, which the project's runt rule counts
as a runt against the nominal supply. Below 1.4 V it is not specified. The
own row sag_runts places sags to 0.4, 0.8, 1.2 and 1.4 V, lasting 10 us,
1 ms and 10 ms, at 1, 0.75, 0.5, 0.25 and 0 ms before a tick, at tt and ff
(`make sag`, schematic). With the former restorer it counted runts at 19 of
the 24 points: a sag to 0.4 V resets the timer, which ticks again about 1.3
periods later; longer sags to 0.8 to 1.4 V let a tick fire during the sag,
at 45 to 74 % of the nominal supply; at ff a 1 ms sag to 1.2 V gave a tick
5.6 us wide against 15.2 us when the comparator fired as the supply
returned. The row has not been run with the latch restorer and stands in
signoff/pending. A supply step during a tick shortens it as well (design
review, case 30).

## Cycle

![One cycle of the inner nodes at tt, extracted](cycle.png)

`make cycle` records one settled cycle of the inner nodes on the extracted
leaves, with the top-level wiring lumped to vss as ip/fossa_tick.sp has it.
The comparator pulls busy down slowly as the ramp nears VH. The
restorer's latch node s1 creeps up against its nanoamp keeper until it
closes the loop through the lvt down path, snaps busy to vss and sets tck.
tck empties the ramp, late arms the reset branch, and busy returns at the
comparator's picoamps until the reset branch trips, snaps busy back to vdd
and brings tck low.

| Figure | tt | ss | ff |
|---|---|---|---|
| Frequency | 8.448 Hz | 0.7752 Hz | 121.4 Hz |
| Ramp at the tck rise (VH) | 0.300 V | 0.278 V | 0.336 V |
| Ramp overshoot | 5.8 mV | 2.3 mV | 7.5 mV |
| Ramp emptied in | 66 ns | 113 ns | 55 ns |
| tck high time (lumped wiring, see below) | 203 us | 3.05 ms | 10.4 us |
| busy at the tck rise | 0.025 V | 0.006 V | 0.047 V |
| busy at the tck fall | 1.01 V | 0.97 V | 1.03 V |
| busy snapped to vss, its snap against lateb | 0.57 ns, 4.5 ns to spare | 2.1 ns, 13 ns to spare | 0.48 ns, 3.4 ns to spare |
| busy snapped to vdd, its snap against lateb | 14 ns, 6.3 ns to spare | 51 ns, 29 ns to spare | 10 ns, 3.8 ns to spare |
| Energy a cycle | 8.25 pJ | 5.49 pJ | 10.8 pJ |

Because busy's slow return ends the tck pulse, the high time follows busy's
load. On the core extracted whole, busy's wiring couples to its neighbouring
nets rather than to vss alone, and the pulse is shorter. No whole-core high
time was run for this table.

The snap of busy couples cmp down to -0.22 V at the tick at tt and ff, under
a junction's forward voltage. While tck is high, s1 stays within 0.05 V of
vdd, held by its lvt keeper.

## Area

The drawn core, with its grounded substrate guard, is 87.25 um by 128.66 um,
11225 um2 (build/gds/fossa_core.gds from `make gds`).

![The drawn core](core.png)
