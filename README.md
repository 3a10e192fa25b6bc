# fossa-tick

fossa-tick is an always-on wake-up timer for SKY130. It is a relaxation
oscillator near 10 Hz that runs on a fraction of a nanowatt at 1.8 V, with an
enable pin, three capacitor-trim pins and one full-swing clock output, tck,
that drives a sky130_fd_sc_hd__buf_2 input. A picoamp current from a DLS
(dynamic leakage suppression) current cell in super-cutoff charges a MIM ramp
capacitor. When the ramp reaches the upper threshold of a DLS Schmitt
comparator, an output restorer snaps tck high, and tck empties the ramp through
the reset switch. The comparator then returns, and tck falls.

```
                 vdd
                  |
            +-----------+
            | dls_isrc  |---------+ ramp
            +-----------+         |
                                  +------->+-------------+  cmp  +----------+
   trim0..2 --------> ramp_bank --+        | dls_schmitt |------>| restorer |---+---> tck
                                  |        +-------------+       +----------+   |
                                  |                                              |
                       en ----> reset_sw <------------------- tck ---------------+
                                  |
                                 vss
```

## Results

Every figure below comes from the schematic (no layout has been extracted
yet) and was made by `signoff run signoff/fossa_tick.toml` with the benches
osc, supply, startup, leak, spread and jitter. They run in ngspice 45 with the
kit's models and the `[spice] options` of signoff/fossa_tick.toml, at trim
code 4 (trim2 high), with tck loaded by a sky130_fd_sc_hd__buf_2 on its own
supply. Rows that are not met yet stand in signoff/pending.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Frequency | 5 to 20 Hz | 9.604 Hz | tt, 1.8 V, 27 C | osc, schematic |
| Frequency at every corner | 0.2 to 2000 Hz | 0.1285 Hz (not met) | ss, 1.4 V, 0 C | osc, schematic |
| | | 1041.8 Hz | ff, 1.95 V, 70 C | osc, schematic |
| Average power, buffer apart | at most 10 nW | 0.301 nW | tt | osc, schematic |
| tck swing | at least 95 % | 100 % | tt, ss, ff | osc, schematic |
| tck 10 to 90 % rise | at most 50 ns | 0.435 ns, 0.296 ns | tt, ff | osc, schematic |
| | | 1502.6 ns (not met, one edge taken in one step) | ss | osc, schematic |
| tck 90 to 10 % fall | at most 50 ns | 0.139 ns, 0.349 ns, 0.118 ns | tt, ss, ff | osc, schematic |
| Frequency change, 1.4 to 1.95 V | within 15 % | 17.79 % (not met) | tt, 27 C | supply, schematic |
| Start-up after a 1 ms supply ramp | within 2 periods | 0.17 to 0.93 periods | tt, ff and ss 1.4 V, 0 and 70 C | startup, schematic |
| | | no figure, stalls after one edge (not met) | ss, 1.95 V, 0 and 70 C | startup, schematic |
| Runts from t = 0 | none | 1 at each of three points (not met) | tt 70 C 1.4 V, ff 70 C 1.4 and 1.95 V | startup, schematic |
| Reset switch leakage | at most 10 % of the charging current | 0.140 % (2.02 pA) | ff, 1.95 V, 70 C | leak, schematic |
| Mismatch, sigma over mean, 50 samples | at most 15 % | 10.7 % | tt | spread, schematic |
| Cycle jitter estimate from .noise | at most 0.5 % rms (stretch) | 0.023 % | tt | jitter, schematic |

The jitter figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The restorer block run, driven by a dls_schmitt instance,
gives 0.40 ns rise and 0.13 ns fall at tt and 3.78 ns and 0.34 ns at ss
(`make blocks`, schematic).

## Set-up

You need ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, and
the `signoff` command, which is the project's sign-off tool. Then:

```
python3 -m pip install pytest numpy
make test
```

`make test` runs the pytest tests and then `signoff run` on every
configuration in signoff/. The last line of `signoff run` is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that rows of the pending list
in signoff/pending still fail, and each of them is printed with its reason.

fossa-tick has no synthesised logic. The enable latch and the trim switches
are transistor circuits, so the specification's logic flow and its logic fault
do not apply.

## Targets

| Target | What it does |
|---|---|
| `make sim` | the timer at typical: frequency, power and edges |
| `make tables` | device leakage and delay tables at the three corners, under build/tables |
| `make sizing` | the block sizes that the tables give, with the figures behind them |
| `make test` | pytest, then `signoff run` on every configuration |
| `make blocks` | restorer charge per edge at every corner, and the dls_isrc sweep at 1.4, 1.8 and 1.95 V |
| `make tolerance` | frequency with gmin, abstol and chgtol each cut by 10, at tt and ss, codes 0 and 7 |
| `make enable` | en falling and rising at 11 points of a cycle, at tt and ss, 0 C |
| `make ramps` | start-up from 10 us and 10 ms supply ramps |

The last four are the project's own rows and run outside CI. Their results are
in doc/design_review.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit a file, with the reason for each size beside the device |
| benches/ | plain ngspice decks |
| fossa/ | measurement, post scripts, device tables, sizing and the own runs |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | design review and design failures |
