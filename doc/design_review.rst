Design review
=============

The plan was reviewed twice by reviews that had no part in it: once before
any circuit was designed, and once after the first cut had run. Each review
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
     - Front starved by a native nfet at Vgs = 0 and an lvt pfet with its gate
       on its source, then a regenerative stage, and a comparator that
       regenerates busy before it enters the restorer's window.
     - *Run*, own row charge, the restorer driven by a dls_schmitt at tt:
       4.07 pC a rising edge, 2.62 pC a falling edge, 18.9 pJ a cycle
       (schematic). CI power at tt: 0.177 nW on the schematic, 0.437 nW on the
       extracted leaves (52 pJ a cycle against the 30 pJ target, which no row
       judges; open in the design failures and stated in the datasheet).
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
