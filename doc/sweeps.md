# Sweeps on the extracted layout

These are the long sweeps that CI does not run: the trim table, start-up from
slow supply ramps, the lowest supply that still ticks, and frequency points
over supply and temperature. Every figure here is from the extracted layout:
`signoff sim` extracts each leaf (dls_isrc, ramp_bank, dls_schmitt, restorer,
power_hold, reset_sw) from build/gds with Magic and checks it against its
schematic with netgen, and the top-level wiring is the lumped loads of
fossa_wires in ip/fossa_tick.sp. signoff prints such rows as "met on the
schematic", because the level above the leaves is that netlist. The load
buffer, sky130_fd_sc_hd__buf_2, is the kit's schematic.

All runs use benches/drawn.toml, ngspice 45 with one thread, the `[spice]
options` of that file (gmin=1e-16 abstol=1e-16 chgtol=1e-18 reltol=1e-4), the
kit's models at the corner's process, res and cap, and trim code 4 (trim2
high) unless a section says otherwise. The layouts are build/gds as
`make gds` drew it from the current layout/draw.py. `-j` only sets how many
runs go at once, and each run is one ngspice process, so the figures do not
depend on it. Each run below was made once with the command given; the
commands that split one set of corners into parts were run again as a whole,
with the same figures to the last printed digit, and the whole runs are the
ones named here.

The corners:

| Corner | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.4 V | 0 C | high |
| ff | ff | 1.95 V | 70 C | low |

The supply and temperature points keep the process, res and cap of their
corner and change one of VDD or temperature (names such as tt_v14 for 1.4 V
and ss_t35 for 35 C, defined in benches/drawn.toml).

## Trim table

Run: `signoff sim benches/drawn.toml trim --corner tt,ss,ff -j 3 --out build/drawn/trim`
(bench benches/trim.sp, post `python3 -m fossa.own trim`), extracted layout.

Each code runs from t = 0 for six pulses, and the frequency is taken over the
whole periods after the first pulse with every tck edge resolved by at least
five samples. Every code ran with the step capped at 0.2 ms, so no edge was
stepped across, and no code gave a runt.

Frequency in Hz:

| Code | trim2..0 | tt | ss | ff |
|---|---|---|---|---|
| 0 | 000 | 13.424 | 1.2541 | 192.84 |
| 1 | 001 | 11.228 | 1.0497 | 160.32 |
| 2 | 010 | 10.049 | 0.93609 | 143.81 |
| 3 | 011 | 8.8311 | 0.82288 | 125.85 |
| 4 | 100 | 8.3867 | 0.77636 | 120.56 |
| 5 | 101 | 7.4865 | 0.69400 | 107.08 |
| 6 | 110 | 6.9796 | 0.64548 | 100.02 |
| 7 | 111 | 6.3785 | 0.59035 | 91.048 |

Step from each code to the next, as f(code) / f(code + 1) - 1, in %:

| Step | tt | ss | ff |
|---|---|---|---|
| 0 to 1 | 19.56 | 19.48 | 20.28 |
| 1 to 2 | 11.73 | 12.13 | 11.48 |
| 2 to 3 | 13.79 | 13.76 | 14.27 |
| 3 to 4 | 5.30 | 5.99 | 4.39 |
| 4 to 5 | 12.02 | 11.87 | 12.59 |
| 5 to 6 | 7.26 | 7.52 | 7.06 |
| 6 to 7 | 9.43 | 9.34 | 9.85 |
| trim.monotonic | 1 | 1 | 1 |
| trim.runts | 0 | 0 | 0 |

The table is monotonic at all three corners. Code 0 runs 2.105, 2.124 and
2.118 times faster than code 7 at tt, ss and ff, against 13/6 = 2.167 for
C = Cu (6 + code). The steps are uneven in the same pattern as on the
schematic (see "Second cut: own benches" in the design failures), because
each closed trim switch adds its channel capacitance to the ramp. The smallest
step is 3 to 4, 4.39 % at ff. Code 4 gives 8.3867 Hz at tt, the extracted
figure in the results table of the fossa-tick overview (section Results).

## Start-up from slow supply ramps

Runs, extracted layout, trim code 4, en tied to the supply through 10 kOhm:

- R1: `signoff sim benches/drawn.toml ramps -j 2 --out build/drawn/ramps`
  (bench benches/ramps.sp, tramp 10 ms and 100 ms from the rows, at tt, ss
  and ff)
- R2: `signoff sim benches/drawn.toml slowramp -j 2 --out build/drawn/slowramp`
  (bench benches/slowramp.sp, tramp 100 ms, 1 s and 10 s from the rows, at tt,
  ss and ff)
- R3: `signoff sim benches/drawn.toml slowramp --corner ff --at tramp=12m,15m,17m,20m,30m,50m -j 3 --out build/drawn/steps_ff`
- R4: `signoff sim benches/drawn.toml slowramp --corner tt --at tramp=200m,300m,500m -j 3 --out build/drawn/steps_tt`
- R5: `signoff sim benches/drawn.toml slowramp --corner ss --at tramp=2,5 -j 2 --out build/drawn/steps_ss`
- R6: `signoff sim benches/drawn.toml ramps --corner ff --at tramp=1 -j 1 --out build/drawn/ramps_ff_1s`
  (the ramps bench on a 1 s ramp, to show why the slowramp bench exists)

Both benches ramp vdd and the buffer's supply in a straight line from 0 V to
the corner's VDD in tramp, and both use the post `python3 -m fossa.power
ramps`, which judges against the final VDD:

- runts: tck excursions above 10 % of the final VDD that miss 90 % of it or
  last under half the steady high time, from t = 0;
- periods: the first rising edge after the supply has settled whose pulse
  reaches 90 % of the final VDD, in steady periods after the settling;
- pulse_vdd_pct: the supply, as a share of its final value, at the start of
  the first tck excursion above 10 % of the final VDD.

The ramps bench lengthens its run until seven tck edges have passed. On a
slow ramp they pass while the supply is still rising: in R6 its last run
ended at 0.75 s with the supply at 1.4625 V, and the post refused the record
("supply ends at 1.4625 V, the corner's is 1.95 V"). The
slowramp bench therefore runs once from t = 0 up to six tck pulses after the
ramp's end, integrates with Gear, and caps the step at 0.5 ms or 1/200 of the
ramp. Both benches ran the 100 ms ramp at every corner and agree: first edge
158.50 and 158.43 ms after the ramp at tt, 1625.75 and 1625.74 ms at ss,
7.2011 and 7.1896 ms at ff, and the first excursion at 41.17 % of VDD at ff
in both.

The ramps tried were 10 ms, 100 ms, 1 s and 10 s at every corner, then steps
between the last ramp without a runt and the first with one at each corner.
"After the ramp" means that the first tck excursion began once the supply had
settled.

| Corner | tramp | Run | runts | periods | First full edge after the ramp | pulse_vdd_pct | First excursion begins at |
|---|---|---|---|---|---|---|---|
| tt | 10 ms | R1 | 0 | 1.353 | 161.3 ms | 100 | after the ramp |
| tt | 100 ms | R1 | 0 | 1.329 | 158.5 ms | 100 | after the ramp |
| tt | 200 ms | R4 | 0 | 1.317 | 157.0 ms | 100 | after the ramp |
| tt | 300 ms | R4 | 1 | 0.430 | 51.30 ms | 79.00 | 1.422 V |
| tt | 500 ms | R4 | 2 | 0.325 | 38.78 ms | 61.59 | 1.109 V |
| tt | 1 s | R2 | 4 | 0.617 | 73.57 ms | 48.38 | 0.871 V |
| tt | 10 s | R2 | 44 | 0.896 | 106.8 ms | 33.96 | 0.611 V |
| ss | 10 ms | R1 | 0 | 1.266 | 1630.0 ms | 100 | after the ramp |
| ss | 100 ms | R1 | 0 | 1.262 | 1625.8 ms | 100 | after the ramp |
| ss | 1 s | R2 | 0 | 1.244 | 1601.8 ms | 100 | after the ramp |
| ss | 2 s | R5 | 0 | 0.240 | 309.4 ms | 100 | after the ramp |
| ss | 5 s | R5 | 1 | 0.942 | 1213 ms | 73.52 | 1.029 V |
| ss | 10 s | R2 | 3 | 0.837 | 1078.0 ms | 59.54 | 0.834 V |
| ff | 10 ms | R1 | 0 | 1.391 | 11.54 ms | 100 | after the ramp |
| ff | 12 ms | R3 | 0 | 1.385 | 11.49 ms | 100 | after the ramp |
| ff | 15 ms | R3 | 0 | 1.376 | 11.41 ms | 100 | after the ramp |
| ff | 17 ms | R3 | 0 | 1.370 | 11.36 ms | 100 | after the ramp |
| ff | 20 ms | R3 | 1 | 0.503 | 4.176 ms | 81.05 | 1.580 V |
| ff | 30 ms | R3 | 1 | 0.614 | 5.089 ms | 63.55 | 1.239 V |
| ff | 50 ms | R3 | 3 | 0.959 | 7.954 ms | 50.79 | 0.990 V |
| ff | 100 ms | R1 | 6 | 0.868 | 7.201 ms | 41.17 | 0.803 V |
| ff | 1 s | R2 | 67 | 0.183 | 1.522 ms | 29.33 | 0.572 V |
| ff | 10 s | R2 | 681 | 0.178 | 1.480 ms | 24.43 | 0.476 V |

The slowest ramp after which start-up has no runt at tt, ss and ff is 17 ms
of those run, and ff sets it: 17 ms passes there and 20 ms gives one runt.
The 17 ms ramp was run at ff only; tt and ss pass on the 10 ms and 100 ms
ramps on both sides of it. At tt the slowest ramp without a runt is 200 ms
(300 ms gives one), and at ss 2 s (5 s gives one). On every ramp run, the
first full-swing edge after the supply settles comes within 1.4 periods,
under the 2 periods of the start-up row.

Every runt counted on these ramps is a tick during the ramp: a pulse that
starts once the timer runs at the supply of that moment and rises to that
supply, so it misses 90 % of the final VDD. Read from each record, every
excursion before the supply settles peaks at 101.1 % to 105 % of the supply
at its moment, the narrowest lasts 0.62 of the steady high time (tt, 10 s),
and none is a partial swing. What sets the limit is the power-up hold. The
records keep only vdd and tck, so its release is not seen directly; by its
design (design failures, "Power-up hold released on a timer") it releases
when the slew current of its 0.5 pF gate capacitor from vdd has decayed below
a copy of the cell's current, and a slow ramp never gives much slew current,
so the hold lets go at a low supply where the timer already works. A slower
ramp gives a lower first excursion: at ff 1.580, 1.239, 0.990 and 0.803 V on
20, 30, 50 and 100 ms, 0.572 V on 1 s and 0.476 V on 10 s. The first tick
comes sooner after t = 0 on the 20 ms ramp (16.2 ms) than on the 17 ms ramp
(28.4 ms), which fits a release that the slope, not the level, decides. A
hold that must keep tck low up to 90 % of VDD on slower ramps needs to sense
the supply's level.

Before its first excursion, tck stays under 10 % of VDD on every ramp run.
The highest level, taken up to 1 ms before the first excursion, is 75.4 mV
(5.4 % of VDD) at ss on the 10 ms ramp, reached at a supply of 0.343 V; then
43.8 mV at ss on the 100 ms ramp, 28.9 mV at tt on the 10 ms ramp, and
3.2 mV or less at ff.

### The supply level below which tck is held

(a) On the slowest ramp that every corner covers, 17 ms (ff, R3; tt and ss
on the 10 ms and 100 ms ramps, R1), the power-up hold keeps tck low for the
whole ramp: the first tck excursion begins after the supply has settled, so
pulse_vdd_pct is 100 % and tck stays under 10 % of VDD at every supply up to
the final 1.8, 1.4 and 1.95 V. The same holds at tt up to the 200 ms ramp and
at ss up to the 2 s ramp. On slower ramps the level falls with the ramp rate,
as the table gives: at ff from 1.580 V (81.0 %) on 20 ms to 0.476 V (24.4 %)
on 10 s; at tt from 1.422 V (79.0 %) on 300 ms to 0.611 V (34.0 %) on 10 s;
at ss 1.029 V (73.5 %) on 5 s and 0.834 V (59.5 %) on 10 s.

(b) The lowest steady VDD at which the timer still ticks full swing at tt,
27 C is 0.5 V of those run (1.3 V down to 0.5 V in 0.1 V steps, then 0.45
and 0.4 V). At 0.45 V and 0.4 V the power-up hold keeps tck low.

Run L1, extracted layout, osc bench (benches/osc.sp, post `python3 -m fossa.post osc`):
`signoff sim benches/drawn.toml osc --corner tt_v13,tt_v12,tt_v11,tt_v10,tt_v09,tt_v08,tt_v07,tt_v06,tt_v05,tt_v045,tt_v04 -j 3 --out build/drawn/lowvdd`

| VDD | Frequency | Swing | tck rise, 10 to 90 % | tck fall, 90 to 10 % | Power, buffer apart |
|---|---|---|---|---|---|
| 1.3 V | 8.2845 Hz | 100 % | 1.84 ns | 2.37 ns | 0.0794 nW |
| 1.2 V | 8.2629 Hz | 100 % | 2.72 ns | 3.48 ns | 0.0628 nW |
| 1.1 V | 8.2431 Hz | 100 % | 4.78 ns | 4.80 ns | 0.0503 nW |
| 1.0 V | 8.2252 Hz | 100 % | 11.3 ns | 6.12 ns | 0.0406 nW |
| 0.9 V | 8.2097 Hz | 100 % | 38.7 ns | 8.13 ns | 0.0334 nW |
| 0.8 V | 8.1835 Hz | 100 % | 170 ns | 24.6 ns | 0.0276 nW |
| 0.7 V | 7.1740 Hz | 100 % | 761 ns | 109 ns | 0.0202 nW |
| 0.6 V | 2.9137 Hz | 99.999 % | 3.78 us | 569 ns | 0.00781 nW |
| 0.5 V | 0.78104 Hz | 99.994 % | 27.3 us | 4.43 us | 0.00297 nW |
| 0.45 V | no pulse in 40 s | - | - | - | - |
| 0.4 V | no pulse in 40 s | - | - | - | - |

At 0.45 V and 0.4 V each run reached the deck's 40 s limit with tck under
4 nV and 13 nV and busy at the rail, and the osc post gives no figure ("0
whole periods"). The osc record keeps neither hold nor the ramp node, so each
was run again outside signoff for 10 s from a copy of its deck in
build/drawn/lowvdd that also saves hold, the ramp node, rst, cmp and bias,
with signoff's start-up file (SPICE_USERINIT_DIR set to the run's spice
folder). hold stays at VDD from 10 ms on, rst stays at VDD, the ramp stays
within 2 uV of vss and bias settles at 44 mV (0.45 V) and 22 mV (0.4 V): the
power-up hold never releases, so tck is held low on a steady supply of 0.45 V
or less. Frequency stays within 2.5 % of its 1.8 V value (8.3868 Hz, P1) down to
0.8 V, and the edges meet the specification's 50 ns down to 0.9 V.

## Frequency over supply and temperature

Runs, extracted layout, osc bench (benches/osc.sp, post `python3 -m fossa.post osc`):

- P1: `signoff sim benches/drawn.toml osc --corner tt,tt_v14,tt_v16,tt_v195,tt_t0,tt_t35,tt_t70,ss,ss_v16,ss_v18,ss_v195,ss_t35,ss_t70,ff,ff_v14,ff_v16,ff_v18,ff_t0,ff_t35 -j 3 --out build/drawn/points`
- S1: `signoff sim benches/drawn.toml supply --corner tt,ss,ff -j 2 --out build/drawn/supply`
  (bench benches/supply.sp, post `python3 -m fossa.post supply`: the supply
  stepped 1.4, 1.5, ..., 1.95 V at the corner's temperature, each level's
  frequency in the post's log)

The osc post takes the frequency over the periods after the settling pulse
and refuses any run in which a tck edge has fewer than five samples between
10 and 90 %. The supply post times each half-VDD crossing within 1e-4 of a
period instead.

Over supply, at the corner's temperature, frequency in Hz:

| VDD | tt, 27 C | ss, 0 C | ff, 70 C |
|---|---|---|---|
| 1.4 V | 8.3068 (P1) | 0.77641 (P1) | 119.17 (P1) |
| 1.5 V | 8.3272 (S1) | 0.77969 (S1) | 119.39 (S1) |
| 1.6 V | 8.3451 (P1) | 0.78331 (P1) | 119.60 (P1) |
| 1.7 V | 8.3636 (S1) | 0.78858 (S1) | 119.82 (S1) |
| 1.8 V | 8.3868 (P1) | missing in P1; 0.79962 (S1) | 120.04 (P1) |
| 1.9 V | 8.4235 (S1) | 0.82639 (S1) | 120.36 (S1) |
| 1.95 V | 8.4520 (P1) | 0.85153 (P1) | 120.57 (P1) |
| supply.change_pct (S1) | 0.955 | 6.49 | 0.732 |

Over temperature, at 1.8 V, frequency in Hz:

| Temperature | tt | ss | ff |
|---|---|---|---|
| 0 C | 1.6714 (P1) | missing in P1; 0.79962 (S1) | 3.5756 (P1) |
| 27 C | 8.3868 (P1) | not run | not run |
| 35 C | 12.796 (P1) | 6.5416 (P1) | 25.628 (P1) |
| 70 C | 63.500 (P1) | 34.117 (P1) | 120.04 (P1) |

Where P1 and S1 both measured a point (1.4, 1.6 and 1.95 V at every corner,
1.8 V at tt and ff), they agree within 0.01 %. tck swings 100 % of VDD at
every point that P1 measured.

The ss point at 1.8 V, 0 C (corner ss_v18, which is also the ss point at 0 C
of the temperature table) has no osc figure: in all three tries of the osc
deck, with the step capped at 0.5, 0.35 and 0.25 ms, one rising tck edge was
taken in a single step (0 samples inside, at 5.378, 2.877 and 4.128 s), so the
deck gave up and the post found 1 whole period where it needs 3. The supply
bench times crossings instead of resolving edges and gives 0.79962 Hz there,
which also matches the two whole periods that the first try of the osc deck
completed (pulses ending at 1.62978, 2.88041 and 4.13104 s, 1.25063 s apart,
0.79960 Hz). The figure in the tables is therefore from S1, not from the osc
bench.

Power from vsup, buffer apart, in nW, from P1:

| Point | tt | ss | ff |
|---|---|---|---|
| 1.4 V | 0.103 | 0.209 | 1.65 |
| 1.6 V | 0.198 | 0.649 | 2.16 |
| 1.8 V | 0.438 | missing | 3.01 |
| 1.95 V | 0.801 | 3.49 | 4.10 |
| 0 C, 1.8 V | 0.318 | missing | 0.388 |
| 35 C, 1.8 V | 0.511 | 1.55 | 0.881 |
| 70 C, 1.8 V | 1.36 | 2.24 | 3.01 |

## What the waveforms show

- tck dips to between -14 and -38 mV at the start of each rising edge and
  overshoots the supply by 1.1 to 1.6 % (1.822 V at tt, 1.415 V at ss,
  1.982 V at ff) at the start of each falling edge, for well under a
  nanosecond, as the output stage's gates move. It is the same in the osc runs
  with Gear and in the ramps bench's trapezoidal runs, so it is coupling
  through the output stage, not integration error.
- At ss the charge of a cycle grows fast with the supply: 193 pC at 1.4 V
  (0.209 nW at 0.776 Hz) and 2.1 nC at 1.95 V (3.49 nW at 0.852 Hz), while the
  median sample of the current while tck is low is 2.1 and 23.9 pA.
  Integrated over the records of P1, 98 to 99 % of it flows while busy is
  below half VDD, so it is the slow busy crossing through the restorer's
  front at ss, which the design failures leave open under "Restorer front at
  ss and sf (open)"; here it grows with VDD. No row judges power away from
  tt.
- busy does not fall to vss at the hot points: its lowest level is 0.435 V at
  tt, 70 C, 0.947 V at ff, 1.8 V and 1.089 V at ff, 1.95 V, against 0.12 V at
  tt, 27 C. In the records tck rises while busy is still at 0.49 V (tt, 70 C)
  and 1.14 V (ff) against 0.16 V at tt, 27 C, so the restorer trips higher on
  busy when hot, and tck then empties the ramp and busy returns. tck still
  swings 100 % at every one of these points.
- The ss frequency rises 9.7 % from 1.4 to 1.95 V, 6.5 % against the 1.8 V
  value (S1), most of it above 1.8 V (0.79962 to 0.85153 Hz). tt and ff stay
  within 1 %. The supply row is judged at tt only.
- On slow ramps the ticks during the ramp are clean full-swing pulses at the
  supply of their moment; the first periods at a low supply are longer (tt,
  10 s ramp: 0.242, 0.171 and 0.142 s from 0.611 V, against 0.119 s at 1.8 V).

## Not run, or not finished

- Ramps between 17 and 20 ms at ff, between 200 and 300 ms at tt and between
  2 and 5 s at ss were not run, and no ramp slower than 10 s was run.
- The ss point at 1.8 V, 0 C on the osc bench: refused, see above; the tables
  give the supply bench's figure in its place.
- The ss and ff points at 27 C were not run; the temperature table has 0, 35
  and 70 C at every corner and 27 C at tt.
- Steady supplies between 0.45 and 0.5 V at tt, and any steady supply under
  1.4 V at ss or ff, were not run.
