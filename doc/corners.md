# Corner and mismatch runs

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
| tt | 0.54 | 0 | yes | 0.89 | 1.50 | yes | 0.01 | 0.00 | -0.01 | 1 |
| tt | 0.54 | 70 | yes | 0.93 | 1.29 | yes | 0.00 | 0.00 | 0.00 | 1 |
| tt | 0.66 | 0 | yes | 0.82 | 1.48 | yes | 0.00 | 0.00 | 0.01 | 1 |
| tt | 0.66 | 70 | yes | 0.95 | 1.29 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ss | 0.54 | 0 | yes | 1.18 | 1.63 | yes | 0.72 | 0.00 | 0.01 | 1 |
| ss | 0.54 | 70 | yes | 1.18 | 1.46 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ss | 0.66 | 0 | yes | 0.99 | 1.63 | yes | 0.00 | 0.00 | 0.01 | 1 |
| ss | 0.66 | 70 | yes | 1.18 | 1.45 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ff | 0.54 | 0 | yes | 0.71 | 1.36 | yes | 0.00 | 0.00 | 0.01 | 1 |
| ff | 0.54 | 70 | yes | 0.80 | 1.01 | yes | 0.00 | 0.00 | -0.01 | 1 |
| ff | 0.66 | 0 | yes | 0.69 | 1.35 | yes | 0.00 | 0.00 | 0.01 | 1 |
| ff | 0.66 | 70 | yes | 0.84 | 1.00 | yes | 0.00 | 0.00 | 0.01 | 1 |
| sf | 0.54 | 0 | yes | 1.49 | 1.41 | yes | 0.74 | 0.00 | -0.01 | 1 |
| sf | 0.54 | 70 | yes | 1.80 | 1.32 | yes | 0.00 | 0.00 | -0.01 | 1 |
| sf | 0.66 | 0 | yes | 0.97 | 1.52 | yes | 0.00 | 0.00 | 0.00 | 1 |
| sf | 0.66 | 70 | yes | 1.41 | 1.43 | yes | 0.00 | 0.00 | 0.01 | 1 |
| fs | 0.54 | 0 | yes | 0.79 | 1.33 | yes | 0.00 | 0.00 | -0.01 | 1 |
| fs | 0.54 | 70 | yes | 0.81 | 0.85 | yes | 0.00 | 0.00 | -0.01 | 1 |
| fs | 0.66 | 0 | yes | 0.65 | 1.37 | yes | 0.00 | 0.00 | 0.01 | 1 |
| fs | 0.66 | 70 | yes | 0.91 | 0.86 | yes | 0.00 | 0.00 | -0.01 | 1 |

## Mismatch at ss 0.54 V 0 C

`make mc CORNER=ss VDD=0.54 TEMP=0 SEEDS=40` runs the dc_trip bench on 40 mismatch samples at the
ss_cold corner (`signoff sim signoff/powerdetect.toml dc_trip --corner ss_cold --samples 40`).
Each sample's DC trip is the differential DC input at which FLAG rises, for each polarity. No
sample failed: all 40 have both trips in 18 to 71 mV, and FLAG fell again at zero input.

![DC trips of 40 mismatch samples](mc_ss_0.54_0.png)

DC trip of 40 mismatch samples, ss (corner ss_cold), 0.54 V, 0 C, layout of pd_mult_core, schematic of the rest

| Polarity | Trips | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| positive | 40 of 40 | 35.90 | 3.19 | 27.23 | 43.97 |
| negative | 40 of 40 | 37.65 | 3.26 | 28.42 | 43.57 |

Both polarities in 18 to 71 mV: 40 of 40. Released at zero input: 40 of 40.

| Sample | Seed | Positive (mV) | Negative (mV) | Hysteresis + (mV) | Hysteresis - (mV) | In window | Released |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 37.62 | 39.85 | 1.69 | 1.69 | 1 | 1 |
| 2 | 2 | 37.61 | 40.13 | 1.72 | 1.72 | 1 | 1 |
| 3 | 3 | 35.09 | 37.24 | 1.61 | 1.60 | 1 | 1 |
| 4 | 4 | 39.60 | 40.88 | 1.79 | 1.78 | 1 | 1 |
| 5 | 5 | 37.60 | 38.39 | 1.85 | 1.85 | 1 | 1 |
| 6 | 6 | 35.06 | 34.41 | 1.68 | 1.68 | 1 | 1 |
| 7 | 7 | 36.54 | 36.40 | 1.70 | 1.70 | 1 | 1 |
| 8 | 8 | 37.73 | 38.87 | 1.78 | 1.78 | 1 | 1 |
| 9 | 9 | 37.61 | 40.73 | 1.73 | 1.72 | 1 | 1 |
| 10 | 10 | 31.29 | 33.95 | 1.63 | 1.63 | 1 | 1 |
| 11 | 11 | 33.95 | 35.05 | 1.70 | 1.70 | 1 | 1 |
| 12 | 12 | 35.61 | 39.55 | 1.71 | 1.70 | 1 | 1 |
| 13 | 13 | 34.11 | 34.00 | 1.64 | 1.63 | 1 | 1 |
| 14 | 14 | 31.85 | 32.60 | 1.64 | 1.64 | 1 | 1 |
| 15 | 15 | 35.47 | 37.91 | 1.84 | 1.84 | 1 | 1 |
| 16 | 16 | 37.08 | 39.84 | 1.67 | 1.67 | 1 | 1 |
| 17 | 17 | 36.79 | 39.45 | 1.79 | 1.79 | 1 | 1 |
| 18 | 18 | 39.68 | 43.05 | 1.80 | 1.79 | 1 | 1 |
| 19 | 19 | 33.44 | 32.96 | 1.67 | 1.67 | 1 | 1 |
| 20 | 20 | 37.43 | 40.46 | 1.72 | 1.72 | 1 | 1 |
| 21 | 21 | 31.03 | 33.36 | 1.61 | 1.60 | 1 | 1 |
| 22 | 22 | 32.08 | 36.42 | 1.71 | 1.71 | 1 | 1 |
| 23 | 23 | 34.66 | 35.13 | 1.62 | 1.62 | 1 | 1 |
| 24 | 24 | 37.58 | 38.91 | 1.84 | 1.84 | 1 | 1 |
| 25 | 25 | 38.53 | 40.53 | 1.69 | 1.69 | 1 | 1 |
| 26 | 26 | 43.97 | 42.46 | 1.90 | 1.90 | 1 | 1 |
| 27 | 27 | 34.72 | 35.03 | 1.73 | 1.73 | 1 | 1 |
| 28 | 28 | 27.23 | 28.42 | 1.58 | 1.58 | 1 | 1 |
| 29 | 29 | 30.67 | 35.01 | 1.63 | 1.63 | 1 | 1 |
| 30 | 30 | 36.58 | 38.49 | 1.78 | 1.77 | 1 | 1 |
| 31 | 31 | 36.97 | 36.90 | 1.74 | 1.74 | 1 | 1 |
| 32 | 32 | 33.80 | 36.02 | 1.75 | 1.74 | 1 | 1 |
| 33 | 33 | 36.42 | 39.51 | 1.71 | 1.70 | 1 | 1 |
| 34 | 34 | 37.58 | 38.90 | 1.75 | 1.75 | 1 | 1 |
| 35 | 35 | 36.22 | 38.75 | 1.77 | 1.77 | 1 | 1 |
| 36 | 36 | 40.15 | 43.57 | 1.74 | 1.74 | 1 | 1 |
| 37 | 37 | 40.73 | 41.93 | 1.79 | 1.78 | 1 | 1 |
| 38 | 38 | 32.21 | 34.77 | 1.67 | 1.67 | 1 | 1 |
| 39 | 39 | 34.65 | 36.03 | 1.68 | 1.68 | 1 | 1 |
| 40 | 40 | 39.23 | 39.98 | 1.79 | 1.79 | 1 | 1 |
