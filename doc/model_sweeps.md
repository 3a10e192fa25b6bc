<!-- written by python3 -m fossa.sweeps build/model --spread build/spread200 -->

### Model against the extracted timer

| corner | temperature | model (Hz) | timer (Hz) | error (%) |
|---|---|---|---|---|
| tt | 27 C | 8.5939 | 8.3867 | 2.47 |
| ss | 0 C | 0.78605 | 0.79956 | 1.69 |
| ff | 70 C | 123.87 | 120.03 | 3.21 |

### Frequency over supply

Each corner at its own temperature, from the model.

| VDD (V) | tt, 27 C (Hz) | ss, 0 C (Hz) | ff, 70 C (Hz) |
|---|---|---|---|
| 1.40 | 8.4367 | 0.75958 | 122.14 |
| 1.45 | 8.4555 | 0.76171 | 122.35 |
| 1.50 | 8.4744 | 0.76385 | 122.57 |
| 1.55 | 8.4933 | 0.766 | 122.78 |
| 1.60 | 8.5123 | 0.76815 | 123 |
| 1.65 | 8.5326 | 0.7726 | 123.22 |
| 1.70 | 8.553 | 0.77706 | 123.44 |
| 1.75 | 8.5734 | 0.78155 | 123.66 |
| 1.80 | 8.5939 | 0.78605 | 123.87 |
| 1.85 | 8.6247 | 0.80342 | 124.14 |
| 1.90 | 8.6557 | 0.82104 | 124.41 |
| 1.95 | 8.6867 | 0.83889 | 124.68 |

### Frequency over temperature

Each corner at 1.8 V, from the model.

| temperature (C) | tt (Hz) | ss (Hz) | ff (Hz) |
|---|---|---|---|
| 0 | 1.6671 | 0.78605 | 3.6296 |
| 5 | 2.3219 | 1.1133 | 4.981 |
| 10 | 3.1871 | 1.5498 | 6.7478 |
| 15 | 4.322 | 2.1285 | 9.0403 |
| 20 | 5.7973 | 2.889 | 11.988 |
| 25 | 7.6955 | 3.8776 | 15.74 |
| 30 | 10.111 | 5.1477 | 20.466 |
| 35 | 13.148 | 6.7593 | 26.352 |
| 40 | 16.925 | 8.7705 | 33.63 |
| 45 | 21.609 | 11.282 | 42.577 |
| 50 | 27.377 | 14.402 | 53.5 |
| 55 | 34.43 | 18.252 | 66.73 |
| 60 | 42.981 | 22.965 | 82.623 |
| 65 | 53.257 | 28.684 | 101.55 |
| 70 | 65.492 | 35.558 | 123.87 |

### Trim table

Each corner at 1.8 V and its own temperature, from the model.

| code | tt (Hz, step) | ss (Hz, step) | ff (Hz, step) |
|---|---|---|---|
| 0 | 13.93 | 1.291 | 201 |
| 1 | 11.59 (20.2 %) | 1.073 (20.4 %) | 166.2 (20.9 %) |
| 2 | 10.34 (12.0 %) | 0.9529 (12.6 %) | 148.5 (12.0 %) |
| 3 | 9.059 (14.2 %) | 0.8341 (14.2 %) | 129.5 (14.6 %) |
| 4 | 8.594 (5.4 %) | 0.7861 (6.1 %) | 123.9 (4.5 %) |
| 5 | 7.653 (12.3 %) | 0.7004 (12.2 %) | 109.8 (12.8 %) |
| 6 | 7.125 (7.4 %) | 0.6503 (7.7 %) | 102.4 (7.2 %) |
| 7 | 6.5 (9.6 %) | 0.5934 (9.6 %) | 93.06 (10.0 %) |

### Frequency error by cause

Before trim, against the typical part at 1.8 V, 27 C, code 4 (8.594 Hz). After trim, against 10 Hz with the code nearest it, from the model.

| cause | before trim (%) | after trim (%) |
|---|---|---|
| process, tt ss ff at 1.8 V, 27 C | tt +0.0, ss -49.4, ff +103.7 | tt +3.4 (code 2), ss -28.6 (code 0), ff +31.5 (code 7) |
| supply, 1.4 to 1.95 V at tt, 27 C | -1.83 to +1.08 | -1.83 to +1.08 |
| temperature, 0 to 70 C at tt, 1.8 V | -80.6 to +662.1 | -80.6 to +662.1 |
| mismatch, sigma over mean, largest | 5.39, 21.0 | 3.59, 6.59 |
| noise, cycle rms (estimate from .noise) | 0.052 | 0.052 |

### Mismatch before and after trim

200 mismatch samples at tt, each trimmed to the code nearest 10 Hz.

| figure | before trim | after trim |
|---|---|---|
| mean (Hz) | 8.472 | 10.02 |
| sigma over mean (%) | 5.39 | 3.58 |
| largest error against 10 Hz (%) | 25.9 | 6.59 |
| samples within 5 % of 10 Hz | 3 | 158 |

| code | samples | least residual (%) | greatest residual (%) |
|---|---|---|---|
| 1 | 15 | -0.01 | +5.55 |
| 2 | 148 | -5.68 | +6.54 |
| 3 | 36 | -6.59 | +0.67 |
| 4 | 1 | +2.48 | +2.48 |

