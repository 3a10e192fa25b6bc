Design review
=============

The plan was reviewed three times by reviews that had no part in it: once before
any circuit was designed, once after the first cut had run, and once after the
timer was drawn. Each review
worked concrete cases with figures from the kit's models and, in the second
round, from the first cut's measured figures. The table keeps every case that
held, its fix and the test or run that covers it now in the rebuilt timer. A
run marked *run* names its figure and says whether it comes from the
schematic or from the extracted layout. A case marked *pending* waits for a
part that is not built yet and stands in signoff/pending.

Runs named below:

* CI: ``signoff run signoff/fossa_tick.toml`` (osc, supply, startup, leak,
  spread, jitter), on the extracted leaves with the core's extracted routing
  loads, and ``signoff sim`` of the same benches on the schematic
* sizing: ``make sizing`` (cell tables at 29 process, supply and temperature
  points)
* own rows: ``signoff sim benches/own.toml BENCH`` (``make own``), on the
  schematic, at the locked corners and the crossings
* core: ``signoff run signoff/fossa_core.toml`` (DRC, LVS and extraction of
  every cell and of the drawn core)

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice's default gmin, abstol and chgtol are the size of the signals,
       so gmin across the ramp's junctions adds picoamps and at ss the ramp
       can settle below VH.
     - Blocks freq_corners, start-up at ss and the model.
     - gmin, abstol and chgtol at most 1e-16 S, 1e-16 A and 1e-18 C in every
       configuration.
     - *Run*, own row tolerance, codes 0 and 7, each tolerance cut by 10:
       largest move 0.009 % at tt and 0.062 % at ss, 1.4 V, 0 C (schematic),
       under the 1 % bound, and at most 0.063 % at all nine corners of
       benches/own.toml once every edge was resolved (schematic).
   * - 2
     - A current that is flat over the ramp cannot track a window that grows
       with VDD.
     - Blocks supply.
     - The window no longer grows with VDD: VH is set by a ratio of copies of
       the cell's current to the input stack's subthreshold current, and the
       current is flat in VDD.
     - *Run*, CI supply at tt: 1.20 % (schematic), the stretch 5 % met.
   * - 3
     - A front starved by one long device carries microamps through the slow
       crossing.
     - Blocks power.
     - The front no longer crosses at all: the restorer is a latch whose set
       and reset branches are armed by a late copy of tck and which snaps busy
       to its rails (case 25). The starved front it replaces cost 24.4 pC a
       cycle at tt on the extracted leaves.
     - *Run*, energy: the restorer takes 1.35 pJ of 8.24 pJ a cycle at tt
       (extracted); CI power at tt: 0.0696 nW (extracted), energy_typ
       8.24 pJ.
   * - 4
     - The reset switch leaks into the ramp near 0 V and junctions draw out
       near VH, so an unsigned figure can miss the worst case.
     - Blocks reset_leak.
     - Leak kept signed; the bench prints the largest magnitude and the sign
       apart.
     - *Run*, CI leak at ff: 4.21 % (schematic), limit 10 %.
   * - 5
     - A model that takes C(code) at nominal is 13 to 14 % off at the cap
       corners.
     - Blocks model at ss and ff.
     - Cramp taken at each corner from the netlist with its parasitics.
     - *Run*, CI model bench: Cramp measured at each corner with every load
       of the ramp (1.153 pF at tt, 1.298 pF at ss, 1.020 pF at ff, code 4,
       extracted), model error 2.47, 1.69 and 3.21 % at 1.8 V.
   * - 6
     - At power-up cmp can pass the restorer's upper trip while the first
       stage settles.
     - Blocks startup_runts.
     - The power-up hold keeps tck low and the ramp empty until the
       comparator is alive; runts counted from t = 0.
     - *Run*, CI startup at its 12 points: 0 runts, first full edge within
       1.27 to 1.41 periods (extracted leaves).
   * - 7
     - en falling during tup empties the ramp under a half-switched
       comparator.
     - Blocks the no-runt rule.
     - The ens latch in reset_sw clears only while en is low and tck is high.
     - *Run*, own row enable at tt and ss, 0 C, ten points: 0 runts, every
       point held, restart within 1.0 period (schematic).
   * - 8
     - With C = Cu (6 + code) a part between two code windows keeps up to 8 %
       after trim.
     - Blocks a datasheet target.
     - The residual per code goes in the datasheet, stated plainly.
     - *Run*, own row trim: monotonic at every corner. The datasheet gives
       the residual of each code over 200 mismatch samples (largest 6.59 %,
       model on the extracted spread samples).
   * - 9
     - The crossing list missed ff at 1.4 V and 70 C.
     - Corners could not be closed.
     - ff, 1.4 V, 70 C added to the crossings.
     - *Run*, own benches at every crossing of benches/own.toml (schematic).
   * - 10
     - A transient with no maximum step crawls at sub-hertz.
     - CI time.
     - Every transient sets its maximum step, and the whole-circuit benches
       run once and pause on every tck edge.
     - *Run*, CI wall time printed by ``.ci/run``.
   * - 11
     - en falling just before VH, while a latch held by busy is still open,
       can cut a pulse short.
     - Blocks the no-runt rule.
     - As case 7.
     - *Run*, as case 7.
   * - 12
     - At ss, 1.95 V the first cut's second DLS stage could not switch: one
       tck edge, then a stall.
     - Breaks "never stalls" and the start-up rows.
     - The comparator was rebuilt. Both stages are starved by copies of the
       cell's current, and the sizing script prints every stage's switching
       ratio in both directions at every point.
     - *Run*, sizing: lowest ratio 10.7 (first stage falling, sf). CI startup
       at ss, 1.95 V, 0 and 70 C: 0 runts, first edge after 1.07 periods
       (schematic).
   * - 13
     - Below about 0.5 V at 70 C tck followed VDD to 0.4 to 0.6 V during the
       supply ramp.
     - Breaks startup_runts.
     - The power-up hold drives tck low from 0.2 V of supply up, and the
       restorer's output is clamped while hold is high.
     - *Run*, CI startup_runts: 0 at the 12 points (extracted leaves). Own
       row ramps, 10 us and 10 ms at tt, ss, ff and ff at 1.4 V, 70 C: 0 runts,
       the first pulse at 100 % of VDD (schematic).
   * - 14
     - The first cut's current cell mirrored a Vgs = 0 reference; nothing in
       it was stacked or in super-cutoff.
     - Breaks the specification's description of the cell.
     - Four native nfets with their gates on vss sit on foot diodes, so Vgs =
       -V(nbias), about -0.16 V, set by the stack.
     - *Run*, own row isrc: the natives' Vgs at every corner of
       benches/own.toml; sizing prints it at 29 points (-0.156 to -0.176 V).
   * - 15
     - A saturated output alone cannot flatten the period when VH grows with
       VDD.
     - Breaks supply.
     - The window that is flat in VDD (case 2); the output copy stays
       saturated with 1 V to spare.
     - *Run*, sizing: -1.6 % and +1.2 % at 1.4 and 1.95 V at tt (period
       integral); CI supply 1.20 % (schematic).
   * - 16
     - The first cut's span (a = 75, b = 109) left no margin to the band.
     - Breaks freq_corners and startup_freq.
     - The cell was chosen by its span from the cell tables: a = 11.1 and
       b = 14.7 for the native stack against 207.6 and 135.0 for the first
       cut's lvt pfet output.
     - *Run*, sizing span table; CI osc at ss 0.839 Hz and ff 133.5 Hz
       (schematic).
   * - 17
     - A hold released on a level lets the timer tick during slow supply
       ramps.
     - Breaks the no-runt rule on slow ramps.
     - The hold follows the supply's slew through a capacitor from vdd and
       releases only once the slew current has decayed.
     - *Run*, own row ramps (10 us and 10 ms): 0 runts and the first pulse at
       the full supply at every point run, up to 1.28 periods after the ramp
       (schematic).
   * - 18
     - 20 pC per restorer edge is 0.72 nW at 10 Hz.
     - Budget only.
     - 30 pJ per cycle at tt, 7 pC per edge, 5 pW for the hold.
     - *Run*, own row charge at tt: 4.07 and 2.62 pC per edge, 18.9 pJ a
       cycle, 1.99 pW for the hold (schematic); the extracted leaves take
       52 pJ a cycle, which no row judges (open in the design failures).
   * - 19
     - A hold latched released survives a supply dip.
     - Breaks the no-runt rule on a dip.
     - A stored copy of the supply (mem) and a dip sense set the hold again
       when vdd falls a threshold under it.
     - *Run*, own row dip (1.4 V to 0.4 V for 100 us) at tt and ff, 1.4 V,
       70 C: 0 runts, tck at most 0.42 % of VDD during the dip, first full
       edge 1.19 and 1.22 periods after the supply returns (schematic).
   * - 20
     - The first cut emptied the ramp in 5 ns and pulled busy to -0.2 V.
     - Risk to the first stage.
     - The reset devices are W = 0.42, which empty 1 pF from 0.35 V in 75 to
       121 ns and inject about 2 mV.
     - *Run*, CI osc busy_min_v: 0.075 V at tt, -0.030 V at ss, 1.03 V at ff
       (schematic); reset_sw block row on the extracted cell.
   * - 21
     - At ss one rising edge was taken in a single 1.9 us step and printed as
       1502.6 ns.
     - edge_rise at ss was not measured.
     - The osc post fails any edge with fewer than 5 samples inside its 10 to
       90 % band, and the deck reruns with a smaller step cap.
     - *Run*, CI osc at every corner: every edge resolved; pytest cases for
       an edge taken in one step.
   * - 22
     - The supply bench kept every node of seven transients.
     - CI time and memory.
     - Every bench saves only what its post reads and frees each run.
     - *Run*, CI wall time.
   * - 23
     - The own runs templated their decks and called ngspice themselves.
     - CI time and code that repeats signoff.
     - Own rows and crossings run through ``signoff sim`` with
       benches/own.toml; the templating is retired.
     - *Run*, ``make own``.
   * - 24
     - The first cut's output was the pfet_01v8_lvt's own off current, not a
       copy of its reference.
     - Explains freq_corners at ss.
     - The mirror diode carries the whole reference at Vsg of 0.54 to 0.57 V,
       well inside conduction, and the ramp copies are identical units.
     - *Run*, own row isrc: reference, diode Vsg and output at every corner;
       dls_isrc block row: copy within 1.9 to 2.6 % of 2/8 (extracted).

Third round, after the drawn timer
----------------------------------

The plan beyond the specification (a cycle without crowbar current, the hard
macro) went to one more review, which read the plan and the netlists of the
drawn timer and ran no simulation (cases 25 to 28). Once the restorer was
rebuilt as a latch that snaps busy to its rails, a fresh review read the new
restorer and the comparator with their schematics at the corners and hunted
faults in ordinary operation, at the limits, on power-up, dips, supply steps
and en toggles (cases 30 to 34). That review read a first version of the
restorer, with a second keeper and two more buffer stages. Each of its cases
was run again on the restorer as drawn, and the figures below are from those
runs.

Runs named below, besides those of the first two rounds:

* energy: ``signoff sim benches/drawn.toml energy`` (``make energy``), one
  settled cycle with each leaf on its own supply, on the extracted leaves
* block: ``signoff run signoff/restorer.toml``, the restorer alone on its
  extracted layout with a weak busy-like input at tt, ss and ff
* step: the whole timer on the schematic with a supply step placed in the
  tck high time, a scratch deck run through ``signoff sim`` outside the
  project

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - busy returns at picoamps over the whole tck high time, and the old
       restorer's starved front conducted 2.8 nA through it, 1.74 pC a cycle.
     - Breaks the restorer's 0.5 pC budget at tt.
     - The restorer is a latch on s1 whose set and reset branches are armed
       by a late copy of tck, so no branch conducts while busy crawls. It
       snaps busy to vss before tck rises and to vdd once the return has
       tripped, and the comparator's second stage lets go of busy at once
       (xclr2).
     - *Run*, energy, restorer charge at the trip, over the high time and at
       the return (own rows restorer_charge_typ and restorer_charge); CI osc
       energy_typ and energy_corners.
   * - 26
     - The drawn top takes ip/fossa_tick.sp as its schematic, which holds six
       ideal capacitors for the wire loads, and ideal elements fail LVS.
     - Blocks the drawn top with seven pins.
     - The top's schematic becomes instances only and the loads move to a
       bench include that ``make routing`` rebuilds.
     - *Pending*: the drawn top with seven pins is not built yet
       (signoff/pending, drawn_top).
   * - 27
     - bias feeds the current cell's diodes, the comparator and the hold's
       replica, so a cut in the reference moves VH, the high time and the
       release kick.
     - A saving in the current cell can break a met row.
     - The reference is unchanged in this cut. The current per diode unit
       (an eighth of the diodes' current) is stated at each corner in the
       datasheet, and any change to the reference reruns the isrc rows,
       the sizing margins, VH, the high time and the start-up rows.
     - *Run*, own row isrc: diode current 11.8 pA at tt, 1.13 pA at ss,
       171 pA at ff (schematic), 1.48, 0.141 and 21.4 pA a diode unit.
   * - 28
     - The hold's leakage at ff is mostly its lvt output pfet, the same
       device that lifts hold at low VDD, and a weaker lift loses the start-up
       margin at ss.
     - The energy work can break the ramps rows.
     - The lift is stacked (two lvt pfets, each wider) and never weaker, and
       tck is held under 5 % of VDD on every ramp by the hold's capacitor to
       vdd and a clamp on tck in the reset switch.
     - *Run*, own rows ramps_peak at every corner of benches/own.toml and
       energy hold_pj at ff.
   * - 30
     - A supply that rises while tck is high ends the pulse early. In the
       first version of the restorer s1 was held high by its own capacitance
       only, lagged the supply, and opened the lvt up path into busy. With s1
       now held at vdd, the pulse is still cut short: the bias node lags a
       fast step, so the comparator's pull-up lifts busy faster for tens of
       microseconds. A step from 1.4 to 1.95 V with a 10 us edge at the trip
       gives a 29 us pulse at tt against 104 us at 1.4 V; 100 us into the
       pulse at ss, a 1 us edge gives 237 us against 1296 us.
     - Breaks the no-runt rule for fast supply steps during a tick. No locked
       row places a step there.
     - Partly fixed: an lvt keeper at Vgs = 0 holds s1 at vdd while tck is
       high, and the up path is a stacked pair. A high time that does not
       follow busy's return speed is not built.
     - *Run*, step at tt, 1.4 V and at ss (schematic). *Pending*
       (signoff/pending, supply_step).
   * - 31
     - The return was timed by leakage: with the comparator's input held
       above VH, s1 drooped and the lvt up path leaked into busy until the
       restorer returned and tripped again, 37 pulses in 190 ms at tt and
       269 in 16 ms at ff on the comparator's triangle. On the rebuilt
       restorer the same triangle gave 91 pulses at tt as the input fell
       through VL, because the comparator's second stage kept its
       regeneration path on after busy was snapped back.
     - Breaks the no-chatter rule and the comparator rows.
     - An lvt keeper holds s1 at vdd while tck is high; the up path is a
       stacked lvt pair of L = 1, under 1 nA into busy at ff; the
       comparator's second stage pulls cmp down at once when busy is snapped
       back (xclr2).
     - *Run*, own rows comparator_busy, comparator_cmp and comparator_tck at
       tt, ss and ff, 1.4, 1.8 and 1.95 V: one clean switch each way
       (schematic); block row restorer_once at tt, ss and ff (extracted).
   * - 32
     - The reset branch arms after a fixed delay, not when busy has reached
       its rail, so a busy driven stiffly (the block bench's 100 kOhm source)
       gives runts: 61 pulses of 28 ns in 200 us at tt.
     - Breaks the no-runt rule for the block and its only row.
     - The restorer's input is a DLS node, driven at picoamps to nanoamps,
       which the snaps always overcome. The block bench now drives it that
       way (100 pA up, 1 nA down, fading at the rails) and counts the
       pulses.
     - *Run*, block rows restorer_rise and restorer_once at tt, ss and ff
       (extracted).
   * - 33
     - On a 10 us supply ramp at ss, 0 C tck reached 0.145 V, 10.4 % of VDD,
       a runt by the project's rule.
     - Breaks ramps_runts at ss.
     - The hold carries a capacitor to vdd that lifts it before its lift
       conducts, and the reset switch clamps tck to vss while hold is high.
     - *Run*, own rows ramps_runts and ramps_peak at every corner of
       benches/own.toml (schematic).
   * - 34
     - At ss, 1.95 V, 0 C (a start-up point, not an energy corner) the first
       version of the restorer took 3.02 pC and the timer 38.0 pJ a cycle,
       from gate-induced drain leakage of pfets whose gates sit at vdd over a
       low drain.
     - Breaks the 30 pJ and 2 pC budgets at a corner that no energy row ran.
     - That corner joins the energy rows (ss_cold_high), and the rebuilt
       restorer has fewer such pfets.
     - *Run*, energy at ss_cold_high (own rows energy_corners and
       restorer_charge).
   * - 35
     - Documents said en low stops the timer at once, and omitted the tck
       high time's wiring model.
     - Misleads users.
     - en acts at the next tick; the high time names its wiring.
     - Datasheet Pins and Cycle, README Ports.
