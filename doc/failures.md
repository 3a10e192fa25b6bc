# Design failures

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from schematic runs in ngspice 45 with the project's
`[spice] options` unless an entry says otherwise. Entries marked open are not
mended yet. Those that fail a row stand in signoff/pending, and the others
miss a design target that no row judges.

## Comparator thresholds near the rail

The DLS Schmitt comparator was planned with VH near VDD/2. With super-cutoff
headers and footers in both stages, the first stage's rising threshold lands
near 90 % of VDD (1.67 V at tt, 1.8 V, from the isrc block run), because the
pull-up through the standard-threshold pfet must fall to the leakage of the
footer before busy moves. The window VH - V0 is therefore about 1.6 V, not
0.9 V, and the charging current was raised to about 23 pA at tt to keep the
period near 100 ms. The period equation is unchanged. The supply tracking
suffers, see the supply entry below.

## Body effect on the DLS headers

With the header nfet's body on vss, its threshold rose with busy and busy
stopped short of VDD. Each header now has its body on its own source, so busy
and cmp reach the rail. In the layout this puts each header in an isolated
p-well over a deep n-well.

## Trim switch leakage

Low-threshold transmission gates in ramp_bank leaked more than the reset
switch at ff. The switches now use standard-threshold devices, the
deselected plate is parked at vss, and the pfet gate sits at vdd above both of
its terminals. The three off switches leak 0.27 % of the charging current at
ff, 1.95 V, 70 C (device tables).

## Short pfets leak

A pfet_01v8 at L = 0.15 leaks more than 1 pA per um. Every pfet whose
off current reaches a DLS node or the ramp uses L = 0.35 or longer.

## Restorer crowbar

A front starved by one long nfet would carry about 4 uA through the slow
crossing (design review case 3), far over the 55 pC per edge budget. The front is now starved by a native nfet
at Vgs = 0 (about 3 nA) on the pull-down side and an lvt pfet with its gate on
its source on the pull-up side. The restorer block run gives 7.4 pC per edge at
tt (see the design review table).

## Enable latch cut a tick short

Holding the en latch with busy left a window just before the ramp reached VH
in which ens could fall while tck was about to rise. The latch in reset_sw now
clears only while en is low and tck is high, so ens can fall only during a
pulse, when the ramp is being emptied anyway. ens can rise at any time and
powers up low. A falling en can therefore give one more full tick.

## DC sweeps of the DLS blocks under mismatch

The spread bench first used DC sweeps of the current cell and of the
comparator thresholds. Under mismatch, operating points of the bistable DLS
stages failed to converge or landed on spurious states (junk nanoamp currents
in one sample, an aborted run in another), and each sample took 94 s. The
bench now uses slow transient ramps (100 ms from 0 to VDD) of the current cell
into a held ramp node and of the comparator input, which are quasi-static for
these blocks. A sample takes about 4 s, and all 50 samples ran.

## Noise analysis started on a wrong state

With the kit's compatibility mode (ngbehavior=hsa) the operating point of the
jitter bench failed gmin and source stepping, and ngspice went on from a
pseudo-transient that left both comparators half way. The noise analysis then
ran without complaint and gave 0.162 % cycle jitter. The bench now sets
nodesets at the resting state and the post script refuses a run whose log
shows failed source stepping. The figure is 0.023 % at tt.

## Supply sensitivity

The comparator window grows with VDD (VH from 1.25 V at 1.4 V to 1.83 V at
1.95 V) faster than the charging current, which rises only about 16 % from
1.4 to 1.8 V at 0 V on the ramp and falls by about 40 % across the ramp as the
mirror output device leaves saturation near VH. The period at 1.4 V is 18 %
short of the 1.8 V value at tt. The next step is a steeper current stack
share or a window that tracks less, so that the period integral is
stationary in VDD.

Closed in the second cut: the comparator's window no longer grows with VDD
and the current cell's output is flat in VDD, so the supply bench gives 1.20 %
at tt on the schematic.

## Slow corner frequency

At ss, 1.4 V, 0 C the charging current is about 0.27 pA and the frequency
0.129 Hz, under the 0.2 Hz floor. The current cell needs more current at ss
without raising the ff frequency over 2000 Hz (1044 Hz now).

Closed in the second cut: the native super-cutoff cell gives a = 11.1 and
b = 14.7 (sizing span table), and the timer runs at 0.84 Hz at ss and 133 Hz
at ff on the schematic.

## Stall at ss, 1.95 V

At ss with 1.95 V the second comparator stage stops working as an inverter.
At 70 C the start-up bench sees one tck edge, and then tck stays high for the
rest of the run. The ramp is held at 0 V and busy has returned high, but cmp
stays at 1.93 V. The second stage's footer pfet has its gate on cmp and its
source about 0.3 V below it, so it is deep in super-cutoff and leaks less than
the pull-up. At 0 C the stage fails the other way once reset is forced (see
the attempts below): busy falls to 0.10 V at the crossing and cmp stays at
0.3 mV, because the header, gated by cmp, is as deep in super-cutoff. The
second stage needs weaker self-gating, or a non-DLS stage driven by busy.

Closed in the second cut: the comparator was rebuilt with both stages
starved by copies of the cell's current, every switching ratio is at least
10.7, and the start-up bench at ss, 1.95 V gives 0 runts at 0 and 70 C.

## Power-up pulses at 70 C

At 70 C and 1.4 V (tt and ff) and at ff, 1.95 V, 70 C, tck follows VDD up to
about 0.4 to 0.6 V during the 1 ms supply ramp, which counts as a runt because
it misses 90 % of VDD. Below the standard pfet's threshold the first stage
cannot pull busy up against the lvt pull-down leakage, so busy stays low and
the low-threshold second stage drives cmp with VDD. Three attempts were run at
the start-up points, each on the schematic with `signoff sim` in a separate
work tree, and none went in:

1. A larger hold capacitance on busy (a 1 um x 4 um pfet gate instead of
   0.42 um x 1 um), and separately a gate capacitance from cmp to vss. In a
   2 ms power-up run the busy capacitance removed the pulse at tt, 70 C,
   1.4 V, but neither removed it at ff, 70 C, 1.4 V, where the lvt leakage
   exceeds the 50 pA that 35 fF carries on a 1.4 V/ms ramp.
2. An arming latch in the restorer that powers up disarmed, holds tck low
   and the ramp in reset, and arms once busy and s1 are high. The power-up
   pulses went away at ff, but at tt, 0 C the latch flipped back during normal
   pulses and gave 5 runts at each supply. The flip came from the output
   stage kicking the latch, and in a later version from trapezoidal ringing
   after a large step, which method = gear removed.
3. Forcing the comparator to rest while rst is high (a pfet lifts busy, an
   nfet pulls cmp low) in reset_sw. This ends the ss, 70 C, 1.95 V stall
   (18.9 Hz), shortens the tck pulse to the restorer's loop delay (36 ns at
   ff, 70 C, 0.41 us at ff, 0 C), puts the tt frequency at 10.26 Hz and
   leaves no runt at tt, 0 C. But at ff, 70 C the circuit now ticks several
   times during the supply ramp (4 runts at 1.4 V, 3 at 1.95 V), tt, 70 C,
   1.4 V keeps its runt, and ss, 0 C, 1.95 V gives no tick at all.

At ff, 70 C the steady period (0.6 to 0.9 ms) is shorter than the supply
ramp, so a timer that starts as soon as it can will tick while VDD is still
low. A fix needs the first tick held back until VDD has settled, which a
level detector cannot do across 1.4 to 1.95 V.

Closed in the second cut by the power-up hold (see the entries on the hold
below): 0 runts at all 12 start-up points on the extracted leaves.

## Restorer double edge from large steps

With a maximum step of 1/25000 of the run, the start-up run at tt, 0 C,
1.95 V showed two tck pulses 29 to 68 us wide among the normal 53 ms pulses,
and the ss reference run of the en bench showed one. The restorer's
regenerative edge landed inside a step of up to 68 us, and the trapezoidal
integrator rang, which sent the second stage back once. A run with four times
finer steps shows clean pulses. At the coarse step trtol = 1 also gives clean
pulses and method = gear does not. The osc, supply and start-up benches now limit the step to 1/100000
of the run. trtol = 1 was not adopted, because the osc run at ss then stops
with a timestep too small at 7.7 s.

## One edge taken in a single step at ss

Even at the fine step, one rising edge of 12 in the osc run at ss is taken in
a single 1.9 us step, so the bench prints 1502.6 ns for edge_rise. The other
11 edges of that run measure 3.92 ns, and the restorer block run gives
3.78 ns. With method = gear, a run of the design with the arming latch of
attempt 2 above still took one edge in a single step (82.7 us).

Closed in the second cut: the osc post refuses any edge with fewer than 5
samples inside its 10 to 90 % band and the deck reruns with a smaller step
cap (see the bench entries below).

## Trim switch pfets leaked more than the charging current

The first ss run of the rebuilt timer gave 0.71 Hz at 1.4 V and 7.2 Hz at
1.95 V, 0 C. At ss, 0 C the charging current is 0.43 pA, and the off pfets of
the trim transmission gates (gate at vdd, drain on the ramp) put gate-induced
drain leakage of about 1 pA into the ramp, which grows about 25 times from 1.4
to 1.95 V. With VH now under 0.45 V an nfet alone passes the whole ramp range
at 1.4 V, so the trim switches lost their pfets. The ss frequency moved to
0.83 Hz at 1.4 V and 0.86 Hz at 1.95 V, and tt dropped from 8.85 to 6.60 Hz,
which showed that the pfets had also carried about a third of the current at
tt.

## Mirror units in different model bins

A ramp copy of W = 3, L = 8 next to diode units of W = 2, L = 8 gave the same
3.0 pA as a single W = 2 unit, not 1.5 times more. The two widths fall in
different bins of the pfet_01v8 model, whose thresholds differ. The mirror
now uses identical W = 1, L = 8 units only, eight in the diode and two in the
ramp copy.

## Comparator input loaded the ramp

The first comparator had two W = 5, L = 4 regeneration devices with their
gates on the ramp, about 340 fF of gate against the 1 pF bank. The whole
timer ran 24 % slower than the period integral of the cell's current over
the bank's capacitance. The input devices are now W = 0.42 and W = 2.1 at
L = 1, and the sizing tables measure the ramp capacitance by an AC run of the
ramp node with its real loads (1.048 pF at code 4).

## Reset charge injection

With W = 2, L = 1 reset devices the ramp restarted each cycle at -15 mV,
because the channel charge of the top device went into the ramp when rst
fell. That added 5 % to the period and pulled busy below vss. W = 0.42 devices
leave -3 mV, still empty the ramp within a microsecond at ss, and busy stays
above 0.07 V.

## Slow busy edge through the restorer

The first current comparator let busy fall over about 2.5 ms, because the
input stack's current grows only as fast as the ramp rises. The restorer's
front spent that time inside its switching window and the timer drew 57 pC
(103 pJ) per cycle at tt. A lift current into the stack's middle node did not
help, because the nfet that cut it stays on until busy has fallen to about
0.6 V. A starved second stage now turns busy into cmp about 0.5 V under vdd,
and cmp enables a regeneration path 15 times wider than the input stack, so
busy falls in about 10 us. The timer draws 14.9 pC (26.9 pJ) per cycle at tt.

## Threshold sweep started half switched

In a table deck that held every candidate cell and the comparator together,
the operating point at the start of the input sweep left cmp half way up, and
the sweep read VH = 0.227 V at ff, 1.4 V, 0 C instead of 0.28 V. The tables
now sweep the comparator in a deck of its own with the cell and the bank.

## Second cut: power-up hold and restorer

### Power-up hold released on a timer

The first power-up hold inverted a replica node that a copy of the bias
current charged against a 140 fF gate. It released a fixed charge after bias
came down, whatever the supply was doing, so a slow supply ramp at ff, 70 C
could release it half way up, and it had no way to see a dip. The hold now
pulls its replica node (alive) low with a copy of the slew current of a
0.5 pF gate capacitor from vdd, and with a dip sense that compares vdd against
a stored copy of it (mem). It releases when the slew current has decayed
below the replica's copy of the reference, which scales with the period, and
a keeper then latches the release.

### Dip sense lost its memory through the well

With the fill diode and the dip sense in the vdd well, mem followed vdd down
through the drain junction during a dip to 0.4 V. The dip sense conducted for
about 5 us at ff, 70 C, and hold was not driven during the rest of the dip.
Both devices now sit in a well tied to mem, and the dip node is discharged by
two L = 16 nfets in series, so mem stays within 0.5 V of its level for the
whole 100 us.

### Hold lagged the supply below 0.6 V

With a standard pfet driving hold, hold followed vdd only from about 0.3 V up
at tt and ff. During a 10 ms ramp at ff, 70 C to 1.4 V and during a 1 ms ramp
at tt to 1.4 V, the restorer drove tck to 0.23 V and 0.50 V before the
comparator was alive, a runt by the project's rule. The output pfet is now a
pfet_01v8_lvt (W = 0.42, L = 4), and the output nfet (W = 1, L = 8) gives
alive 60 fF of gate to vss, so that a fast vdd does not couple alive up
through the pfet's gate. Two reference units now lift alive, so the larger
node still releases within half a period. The restorer's output nfet went
back to W = 1 and its clamp to W = 2, because below the thresholds tck sits
at the ratio of the output devices. At ss, 0 C every node is still a ratio
below about 0.6 V. tck reaches 0.079 V during a 1 ms ramp and 0.128 V during a
10 us ramp, against 0.14 V, the 10 % of the runt rule.

### Restorer crowbar in the second stage

The rising tck edge cost 8.07 pC at tt and the falling edge 2.54 pC, measured
on the restorer's own supply. Most of it was not the sag of s1 during the high
time (0.47 pC) but the hysteresis pair of the second stage. At L = 1 it
conducts from the rail through the stage's input devices while s1 crawls up
at the few nanoamps of the starved front into about 17 fF. The pair is now
L = 2, the stage's input devices L = 0.5, which cuts the load on s1 to about
6 fF, and the output devices are W = 0.84 and 0.42. The charge bench gives
4.07 pC and 2.62 pC at tt, and 18.9 pJ per cycle for the whole timer.

### Restorer front at ss and sf (open)

The front's header is a pfet_01v8_lvt at Vgs = 0 and its footer a native nfet
at Vgs = 0. From tt to ss, 1.4 V, 0 C the header falls about 140 times and the
footer 7.6 times, so at ss the header (60 pA) is far weaker than the footer
(380 pA). The node above the input pfets collapses to 0.65 V, s1 swings only
from about 0.4 to 0.75 V and crawls through the second stage. Before the
buffer pair was added after the second stage, the falling tck edge at ss took
27.3 ns. The buffer pair restores the edges (0.91 ns and 0.44 ns at ss), but
the crawl still costs 49.7 pC per rising edge at ss and 162 pC at sf, where
the same imbalance lets s1 take tens of microseconds. Three changes were
tried on the restorer alone, driven by the busy waveform recorded at tt and
ss:

- a pfet_01v8_lvt footer matched to the header, in its own well: the front
  never completed its falling trip at ss, because the feedback nfet then feeds
  more current into the pull-down stack than the footer sinks;
- no header and no nfet feedback in the front: 17.7 pC per falling edge at tt;
- a second stage whose extra width is switched by tck instead of the
  hysteresis pair: 0.44 and 0.86 pC at tt, but 230 ns and 128 ns edges at ss.

A header biased from the current cell would track the footer's spread. It
needs bias as a restorer port. The charge rows judge the restorer at tt only,
so these figures are printed and fail no row. At sf and fs (charge bench,
benches/own.toml) a rising edge costs 162 pC and 58.9 pC, a falling edge up
to 7.87 pC at fs, a cycle 306 pJ at sf, and the hold leaks 87.9 pW at fs
through its lvt output pfet, against budgets of 7 pC, 30 pJ and 5 pW set at
tt.

### Energy per cycle on the extracted leaves (open)

The whole timer takes 52 pJ a cycle at tt on the extracted leaves (0.437 nW at
8.387 Hz, CI osc) against the 30 pJ target, and 19 pJ on the schematic. The
drawn restorer's tracks load its starved nodes, so its second stage conducts
longer. No row judges the extracted energy, and the power row (0.437 nW
against 10 nW) is met.

### Charge pulses lost or too strong

The first charge bench drove 0.2 ns pulses of up to 3.8 pC into the hold's
nodes, and the run stopped with a timestep too small. With 1 ns pulses from a
repeating pulse source the integrator stepped across about one pulse in three
(pulses 3, 4, 8, 9 and so on at tt), so the flip charge read wrong. The
pulses now come from a typed-out PWL whose corners are all breakpoints, fade
out as alive nears vss or mem nears 1.5 V above vdd, and are charged with the
current the bench records. They start 5 ms after the release, because the
timer's own hold releases at the same moment, and at ss with the low cap
corner a pulse that met that release stopped the run.

### Edges taken in one step by the trapezoidal rule

The first charge runs at tt, ss, sf, fs and ss with the low cap corner took a
rising tck edge inside a single step, and the post refused them. The charge
bench now integrates with Gear, as the osc bench does, and every edge then
has at least three samples between 10 and 90 %.

## Second cut: own benches

These runs are schematic, `signoff sim benches/own.toml BENCH --corner X`, on
the netlists before the en latch and the restorer's buffer pair were changed.

### Circuit

| seen | cause | fix |
|---|---|---|
| enable at ss (1.4 V, 0 C): with en low, tck keeps ticking (3 pulses at the point 10 % into tup, 2 at 10 % into the pulse), and at three more points the ramp charges once more after the pending pulse. 5 of 10 points miss. No runt, and every point restarts within 1 period. tt, ss_hot_high and the other corners pass. | The ens latch does not clear while en is low and tck is high. At ss, xclra and xclrb (two pfet_01v8 0.42/0.5 in series) lift ensb only to 0.18 V against the keeper xkeepn (nfet_01v8 0.42/4, gate on ens), well under the threshold of the ens inverter. Where the latch clears at all, it clears late, at the next crossing, and the ramp is dumped before tck rises. | The clear pair is now W = 1, L = 0.15 and the keeper L = 8. The enable bench at ss then gives 0 runts, every point held, restart in 1.0 period. |
| trim steps uneven at every corner: 19.9 % from code 0 to 1, 6.4 % from code 3 to 4 (tt). | Each enabled trim switch (nfet_01v8 0.42/8, gate at VDD) adds its channel-to-gate capacitance, about 33 fF, to the ramp. Measured on the bank alone at tt: C(0..7) = 601, 734, 834, 966, 1034, 1166, 1266, 1399 fF, so bit 0 adds 1.33 units, bit 1 2.33 and bit 2 4.33. Still monotonic. | Left as it is, because a shorter switch leaks more into the ramp at ff. The steps are monotonic at every corner, and the datasheet will give each code's measured step. |
| isrc at ss and ss_cap_low (1.4 V corner, 0 C): the ramp-only frequency is 5.04 % higher at 1.95 V than at 1.8 V, against 1.3 % or less at tt and the fast corners. | The output current of the cell rises faster with VDD at ss, 0 C. | None needed for the locked rows (the supply row is at tt). Kept as a stretch row, isrc_supply, at every corner. |

### Benches

| seen | cause | fix |
|---|---|---|
| comparator at ss: busy_switches = 0 although busy and cmp switch. | The triangle started at 10 ms, while busy comes up from power-up only after about 60 ms at ss, so the window opened with busy at 0.55 V. | The triangle starts at 0.2 s. |
| enable: en in the point records rose again at 0.40 s. | The altered PWL vector had 10 entries, so its time and value pairs were shifted by one. | 12 entries: six time and value pairs. |
| enable: ngspice error "upper limit 9585 should be 9584". | A vector named tck replaced the node vector v(tck), which was one sample longer. | The edge search uses other vector names. |
| enable at ss: the en edges would land up to 5 us off at t = 3.7 s, against a 437 us tup. | meas results and `$&` substitution keep 6 to 7 digits. | Edges are found by interpolation in vector arithmetic, and the en PWL is given to `alter` as a vector. |
| enable at ss: every point failed "en fell in ramp, not in tup". The point runs reached the cycle 4 ms after the reference. | Altering a PWL source changes ngspice's time stepping, and the reset leaves the ramp at a level that differs by about 1 mV between the two step sequences (0.28 mV against -0.70 mV after the first pulse). Three plain runs in a row agree to 17 digits, and so do runs with any altered en. | en is altered before the reference run too, with both edges after the end of the run. |
| tolerance: "vector base is not available". | `if $setting eq gmin` compares vectors, not strings. | `strcmp`. |
| comparator: "time does not increase" in the record. | 12 digits repeat a time near 2.4 s when the step falls to femtoseconds at an edge. | 17 digits in every deck. |

## Second cut: CI benches

Each entry gives what was seen, its cause and the fix. Runs are schematic runs
through `signoff sim` in ngspice 45 with the `[spice] options` of
signoff/fossa_tick.toml, unless an entry says otherwise.

### Old port lists

benches/sweeps.inc and benches/leak.sp still used the first cut's ports
(dls_isrc with three, dls_schmitt with five, reset_sw without hold, the
restorer fed from cmp). The current cell, the comparator and the restorer now
share the cell's bias and nbias, the restorer takes busy, and the reset switch
takes hold. The sweeps give the comparator the bias of the current cell under
test, the ramp-node loads get their own cell, and hold is tied low.

### Sweep levels left from the old window

The sweeps drove the comparator and the current cell up to VDD and the bank
node from 0.2 to 1.4 V. VH is now 0.3 V, and the nfet-only trim switches stop
conducting well below 1.4 V. The input and ramp sweeps now run from 0 to
0.6 V in 200 ms, and the leak bench steps the ramp from 0 to 0.6 V.

### Spread estimate against the timer

With the bank node stepped from 0.02 to 0.42 V, the step crossed VH and the
comparator on the node switched inside the measuring window: Cramp read
1.126 pF at ff, where the cap low corner gives 0.94 pF, and the estimate read
117.7 Hz against 133.5 Hz from osc. The step now stays below VL (0.02 to
0.22 V). The period integral used the current cell alone, while the real ramp
node also loses 0.06 pA at tt to its other loads (1.7 % of the charging
current, from the timer's own ramp slope); the node's loads are now held at
0 to 0.6 V in 0.1 V steps and their current is added to the cell's. The
comparator input now rises at 3 V/s, near the real ramp's 2.8 V/s at tt,
not 6 V/s. The estimate is then 9.42 Hz at tt against 9.18 Hz from osc
(+2.7 %). The rest is left out by design: the ramp restarts from -3.9 mV, where
rst's falling edge leaves it (1.3 %), the tck pulse (0.24 ms) and the
overshoot past VH (0.12 ms), and 1 % in the ramp itself that was not traced.
At ss the estimate is 2.7 % low and at ff 3.4 % high, because the real ramp
there rises at 0.23 and 44 V/s against the sweep's 3 V/s.

### A tck edge taken in one step

With the trapezoidal rule and the step capped at 100 us, one rising edge at tt
was taken in a single 20 ns step (0 samples between 10 and 90 %, printed as
15.7 ns), and the power read 0.284 nW against 0.305 nW for the same circuit
with Gear. Gear then stepped across two of six rising edges at ss, 0 C, 1.95 V
in steps of about 2 us. Truncation error control cannot catch such a step: its
tolerance scales with the capacitor current of the step itself, so a full
swing in one step passes whenever the solver converges on it. Neither a smaller
step cap (0.4 ms gave five such edges), trtol = 1 (timestep too small) nor
itl4 (no effect in this build) cured it. The fix has three parts:
measure.check_resolved fails any edge with fewer than 5 samples inside its
10-90 % band, and osc reports edges only through it; the osc deck counts the
samples of every edge after the settling pulse as it ends, and reruns with the
step capped at 0.35 ms and then 0.25 ms when one falls short; the start-up and
supply benches, which only time tck, use measure.check_timing instead, which
fails when a half-VDD crossing lies in a step longer than 1e-4 of the period.
Gear stays, because it gave the same power (0.3053 to 0.3055 nW) and frequency
(within 1e-4) from 20 us to 2 ms step caps at tt.

### Timestep too small at the reset

With the step capped at 20 ms at tt, and at 6.8 ms at tt, 0 C, 1.95 V, ngspice
stopped with "timestep too small" right after tck rose. The smallest step that
ngspice allows is 1e-11 of the cap, and the reset needs steps of 4e-14 s at
that moment. The cap is now 0.5 ms (smallest step 5e-15 s) in every whole-
circuit bench. The frequency at ff moved less than 1e-4 between 5 us and
0.5 ms caps.

### Runs lengthened in a loop

The first cut reran each transient with a five times longer stop time until
enough edges had passed, each time with steps of 1e-5 of the run, so most
steps went into the slow ramp and the last run repeated all earlier ones. The
whole-circuit benches now run once, up to 40 s, and pause on every tck edge
(`stop when`, `resume`) until six pulses (five in the supply bench) are
complete. The osc run takes about 8 s at tt and 15 s at ss.

### Settings written with six digits

`echo "tstop = $&last"` writes six significant digits, so a record ending at
3.5147240 s was refused as shorter than 3.51472 s. The decks now `print` the
settings with numdgt = 15. Printed from the transient plot they came out as
`const.settle`, because `let` had updated the vector of the constants plot, so
the decks keep the settings there and switch to it before printing.

### Vectors lost with their plot

A first version timed the ramp in a short run and then freed it with
`destroy all`, which also freed the vectors computed in that plot, and the
next transient got a step of zero. Such values now pass through `set`
variables; that run was then dropped altogether.

### Record name lost in the supply loop

`wrdata $name.dat` expands to an empty name in ngspice's control language, so
the supply runs wrote nothing. The deck uses `{$name}.dat`.

### Save lists and noise

A `save` list restricts every later analysis, so a noise analysis after it
has nothing to save and is not run. The jitter deck runs the ramp-node noise
before its `save`, and deletes the list before the comparator noise.

### Comparator noise referred at the wrong point

The jitter post divided the noise on busy, taken 20 mV below VH where busy
still sits at the rail, by busy's largest slew at the trip. With the new
comparator that gave 2.6e-7 % of a period. The probe is now biased where busy
has fallen to 80 % of VDD on the sweep, the noise is referred to the input
through the sweep's gain at that point, and it turns into time through the
ramp's slope at VH: 0.0012 % at tt.

### Leak figure of either sign

The leak post printed the worst current with its sign as pct. A negative
figure would meet the limit by its sign alone. pct is now the magnitude, and
signed_pct keeps the sign.

### Stale generated case

tests/cases/measure/jitter/jitter_cmp.dat differed from make_cases.py in the
last digit of one frequency, from `10 ** arange(...)`. The frequencies are now
rounded to 11 digits before they are written.

### Direct ngspice runs disagreed with signoff

Rerunning a copied deck with plain `ngspice -b` gave a 0.5 % longer period at
ss than the same deck under `signoff sim`, because signoff's start-up file
sets ngbehavior=hsa. Scratch reruns set SPICE_USERINIT_DIR to the spice folder
of the signoff run they copy.

### Own benches rerun

With Gear in every own deck and the step cap lowered until every tck edge
has at least five samples, the enable, trim, tolerance and comparator rows
pass at all nine corners of benches/own.toml: tolerance moves at most
0.063 %, enable gives 0 runts and restarts within 1.0 period, trim is
monotonic, and the comparator's lowest switching ratio is 25.9. The earlier
extra pulse in trim and the 1.44 % tolerance move came from edges taken in
one step. The current cell's start-up row still misses at ff and ff_hot_low
(0.55 and 0.65 ramp times against 0.5): the power-up hold's release couples
into bias through the gates of its replica pull-ups, and the output current
jumps 2.5 times for about 10 us.

## Model bench

### Current cell not started at 0 C

The first block sweeps held every source for 20 ms before the current and
threshold sweeps. At tt, 0 C the current cell had not started by then, and
busy sat at 0.42 V, so the threshold sweep refused the run. The cell takes
about half a ramp time to start (up to 0.6 s at ss, 1.4 V, 0 C), so the
sweeps now start after 2 s, with the step capped at 250 us to keep the run
length.

### Loop variable named temp

A `foreach temp` loop in the control section also set ngspice's temp
option, which printed "bad type given for option temp" on every pass and made
the bench refuse the log. The loop variable is now celsius, and `option
temp=$celsius` sets the temperature.

### Held currents ringing under the trapezoidal rule

The current into a node held by a source alternated between 2.0 and 4.1 pA
from step to step at tt, around a true 3.05 pA, and the first point of the
current table read 2.0 pA. The model decks integrate with Gear. The jitter
deck did the same at ff, where the sampled cell current swung from -31 to
+177 pA and the estimate refused the run. It now integrates with Gear too.

### VH of the sweep above the trip of the slow ramp

The comparator sweep rises at 3 V/s. At ss, 1.8 V, 0 C the real ramp is ten
times slower, and the comparator trips at 0.275 V against 0.293 V on the
sweep, so the ramp of the switching loop never reached VH before tck rose.
tup is now taken from a line fitted to the later half of each rise and may be
negative (-83 ms at ss). The model's integral to VH then covers the part
between the trip and VH at the ramp's own current.

### Noise estimate at ss and ff

The model bench first ran the jitter deck for its noise. At ss, 1.8 V, 0 C
the operating point of its .noise analysis needed source stepping, which
failed, and at ff the comparator's trip kicked the bias that its current
sweep shares, so the current near VH read negative. A deck of its own now
holds only the current cell and the probe comparator, and its operating point
converges at every corner.

The probe comparator must sit on its resting branch with busy at 80 % of
VDD, inside its hysteresis. A lone operating point landed on the tripped
branch at ss and ff (busy at 2 to 3 mV). A DC sweep up to the probe level
jumped between the branches wherever a point failed to converge from the last
one, at 40 % of the points at ss under the simulator settings that signoff
gives every deck (a thousand Newton iterations a point did not help). A slow
transient now carries the comparator along its resting branch at 0.03 V/s,
and the noise deck starts from a .nodeset of every node at the moment busy
passes 80 % of VDD. The bench refuses the run unless the operating point puts
busy within 5 % of VDD of that level (it gives 1.40 to 1.44 V at 1.8 V).

### Timer run with every edge resolved

The first model bench measured the timer with the osc deck. At ss, 1.8 V,
0 C (not a point of the osc rows) a tck rise was stepped across at every step
cap of that deck, and the run ended with one period. Only the frequency is
compared, so the model bench runs its own timer deck with the step capped at
1/4000 of the model's period.

## Third cut: restorer without crowbar

The starved Schmitt front is replaced by a latch on s1 whose branches are
armed by late copies of tck and which snaps busy to the far rail once it
moves. The schematic runs below used a scratch configuration with every leaf
on its own supply over one settled cycle (the energy bench's arrangement).

### Snap ended before busy reached the rail

The first armed latch gated both snap paths on s1 with standard devices and
starved its late copies of tck with L = 2 devices. At ss the return's snap
ended with busy at 0.94 V of 1.4 V, because the late copy rose while s1 was
still at 0.34 V. The set branch was then armed with busy mid-rail, and with
L = 8 starvers the lvt down path, still half on through s1, dragged busy back
to 1.15 V. Both gates on s1 in the snap paths are now lvt, which closes the
loop within a few hundred millivolts of s1, and the late copies are starved by
L = 4 devices. At tt, ss, ff, sf and fs busy now ends each snap at its rail
and sits within 6 % of VDD of vss when tck rises (0.11 V at ff).

### Snapped busy in the threshold sweeps

The jitter bench's threshold sweep, with the restorer armed as its load,
stopped with "timestep too small" at the first trip, because the snap takes a
nanosecond and the sweep's step cap is 50 us. The sweeps and the noise decks
(jitter, spread and model benches) now hold the restorer with hold at vdd,
which parks s1, disarms the set branch and opens both snap paths, so the
thresholds are the comparator's own. The switching loop of the model bench
and every timer bench keep the restorer armed.

### Block bench drove busy through 100 kOhm

The restorer's block bench fed its input through 100 kOhm. An armed restorer
snaps that input, and against such a source the snap fails half-way and the
latch trips again as soon as its late copy arms the other branch, so the run
at ff did not finish in 12 minutes. The input is now a 15 fF node fed through
100 MOhm, at most 18 nA, weak against the snap as the comparator's pull-up is.

### Cell too wide for the column

The first armed restorer, with a second keeper, two more buffer stages and
L = 8 starvers, drew 71.8 um wide against 34 um free in the right-hand
column. The pull-up keeper (a native at Vgs = 0 on its source) carried only
1.4 pA at mid-rail at tt and did nothing that s1's own capacitance does not
do for the length of a high time, so it is gone, as are the two buffer
stages, whose job a wider first inverter does. The cell is now 43.7 um wide
and sits left of the lanes above the ramp bank.

## Third cut: power-up hold and reset switch

The figures in this section come from the schematic through `signoff sim`
with benches/own.toml (ramps, dip, isrc, enable, energy, charge) or
signoff/fossa_tick.toml with `--schematic` (startup, leak), at the corner
named, unless a note says otherwise. The restorer was redesigned at the same
time (commits 9b75bb8 and eedfedd), and the runs after these changes used it
as it stood in the working tree, between those two commits for the ramps, dip,
enable and isrc runs and as in eedfedd for the energy, charge and start-up
runs. Runs marked "committed restorer" used the restorer of commit 85f4768,
with which the figures before these changes were taken.

### Clear pair leaked half a nanoamp at ff

The reset switch drew 524 pA at ff, 1.95 V, 70 C with en high and tck and
hold low, 8.03 pJ of a 7.47 ms cycle (energy bench). An operating point of
the switch alone put 502 pA through the clear pair xclra and xclrb, which are
off in that state. A pfet_01v8 1/0.15 with its gate on its source leaks
27.7 nA at ff, and stacking two of them did not bring that below 0.5 nA. The
rest of the switch carried 22 pA. The pair is now L = 0.35 (0.55 pA for one
device at ff). The switch draws 17.6 pA at ff with en high and 8.7 pA with en
low (1 ms averages of a transient of the switch alone), and no more at any
other corner of benches/own.toml. It clears ens within 39 ns of tck at ss and
costs 0.31 pJ a cycle at ff, 0.49 pJ at tt and 0.22 pJ at ss (8.03, 1.41 and
0.30 pJ before). On the extracted leaves (benches/drawn.toml, energy bench) it
costs 0.44, 0.61 and 0.28 pJ.

### Stacking the lift cut little of its leakage

Once released, the hold drew 126 pA at ff, 120 pA of it through xinvp, the
pfet_01v8_lvt 0.42/4 at Vgs = 0 that lifts hold at low VDD. Stacks of lvt
devices were compared on operating points and DC sweeps at tt, ss, ff and
ff_hot_low: off current with 1.95 V across, and on current with the gates at
vss and the supply from 0.2 to 0.7 V, with 50 mV and with the whole supply
across the stack.

| Lift | Off current at ff | Weakest on current, against one 0.42/4 | Gate area |
|---|---|---|---|
| one 0.42/4 | 120 pA | 1.00 | 1.7 um2 |
| two 1/4 in series | 97 pA | 0.98 | 8 um2 |
| two 1.2/4 in series | 102 pA | 1.08 | 9.6 um2 |
| two 2/5 in series | 92 pA | 1.09 | 20 um2 |
| three 2/4 in series | 84 pA | 1.00 | 24 um2 |

These long devices show little drain-induced barrier lowering, so two equal
devices in series leak about as one device of twice the length, and a stack
that keeps the lift's strength must be wider by nearly as much as it is
longer. The hold uses two 1.2/4, the smallest stack that is at least as
strong at every point. The larger stacks loaded alive so much that the
release came 0.6 to 0.7 periods later at ff than before. The hold now costs
1.56 pJ a cycle at ff (1.83 pJ before), 0.258 pJ at tt (0.230 pJ before, since
the wider devices leak more there) and 0.065 pJ at ss (0.062 pJ). On the
extracted leaves it costs 1.73, 0.281 and 0.071 pJ.

### Release kicked the current cell through the replica

isrc_startup_low and isrc_startup_high read 0.553 and 0.652 ramp times at ff
and 0.554 and 0.653 at ff_hot_low. At the release, alive snaps from the
inverter's trip to vdd in about 0.1 us. The replica pull-ups xalive0 and
xalive1 had their drains on alive, so the snap coupled through their gates
into bias. At ff the cell's output current reached 2.5 times its final value
at 1.4 V and 4 times at 1.95 V for a fraction of a microsecond, and bias then
sat 3 mV high for about 100 us (a copy of the isrc bench's start-up runs that
saves the hold's nodes). The replica now reaches alive through a diode
(xrepd) from a node of its own, rep, held by a small capacitor (xrepcap). When alive snaps, the diode turns off and rep follows on the
replica's picoamps. xinvn went from 1/8 to 0.42/4, which brings the release
back by 0.6 ms at ff and 60 ms at ss against the stack's heavier gates.

With the committed restorer, isrc_startup_low and isrc_startup_high read at
most 0.161 and 0.166 at all twelve corners, both at ff_hot_low.

With the restorer under redesign, hold's fall also couples through the
restorer into busy (3.8 mV at tt, 1.95 V), which reaches bias through the
comparator's pull-up, so the row still misses there. The three attempts:

| Attempt | Change | isrc_startup_low, worst | isrc_startup_high above 0.5 |
|---|---|---|---|
| 1 | diode xrepd 0.42/0.5 and xrepcap 2/1, xinvn 1/8 | 0.403 at ss | 0.683 ss_hot_high, 0.669 sf, 0.666 tt_v14, 0.636 ss_cap_low |
| 2 | as 1, with xinvn 0.42/4 (kept) | 0.471 at ss_cap_low | 0.614 ss_hot_high, 0.594 sf, 0.591 tt_v14, 0.590 tt, 0.590 tt_v195 |
| 3 | as 2, with xinvn 0.42/20 to slow hold's fall | 0.161 at ff_hot_low, no figure at the four ss corners | none at the eight other corners |

In attempts 1 and 2 every other corner stays at or below 0.49. Attempt 3
slows hold's fall, which cut the dip at tt, 1.95 V from 37 % to 10 % of the
output current and met the row at the eight corners that ran, but it delayed
the release by 19 ms at tt, the isrc bench stopped at its first transient at
ss, ss_hot_high, ss_cap_low and ss_cold_high ("Transient op failed, timestep
too small"), and a device 16 um longer has no room in the drawn nfet row, so
it was not kept. The final netlists with the restorer of commit eedfedd give
the figures of attempt 2 (at most 0.161 and 0.614). The coupling into busy
stays open for the restorer.

### tck rose with the supply before any clamp conducted

On the committed netlists tck reached 9.09 % of the final VDD during a 10 us
supply ramp at ss, 5.66 % during a 1 ms ramp, 5.93 % at tt (10 us) and
6.73 % at ss, 1.95 V, 0 C (10 us). For the first microseconds of a fast ramp
every node follows vdd through its capacitances: tck sat at 19 % of vdd and
hold at 32 %, so the restorer's clamp conducted only once vdd passed 0.6 V at
ss. On a 1 ms ramp at ss, leakage set the same share until vdd reached
0.41 V. Three changes hold tck down:

- xholdcap, 0.33 pF from hold to vdd, carries hold to about 80 % of vdd
  while the lift is still off.
- An lvt clamp in the reset switch (xtckhold, gate on hold) conducts from
  hold at about 0.3 V at ss. With tck low it carries nothing, and with tck
  high it leaks under 1 fC a cycle at ff.
- A gate of 2/2 on tck (xtckcap, 34 fF with tck high) slows the coupled rise.

| Corner | 10 us ramp | 1 ms ramp | 10 ms ramp |
|---|---|---|---|
| tt | 1.61 % (5.93 %) | 0.81 % (2.44 %) | 0.26 % (1.05 %) |
| ss | 3.14 % (9.09 %) | 1.21 % (5.66 %) | 0.67 % (3.97 %) |
| ff | 0.99 % (3.18 %) | 0.19 % (0.44 %) | 0.032 % (0.092 %) |
| ff_hot_low | 1.25 % (4.00 %) | 0.21 % (0.51 %) | 0.034 % (0.099 %) |
| ss_cold_high | 1.90 % (6.73 %) | 1.48 % (4.23 %) | 0.73 % (3.04 %) |
| ss_hot_high | 1.27 % | 0.41 % | 0.093 % |
| sf | 1.46 % | 0.57 % | 0.14 % |
| fs | 1.78 % | 1.04 % | 0.45 % |
| ss_cap_low | 2.54 % | 1.90 % | 1.00 % |
| ff_cap_high | 0.99 % | 0.19 % | 0.032 % |
| tt_v14 | 1.99 % | 0.95 % | 0.31 % |
| tt_v195 | 1.51 % | 0.76 % | 0.27 % |

The table gives ramps.tck_peak_pct, the highest tck from t = 0 until shortly
before the first full edge, with the committed netlists in brackets where
they were run. xtckcap was 2/0.6 at first and grew to 2/2 after the first
extracted runs. The 10 us column and the ss row come from the final
netlists, the other 1 ms and 10 ms figures from the smaller gate, which can
only have raised them (the worst 10 us figure then was 4.22 % at ss). These
peaks depend on the restorer's output stage as well, which loads and couples
tck.

On the extracted leaves (benches/drawn.toml, `make gds` with the final
cells) tck reaches 6.11 % at ss and 4.05 % at ss_cold_high during a 10 us
ramp, 7.41 % and 5.53 % with the smaller tck gate. The drawn restorer
couples its output to hold, s2 and vdd (1.46, 2.68 and 0.73 fF), so tck
follows 29 % of vdd at the start of the ramp instead of 20 % on the
schematic. A later run of the committed cells (`signoff sim
benches/drawn.toml ramps --corner ss,ss_cold_high --at tramp=10u`) gives
5.44 % at ss and 4.05 % at ss_cold_high, so ss still misses. This stays open.

### Later release

The heavier lift stack and the diode load alive, so the replica reaches the
inverter's trip later. With the isrc bench's 1 ms supply ramp to 1.95 V the
release comes 5.6 ms after t = 0 instead of 4.0 ms at ff, and 487 ms instead
of 322 ms at ss. The first full edge after a 1 ms ramp now follows 1.36 to
1.62 periods after the ramp at the twelve start-up points (startup bench,
1.24 to 1.39 before), and after 10 us, 1 ms and 10 ms ramps 1.36 to 1.63
periods (ramps bench).

### Drawn cells in their slots

The power-up hold sits under the ramp bank, whose nwell starts 2.7 um above
the hold's, so the hold may grow by at most 1.4 um. Its two new tracks (rep
and lift) cost 1.8 um, so xrisecap and xholdcap are 5.1 um wide instead of
6 um, with xrisecap 11.8 um long to keep its area. With xholdcap drawn left
of the replica, the hold's port label came to lie left of bias, and the top
level's climb to the lanes shorted bias and hold in the core's LVS. xholdcap
now sits right of the replica.

In the reset switch the nfet row was already the longer one. xkeepn is now
L = 4 instead of 8 to make room for the clamp and the tck gate, and it is
still the weakest device of the latch. ens powers up low, and it clears
within 39 ns of tck at every corner of benches/own.toml. The device order of
both rows was chosen so that no two verticals meet with the track list
unchanged.

### Lift leakage at fs (open)

At fs, 1.8 V, 27 C the pfet_01v8_lvt 0.42/4 leaks 48 pA with Vgs = 0, 80 times
its leakage at tt, and the stack leaks 44 pA. The hold then costs 26.6 pJ of a
336 ms cycle (charge bench), 29.7 pJ before these changes (energy bench), so
it alone nearly fills the 30 pJ budget at that corner. Stacks at constant
strength cut it by at most a third (33 pA for three 2/4).

### Storage runs stalled at tt and ss (open)

With the restorer under redesign, the charge bench stopped with "Timestep too
small" at the first pulse on alive at tt (64.1 ms) and at ss (0.450 s), when
the first pulse came within a few milliseconds of the timer's own release. With
the committed restorer the same netlists gave a storage ratio of 875 and
2.36 pW for the hold at tt. With the restorer under redesign the ratio is 782
to 1288 at ff, ff_hot_low, ss_hot_high, sf, fs, ff_cap_high, tt_v14 and
tt_v195, and the hold draws 1.42 pW at tt_v14 and 3.40 pW at tt_v195.

With the committed restorer (`signoff sim benches/own.toml charge`) the bench
runs at tt again, with a storage ratio of 1069 and 2.36 pW for the hold. At
ss, ss_cap_low and ss_cold_high the transient still aborts with "timestep too
small" on the load buffer's supply at 0.45 to 0.50 s, so the edge and storage
rows have no figure at those corners.

### New corner ss_cold_high

benches/own.toml now has ss at 1.95 V and 0 C. There the current cell's
isrc_copy reads 0.309 against 0.3, which no change here touches, and it stays
open for the current cell.

## Third cut: restorer charge on the extracted layout (open)

The restorer's budget is 0.5 pC a cycle at tt, counting the trip, the tck
high time and the return. The energy bench on the extracted leaves
(`signoff sim benches/drawn.toml energy --corner tt`) gave:

| Attempt | Restorer and its surroundings | Trip + high + return at tt |
|---|---|---|
| 1 | the latch drawn left of the lanes, one lvt up device, no high keeper; the former hold and reset switch, the former wire loads (tck 4.3 fF) | 0.496 pC |
| 2 | as 1, with the inverter on s1 and the output pfet at minimum width | 0.556 pC |
| 3 | the drawn restorer: lvt keeper on s1, stacked up path, widths of 1; the redrawn hold and reset switch, whose 34 fF gate holds tck down on fast ramps; wire loads of the redrawn core (tck 10.5 fF, busy 16.9 fF) | 0.671 pC |

Narrower devices slowed s2 and tck, and the output stage and the late copies
then conducted longer, so attempt 2 cost more. In attempt 3 tck's load
(buffer, wire, the reset switch's gates and its 34 fF gate) takes about
0.1 pC, and the snap of busy, now on a longer wire, about 0.05 pC. The
restorer drawn next to the reset switch and the tck pin would cut the wire,
but it is 43.7 um wide and the right-hand column has 34 um, so it waits for
the drawn top. The row stays open.
