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
| en | input | CMOS level. Low holds the ramp in reset and tck low. A tck pulse in flight completes |
| trim0, trim1, trim2 | input | static CMOS levels, binary weights 1, 2, 4 on C = Cu (6 + code) |
| tck | output | full-swing clock into one sky130_fd_sc_hd__buf_2 input |

`.subckt fossa_tick vdd vss en trim0 trim1 trim2 tck` (ip/fossa_tick.sp) is
the drawn core, fossa_core, with its top-level wire loads.

## Results

The extracted column comes from `signoff run signoff/fossa_tick.toml`, which
simulates every leaf from its extracted layout and the core's top-level wiring
from its extracted capacitance. The schematic column comes from
`signoff sim signoff/fossa_tick.toml BENCH --schematic`. Both use ngspice 45
with the kit's models and the `[spice] options` of the configuration, trim
code 4 (trim2 high), and tck loaded by a sky130_fd_sc_hd__buf_2 on its own
supply. Rows that are not met yet stand in signoff/pending.

| Figure | Limit | Schematic | Extracted leaves | Corner |
|---|---|---|---|---|
| Frequency | 5 to 20 Hz | 9.224 Hz | 8.387 Hz | tt, 1.8 V, 27 C |
| Frequency at every corner | 0.2 to 2000 Hz | 0.8425 Hz, 133.8 Hz | 0.7764 Hz, 120.6 Hz | ss, ff |
| Average power, buffer apart | at most 10 nW | 0.177 nW (19 pJ a cycle) | 0.437 nW (52 pJ a cycle) | tt |
| tck swing | at least 95 % | 100 % | 100 % | tt, ss, ff |
| tck 10 to 90 % rise | at most 50 ns | 0.36, 0.93, 0.28 ns | 0.69, 1.92, 0.53 ns | tt, ss, ff |
| tck 90 to 10 % fall | at most 50 ns | 0.09, 0.44, 0.07 ns | 0.50, 5.78, 0.25 ns | tt, ss, ff |
| Frequency change, 1.4 to 1.95 V | within 15 %, stretch 5 % | 1.37 % | 0.95 % | tt, 27 C |
| Start-up after a 1 ms supply ramp | within 2 periods | 1.24 to 1.39 periods | 1.27 to 1.41 periods | 12 points: tt, ss, ff at 1.4 and 1.95 V, 0 and 70 C |
| Steady frequency after start-up | 0.2 to 2000 Hz | 0.8425 to 133.8 Hz | 0.7764 to 120.6 Hz | the same 12 points |
| Runts from t = 0 | none | 0 | 0 | the same 12 points |
| Reset switch leakage | at most 10 % of the charging current | 4.21 % | 4.21 % | ff, 1.95 V, 70 C |
| Mismatch, sigma over mean, 50 samples | at most 15 % | 6.22 % | 4.63 % | tt |
| Cycle jitter estimate from .noise | at most 0.5 % rms (stretch) | 0.041 % | 0.041 % | tt |
| Model against transistors | within 10 % | | 2.47 %, 1.69 %, 3.21 % | tt, ss, ff at 1.8 V |

The extracted column simulates every leaf from its extracted layout and the
core's top-level wiring as the lumped capacitances in ip/fossa_tick.sp, which
fossa.routing takes from the core's extraction. signoff reports the
whole-timer rows "met on the schematic", because the level above the leaves
is that netlist. The core extracted as a whole, leaves and wiring together,
runs at 8.357 Hz at tt, 0.7749 Hz at ss and 119.8 Hz at ff in
`signoff run signoff/fossa_core.toml`, within 0.4 % of the extracted column.
The reset leakage, mismatch and jitter benches instantiate the leaves
directly, so their extracted figures are judged on the layouts alone.

The extracted column is CI's run, recorded before the power-up hold's second
slew copy was drawn. On the current layout the same benches print 0.4376 nW
(`make sim`) and 0.9547 % (`signoff sim signoff/fossa_tick.toml supply
--corner tt`). The datasheet's power and supply tables come from the later
run of `make points-drawn`, so they read 0.438 nW, and 0.96 % where that run
records 0.955 %.

The jitter figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The drawn core as a whole (DRC, LVS and the extracted core
running free) is checked by `signoff run signoff/fossa_core.toml`, and each
drawn leaf by its own configuration in signoff/.

![The drawn core](doc/core.png)

The core is drawn by layout/draw.py, about 87 um by 128 um inside its grounded
substrate guard. The ramp bank is the 4 x 4 MIM array at the lower left, with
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
