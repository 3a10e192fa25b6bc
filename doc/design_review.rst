Design review
=============

The plan was reviewed before any circuit was designed, for ordinary operation,
for limits and mode changes, and for budgets. The reviews worked concrete cases
with figures from the kit's model files and ran no simulation. A second reading
of the plan added case 11. The table keeps each case that held for the plan,
its fix, and the test or run that covers it now. A run marked *run* names its
figure, which comes from the schematic. A case marked *pending* waits for a
part that is not built yet and stands in signoff/pending.

Runs named below:

* tolerance: ``make tolerance`` (whole circuit, own row)
* isrc and restorer block runs: ``make blocks``
* enable and ramps: ``make enable`` and ``make ramps``
* signoff benches: ``signoff run signoff/fossa_tick.toml`` (osc, supply,
  startup, leak, spread, jitter)

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice's default gmin, abstol and chgtol are the size of the signals.
       gmin across the ramp's junctions adds picoamps against the charging
       current, so the frequency reads high at tt, and at ss the ramp can
       settle below VH.
     - Blocks freq_corners, start-up at ss and the model.
     - gmin, abstol and chgtol at most 1e-16 S, 1e-16 A and 1e-18 C in
       ``[spice] options``.
     - *Run*, tolerance at tt and ss (1.4 V, 0 C), codes 0 and 7: the largest
       move when one tolerance is cut by 10 is -0.90 % (ss, code 0), under
       the 1 % bound.
   * - 2
     - The charging current depends on VDD - V, so a current that is flat
       over the ramp cannot track a window that grows with VDD.
     - Blocks supply.
     - The current is allowed to fall across the ramp, and its stack mixes
       short and long devices so that it rises with VDD.
     - *Run*, isrc block run at tt: ramp-only frequency +20.6 % at 1.4 V and
       -4.8 % at 1.95 V against 1.8 V. Supply bench: 17.78 % at tt.
       Still open, on the pending list.
   * - 3
     - A front starved by one long device carries microamps through the slow
       crossing, about 1 nC per edge.
     - Blocks power.
     - Front starved by a native nfet at Vgs = 0 and an lvt pfet with its gate
       on its source, then a regenerative stage and a buffer.
     - *Run*, restorer block run driven by a dls_schmitt, each on its own
       supply: the larger edge takes 7.44 pC at tt (55 pC budget), 84.1 pC at
       ss and 1.74 pC at ff.
   * - 4
     - The reset switch leaks into the ramp near 0 V and junctions draw out
       near VH, so an unsigned leak figure can miss the worst case.
     - Blocks reset_leak and adds model error.
     - Leak kept signed, the bench prints the largest magnitude of either
       sign.
     - *Run*, leak bench at ff: 0.140 % of the charging current (2.02 pA).
       pytest cases with an inflow, an outflow and a swapped sign.
   * - 5
     - A model that takes C(code) at nominal is 13 to 14 % off at the cap
       corners.
     - Blocks model at ss and ff.
     - Cramp is taken at each corner from the netlist with its parasitics.
     - *Pending*, model bench. The spread bench already measures Cramp from
       the netlist (1.032 pF at tt, code 4).
   * - 6
     - At power-up cmp can pass the restorer's upper trip while the first
       comparator stage settles, which gives a runt.
     - Blocks startup_runts.
     - A defined power-up state (busy held high by a gate capacitance to
       vdd), runts counted from t = 0.
     - *Run*, start-up bench at 12 points: no power-up runt at 0 C, but tck
       follows VDD to 0.4 to 0.6 V during the ramp at tt and ff, 70 C, 1.4 V
       and ff, 70 C, 1.95 V. Ramps at tt (10 us and 10 ms): 0 runts. Three
       recorded attempts did not close it (doc/failures.md). Still open, on
       the pending list.
   * - 7
     - en falling during tup empties the ramp under a half-switched
       comparator and can give a short tck pulse.
     - Blocks the no-runt rule.
     - The enable latch in reset_sw clears only while en is low and tck is
       high, so ens falls only during a pulse. ens may rise at any time and
       powers up low. A falling en can give one more full tick.
     - *Run*, enable bench at tt, 27 C: 11 points across tup, mid-ramp,
       mid-pulse and just before VH, 0 runts, restart within 0.95 periods.
       At ss the reference run shows a double tck edge (see
       doc/failures.md), so no point was run there. Listed as open.
   * - 8
     - With C = Cu (6 + code) the frequency steps are 8 to 17 %, so a part
       between two code windows keeps up to 8 % after trim.
     - Blocks a datasheet target.
     - The residual per code and per mismatch sample goes in the datasheet,
       stated plainly.
     - *Pending*, model trim sweep and the own 8-code trim row.
   * - 9
     - The plan's crossing list missed ff at 1.4 V and 70 C, where the DLS
       gates have the least level margin.
     - Corners could not be closed.
     - ff, 1.4 V, 70 C added to the crossings.
     - *Run* only through the start-up bench (one power-up runt there). The
       block crossings are pending.
   * - 10
     - A transient with no maximum step crawls at sub-hertz.
     - CI time.
     - Every transient sets its maximum step.
     - *Run*, ``.ci/run`` prints its wall time. A whole ``signoff run``
       took 10 min 48 s on this machine.
   * - 11
     - en falling about 0.5 ms before the ramp reaches VH, while the busy
       latch is still open: ens is half way down when busy closes the latch,
       rst rises during tup, and tck can rise and fall after less than half
       its high time.
     - Blocks the no-runt rule.
     - As case 7: ens can fall only while tck is high.
     - *Run*, enable bench point before_vh at tt: 0 runts, one extra tick,
       held, restart in 0.93 periods.
