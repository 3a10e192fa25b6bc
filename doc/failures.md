# Design failures

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from schematic runs in ngspice 45 with the project's
`[spice] options` unless an entry says otherwise. Entries marked open are on
the pending list in signoff/pending.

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

## Supply sensitivity (open)

The comparator window grows with VDD (VH from 1.25 V at 1.4 V to 1.83 V at
1.95 V) faster than the charging current, which rises only about 16 % from
1.4 to 1.8 V at 0 V on the ramp and falls by about 40 % across the ramp as the
mirror output device leaves saturation near VH. The period at 1.4 V is 18 %
short of the 1.8 V value at tt. The next step is a steeper current stack
share or a window that tracks less, so that the period integral is
stationary in VDD.

## Slow corner frequency (open)

At ss, 1.4 V, 0 C the charging current is about 0.27 pA and the frequency
0.129 Hz, under the 0.2 Hz floor. The current cell needs more current at ss
without raising the ff frequency over 2000 Hz (1044 Hz now).

## Stall at ss, 1.95 V (open)

At ss with 1.95 V the second comparator stage stops working as an inverter.
At 70 C the start-up bench sees one tck edge, and then tck stays high for the
rest of the run. The ramp is held at 0 V and busy has returned high, but cmp
stays at 1.93 V. The second stage's footer pfet has its gate on cmp and its
source about 0.3 V below it, so it is deep in super-cutoff and leaks less than
the pull-up. At 0 C the stage fails the other way once reset is forced (see
the attempts below): busy falls to 0.10 V at the crossing and cmp stays at
0.3 mV, because the header, gated by cmp, is as deep in super-cutoff. The
second stage needs weaker self-gating, or a non-DLS stage driven by busy.

## Power-up pulses at 70 C (open)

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

## One edge taken in a single step at ss (open)

Even at the fine step, one rising edge of 12 in the osc run at ss is taken in
a single 1.9 us step, so the bench prints 1502.6 ns for edge_rise. The other
11 edges of that run measure 3.92 ns, and the restorer block run gives
3.78 ns. With method = gear, a run of the design with the arming latch of
attempt 2 above still took one edge in a single step (82.7 us).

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
