# fossa-tick

fossa-tick is an always-on wake-up timer for SKY130. It is a relaxation
oscillator near 10 Hz that runs on a fraction of a nanowatt at 1.8 V, with an
enable pin, three capacitor-trim pins and one full-swing clock output, tck,
that drives a sky130_fd_sc_hd__buf_2 input.

A stacked DLS (dynamic leakage suppression) current cell sets the timer's
current. Four native nfets have their gates on vss and their sources on a
stack of foot diodes, so they sit in super-cutoff at a Vgs of about -0.16 V
that the stack itself sets. A pfet mirror copies a quarter of that picoamp
current into a MIM ramp capacitor. The comparator's two thresholds are set by
copies of the same current against a two-nfet input stack, so VH (about
0.3 V) moves little with process and not at all with VDD. When the ramp
reaches VH, the comparator regenerates, an output restorer snaps tck high,
and tck empties the ramp through the reset switch. busy then returns and tck
falls. A power-up hold keeps tck low and the ramp empty from t = 0 until the
comparator is alive, on slow supply ramps and on a supply dip.

```
                 vdd
                  |
            +-----------+  bias, nbias
            | dls_isrc  |-------------------+-----------------+
            +-----------+                   |                 |
                  | ramp                    v                 v
   trim0..2 -> ramp_bank --+--> dls_schmitt --busy--> restorer --+--> tck
                           |                            ^ hold   |
                           |          power_hold -------+        |
                           |              | hold                 |
                 en --> reset_sw <--------+-------- tck ---------+
                           |
                          vss
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | ground | substrate and return |
| en | input | CMOS level. Low takes effect at the next tick: a ramp that is charging when en falls still gives one tck pulse, up to one period later, and then the ramp is held empty and tck low. A tck pulse in flight completes |
| trim0, trim1, trim2 | input | static CMOS levels, binary weights 1, 2, 4 on C = Cu (6 + code) |
| tck | output | full-swing clock into one sky130_fd_sc_hd__buf_2 input |

`.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck` (ip/fossa_tick.sp) is
the drawn core, fossa_core, with its top-level wire loads.

## Results

The figures come from `signoff run signoff/fossa_tick.toml`, which simulates
every leaf from its extracted layout and the core's top-level wiring from its
extracted capacitance, with ngspice 45, the kit's models and the
`[spice] options` of the configuration, trim code 4 (trim2 high), and tck
loaded by a sky130_fd_sc_hd__buf_2 on its own supply. They are from the run
on the tree as committed with the latch restorer (SIGNOFF PASS, spec 15 of
15, faults 2 of 2). Rows that are not met yet stand in signoff/pending.

| Figure | Limit | Extracted leaves | Corner |
|---|---|---|---|
| Frequency | 5 to 20 Hz | 8.448 Hz | tt, 1.8 V, 27 C |
| Frequency at every corner | 0.2 to 2000 Hz | 0.7752 Hz, 121.4 Hz | ss, ff |
| Average power, buffer apart | at most 10 nW | 0.0696 nW | tt |
| Energy a cycle, buffer apart (own row) | at most 10 pJ at tt, 30 pJ at ss and ff | 8.238 pJ, 5.487 pJ, 10.80 pJ | tt, ss, ff |
| tck swing | at least 95 % | 100 % | tt, ss, ff |
| tck 10 to 90 % rise | at most 50 ns | 6.02 ns at worst | ss |
| tck 90 to 10 % fall | at most 50 ns | 1.43 ns at worst | ss |
| Frequency change, 1.4 to 1.95 V | within 15 %, stretch 5 % | 1.47 % | tt, 27 C |
| Start-up after a 1 ms supply ramp | within 2 periods | 1.38 to 1.63 periods | 12 points: tt, ss, ff at 1.4 and 1.95 V, 0 and 70 C |
| Steady frequency after start-up | 0.2 to 2000 Hz | 0.7752 to 121.4 Hz | the same 12 points |
| Runts from t = 0 | none | 0 | the same 12 points |
| Reset switch leakage | at most 10 % of the charging current | 4.21 % | ff, 1.95 V, 70 C |
| Mismatch, sigma over mean, 50 samples | at most 15 % | 4.74 % | tt |
| Cycle jitter estimate from .noise | at most 0.5 % rms (stretch) | 0.057 % | tt |
| Model against transistors | within 10 % | 1.54 % to 2.20 % | tt, ss, ff at 1.8 V |

On the schematic (`signoff sim signoff/fossa_tick.toml osc --schematic`) the
timer runs at 9.212 Hz, 0.8390 Hz and 133.8 Hz and takes 7.01 pJ, 4.72 pJ and
9.13 pJ a cycle at tt, ss and ff. The
energy per leaf, at every corner and crossing, is in the datasheet's Power
section, from the energy bench on the extracted leaves (`make energy`).

signoff reports the whole-timer rows "met on the schematic", because the
level above the leaves is the netlist ip/fossa_tick.sp, whose lumped wire
loads fossa.routing takes from the core's extraction. The core extracted as
a whole, leaves and wiring together, runs at 8.431 Hz at tt, 0.7729 Hz at ss
and 121.2 Hz at ff in `signoff run signoff/fossa_core.toml`, within 0.3 % of
the extracted leaves. The reset leakage, mismatch and jitter
benches instantiate the leaves directly, so their extracted figures are
judged on the layouts alone.

The jitter figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The drawn core as a whole (DRC, LVS and the extracted core
running free) is checked by `signoff run signoff/fossa_core.toml`, and each
drawn leaf by its own configuration in signoff/.

![The drawn core](doc/core.png)

The core is drawn by layout/draw.py, about 87 um by 128 um inside its grounded
substrate guard. The restorer sits at the upper left, above the ramp bank,
which is the 4 x 4 MIM array at the lower left, with
its 4-unit and 2-unit groups common-centroid and three dummies. The current
cell's mirror, native and foot stacks carry end dummies. The ramp runs on
metal 3 and 4.

The datasheet, doc/datasheet.md, gives the frequency error split before and
after trim, the trim table, power at each corner and supply end, start-up,
the inner nodes of one cycle and the area, each figure with its source and
run.

The model, fossa/model.py, computes the period as the ramp capacitance times
the integral of dV over the charging current plus the signed leakage, from V0
to VH, plus the comparator's delay tup and the tck high time thi. The model
bench (`python3 -m fossa.modelbench`, bench model of signoff/fossa_tick.toml)
measures every parameter on the extracted leaves at the corner: the current
cell against the ramp voltage at four supplies and four temperatures, VH and
VL from a slow up and down sweep, the ramp's capacitance and leakage at each
code, V0, tup and thi from the switching loop fed by an ideal current, and
the noise of the current cell and the comparator from .noise. It then runs
the whole timer at the same corner and prints the model's error.

## Set-up

You need ngspice, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`,
Python 3 with NumPy, gdstk and matplotlib, and the `signoff` command, which is
the project's sign-off tool. Then:

```
python3 -m pip install pytest numpy gdstk matplotlib
make test
```

`make test` runs the pytest tests, draws the core into build/gds and then runs
`signoff run` on every configuration in signoff/. The last line of each
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that rows of the pending list in signoff/pending still fail, and each of
them is printed with its reason.

fossa-tick has no synthesised logic. The enable latch, the power-up hold and
the trim switches are transistor circuits, so the specification's logic flow
and its logic fault do not apply.

## Targets

| Target | What it does |
|---|---|
| `make sim` | the timer at typical: frequency, power and edges |
| `make gds` | draws every leaf and the core into build/gds |
| `make core-png` | draws the core, then its picture doc/core.png |
| `make routing` | the core's top-level wire loads from its extraction, for ip/fossa_tick.sp |
| `make tables` | cell and device tables at 29 process, supply and temperature points |
| `make sizing` | the span of each candidate current cell, every switching ratio and the size rules |
| `make test` | pytest, then `signoff run` on every configuration |
| `make own` | the project's own rows through benches/own.toml (block runs, tolerance, enable, ramps, dip, trim) |
| `make sag` | the supply sag row through benches/own.toml, at every level and length at tt and ff |
| `make model` | the model bench at tt, ss and ff, with each corner's parameter file in build/model |
| `make mismatch` | 200 mismatch samples of the spread bench |
| `make sweeps` | the model's sweeps, error split and trim residuals into doc/model_sweeps.md, doc/trim_samples.csv and the plots |
| `make trim-drawn`, `ramps-drawn`, `points-drawn`, `lowvdd-drawn` | the long sweeps on the extracted layout through benches/drawn.toml (doc/sweeps.md) |
| `make energy` | the energy of a settled cycle on the extracted layout through benches/drawn.toml, at the locked corners, both supply ends at typical and the crossings |
| `make cycle` | one settled cycle of the inner nodes at tt, ss and ff, and doc/cycle.png |

Set `OWN_CORNERS=tt,ss,...` to run the own rows at chosen corners of
benches/own.toml, which also defines the crossings (ss at 1.95 V and 70 C, ff
at 1.4 V and 70 C, sf, fs, and the MIM corner opposite to the transistors).
Their results are in doc/design_review.rst and doc/failures.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit a file, with the reason for each size beside the device |
| layout/ | draw.py, the gdstk script that draws the core, and plot.py for its picture |
| benches/ | plain ngspice decks, own.toml for the own rows and crossings, drawn.toml for the long sweeps on the extracted layout, cycle.toml for the inner nodes |
| fossa/ | measurement, post scripts, tables, sizing, the core's routing loads, the model, its bench, its sweeps and plots |
| signoff/ | the locked limits, fossa_tick.toml (kind models), one configuration of kind analog for each drawn leaf and fossa_core.toml for the core, pending |
| tests/ | pytest tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, the long sweeps and the plots |
