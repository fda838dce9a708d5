# Corner and mismatch runs

These runs were made with the previous core (M6 at L = 0.5, M3 at L = 3) and the previous
comparator (steered hysteresis sink), and were not run again for the present circuit. The sign-off
run in the README covers the present circuit at every corner and extreme and on 40 mismatch
samples.

The tables below are the output of `make corners` and `make mc`, copied unchanged from
build/corners/table.md and build/mc/table.md. `make corners` runs ngspice on the leaves'
schematics, the core's too; `make mc` runs `signoff sim` with the extracted core and the other
leaves' schematics. Neither judges anything; the sign-off rows are judged by
`signoff run signoff/powerdetect.toml` (see the README).

## Every process and extreme

`make corners JOBS=4` runs the `make sim` bench (30 mV peak, 70 mV peak from 4 to 10 ms, then
30 mV peak, 5 kHz through 50 kohm) at tt, ss, ff, sf and fs, each at 0.54 and 0.66 V and at 0
and 70 C. The passives follow the sign-off corners: res and cap high with ss, low with ff,
typical with the others. At all 20 points FLAG rose on the 70 mV part, with one rising edge, and
stayed low on both 30 mV parts.

![FLAG at every process and extreme](corners.png)

| Process | VDD (V) | Temp (C) | Rose on 70 mV | Rise after 4 ms (ms) | Fall after 10 ms (ms) | Low on 30 mV | Power-up peak (% VDD) | First 30 mV peak (% VDD) | End (% VDD) | Rising edges |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.54 | 0 | yes | 0.81 | 1.39 | yes | 0.01 | 0.00 | 0.00 | 1 |
| tt | 0.54 | 70 | yes | 0.89 | 1.22 | yes | 0.00 | 0.00 | 0.00 | 1 |
| tt | 0.66 | 0 | yes | 0.75 | 1.38 | yes | 0.00 | 0.00 | -0.01 | 1 |
| tt | 0.66 | 70 | yes | 0.91 | 1.21 | yes | 0.00 | 0.00 | 0.01 | 1 |
| ss | 0.54 | 0 | yes | 1.14 | 1.48 | yes | 1.49 | 0.00 | -0.01 | 1 |
| ss | 0.54 | 70 | yes | 1.07 | 1.37 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ss | 0.66 | 0 | yes | 0.89 | 1.55 | yes | 0.00 | 0.00 | 0.01 | 1 |
| ss | 0.66 | 70 | yes | 1.07 | 1.36 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ff | 0.54 | 0 | yes | 0.65 | 1.25 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ff | 0.54 | 70 | yes | 0.79 | 0.98 | yes | 0.00 | 0.00 | 0.01 | 1 |
| ff | 0.66 | 0 | yes | 0.63 | 1.25 | yes | 0.00 | 0.00 | -0.04 | 1 |
| ff | 0.66 | 70 | yes | 0.83 | 0.98 | yes | 0.00 | 0.00 | 0.01 | 1 |
| sf | 0.54 | 0 | yes | 1.37 | 1.21 | yes | 0.74 | 0.00 | -0.01 | 1 |
| sf | 0.54 | 70 | yes | 1.32 | 1.22 | yes | 0.00 | 0.00 | 0.00 | 1 |
| sf | 0.66 | 0 | yes | 0.88 | 1.41 | yes | 0.00 | 0.00 | 0.01 | 1 |
| sf | 0.66 | 70 | yes | 1.13 | 1.24 | yes | 0.00 | 0.00 | -0.01 | 1 |
| fs | 0.54 | 0 | yes | 0.87 | 1.17 | yes | 0.00 | 0.00 | -0.01 | 1 |
| fs | 0.54 | 70 | yes | 0.90 | 0.80 | yes | 0.00 | 0.00 | 0.01 | 1 |
| fs | 0.66 | 0 | yes | 0.62 | 1.29 | yes | 0.00 | 0.00 | 0.01 | 1 |
| fs | 0.66 | 70 | yes | 1.01 | 0.82 | yes | 0.00 | 0.00 | 0.01 | 1 |

## Mismatch at ss 0.54 V 0 C

`make mc CORNER=ss VDD=0.54 TEMP=0 SEEDS=40` runs the dc_trip bench on 40 mismatch samples at the
ss_cold corner (`signoff sim signoff/powerdetect.toml dc_trip --corner ss_cold --samples 40`).
Each sample's DC trip is the differential DC input at which FLAG rises, for each polarity. No
sample failed: all 40 have both trips in 18 to 71 mV, and FLAG fell again at zero input.

![DC trips of 40 mismatch samples](mc_ss_0.54_0.png)

DC trip of 40 mismatch samples, ss (corner ss_cold), 0.54 V, 0 C, layout of pd_mult_core, schematic of the rest

| Polarity | Trips | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| positive | 40 of 40 | 36.58 | 2.94 | 26.22 | 41.63 |
| negative | 40 of 40 | 41.03 | 3.24 | 30.73 | 47.64 |

Both polarities in 18 to 71 mV: 40 of 40. Released at zero input: 40 of 40.

| Sample | Seed | Positive (mV) | Negative (mV) | Hysteresis + (mV) | Hysteresis - (mV) | In window | Released |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 35.37 | 39.75 | 1.73 | 1.71 | 1 | 1 |
| 2 | 2 | 37.76 | 42.30 | 1.75 | 1.72 | 1 | 1 |
| 3 | 3 | 36.56 | 42.36 | 1.76 | 1.73 | 1 | 1 |
| 4 | 4 | 31.09 | 35.12 | 1.64 | 1.62 | 1 | 1 |
| 5 | 5 | 36.81 | 39.98 | 1.87 | 1.85 | 1 | 1 |
| 6 | 6 | 34.77 | 40.34 | 1.74 | 1.71 | 1 | 1 |
| 7 | 7 | 39.87 | 43.13 | 1.88 | 1.85 | 1 | 1 |
| 8 | 8 | 35.16 | 37.89 | 1.82 | 1.80 | 1 | 1 |
| 9 | 9 | 34.14 | 40.36 | 1.75 | 1.72 | 1 | 1 |
| 10 | 10 | 37.95 | 42.80 | 1.81 | 1.78 | 1 | 1 |
| 11 | 11 | 41.16 | 45.55 | 1.84 | 1.82 | 1 | 1 |
| 12 | 12 | 33.31 | 37.66 | 1.76 | 1.73 | 1 | 1 |
| 13 | 13 | 36.05 | 42.07 | 1.73 | 1.70 | 1 | 1 |
| 14 | 14 | 39.85 | 44.84 | 1.87 | 1.84 | 1 | 1 |
| 15 | 15 | 35.43 | 38.97 | 1.83 | 1.81 | 1 | 1 |
| 16 | 16 | 36.95 | 42.66 | 1.71 | 1.68 | 1 | 1 |
| 17 | 17 | 36.27 | 39.76 | 1.86 | 1.83 | 1 | 1 |
| 18 | 18 | 36.26 | 40.53 | 1.76 | 1.73 | 1 | 1 |
| 19 | 19 | 38.98 | 41.88 | 1.82 | 1.79 | 1 | 1 |
| 20 | 20 | 37.54 | 42.69 | 1.80 | 1.77 | 1 | 1 |
| 21 | 21 | 38.43 | 43.73 | 1.82 | 1.79 | 1 | 1 |
| 22 | 22 | 38.43 | 43.06 | 1.80 | 1.77 | 1 | 1 |
| 23 | 23 | 37.89 | 44.05 | 1.75 | 1.71 | 1 | 1 |
| 24 | 24 | 39.56 | 41.36 | 1.81 | 1.78 | 1 | 1 |
| 25 | 25 | 38.72 | 43.80 | 1.81 | 1.78 | 1 | 1 |
| 26 | 26 | 39.18 | 43.53 | 1.92 | 1.90 | 1 | 1 |
| 27 | 27 | 35.13 | 37.16 | 1.74 | 1.72 | 1 | 1 |
| 28 | 28 | 39.27 | 42.07 | 1.78 | 1.76 | 1 | 1 |
| 29 | 29 | 26.22 | 30.73 | 1.64 | 1.62 | 1 | 1 |
| 30 | 30 | 32.41 | 39.38 | 1.77 | 1.75 | 1 | 1 |
| 31 | 31 | 37.94 | 43.61 | 1.86 | 1.83 | 1 | 1 |
| 32 | 32 | 36.74 | 39.77 | 1.82 | 1.80 | 1 | 1 |
| 33 | 33 | 32.45 | 35.75 | 1.71 | 1.69 | 1 | 1 |
| 34 | 34 | 38.64 | 43.54 | 1.82 | 1.80 | 1 | 1 |
| 35 | 35 | 37.29 | 42.13 | 1.78 | 1.75 | 1 | 1 |
| 36 | 36 | 34.94 | 36.96 | 1.75 | 1.72 | 1 | 1 |
| 37 | 37 | 33.98 | 38.40 | 1.69 | 1.67 | 1 | 1 |
| 38 | 38 | 38.41 | 44.96 | 1.83 | 1.80 | 1 | 1 |
| 39 | 39 | 41.63 | 47.64 | 1.79 | 1.75 | 1 | 1 |
| 40 | 40 | 34.73 | 38.88 | 1.77 | 1.75 | 1 | 1 |
