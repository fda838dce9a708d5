# powerdetect

powerdetect is a signal-power wake-up detector for the always-on domain of a sensor chip in
SKY130. It squares the front end's differential signal with a dynamic-threshold (DTMOS)
four-quadrant multiplier, averages the square with a passive RC and compares the average with a
threshold pin. FLAG rises when a 5 kHz sine passes about 53 mV peak. It runs from 0.54 to 0.66 V
and 0 to 70 C on a 10 nA reference and draws 44 nW at 0.60 V, at most 85 nW at any corner and
extreme (figures of the sign-off run under Results, with the core extracted). doc/datasheet.md is
its datasheet.

```
 INP ──┬─────────────────────── XP ─┐
       └──► pd_testmux ──── Y ──────┤ pd_mult_core ── OUTA, OUTB ──► pd_averager ── AVGA, AVGB ──► pd_comparator ──► FLAG
 TY ──────►   (TEST)                │  + pd_mult_wells                                              ▲
 INN ───────────────────────── XN ──┘        ▲                                        THR, VCM ─────┘
 IREF ──► pd_bias ── VBP, VBN ───────────────┴─────────────────────────────────────────► (comparator tails)
```

The multiplier follows E. Özer, "A DTMOS based Four-Quadrant Analog Multiplier" (Electrica,
2020), section Introduction, Figures 2 and 3 and equations (4) to (13): the class-AB
voltage-mode half circuit of Boonchu and Surakamponorn, two halves subtracted. The 14 devices
of the two halves (M1 to M7 of each, M3 drawn as four in series) are lvt DTMOS with the body on
the gate, the NMOS in isolated p-wells. The 16 devices of the current-source stacks MP and MN are
plain lvt transistors with their bodies on the rails. Half A takes (INP, Y) and half B (INN, Y),
so OUTB - OUTA = K X Y, and in normal mode Y follows INP.

## Results

The figures below come from one `signoff run signoff/powerdetect.toml`, in which the core
(pd_mult_core) is the netlist that Magic extracts from its drawn layout, with wire capacitance,
and the other leaves are their schematics. The corners are the five of the lock: tt (0.60 V,
27 C), ss_cold (0.54 V, 0 C), ff_hot (0.66 V, 70 C), sf_hot and fs_hot (0.54 V, 70 C), each also
at 0.54 and 0.66 V and 0 and 70 C where the row says so. The run ends SIGNOFF OPEN: the three
late_bias rows fail and are listed in signoff/pending with the reason.

| Row | Limit | Result | Status |
|---|---|---|---|
| Trip amplitude, tt | 40 to 60 mV peak | 53.4 mV | met |
| Trip amplitude, every corner and extreme | 30 to 80 mV peak | 50.2 to 72.6 mV | met |
| FLAG rise after a step to 100 mV peak | at most 2 ms | 0.28 to 1.13 ms | met |
| FLAG with 20 mV peak, 2 ms after a 10 us supply ramp | at most 10 % of VDD | at most 0.70 % | met |
| DC trip of 40 mismatch samples in 18 to 71 mV, ss 0.54 V 0 C | at least 38 of 40 | 40 of 40 | met |
| Power, tt | at most 1.6 uW | 0.044 uW | met |
| Product sign in test mode, every corner and extreme | 4 quadrants | 4 | met |
| Tester K against the DC slope, tt | at most 10 % | 7.2 % | met |
| Model trip against transistors, five corners (model) | at most 1 dB | 0.06 to 0.39 dB | met |
| Model trip from 1 to 20 kHz, five corners (model, stretch) | at most 1.5 dB | 0.72 to 3.11 dB | missed, gates nothing |

The tester's K is measured at X = Y = 40 mV, where the ln cosh law already compresses the
multiplier, so it is about 0.84 of the small-signal K (6.76 /V against the model fit's 8.06 /V at
tt). The tester_gain row compares it with the DC slope at the same X and Y.

Our own rows hold FLAG to one rising edge on the amplitude ramp; the power to 0.1 uW at every
corner and extreme (0.033 to 0.085 uW, the most at fs 0.66 V 70 C); the core's sources and sinks
to 2U_T at X = +-50 mV at every corner and extreme (2.12 U_T at least, at sf 0.54 V 0 C); the
hysteresis to 0.5 to 3 mV at every corner and extreme (0.62 to 2.10 mV), on every mismatch sample
(0.84 to 2.26 mV) and in the comparator block that the model is fitted to (0.80 to 2.09 mV), all
of it from the latch's cross-coupled pair; FLAG low again after the input steps back to 20 mV peak
(at most 0.18 % of VDD); one rising FLAG edge with 10 mV peak of supply ripple at 1 kHz and
100 kHz on steps to 60 and 80 mV peak at the five corners, FLAG high at the end of the 80 mV step
(at least 98.9 % of VDD); the trip with VCM at VDD/2 within 10 mV (57.4 to 58.8 mV at ss_cold) and
with TY at either rail in normal mode (53.4 to 72.6 mV, FLAG at most 0.71 % of VDD in the 2 ms
after a 10 us supply ramp); and 38 of 40 mismatch samples at sf 0.54 V 0 C with both DC trips in
the window and FLAG released, exactly the 95 % that the row asks. The rows that hold FLAG low with
20 mV peak applied while the reference current is absent or late (late_bias, late_bias_corners,
late_bias_open_pin) are missed at 70 C at tt, ff and sf, where FLAG reaches VDD, and are listed in
signoff/pending with the stretch row and the plan's budgets that the circuit does not meet. The
model rows come from the Verilog-A model (model/powerdetect.va), fitted at each corner to block
runs with the extracted core; doc/datasheet.md describes it and gives its parameters. The open
items are in signoff/pending, the design's failures and their fixes in
doc/design_notes.rst, and the review's findings with the rows that cover them in
doc/design_review.rst.

The tt trip is 52.1 mV on the schematic alone (`signoff sim signoff/powerdetect.toml trip
--corner tt --schematic`, a step of `make test`) and 53.4 mV with the extracted core (the run
above), with V(THR) - V(VCM) at 3.6 mV.

The core is drawn in common centroid by layout/pd_mult_core.tcl, with the two halves' routing
mirrored. It covers 27,360 um2, has no DRC error and matches its schematic in LVS, and its
extracted K is 7.88, 8.30 and 6.17 /V at tt, ss_cold and ff_hot (`signoff run
signoff/powerdetect_core.toml`, SIGNOFF PASS).

![pd_mult_core](doc/pd_mult_core.png)

The waveform below is `make sim CORNER=tt VDD=0.60 TEMP=27` (schematic): 30 mV peak, then
70 mV peak from 4 to 10 ms, then 30 mV peak again. doc/corners.md holds the same run at every
process and extreme (`make corners`) and the DC trips of 40 mismatch samples (`make mc`), both
from the previous core and comparator and not run again for the present circuit.

![FLAG at tt](doc/flag_tt_0.60_27.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.54 to 0.66 V, ground and substrate |
| INP, INN | input | differential signal, common mode at VCM |
| VCM | input | VDD/2 within 10 mV, the zero of THR and TY |
| THR | input | trip threshold, V(THR) - V(VCM) = 3.6 mV for the 53 mV trip |
| IREF | input | 10 nA drawn out of the pin. With 20 mV peak present, FLAG stays low while the reference is absent or late, except at 70 C at tt, ff and sf |
| TEST | input | high selects test mode, where Y follows TY |
| TY | input | tester's Y input; in normal mode any level from VSS to VDD |
| FLAG | output | high while the mean square exceeds the threshold |

## Use

```
make sim CORNER=tt VDD=0.60 TEMP=27
make test
```

`make sim` runs the whole detector on transistors with a 5 kHz input through the front end's
50 kohm source impedance and writes build/plots/flag_CORNER_VDD_TEMP.png. `make test` draws the
core, runs the Python tests (`make pytest`), then `signoff run signoff/powerdetect_core.toml`
(the drawn core alone), `signoff run signoff/powerdetect.toml` (the whole detector with the
extracted core) and the trip bench at tt on the schematic (`signoff sim signoff/powerdetect.toml
trip --corner tt --schematic`, nine points, one to two minutes on two cores). It prints
signoff/pending and fails if any of the three fails. The whole of CI (`.ci/run`, which calls
`make test`) took 40 minutes of wall time and 17,460 CPU seconds on 8 cores in a fresh clone
(`/usr/bin/time -v`), over the 20 minutes and 7,200 CPU seconds that CI is held to. The rows
of the whole-detector sign-off run take 32 minutes of that and its planted faults 5. `make test
SIGNOFF_JOBS=2` holds each signoff command to two cores. Other targets:

| Target | What it does |
|---|---|
| `make netlist` | turns the xschem leaves into build/netlist |
| `make schematics` | rewrites the leaf schematics from scripts/gen_schematics.py |
| `make block BENCH=comparator CORNER=sf VDD=0.54 TEMP=70` | one bench of benches/blocks at one corner (RES and CAP pick the passives' corner) |
| `make tester` | the production test procedure on the transistors, table in build/tester/ |
| `make corners` | the `make sim` bench at tt, ss, ff, sf and fs, 0.54 and 0.66 V, 0 and 70 C: a table and one figure of FLAG |
| `make mc CORNER=ss VDD=0.54 TEMP=0 SEEDS=40` | the DC trip of each mismatch sample: a table and a histogram |
| `make layout` | draws the core with Magic into build/layout (.mag and .gds) |
| `make drc lvs pex` | signoff's own DRC, LVS and extraction of the drawn core |
| `make layout-png` | doc/pd_mult_core.png, the layout drawn by KLayout from the GDS |
| `make transfer` | AVGB - AVGA on a slow amplitude ramp at tt, ss 0.54 V 0 C and ff 0.66 V 70 C, on the schematic |
| `make model CORNER=tt VDD=0.60 TEMP=27` | fits the Verilog-A model at one corner on the schematic, prints its parameters and its trip beside the transistors' |
| `make threshold` | doc/threshold.png: trip against THR - VCM on the model, with three transistor points, core extracted |
| `make datasheet VALUES=build/signoff/powerdetect/spec/values.csv` | the datasheet's plots and its electrical table from a sign-off run's values |
| `make pytest` | the Python tests alone |
| `make venv` | the Python environment alone |

The project needs ngspice, xschem, Magic, netgen, KLayout, OpenVAF, the SKY130 PDK (sky130A
under $PDK_ROOT), Python 3 with its venv module, and the sign-off command `signoff`. A target
whose tool or PDK is missing stops with a message that names it. The Python packages (numpy,
scipy, matplotlib and pytest, pinned in requirements.txt) are installed from PyPI into
build/venv on the first Python target, and again only when requirements.txt changes. Every
recipe runs with build/venv/bin first on PATH, so the sign-off command benches (`python3 -m
powerdetect.tester` and `python3 -m powerdetect.model`) find the same packages. To run signoff
by hand, put the environment on PATH first:

```
make venv
. build/venv/bin/activate
signoff sim signoff/powerdetect.toml model --corner tt -j 2
```

signoff judges every row of the specification, and only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols. The schematics are typed out by scripts/gen_schematics.py |
| xschem/pd_res_xhigh_po.sym | symbol of pd_res_xhigh_po, the poly resistor card with its temperature coefficient (see the datasheet, Deviations from the PDK) |
| layout/pd_mult_core.tcl | the core's layout, a Magic script |
| spice/pd_detector.spice | top level |
| benches/ | detector testbenches, benches/blocks/ for the leaves |
| model/powerdetect.va | the Verilog-A behavioural model |
| powerdetect/ | production tester, model fit, corner and mismatch tables, datasheet table (Python) |
| scripts/ | netlisting, corner headers, block runs, schematic generator, plots |
| requirements.txt | the Python packages of build/venv |
| signoff/ | sign-off configurations (powerdetect.toml, powerdetect_core.toml), the locked limits and the pending list |
| tests/ | tests of the Python, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design notes, design review, corner and mismatch runs, plots |
| .ci/run | CI: system packages, then `make test` with an empty HOME |
