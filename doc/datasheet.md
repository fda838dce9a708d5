# powerdetect datasheet

powerdetect is the always-on wake-up of a vibration and acoustic sensor chip in SKY130. It watches
the front end's differential signal and asserts FLAG when the signal's power passes a threshold,
so the rest of the chip can sleep until something happens. A dynamic-threshold (DTMOS)
four-quadrant multiplier squares the signal, a passive RC averages the square, and a comparator
with hysteresis compares the average with the THR pin. FLAG rises when a 5 kHz sine passes about
53 mV peak. The detector runs from 0.54 to 0.66 V and 0 to 70 C on a 10 nA reference.

## Features

- Trip at 53.4 mV peak at tt 0.60 V 27 C, and 50.2 to 72.6 mV peak at every corner and extreme
  (the sign-off run of the electrical table below, core extracted)
- 44 nW at 0.60 V including the reference current, at most 85 nW at every corner and extreme
  (same run)
- FLAG within 1.2 ms of a step to 100 mV peak, with one rising edge on a slow amplitude ramp and
  with 10 mV of supply ripple at 1 kHz or 100 kHz
- Untrimmed: 40 of 40 mismatch samples at ss 0.54 V 0 C trip between 18 and 71 mV DC
- Test mode that measures the multiplier's gain K at X = Y = 40 mV on the tester from four
  threshold trips
- With 20 mV peak present, FLAG stays low while the reference is absent or late, except at 70 C
  at tt, ff and sf (see What is not covered)
- No clock and no feedback amplifier

## Block diagram

```
 INP ──┬─────────────────────── XP ─┐
       └──► pd_testmux ──── Y ──────┤ pd_mult_core ── OUTA, OUTB ──► pd_averager ── AVGA, AVGB ──► pd_comparator ──► FLAG
 TY ──────►   (TEST)                │  + pd_mult_wells                                              ▲
 INN ───────────────────────── XN ──┘        ▲                                        THR, VCM ─────┘
 IREF ──► pd_bias ── VBP, VBN ───────────────┴─────────────────────────────────────────► (comparator tails)
```

Each half of the multiplier turns the difference of its two inputs into a log-cosh output, which
is square-law near zero. Half A takes (INP, Y) and half B (INN, Y), so OUTB - OUTA = K X Y with
X = INP - INN. In normal mode Y follows INP, so the output is (K/2) X², and the averager's
AVGB - AVGA is the mean square of the input. The comparator asserts FLAG when
AVGB - AVGA exceeds V(THR) - V(VCM). The devices of the two halves (M1 to M7 of each, M3
drawn as four in series) are lvt DTMOS with the body on the gate, and their NMOS bodies sit in
isolated p-wells in one deep n-well on VDD. The 16 devices of the current-source stacks MP and MN
are plain lvt transistors with their bodies on the rails.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.54 to 0.66 V, ground and substrate |
| INP, INN | input | differential signal, common mode at VCM, from a 50 kohm source per side |
| VCM | input | VDD/2 within 10 mV. It is the zero of THR and TY |
| THR | input | trip threshold, V(THR) - V(VCM) = 3.6 mV for the 53 mV trip |
| IREF | input | 10 nA drawn out of the pin. With 20 mV peak present, FLAG stays low while the reference is absent or late, except at 70 C at tt, ff and sf |
| TEST | input | high selects test mode, where Y follows TY |
| TY | input | tester's Y input. In normal mode any level from VSS to VDD |
| FLAG | output | high while the mean square exceeds the threshold, drives 20 fF |

VCM must be supplied at mid-supply. The trip_vcm row holds the trip with VCM at VDD/2 - 10 mV and
VDD/2 + 10 mV at ss 0.54 V 0 C, where the core's headroom is smallest. The sign-off run gives
57.4 to 58.8 mV peak there (core extracted). A VCM further from mid-supply is not covered.

THR is set once. V(THR) - V(VCM) = 3.6 mV puts the tt trip near 53 mV. Because the averaged
output grows with the square of the amplitude, the trip rises roughly with the square root of
V(THR) - V(VCM), so doubling it moves the trip up by about 40 %. Only the 3.6 mV setting is
covered by the rows of the electrical table.

![Trip against the threshold setting](threshold.png)

Trip amplitude at tt 0.60 V 27 C and 5 kHz against V(THR) - V(VCM), with the core extracted
(`make threshold`): the line is the model fitted by the sign-off bench `model` at tt, run at nine
settings from 1 to 8 mV, and the dots are the transistors at 2, 4 and 8 mV (`signoff sim
signoff/powerdetect.toml trip --corner tt --at thr_offset=0.002,0.004,0.008`). The model gives
42.80, 55.43 and 75.73 mV there and the transistors 39.80, 53.02 and 74.40 mV, so the model reads
0.15 to 0.63 dB high. In that run one point away from the locked setting, VCM 10 mV below
mid-supply with THR - VCM at 2 mV, stopped 89 us into its power-up with ngspice's "timestep too
small" at VBP; the same deck run by hand with a 2 us step limit, or with gear integration,
completes and trips at 39.76 mV. That curve and its figures come from the previous core and
comparator and were not run again for the present circuit. Only the 3.6 mV setting is judged by
the sign-off rows.

## Electrical characteristics

The table below is generated by `make datasheet` from the values.csv of one `signoff run
signoff/powerdetect.toml`, which ended with the three late_bias rows failing (listed in
signoff/pending, see What is not covered), with the core (pd_mult_core) extracted
from its layout with wire capacitance and the other leaves as schematics. The rows are judged at
the five corners of the specification: tt (0.60 V, 27 C), ss_cold (0.54 V, 0 C, res and cap
high), ff_hot (0.66 V, 70 C, res and cap low), sf_hot and fs_hot (0.54 V, 70 C), and where the
row says so also at 0.54 and 0.66 V and 0 and 70 C at each. Min and max are taken over every
point of the row. Every row comes from transistors except model_agreement and model_flatness,
which come from the behavioural model (see Behavioural model), and model_hysteresis, which comes
from the comparator block bench that the model is fitted to. signoff labels every figure of this
kind of run "schematic", so the Netlist column is read from the run's own decks instead: it names
the cells that ran as extracted from their layout and marks the model rows "model".

<!-- electrical table: generated by scripts/datasheet_table.py from build/signoff/powerdetect/spec/values.csv (signoff run signoff/powerdetect.toml) -->
| Row | Limit | Min | Typ (tt) | Max | Unit | Points | Netlist |
|---|---|---|---|---|---|---|---|
| trip_typical | 40 to 60 | 53.42 | 53.42 | 53.42 | mV | 1 | pd_mult_core extracted |
| trip_corners | 30 to 80 | 50.16 | 53.42 | 72.57 | mV | 20 | pd_mult_core extracted |
| flag_rise | at most 2 | 0.2789 |  | 1.131 | ms | 20 | pd_mult_core extracted |
| flag_quiet | at most 10 | 0.0001336 |  | 0.7012 | % of VDD | 20 | pd_mult_core extracted |
| power_typical | at most 1.6 | 0.04372 | 0.04372 | 0.04372 | uW | 1 | pd_mult_core extracted |
| test_sign | at least 4 | 4 |  | 4 | quadrants | 20 | pd_mult_core extracted |
| tester_gain | at most 10 | 7.19 | 7.19 | 7.19 | % | 1 | pd_mult_core extracted |
| model_agreement | at most 1 | 0.0631 | 0.1209 | 0.3894 | dB | 5 | model |
| model_flatness | at most 1.5 | 0.7241 | 2.841 | 3.108 | dB | 5 | model |
| flag_edges | at most 1 | 1 | 1 | 1 | edges | 20 | pd_mult_core extracted |
| flag_edges_corners | at most 1 | 1 | 1 | 1 | edges | 5 | pd_mult_core extracted |
| core_headroom | at least 2 | 2.115 | 6.941 | 9.31 | U_T | 20 | pd_mult_core extracted |
| core_headroom_corners | at least 2 | 3.736 | 6.941 | 9.31 | U_T | 5 | pd_mult_core extracted |
| hysteresis | 0.5 to 3 | 0.619 | 1.044 | 2.095 | mV | 20 | pd_mult_core extracted |
| hysteresis_corners | 0.5 to 3 | 0.8106 | 1.044 | 2.095 | mV | 5 | pd_mult_core extracted |
| power_corners | at most 0.1 | 0.0326 | 0.04372 | 0.08488 | uW | 20 | pd_mult_core extracted |
| power_five_corners | at most 0.1 | 0.0326 | 0.04372 | 0.06867 | uW | 5 | pd_mult_core extracted |
| flag_release | at most 10 | 0.000281 | 0.04175 | 0.1803 | % of VDD | 20 | pd_mult_core extracted |
| flag_release_corners | at most 10 | 0.0005844 | 0.04175 | 0.1803 | % of VDD | 5 | pd_mult_core extracted |
| hysteresis_mismatch_min | at least 0.5 | 0.8412 |  | 2.258 | mV | 40 | pd_mult_core extracted |
| hysteresis_mismatch_max | at most 3 | 0.8436 |  | 2.261 | mV | 40 | pd_mult_core extracted |
| trip_vcm | 30 to 80 | 57.41 |  | 58.8 | mV | 2 | pd_mult_core extracted |
| dc_trip_vcm | at least 1 | 1 |  | 1 | both polarities in window | 2 | pd_mult_core extracted |
| trip_ty_rails | 30 to 80 | 53.41 | 53.42 | 72.57 | mV | 10 | pd_mult_core extracted |
| quiet_ty_rails | at most 10 | 0.0007446 |  | 0.7115 | % of VDD | 10 | pd_mult_core extracted |
| late_bias | at most 10 | 0.0001334 | 0.000387 | 100.6 | % of VDD | 20 | pd_mult_core extracted |
| late_bias_corners | at most 10 | 0.000387 | 0.000387 | 100.5 | % of VDD | 5 | pd_mult_core extracted |
| late_bias_open_pin | at most 10 | 0.000387 | 0.000387 | 101.4 | % of VDD | 10 | pd_mult_core extracted |
| trip_release_mismatch_sf | at least 0.95 | 0.95 |  | 0.95 | share of samples | 1 | pd_mult_core extracted |
| model_hysteresis | 0.5 to 3 | 0.8029 | 1.024 | 2.091 | mV | 5 | pd_mult_core extracted |
| flag_edges_ripple | at most 1 | 0 |  | 1 | edges | 20 | pd_mult_core extracted |
| flag_high_ripple | at least 90 | 98.87 |  | 99.96 | % of VDD | 10 | pd_mult_core extracted |

Values of `signoff run signoff/powerdetect.toml`, read from build/signoff/powerdetect/spec/values.csv. Typ is the value at tt (0.60 V, 27 C), taken from a row on the same figure where the row itself has no point there. The Netlist column is read from the run's own decks: it names the cells that were simulated as extracted from their layout, the other leaves running as schematics, and model marks the rows of the behavioural model.
<!-- end of electrical table -->

The model rows come from the sign-off bench `model` of the same run. At each corner it fits the
model to block runs on transistors with the extracted core, then runs the trip bench on the model
and on the transistors. model_agreement is the magnitude of 20 log10 of the model's 5 kHz trip
over the transistors': 0.06 to 0.39 dB. model_flatness is the spread of the model's trip at 1, 2,
5, 10 and 20 kHz: at tt the model trips at 50.53, 51.23, 52.68, 56.93 and 70.09 mV (2.84 dB), and
the widest spread is 3.11 dB at ss_cold (53.50 to 76.51 mV), against the stretch row's 1.5 dB.
The squarer's pole (tau_input) is 7.0 us at tt, because its pfet pair now runs at 1.25 nA to keep
the core's sinks out of triode at sf 0.54 V 0 C. The stretch row gates nothing, and its miss is
listed in signoff/pending.

## Plots

![Averaged output against amplitude](transfer.png)

AVGB - AVGA, averaged over each period of a 5 kHz input whose amplitude ramps from 0 to 90 mV
peak at 1.5 mV/ms, at tt 0.60 V 27 C, ss 0.54 V 0 C with res and cap high and ff 0.66 V 70 C with
res and cap low (`make transfer`, every leaf a schematic, the core too). The dots mark FLAG's
first rising edge: 52.1, 56.3 and 56.7 mV peak. FLAG rises with the average above THR - VCM,
because the comparator's rising trip sits half the hysteresis above its threshold and a step of
THR counts 1.07 to 1.20 times a step of the average (thr_gain in Behavioural model).

![Trip amplitude at every corner](trip.png)

Trip amplitude of every corner and extreme against the 30 to 80 mV window, and at tt against the
40 to 60 mV window, made by scripts/plot_trip.py (`make datasheet`) from the values.csv of the
sign-off run of the electrical table, core extracted.

![DC trips of 40 mismatch samples](mc_ss_0.54_0.png)

DC trip of 40 mismatch samples at ss 0.54 V 0 C for each input polarity
(`make mc CORNER=ss VDD=0.54 TEMP=0 SEEDS=40`, core extracted, other leaves schematic), from the
previous core and comparator; it was not run again for the present circuit. In the sign-off run
of the electrical table all 40 samples of the present circuit have both trips in 18 to 71 mV
(18.9 to 48.3 mV in the same decks run by hand, design notes, section Release at the slow-pfet
cold corners). The sample table is in Corner and mismatch runs, section
Mismatch at ss 0.54 V 0 C.

![Core layout](pd_mult_core.png)

The multiplier core as drawn by its Magic script, in common centroid, plotted from the GDS by
`make layout-png`. It covers 27,360 um2, has no DRC error and matches its schematic in LVS
(`signoff run signoff/powerdetect_core.toml`).

## Behavioural model

model/powerdetect.va holds one Verilog-A module, pd_detector_model, with the detector's ten pins
in the order of pd_detector. OpenVAF compiles it for ngspice (`pre_osdi`), and it uses only
`tanh`, `ln`, `cosh` and `ddt`, with no events, timers or delays. Its equations:

- Input pole. XP, XN and Y (Y = INP in normal mode, TY while TEST is above VDD/2) each pass one
  pole of tau_input, the squarer's own speed.
- Squarer. OUTB - OUTA = out_offset + k vc² [ln cosh((XN - Y)/vc) - ln cosh((XP - Y)/vc)], all
  inputs taken from VCM. For small inputs this is k X Y, so (k/2) X² in normal mode; vc sets the
  compression at large inputs.
- Averager. One pole of tau_average on OUTB - OUTA gives AVGB - AVGA.
- Comparator. u = (AVGB - AVGA) - thr_gain (THR - VCM) - cmp_offset drives a state s with
  tau_compare ds/dt = tanh(gain u + feedback s) - s. With feedback above 1 the stage is bistable,
  and its two folds lie hysteresis/2 either side of u = 0. FLAG = VDD (1 + s)/2 through r_flag.
- Pins. VDD draws i_supply, and IREF is r_iref to VDD.

The model has no noise and no mismatch, and it does not hold FLAG low while IREF is absent or
late: those are covered on transistors only.

`python3 -m powerdetect.model` fits it at one corner from block runs on transistors:

| Parameter | Block run it comes from |
|---|---|
| k, vc, out_offset | core in normal mode behind the front end's 50 kohm, X ramped from -100 to +100 mV over 100 ms; ln cosh fitted to the even part of AVGB - AVGA |
| tau_input | mean of AVGB - AVGA for a 60 mV peak sine at 1 and 20 kHz |
| tau_average | step of the input, with the core's output resistance included |
| cmp_offset, thr_gain, hysteresis | comparator alone, THR swept up and down at two signal levels |
| gain, tau_compare | comparator delays at 0.5 and 2 mV overdrive |
| i_supply, r_iref | supply current and the IREF pin's voltage at zero input |

The sign-off bench `model` runs the fit at each of the five corners with the extracted core, then
runs the trip bench on the model at 1, 2, 5, 10 and 20 kHz and on the transistors at 5 kHz.
`make model CORNER=tt VDD=0.60 TEMP=27` does the same on the schematic and writes the parameter
table into build/model/. The fitted parameters of the sign-off run:

| Parameter | Unit | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| k | 1/V | 8.220 | 8.678 | 5.957 | 6.714 | 4.373 |
| vc | mV | 55.54 | 50.94 | 77.40 | 61.33 | 110.98 |
| out_offset | mV | 0.0073 | 0.0154 | 0.0026 | -0.0104 | 0.0051 |
| tau_input | us | 7.00 | 7.65 | 1.41 | 5.31 | 2.29 |
| tau_average | ms | 0.7915 | 1.1298 | 0.2914 | 0.7227 | 0.3409 |
| cmp_offset | mV | -0.0012 | -0.0089 | -0.0008 | -0.0048 | -0.0015 |
| thr_gain |  | 1.0744 | 1.2043 | 1.0660 | 1.0675 | 1.1193 |
| hysteresis | mV | 1.0238 | 0.9757 | 0.8029 | 0.8655 | 2.0908 |
| gain | 1/V | 1573 | 1475 | 1581 | 1638 | 1342 |
| feedback |  | 2.4489 | 2.4508 | 2.1990 | 2.3062 | 3.3228 |
| tau_compare | us | 267.4 | 368.4 | 192.3 | 255.4 | 203.5 |
| i_supply | nA | 61.36 | 50.20 | 93.91 | 60.71 | 109.73 |
| r_iref | Mohm | 32.87 | 47.30 | 15.55 | 37.90 | 10.56 |

The run is the sign-off run of the electrical table (`signoff run signoff/powerdetect.toml`,
core extracted); the values are copied from the parameters.md that the model bench writes in
each corner's folder.

## Production test

The tester measures K on the multiplier itself, with the averager and comparator in the loop.

1. Assert TEST, so Y follows TY.
2. For each quadrant, force X = INP - INN = +-40 mV and Y = TY - VCM = +-40 mV.
3. After the supply ramp, wait 2 ms for the averager to settle.
4. Step THR down from VCM + 30 mV in 0.25 mV steps of 50 us until FLAG rises. The trip T is
   V(THR) - V(VCM) at that step. The staircase ends at VCM - 30 mV, 241 steps or 12 ms at most.
5. Compute K = (T++ + T-- - T+- - T-+) / (4 X Y).

Every trip is found from the same side, so the comparator's offset and half its hysteresis add the
same amount to all four trips and cancel in the sum. The multiplier's own offset cancels in the
same way. With X = Y = 40 mV, 4 X Y = 6.4e-3 V², so one 0.25 mV step in one trip moves K by
0.039 /V, about 0.6 % of a K near 6.8 /V. In the sign-off run of the electrical table the tester
finds K = 6.367 /V at tt against a DC slope of 6.860 /V at the same X and Y, 7.2 % apart (limit
10 %). Most of the difference is the comparator's gain ratio: THR reaches the first stage through
the W/L 200 threshold pair and the signal through the W/L 1 signal pair, so a step of THR counts
1.074 times a step of AVGB - AVGA at tt (thr_gain above), and the tester's K reads low by that
factor. Note that this K is the gain compressed at X = Y = 40 mV, where the ln cosh law already
bends the output. It is about 0.84 of the small-signal K, which the model fit puts at 8.06 /V at
tt (parameter k above), so a tester limit on K must be set from the compressed value.
`make tester` runs the procedure on the transistors and writes its table in build/tester/.

## What is not covered

- The detector holds no feedback amplifier and no self-biased block, so no stability or start-up
  rows apply. FLAG is valid only once VDD is within 0.54 to 0.66 V. On supply ramps of 1 ms and
  longer with a signal present, FLAG was seen to follow VDD before the supply reached 0.54 V, so
  the logic that reads it must ignore FLAG until the supply is good.
- There is no clocked logic. The test-mode control is one static inverter inside pd_testmux, so no
  logic bench, reset test or digital flow applies.
- ngspice devices are silent in transient, so no bench sees noise. The averager's .noise run
  (`make block BENCH=averager`, tt 0.60 V 27 C, schematic) gives 14.2 uV rms at AVGA from 10 Hz
  to 100 kHz, the kT/C of 20 pF. This is the averager's own noise. The noise of the core and the
  comparator is not included. The PDK's own res_xhigh_po card gives 0.175 uV there, because its
  body makes no noise in ngspice (see Deviations from the PDK).
- Only the 3.6 mV THR setting and a 5 kHz input are covered by transistor rows.
- With 20 mV peak applied, FLAG is not held low while the reference current is absent or late
  at 70 C at tt, ff and sf: the late_bias rows read up to 101.4 % of VDD there (listed in
  signoff/pending). The 1 Gohm across the IREF pin, or the bias cell's hot leakage with the pin
  open, leave about 5 % of the bias, which releases the bias-present detector while the
  comparator's latch is starved. With a large input (100 mV peak) and the reference absent, FLAG
  was seen to rise at fs from 50 to 70 C.
- Mismatch is run at ss and sf 0.54 V 0 C only. At fs 70 C some mismatch samples were seen to
  keep FLAG high after the input had gone.

## Deviations from the PDK

### Well junction diodes

The p-well to deep n-well junctions of the core (DPWA, DPWB in pd_mult_wells) and of the test
gates use pd_pw2dn, a copy of the PDK's sky130_fd_pr__model__parasitic__diode_pw2dn card without
rs and ikr. In ngspice the series resistance that the PDK's card places on the anode, here the
floating p-well of a DTMOS pair, leaves the circuit without an operating point. The n-well and deep n-well junctions keep the PDK's ps2dn card.

`make block BENCH=pw2dn_cards` feeds one anode of each card 10 nA with 10 Mohm to ground and the
deep n-well on VDD. The junction is 1211 um2 with a 373 um perimeter, as DPWA. Ohm's law puts the
anode at +100 mV. The operating point is taken with ngspice's transient operating point
deselected, because on the PDK's card it ran for over 10 minutes without ending. The transient
ramps the supply and the feed over 10 us and runs to 2 ms.

| Corner | Ohm's law (mV) | pd_pw2dn, op (mV) | pd_pw2dn, 2 ms (mV) | PDK card, op | PDK card, 2 ms (mV) |
|---|---|---|---|---|---|
| tt 0.60 V 27 C | 100 | 100.005 | 100.005 | no operating point | 0.66 |
| ss 0.54 V 0 C, res and cap high | 100 | 100.004 | 100.004 | no operating point | 5.79 |
| ff 0.66 V 70 C, res and cap low | 100 | 100.045 | 100.045 | no operating point | 1.36 |

The PDK's card reports a singular matrix at its anode, gmin and source stepping both fail, and the
transient stays near 0 V instead of 100 mV. The local card gives Ohm's law at all three corners.
Every row of the electrical table runs with the local card. The deviation is a choice of model
card, not an unmet figure; a design that moves to the PDK's card must first pass this bench
with it.

### Poly resistors of the averager

The 20 res_xhigh_po segments of pd_averager use pd_res_xhigh_po, a copy of the PDK's
sky130_fd_pr__res_xhigh_po card placed in the averager's schematic. The PDK's card puts the
resistor body in a behavioural resistor, and ngspice ignores the .model that carries its
temperature coefficient, so the body keeps its 25 C value at every temperature and makes no
thermal noise. The copy writes the card's own coefficients into the body's expression as
1 + tc1 (T - 25) + tc2 (T - 25)², with tc1 = -1.47e-3 - 5e-7 rs (-2.47e-3 /K at the typical
2000 ohm/sq) and tc2 = 2.7e-6. It adds the body's thermal noise as the noise current of a 1 ohm
resistor scaled by a current-controlled source to the body's resistance at its temperature. This
adds nothing at DC or in transient. The heads, the mismatch, corner and voltage terms and the
substrate capacitance are the PDK's. The bias resistor RF keeps the PDK's card, because its
drop only moves the IREF pin.

`make block BENCH=averager CORNER=tt VDD=0.60 TEMP=T` with typical passives:

| Temperature | tau, PDK card (ms) | tau, pd_res_xhigh_po (ms) | Noise at AVGA, PDK card (uV) | Noise at AVGA, pd_res_xhigh_po (uV) |
|---|---|---|---|---|
| 0 C | 0.2972 | 0.3161 | 0.167 | 13.55 |
| 27 C | 0.2972 | 0.2957 | 0.175 | 14.21 |
| 70 C | 0.2972 | 0.2658 | 0.183 | 15.20 |

The time constant now falls by 16 % from 0 to 70 C, as the card's coefficients give, and the
noise is the kT/C of 20 pF at each temperature. The operating point stays sane (AVGA within
1e-4 uV of INA at all three temperatures). The trip hardly moves, because it follows the mean of
the averaged square and not its time constant. The trip bench at ff_hot with the extracted core
(`signoff sim signoff/powerdetect.toml trip --corner ff_hot`) gives 51.19 to 60.95 mV over its
nine points with pd_res_xhigh_po and 51.19 to 60.97 mV with the PDK's card.
