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

At ss with 1.95 V (0 C and 70 C) the start-up bench sees one tck edge and then
tck stays high for the rest of the run. The ramp is held at 0 V and busy has
returned high, but cmp stays at 1.93 V. The second stage's footer pfet has its
gate on cmp and its source about 0.3 V below it, so it is deep in super-cutoff
and the fall of cmp is left to a leakage of a few fA into several fF. The
comparator needs a reset path that does not rely on the footer's leakage while
tck is high.

## Power-up pulse at 70 C (open)

At 70 C and 1.4 V (tt and ff) and ff, 1.95 V, 70 C, tck follows VDD up to about
0.4 to 0.6 V during the 1 ms supply ramp, which counts as a runt. Below the
standard pfet's threshold the first stage cannot pull busy up against the lvt
pull-down leakage, so busy stays low and the low-threshold second stage drives
cmp with VDD. A larger hold capacitance on busy (1 um x 4 um pfet gate) cured
tt, 70 C, 1.4 V in a block run but not ff, 70 C, 1.4 V, and a capacitance on
cmp did not help either. The fix needs an active power-up hold, for example a
latch set by busy that keeps tck low until the comparator has settled once.

## Restorer double edge at tt, 0 C, 1.95 V (open)

The start-up run at tt, 0 C, 1.95 V shows two tck pulses 29 to 68 us wide
among the normal 53 ms pulses. cmp rises slowly to about 0.83 V, the starved
front leaves s1 near the second stage's trip for tens of microseconds, and the
kick of the ramp reset sends the second stage back once. The run used steps of
up to 68 us through the event. With trtol = 1 the same run shows eight clean
pulses, and with method = gear it still shows the double edge, so it is not
yet known whether the edge is the circuit's or the integrator's.
