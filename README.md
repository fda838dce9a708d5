# powerdetect

powerdetect is a signal-power wake-up detector for the always-on domain of a sensor chip in
SKY130. It squares the front end's differential signal with a dynamic-threshold (DTMOS)
four-quadrant multiplier, averages the square with a passive RC and compares the average with a
threshold pin. FLAG rises when a 5 kHz sine passes about 53 mV peak. It runs from 0.54 to 0.66 V
and 0 to 70 C on a 10 nA reference and draws 47 nW at 0.60 V.

```
 INP ──┬─────────────────────── XP ─┐
       └──► pd_testmux ──── Y ──────┤ pd_mult_core ── OUTA, OUTB ──► pd_averager ── AVGA, AVGB ──► pd_comparator ──► FLAG
 TY ──────►   (TEST)                │  + pd_mult_wells                                              ▲
 INN ───────────────────────── XN ──┘        ▲                                        THR, VCM ─────┘
 IREF ──► pd_bias ── VBP, VBN ───────────────┴─────────────────────────────────────────► (comparator tails)
```

The multiplier follows E. Özer, "A DTMOS based Four-Quadrant Analog Multiplier" (Electrica,
2020), section Introduction, Figures 2 and 3 and equations (4) to (13): the class-AB
voltage-mode half circuit of Boonchu and Surakamponorn, two halves subtracted. Each of its
14 devices is an lvt DTMOS with its body on its own gate, the NMOS in isolated p-wells. Half A
takes (INP, Y) and half B (INN, Y), so OUTB - OUTA = K X Y, and in normal mode Y follows INP.

## Results

All figures come from `signoff run signoff/powerdetect.toml` on the schematic (no layout is drawn
yet). The corners are tt (0.60 V, 27 C), ss_cold (0.54 V, 0 C) and ff_hot (0.66 V, 70 C), each
also at 0.54 and 0.66 V and 0 and 70 C where the row says so.

| Row | Limit | Result | Status |
|---|---|---|---|
| Trip amplitude, tt | 40 to 60 mV peak | 53.2 mV | met |
| Trip amplitude, every corner and extreme | 30 to 80 mV peak | 50.5 to 78.3 mV | met |
| FLAG rise after a step to 100 mV peak | at most 2 ms | 0.35 to 0.96 ms | met |
| FLAG with 20 mV peak from power-up | at most 10 % of VDD | 0.29 % | met |
| DC trip of 40 mismatch samples in 18 to 71 mV, ss 0.54 V 0 C | at least 38 of 40 | 40 of 40 (29.6 to 42.0 mV) | met |
| Power, tt | at most 1.6 uW | 0.047 uW | met |
| Product sign in test mode, every corner | 4 quadrants | 4 | met |
| Tester K against the DC slope, tt | at most 10 % | 0.60 % | met |
| Model trip against transistors | at most 1 dB | no model yet | open |

Our own rows hold FLAG to one rising edge on the amplitude ramp, the hysteresis to 0.5 to 3 mV at
every corner (1.0 to 1.9 mV) and on every mismatch sample (1.39 to 1.49 mV), FLAG low again after the input steps back to 20 mV peak, and the
trip with VCM at VDD/2 within 10 mV. The open items are in signoff/pending, and the design's
failures and their fixes in doc/design_notes.rst.

The waveform below is `make sim CORNER=tt VDD=0.60 TEMP=27` (schematic): 30 mV peak, then
70 mV peak from 4 to 10 ms, then 30 mV peak again.

![FLAG at tt](doc/flag_tt_0.60_27.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.54 to 0.66 V, ground and substrate |
| INP, INN | input | differential signal, common mode at VCM |
| VCM | input | VDD/2 within 10 mV, the zero of THR and TY |
| THR | input | trip threshold, V(THR) - V(VCM) = 4.0 mV for the 53 mV trip |
| IREF | input | 10 nA drawn out of the pin |
| TEST | input | high selects test mode, where Y follows TY |
| TY | input | tester's Y input, held at VCM in normal mode |
| FLAG | output | high while the mean square exceeds the threshold |

## Use

```
make sim CORNER=tt VDD=0.60 TEMP=27
make test
```

`make sim` runs the whole detector on transistors with a 5 kHz input through the front end's
50 kohm source impedance and writes build/plots/flag_CORNER_VDD_TEMP.png. `make test` runs the
Python tests, then `signoff run signoff/powerdetect.toml`, and prints signoff/pending. `make
tester` runs the production test procedure on the transistors and writes its table to
build/tester/. `make netlist` turns the xschem leaves into build/netlist.

The project needs ngspice, xschem, the SKY130 PDK under $PDK_ROOT, Python 3 with numpy, scipy,
pytest and matplotlib, and the sign-off command `signoff`. signoff judges every row of the
specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols. Those of the regular cells are typed out by scripts/gen_schematics.py |
| spice/pd_detector.spice | top level |
| benches/ | detector testbenches, benches/blocks/ for the leaves |
| powerdetect/ | production tester (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and design review |
