Design notes
============

These notes keep each design failure met on the way, its cause and its fix. Figures name the run
that made them. They come from the schematic unless a note names the extracted core or the model.

Core sizing sweeps (R1, R5)
---------------------------

Before the whole detector ran, we swept the DTMOS pairs and the output diode M7 at DC with the
bias cell on a 10 nA reference and VCM at VDD/2. ``make block BENCH=core CORNER=.. VDD=.. TEMP=..``
repeats the present sizes on the schematic: K from four cores at X = Y = +-20 mV, K in normal mode
behind the front end's 50 kohm (k_source), the input resistance, and the headroom of a fifth core
at zero input. It also prints the headroom at X = +-50 mV and the output current per half (section
Core ratios at one length). The table holds the present core.

.. list-table::
   :header-rows: 1

   * - Corner
     - K (1/V)
     - k_source (1/V)
     - R_in (kohm)
     - VDD - GN (mV)
     - GP (mV)
     - M3 V_DS (mV)
     - M7 V_GS (mV)
   * - tt 0.60 V 27 C
     - 7.88
     - 8.04
     - 17360
     - 205
     - 251
     - 212
     - 139
   * - ss 0.54 V 0 C
     - 8.32
     - 8.53
     - 17770
     - 123
     - 113
     - 135
     - 177
   * - ff 0.66 V 70 C
     - 6.15
     - 5.93
     - 2886
     - 301
     - 329
     - 305
     - 128
   * - sf 0.54 V 70 C
     - 6.46
     - 6.47
     - 12460
     - 245
     - 199
     - 243
     - 75
   * - fs 0.54 V 70 C
     - 5.05
     - 4.22
     - 936
     - 217
     - 270
     - 228
     - 175
   * - sf 0.54 V 0 C
     - 8.00
     - 8.21
     - 17610
     - 163
     - 72
     - 170
     - 140

- In the first sweeps a pfet DTMOS diode for M7, sized for 2U_T of M3 headroom at ss 0 C, fell
  deep into its zero-bias region at ff 70 C, where its V_T drops by more than 0.2 V, so K would
  have collapsed there (R1). M7 is the nfet_01v8_lvt DTMOS diode from VDD (now W/L 40/4), whose
  spread is about half that of the pfet. It keeps V_GS above 4U_T at ff 70 C (table above).
- M3 is four W/L 80/1 devices in series, ten times weaker than M1, and M6 is ten times M4, which
  lowers the shared source node so M3 keeps 135 mV at ss 0.54 V 0 C.
- The NMOS pair is the smallest W/L that meets its headroom (200) and runs at 5 nA. The PMOS pair
  is W/L 75 and runs at 1.25 nA (section Core ratios at one length).
- M7 is an NMOS with its body on VDD, so OUTA and OUTB carry no well junction of their own and
  pd_mult_wells has no OUTA and OUTB ports.

Core gain at the fast-pfet hot corner (R5)
------------------------------------------

The figures of this section come from earlier cores. Section Core ratios at one length gives the
present sizes.

- The detector tripped at 84.1 mV at fs 0.54 V 70 C and 85.2 mV at fs 0.66 V 70 C, with the
  averaged difference at the trip at 4.9 mV as at tt, so K was low. The core behind the front
  end's 50 kohm (``make block BENCH=core CORNER=fs VDD=0.54 TEMP=70``) showed the cause. The
  W/L 300 pfet pair sat at V_SG = 1 mV, its zero-bias current of about 250 nA set the input
  resistance to 296 kohm, and the source cut K from 5.9 to 2.9 1/V.
- A narrower pfet pair at 10 nA lowered the sink headroom at sf 0.54 V 0 C from 58 to 43 mV
  (W/L 150).
- Fix: the sink MN runs the pfet pair at 2.5 nA (eight in series of two unit fingers) and the
  pair is W/L 75, so V_SG at the cold corners is unchanged and the zero-bias current is a
  quarter. The input resistance at fs 70 C is now 886 kohm and the loss 19 % (table above).
- The nfet pair carries 5 nA and the pfet pair 1.25 nA in the present core, so 3.75 nA per half
  flows into the front end. That shifts INP by 0.3 mV and INN by 0.1 mV, which the square law
  turns into a negligible term.
- The GP node now has a quarter of the conductance. The core's 5 kHz output is 4.6 % below its
  500 Hz output at tt and 7 % at ss 0.54 V 0 C, against 1.5 % before. THR is set at tt, which
  absorbs most of it.
- A shorter M6 (W/L 750/0.5) gained 2 % of K at ss 0 C but cost 5 % at fs 70 C and raised the
  core's offset, so M6 stays W/L 1500/1. Over 12 mismatch seeds the core's offset is 0.58 mV
  sigma at tt and 0.57 mV at ss 0.54 V 0 C.
- The sink of half A keeps 32 mV at sf 0.54 V 0 C with X/2 = 25 mV, below the 2U_T budget
  (57 mV at zero input). K there is 13 % below its tt value at 0 C. A pair of W/L 100 would gain
  7 mV but cost 6 % of K at fs 70 C, so we left it.

Drawn core
----------

- ``make layout`` draws the core from layout/pd_mult_core.tcl with the PDK's device generators.
  Each device is cut into equal unit fingers, and the units of halves A and B alternate in
  common centroid per device row with dummies at the row ends. The NMOS units sit in p-well
  islands inside one deep n-well, each strapped to its gate net, and the PMOS units in n-well
  islands strapped to theirs. pd_mult_wells takes its junction areas and perimeters from these
  wells (the script prints them).
- The core's schematic no longer carries estimated wire loads. Every row of
  signoff/powerdetect.toml runs with the extracted core (capacitance only), while the wells
  stay schematic because Magic extracts no well diodes.
- Magic's extraction adds the well area capacitance of GP and GN (0.29 pF from GPA to VSS and
  0.22 pF from GNA to VDD in the present core), which pd_mult_wells already carries as junction
  capacitance, so these nodes are loaded twice. That is the conservative side.
- Half A's spines stand on the left of the array and half B's at mirrored places on the right.
  Each half's tracks reach as far as the mirror image of its partner's, and in every channel
  half A's tracks lie above the shared nets and half B's mirrored below them. The previous drawing
  had every spine on the left and packed the tracks left-edge first, which put GNA's and GPA's
  tracks next to the VDD track and gave GNA 193 fF to VDD against 164 fF for GNB, and SA 97 fF
  against 87 fF for SB. The present layout gives 221 and 213 fF to VDD, and 357 and 364 fF in
  all on GNA and GNB, 428 and 439 fF on GPA and GPB, and 176 and 181 fF on SA and SB
  (``signoff extract signoff/powerdetect_core.toml pd_mult_core``). What is left comes from the
  common-centroid rows, whose ends are half A's units.

Well junction diodes in ngspice
-------------------------------

- The combined models of the PDK contain no ps2nw diode. The n-well to substrate junctions of the
  PMOS pairs use ps2dn, the nearest junction that the models carry.
- With the PDK's pw2dn on the p-wells of M1 to M3, the first whole-detector runs stalled in the
  power-up ramp ("timestep too small") or, when they ran, left GNA near 0 V and OUTA near VDD.
  A lone pw2dn whose anode is fed by 10 nA through 10 Mohm gets no operating point at all, or one
  with a reverse current far above its saturation current. The cause is the series resistance
  that the model places on the anode, here the floating p-well of a DTMOS pair. The same diode
  with its anode on a driven net behaves. Splitting it into small units, gmin, cshunt and the
  KLU solver only moved the failure.
- Fix: the two p-well junctions use pd_pw2dn, a copy of the PDK's pw2dn card without rs and ikr,
  placed inside pd_mult_wells. ``make block BENCH=pwell_diode`` feeds its anode the same way and
  gets -100.0 mV at tt, ss 0 C and ff 70 C, as it should. The n-well and deep n-well junctions
  keep the PDK's ps2dn, whose anode is on VSS. The open item stands in signoff/pending until the PDK's own card runs.
- The DTMOS test gates first carried their own PDK well diodes. On TESTB they drew 1.2 uA from the
  TEST inverter at tt 0.60 V 27 C, by the same fault. Their wells are driven by TEST and TESTB,
  so we left those junctions out.

Test gates (R6)
---------------

- Plain lvt gates with the body on the rails, NMOS W/L 40/0.15, had an R_on of 7.0 Mohm at
  ss 0.54 V 0 C (``make block BENCH=testmux CORNER=ss VDD=0.54 TEMP=0``), against 90 kohm
  needed. At mid-rail the NMOS has V_GS = 0.27 V and a reverse body bias of 0.27 V.
- Fix: both devices of each gate are DTMOS (body on gate, NMOS in its own p-well). With W = 72 um
  the SIG gate has 81 kohm at ss 0.54 V 0 C, 2.8 kohm at tt and 0.6 kohm at ff 0.66 V 70 C.
- The forward-biased wells of the selected gate passed 0.2 nA into INP at tt and 22 nA at
  ff 0.66 V 70 C, until MSN's p-well got its own limited pull-up (section Test gate p-well). Into the 50 kohm source that is a DC shift of about 1 mV on INP, which the
  square law turns into a negligible term, and it raises the supply current only at the hot
  corner.

Test multiplexer with TY at a rail
----------------------------------

- With the TY pin at VDD in normal mode, the unselected TY gate passed 2.1 uA into SIG at
  ff 0.66 V 70 C (27 nA with TY at VSS). Through the 50 kohm source that lifts INP by about
  100 mV, and FLAG was high from power-up (quiet level 100.6 % of VDD, response bench with
  ty_level=1 at ff_hot). Every bench had held TY at VCM, where the off gate has no voltage
  across it. The leak is the lvt pfet at V_SG = 0, about 48 nA per um at L = 0.35 um and
  ff 70 C.
- Fix: the TY path is a T-switch of two nfets in series (MTN from TY to MID, MYN from MID to Y,
  W/L 144/0.5, bodies on TEST), and a small pfet MCL holds MID at VDD while TEST is low. MTN's
  off current flows from VDD into the TY pin (2.5 nA at most, sf 0.66 V 70 C), and MYN stays off
  with V_GS = -V(Y) and its p-well reversed. The path has no pfet, because one with its gate at
  VDD would leak from MID in the same way.
- ``make block BENCH=testmux`` gives MYN's channel current into Y of at most 0.5 pA with TY at
  either rail, and the current drawn from SIG moves by less than 0.04 pA. In the whole detector
  TY at VSS and at VDD give the same trip to within 3 uV at every process and extreme (rows
  trip_ty_rails and quiet_ty_rails).
- The lvt nfet conducts better at mid-rail with a longer channel, because its halo raises the
  threshold of short channels: a 10 um DTMOS nfet passes 1 mV at mid-rail through 11.4 Mohm at
  L = 0.15 um and 2.1 Mohm at L = 0.5 um (ss 0.54 V 0 C). The SIG gate's nfet moved to
  L = 0.5 um too, which lowered its R_on from 77 to 64 kohm at ss 0.54 V 0 C and from 98 to
  48 kohm at sf 0.54 V 0 C. At ss 0 C most of the SIG gate's current flows in its DTMOS pfet
  (590 kohm for 10 um), not in the nfet as assumed in the previous section.
- The test gates' wells are now in the schematic: pd_pw2dn on both p-wells, the PDK's ps2dn on
  MSP's n-well, on the n-well of MINP and MCL and on the deep n-well. The TEST inverter draws
  1.2 nA at ff 0.66 V 70 C beside the 32 nA that the SIG gate's forward-biased p-well then
  passed into SIG.

Averager
--------

- The block benches and ``make sim`` first loaded the nominal resistor and capacitor parameters at
  every corner, because scripts/corner_header.sh picked only the res/cap corner file, which holds
  the linear terms. The averager then showed 0.297 ms everywhere and we took res_xhigh_po for a
  resistor without corner spread. The header now also loads the res and cap parameter sets of the
  corner. The time constant is 0.297 ms with typical passives, 0.224 ms with res and cap low and
  0.383 ms with res and cap high (``make block BENCH=averager`` at ss 0.54 V 0 C and
  ff 0.66 V 70 C). signoff applies the passives' corner on its own, so the sign-off rows were
  not affected.
- ``.noise`` gives 0.17 uV total at AVGA, so the resistor body is silent there. By hand the
  thermal noise of 15 Mohm on 20 pF is kT/C, about 14 uV rms per side at 27 C. That is a
  hundred times below the hysteresis, so FLAG cannot toggle on it. The local resistor card of
  Averager temperature coefficient below now gives 14.2 uV in the same run.
- The operating point of every segment is sane (AVGA within 0.1 uV of INA), because each of the
  ten 1.5 Mohm segments holds almost no voltage.

Comparator
----------

- The first comparator took its hysteresis from a small current that the output steered into
  one side of the first stage's load, because a cross-coupled load set near latching gives
  hysteresis that load mismatch swamps. That sink is gone: a latch with a cross-coupled load now
  sets the hysteresis (section Decision stage).
- The comparator trips where the two pairs' currents balance, so the ratio of its two gains sets
  how THR maps onto SIGP - SIGN. Over 20 mismatch seeds at ss 0.54 V 0 C it first scattered by
  4.7 % sigma, set by the match of the two tail currents. Tails of four times the gate area
  (16 fingers of the VBN unit each) halved that to 2.4 % (``make block BENCH=comparator_mc``).
- The first load was a DTMOS pfet mirror, chosen because its V_SG moves 0.23 V between ss 0 C
  and ff 70 C instead of 0.31 V. Its bodies sat on DIODE, so the forward-biased source junctions
  of the load, M2D, M2F and the 12-device hysteresis stack fed DIODE alone. At 70 C with a slow
  pfet this gave +4.1 mV of offset at ss 0.66 V and +9.6 mV at sf 0.66 V (comparator block
  bench, THR swept over +-14 mV), and hysteresis of 0.93 and 0.23 mV. In the whole detector the
  ss trip at 70 C rose to 78.3 mV, and at sf 0.54 V 70 C FLAG rose only near 130 mV peak. A
  dummy n-well on FIRST had balanced the reverse leakage only.
- Fix: plain lvt diode loads (MLD, MLF) and a cross-coupled pair (MXD, MXF) at 3/4 of the
  diodes, 12 against 16 fingers, share one n-well on the node WELL with M2D and M2F. A replica
  DTMOS diode (MWR, 2.5 nA from four VBN units) holds WELL near the load drains, so
  the forward junction current of the sources goes into the replica and the drain junctions
  stay reversed. The hysteresis current is a 0.1 nA nfet sink (five W/L 0.5/20 in series from
  VBN, 1/100 of the unit) that two nfet switches steer into FIRST (OUT low) or DIODE (OUT high).
  Every junction there is n+ on the substrate and stays reverse-biased. The offset is now +0.01
  and +0.02 mV at ss and sf 0.66 V 70 C, and -0.25 to +0.72 mV at every process and extreme
  (``make block BENCH=comparator`` at the five processes, 0.54 and 0.66 V, 0 and 70 C, before
  the bias-present detector). With the detector the same runs give -0.20 to +0.72 mV.
- The cross-coupled pair carries 0.75 to 0.77 of the diode current at every process and
  extreme, and at most 0.80 over 40 mismatch samples each at ss 0.54 V 0 C and sf 0.54 V 0 C
  (``make block BENCH=comparator_mc``), so no corner or sample latches. The block bench prints
  this ratio from the operating point at the trip.
- With the signal pair near triode (sf, SIGP - SIGN common mode close to VDD), the first stage
  gain fell below 1 and SECOND moved almost linearly. OUT, then taken from SECOND, sat in its
  inverter's linear region, which left 0.03 mV of hysteresis in the block bench with the common
  mode 80 mV below VDD and 0.31 mV in quadrants at sf 0.54 V 70 C. Fix: OUT is driven from
  STATEB, which follows the regenerative state, and gives 1.68 mV there.
- The second stage of that design, a pfet pair on DIODE and FIRST into an nfet mirror, left SECOND low during the 10 us supply ramp, so FLAG read up to 47 % of
  VDD at the end of the ramp (late_bias, tt 0.54 V 70 C). Fix: CSTART, an 8 x 8 um MIM cap from
  VDD to SECOND, holds OUT low through the ramp.
- Two second-stage devices per side gave 1.34 mV of offset sigma at sf 0.54 V 0 C, where the
  first stage gain is lowest. Four in series per side (1600 and 640 um2) gave 0.66 mV. At
  ss 0.54 V 0 C the sigma was 0.44 mV (40 samples each, ``make block BENCH=comparator_mc``).
  Those figures predate the decision stage, whose M2D and M2F are three in series of 12
  fingers (1440 um2), and were not repeated.
- The budget of 4U_T on the load's V_SD is missed at fs 70 C (79 mV, 2.7U_T) and that of 2U_T on
  the signal pair's drain at sf 0.54 V 0 C (24 mV). With lvt pfet loads the spread from sf to fs
  leaves no common window. The comparator still works at both points (offset at most 0.72 mV,
  hysteresis 1.05 to 1.79 mV), and the rows that cover it are met there.
- Before the decision stage, the comparator drew 26.2 to 31.4 nA (27.5 nA at tt) without the bias-present detector,
  about 2.5 nA more than before for the replica, and 26.7 to 38.9 nA with it (block bench at the
  five processes, 0.54 and 0.66 V, 0 and 70 C).

Reference absent or late
------------------------

- With the IREF pin open at tt and 20 mV peak applied, FLAG was high 5 ms and 20 ms after
  power-up and fell only after about 50 ms. Without bias every current of the comparator is
  leakage, and SECOND floated between two off stacks.
- The late_bias bench applies the reference 5 ms after the supply. The fixture keeps its 1 Gohm
  across the IREF source, which leaves the comparator a few percent of its bias, and with
  CSTART the bench then stays below 1.5 % of VDD everywhere. With VBN left unfed (the
  comparator block bench's nobias_out_pct) OUT still rose to VDD at tt 70 C, ff and fs, because
  the default was a pfet leakage against an nfet leakage.
- First fix: a bias-present detector. NOBIAS is pulled up by eight W/L 0.42/20 pfets in series
  with their gates on VSS and pulled down by four VBN units (MBD). Biased, MBD can sink 40 nA
  against at most 8 nA of the pull-up, so NOBIAS sits near VSS. Without VBN, MBD leaks pA and
  NOBIAS rises to VDD. It first acted on FIRST through a W/L 0.42/20 nfet to VSS. That held
  FIRST low, but through the signal and threshold pairs, whose sources follow the lower drain
  when the tails are off, it dragged DIODE down with it. Both second-stage pfets then ran fully
  on and the second stage's own imbalance decided. At sf 0.54 V 0 C, where the 1 Gohm leaves
  about 2 % of the bias, NOBIAS released at about 0.5 % and OUT went high; the cross-coupled
  pair and the steered current then held it high up to about 3.5 % of the bias. late_bias read
  100 % of VDD at sf 0 C (``signoff sim signoff/powerdetect.toml late_bias --corner sf_hot``).
- Fix: MBF, now W/L 1/0.5, pulls STATE to VSS, against MS1P's W/L 0.42/4, so OUT stays low
  and the steering stays in its OUT-low state while the first stage settles where its own
  currents put it. A comparator on a bias ramped from 0 to 10 nA in 36 ms, with THR - REF at
  4 mV and no signal, kept OUT low at the five processes, 0.54 and 0.66 V and 0 and 70 C (a
  run of the comparator alone outside the benches). late_bias is now at most 1.17 % of VDD at
  every corner and extreme, and the new row late_bias_open_pin, with the pin open (1e15 ohm)
  until a reference that rises in 10 us or in 5 ms, at most 1.17 % at the five corners
  (``signoff sim signoff/powerdetect.toml late_bias`` at each corner, core extracted).
- The pull-up costs 1.4 nA at tt and 6.6 to 7.5 nA at ff and fs 0.66 V 70 C. Without bias, MS1P
  and MBF draw more while SECOND is low, which lasts only while the reference is absent.

Hysteresis measurement
----------------------

- The quadrants bench read hysteresis on a 0.5 mV/ms THR sweep against a comparator delay near
  0.33 ms, which inflated it (1.10 mV there against 0.93 mV on a slower sweep). The bench now
  finds both trips with a fast sweep, holds them, and crosses each again at 0.02 mV/ms from
  0.8 mV outside. At ff 0.66 V 70 C the sweep rates 0.02 and 0.01 mV/ms give 1.805 and
  1.778 mV, 0.027 mV apart, and at the four supply and temperature extremes of ff_hot the two
  rates are 0.025 to 0.027 mV apart (``signoff sim signoff/powerdetect.toml quadrants
  --corner ff_hot --at slow_rate=0.02,0.01``, with the core extracted).
- The model's comparator deck swept THR at 0.2 mV/ms, ten times that rate, and its fit read
  1.73 mV at tt against 1.47 mV from the quadrants bench. It now finds both edges of each level
  with a 1 mV/ms sweep, holds them, and crosses each again at 0.02 mV/ms from 1.2 mV outside,
  with steps of up to 50 us. The whole model run at tt takes about 70 s and fitted 1.18 mV with the
  decision stage (``signoff sim signoff/powerdetect.toml model --corner tt``, core extracted) with
  beta = 1.1, and 0.74 mV with the final latch (same command).

Decision stage
--------------

The first stage is unchanged in kind: two nfet pairs (SIGP, SIGN and REF, THR) into diode loads
with a cross-coupled pair at 3/4 of them, so its gain is a current ratio. M2D and M2F, each a copy
of the load diode, carry the two load currents into the decision stage, a latch of nfet diodes
(MDD, MDF) with a cross-coupled pair (MCD, MCF) beside them. The four are built from one unit
finger, W/L 3/2, ten per diode and eleven per cross-coupled device, so beta = 11/10 (3/4 units and
15/14 until the section Release at the slow-pfet cold corners, whose figures replace those of the
table below for the final sizes). The
latch flips where the two copies differ by beta, at n U_T ln(beta) between DIODE and FIRST, which
sets the hysteresis. SECOND compares a copy of FIRST's load current (M2R, 1/12 of the diode's)
with 3/14 of LATCHD's current (MRD). Only the high side of the latch conducts, so MRD wins by
about 2.5 to one in the DIODE state and is off in the FIRST state, and SECOND swings to a rail
either way. STATE, STATEB, CSTART, the output inverter and the bias-present detector are as
before. The steered sink (MHS, MHF, MHD) is removed, so every hysteresis figure below comes from
the cross-coupled load alone.

.. list-table:: Comparator block bench with the 15/14 latch on 3/4 units and the load on 2/20 units, schematic (``make block BENCH=comparator CORNER=.. VDD=.. TEMP=..``)
   :header-rows: 1

   * - Corner
     - Hysteresis (mV)
     - Gain ratio
     - Signal pair V_DS (mV)
     - Tail V_DS (mV)
     - Supply, OUT low / high (nA)
   * - tt 0.60 V 27 C
     - 0.81
     - 1.077
     - 205
     - 145
     - 37.0 / 37.5
   * - ss 0.54 V 0 C
     - 0.79
     - 1.128
     - 130
     - 59
     - 34.1 / 34.7
   * - sf 0.54 V 0 C
     - 1.52
     - 1.105
     - 56
     - 94
     - 34.2 / 34.7
   * - ff 0.66 V 70 C
     - 0.52
     - 1.064
     - 294
     - 247
     - 41.1 / 41.6
   * - fs 0.54 V 70 C
     - 1.36
     - 1.080
     - 352
     - 109
     - 41.9 / 42.3

- The gain ratio (THR against SIGP - SIGN) rose from 1.01 to 1.06 to 1.13 because the signal pair,
  now W/L 1, sits less deep in weak inversion than the threshold pair. The midpoint of the loop
  moves with it, by 0.3 mV at tt for THR - REF = 4 mV, which the THR setting absorbs.
- The latch starts in its OUT-low state. Through the supply ramp both latch nodes sit at VSS with
  M2D and M2F off, CSTART holds SECOND at VDD, so STATEB is high and OUT low, and without bias MBF
  holds STATE low. Once the tails carry current, THR - VCM of 4 mV against a smaller averaged
  signal puts more current into the FIRST side, so LATCHF rises and SECOND stays high. The block
  bench's startup_low is 1 at every corner run.
- WELL sits 3 to 7 mV above DIODE (block bench, well_above_drain_mv). Its n-well, which holds the
  load, MWR, M2D, M2F and M2R, now has its ps2dn junction to the substrate in the schematic
  (DNWC, 12000 um2).
- At tt the hysteresis is 0.74 mV in the model fit, 0.81 mV in the block bench and 1.03 mV in the
  quadrants bench, at or below the 1 to 2 mV that the budget asks there, while every row's 0.5
  to 3 mV holds. A beta of 13/12 would raise it by about 16 % at the cost of the margin at
  sf 0.54 V 0 C. It was not tried.
- In the whole detector, with the core extracted (``signoff sim signoff/powerdetect.toml BENCH
  --corner C``): the quadrants bench gives 0.55 to 1.99 mV of hysteresis over all five corners
  and their supply and temperature extremes, with test_sign 4 everywhere. At ss_cold the
  response bench releases FLAG to 0.08 % of VDD and rises in 1.10 ms at most, and FLAG stays at
  0.81 % of VDD at power-up. With 10 mV of ripple FLAG rises once at ff_hot at 1 kHz and
  100 kHz. The model at tt trips 0.20 dB from the transistors.

Decision stage failures
-----------------------

- With a 12 against 10 finger latch (beta = 1.2) the hysteresis was 2.92 mV at tt (block bench),
  against 1.2 to 2.0 mV expected from 2 n U_T ln(beta) / A1 with A1 = 7. THR drives one of the two
  pairs, which carries half of the first stage's current, so it reaches DIODE - FIRST with about
  half of A1. Next try: beta = 1.1, 11 against 10 fingers, 1.37 mV at tt.
- At sf 0.54 V 0 C the block bench's sweep never tripped. DIODE sat at 152 mV and SIGTAIL at
  126 mV, so the signal pair ran in triode with 26 mV on its drain, the first stage's gain fell
  below 1 and the latch never saw its n U_T ln(beta). The old second stage, a current comparator
  with no threshold of its own, had hidden this.
- Load units of 3/10 instead of 2/20 (three times the W/L) raised DIODE there, but took the load's
  V_SD at fs 0.54 V 70 C to about 40 mV, and the comparator stopped tripping at all within
  +-12 mV (block bench). The landed load stays. Fix: the signal pair is W/L 1 (20/20) instead of
  5, which lowers SIGTAIL by about 50 mV. At sf 0.54 V 0 C the pair now keeps 56 mV (2.4 U_T) and
  the tail 94 mV (table above). The 4U_T budget on the pairs' drains is met at ff 0.66 V 70 C
  and missed at sf 0.54 V 0 C, where DIODE's 0.15 V must hold the pair and the tail together. The
  load's V_SD at fs 70 C stays at 79 mV (2.7 U_T), as before.
- The first read-out of the latch was an nfet unit on each side, one through a pfet mirror
  (W/L 8/4) into SECOND. At fs 0.54 V 70 C the mirror's output, at V_SG = 0 with its diode cut
  off, leaked more than the nfet could sink, so OUT never rose although the latch flipped
  (LATCHD 210 mV, LATCHF 22 mV with THR - REF at -10 mV). Fix: the read-out described above, whose
  pfet M2R runs on FIRST's real diode voltage.
- With latch units of 2/8, M2D and M2F at 5/16 of the diode and a read-out of one unit, the
  latch and SECOND took about 0.7 ms to settle at ss 0.54 V 0 C, and FLAG fell only 1.75 ms after
  the input stepped back to 20 mV peak. In one of two identical response runs FLAG was still high
  in the release window, 100 % of VDD at ss 0.54 V and 0.66 V 0 C (``signoff sim
  signoff/powerdetect.toml response --corner ss_cold``, flag_release). The slow edge also made the
  quadrants bench overshoot its 0.8 mV window: 2.48 mV of hysteresis at ff_hot against 1.50 mV in
  the block bench. Units of 2/4, M2D and M2F at half the diode current and the read-out above
  fixed both (release 0.04 % of VDD at ss 0.54 V 0 C, quadrants 0.96 to 1.40 mV at ff_hot).
- That latch, 22 against 20 um of 2/4 units, left a wide hysteresis spread over mismatch. The
  first nine samples of ``signoff sim signoff/powerdetect.toml dc_trip --corner ss_cold --samples
  40`` gave 1.76 to 3.20 mV, two of them above the 3 mV of hysteresis_mismatch_max. Units of 4/8
  with M2D and M2F at the full diode current narrowed it to 2.44 to 3.07 mV over 18 samples, but
  the level stayed high: in the detector at ss 0.54 V 0 C the averaged common mode sits 188 mV
  below VDD, not 150 mV as in the block bench, so the W/L 1 signal pair leaves its tail about
  20 mV and loses gain. Next try: beta = 15/14 on units of 3/8, which scaled every hysteresis
  figure by about 0.6 to 0.7. Over 40 samples (same command, core extracted) every DC trip lay
  in the window (32.6 to 55.0 mV for the positive input, 36.6 to 59.6 mV for the negative), FLAG
  was released after each, and the hysteresis spanned 1.87 to 2.79 mV. With VCM 10 mV off
  mid-supply both trips stayed in the window (41.6 to 48.3 mV).
- That latch, with 730 um2 of gate on each node, was slow. The quadrants bench finds each trip
  with a 1 mV/ms sweep and crosses it again from 0.8 mV outside, and the fast sweep's lag now
  exceeded 0.8 mV, so each slow crossing began past the trip and read the comparator's delay.
  It gave 3.01 mV at sf 0.54 V 0 C and 1.28 to 1.69 mV at ff_hot, against 1.67 and 0.79 mV in the
  block bench (``signoff sim signoff/powerdetect.toml quadrants --corner sf_hot`` and
  ``ff_hot``). Fix: units of 3/4, half the gate area. The quadrants bench then reads 0.58 to
  1.99 mV at sf_hot and its extremes and 0.55 to 1.03 mV at ff_hot and its extremes (same
  commands). Over 40 mismatch samples at ss 0.54 V 0 C every DC trip lies in the window (31.9 to
  54.4 mV for the positive input, 35.9 to 59.1 mV for the negative), FLAG is released after
  each, and the hysteresis spans 1.35 to 2.52 mV (``signoff sim signoff/powerdetect.toml dc_trip
  --corner ss_cold --samples 40``, core extracted). With VCM 10 mV off mid-supply both trips stay
  in the window (40.9 to 47.5 mV). The mismatch row at sf 0.54 V 0 C (trip_release_mismatch_sf)
  was not rerun on the final latch.

Release at the slow-pfet cold corners
-------------------------------------

- With the redrawn core and the 15/14 latch, the first whole run (``make test``, core extracted)
  left FLAG high 2 to 3 ms after the input stepped back from 100 to 20 mV peak at ss 0.54 V and
  0.66 V 0 C and at sf 0.54 V and 0.66 V 0 C (release_pct 100.1 to 101.6 %, rows flag_release
  and flag_release_corners). Every other corner released below 0.2 %. The same decks run again
  with a 14 ms stop showed FLAG falling 2.0 to 2.2 ms after the step, just inside the window.
- Cause: three delays in series. The core's output current is 1.25 nA per half at ss and sf
  0 C, so M7's log diode adds about 19 Mohm to the averager's 15 Mohm, and the averaged difference
  decays from 11 to 12 mV to the release level with about 0.8 ms instead of 0.4 ms. The first
  stage's load held about 3500 um2 of gate on DIODE and FIRST at 5 nA with the 0.75 cross-coupled
  pair, so DIODE - FIRST lagged the averaged signal by about 0.3 ms. The 15/14 latch, with its
  net regenerative conductance only 7 % of g_m, took another 0.5 ms to flip at sf 0.54 V 0 C.
- We ran the sign-off run's own response and quadrants decks again by hand with changed
  comparator netlists, core extracted, in signoff's ngspice mode (ngbehavior=hsa), at the
  failing points. Each line is one attempt:

  - THR - VCM at 3.8 and 4.0 mV: ss 0.54 V 0 C released at 4.0 mV, ss 0.66 V 0 C and sf 0.54 V
    0 C did not at either setting, and 4.0 mV moves the tt trip to 55.7 mV.
  - Core output current doubled (M3 at W/L 80 as two 160/1 in series, ``make block BENCH=core``,
    schematic): M7's resistance halves at the cold corners, but the core draws 82.5 nA instead of
    41.6 nA at fs 0.66 V 70 C, where the pfet pair sits at zero bias and M3 sets the current, so
    the power row would fail. Not pursued.
  - The first stage's load devices, M2D, M2F and M2R at half their length and width (the same
    W/L on a quarter of the gate): ss 0.54 V and 0.66 V 0 C released (0.07 and 0.02 %), sf 0.54 V
    0 C did not (100.9 %), and the rise at ss 0.54 V 0 C fell from 1.54 to 1.30 ms.
  - That load with the latch at L = 2 (15/14): every failing point released (at most 0.002 %),
    but the quadrants bench read 0.32 mV of hysteresis at ff_hot, below the 0.5 mV row. With
    16/14 it read 1.26 mV at ff_hot and 2.61 mV at sf 0.54 V 0 C, and sf 0.54 V 0 C no longer
    released. With 12/13, 11/12 and 10/11 (diode against cross-coupled units) ff_hot read 0.39,
    0.59 and 0.84 mV, sf 0.54 V 0 C 1.21, 1.39 and 1.60 mV, and sf 0.54 V 0 C released in all
    three (at most 0.013 %).
  - The latch alone at L = 2 with 10/11, load unchanged, left sf 0.54 V 0 C and ss 0.66 V 0 C
    high (100.5 and 102.0 %), so both changes are needed.

- Fix: the first-stage load, the replica MWR, M2D, M2F and M2R on 1/10 units (the W/L of the 2/20
  units on a quarter of the gate), and the latch on 3/2 units, ten diode against eleven
  cross-coupled, beta = 11/10. The load's offset contribution grows with its smaller area, so the
  40 mismatch samples at ss 0.54 V 0 C were run again on the changed netlist: the sign-off run's
  own dc_trip decks of the 40 ss_cold samples and of 32 samples at sf 0.54 V 0 C, core extracted,
  by hand as above. At ss 0.54 V 0 C all 40 have both DC trips in the window and release, with
  trips of 18.9 to 48.3 mV and hysteresis of 0.84 to 2.26 mV. At sf 0.54 V 0 C all 32 do, with
  trips of 18.4 to 50.4 mV and hysteresis of 0.96 to 2.93 mV. The lowest trips sit within 1 mV of
  the window's 18 mV, against 31.9 mV with the 15/14 latch, because the smaller load adds offset
  and the smaller hysteresis lifts the rising trip less. The whole sign-off run then judged the
  final netlist (README, Results).

- The planted fault that moves the model (then tests/faults/latch_diodes_undersized.patch) had drawn the
  latch diodes at ten fingers against fifteen. With the 11/10 latch we tried fewer diode fingers
  on copies of the tree (``signoff sim signoff/powerdetect.toml model --corner tt,...``): at seven
  (beta 11/7) the model bench found no trip and gave no figure at any corner, at nine (11/9) it
  fitted 2.87 mV at tt, inside the row, and the cross-coupled pair at ten (beta 1) left the fit
  without a start point. At eight (11/8) it fitted 5.05 mV at tt but gave no figure at three
  corners, and the sign-off run's faults stage counts a row without figures as not caught. The
  fault now draws the first stage's cross-coupled pair at fourteen fingers instead of twelve
  (tests/faults/first_stage_cross_pair_oversized.patch), which roughly doubles the first stage's
  gain. The model then fits 0.50 to 1.79 mV over the five corners, 0.497 mV at ff_hot, below the
  row's 0.5 mV (``signoff sim signoff/powerdetect.toml model`` on a patched copy).

Reference absent with the latch decision stage
----------------------------------------------

- With the final latch (11/10 on 3/2 units), the late_bias bench leaves FLAG at VDD at tt, ff and
  sf at 70 C, with the reference absent and after it arrives (``signoff run
  signoff/powerdetect.toml``, core extracted, rows late_bias, late_bias_corners and
  late_bias_open_pin, listed in signoff/pending). The 1 Gohm across the IREF pin, and with the
  pin open the bias cell's own hot leakage, hold VBN near 190 mV, about 5 % of the bias. MBD then
  sinks more than the 16-device pull-up, NOBIAS falls and MBF lets STATE go, while M2D and M2F
  barely feed the latch (LATCHD 36 mV, LATCHF 62 mV at tt 0.54 V 70 C). MRD, at L = 2 twice as
  strong as before for the same LATCHD, then pulls SECOND below the STATE inverter's threshold.
- The 15/14 latch on 3/4 units, run on the same decks by hand, fails at sf 70 C (102.3 to
  102.9 %) and with the pin open at ff_hot and sf_hot (100.0 to 100.6 %) as well, and passes at
  tt and ff 70 C, where SECOND hovered at 0.32 V, just above the inverter's threshold. So neither
  latch holds FLAG low on a starved bias by its own design.
- Attempts on the final latch, each on the failing decks by hand (core extracted, signoff's
  ngspice mode): MRD at two units instead of three passed tt and ff at 70 C but not sf_hot or
  the open pin at ff_hot. MRD at two units with the pull-up back at eight devices held FLAG low
  while the reference was absent, but FLAG rose once the reference arrived at ff_hot and sf_hot
  with the pin open. The pull-up at eight devices alone failed at every one of the nine decks.
- The fix belongs with the bias-present detector, whose release must sit near half the nominal
  bias at every corner rather than at a few percent of it.

Supply budget at the hot corners (P3)
-------------------------------------

The power rows hold the whole detector to 0.1 uW at every corner and extreme, 152 nA at 0.66 V.
The branches at 0.66 V and 70 C, from the block benches on the schematic (``make block
BENCH=NAME CORNER=ff|fs VDD=0.66 TEMP=70``) with the final cells:

.. list-table::
   :header-rows: 1

   * - Branch
     - ff 0.66 V 70 C (nA)
     - fs 0.66 V 70 C (nA)
   * - Reference current (IREF, through MREF)
     - 10
     - 10
   * - VBN branch of pd_bias (MBP into MBN)
     - 11.6
     - 13.2
   * - pd_mult_core: pair sources 2 x 5 nA and output branches
     - 30.5 (output 10.3 per half)
     - 41.6 (output 14.9 per half)
   * - pd_comparator, FLAG low / high, bias-present pull-up included
     - 41.0 / 41.4
     - 44.3 / 44.8
   * - pd_testmux in normal mode, SIG gate's p-well included
     - 1.4
     - 1.4
   * - Sum
     - 94.5 to 94.9
     - 110.5 to 111.0

- The landed design drew 294 nA (0.194 uW) at fs 0.66 V 70 C. The core's output branches took
  145 nA of it and the SIG gate's forward-biased p-well 32 nA (sections Core ratios at one length
  and Test gate p-well).
- The bias-present pull-up is 16 pfets of W/L 0.42/20 in series, about half of the 6.6 to 7.5 nA
  of the landed eight.
- SECOND swings to a rail in both states, so the output inverter and the STATE inverters carry no
  crowbar current with FLAG high: the comparator draws within 0.5 nA of the same current with
  FLAG low and high.
- The core's output branches are still the largest term that the reference does not set. At ff
  and fs 70 C the pfet pair sits at zero bias, so the strengths of M3 and M6 set their current, not the ratios (section
  Core ratios at one length). The whole detector's figure comes from the response bench in the
  sign-off run (README, Results).

Supply ripple
-------------

- With 10 mV peak at 100 kHz on VDD at ff 0.66 V 70 C, FLAG of the landed comparator rose three
  times on a step from 20 to 60 mV peak, and once at 1 kHz (``signoff sim
  signoff/powerdetect.toml ripple --corner ff_hot``, core extracted, rest schematic). Near the
  trip SECOND moved slowly on the 0.1 nA steered current, and the ripple on the STATE inverter's
  supply moved its switching point back and forth across SECOND.
- The ripple bench steps the amplitude from 20 mV peak to step_peak, with the fixture's ripple (a
  sine source in series with the supply, 0 by default) and counts rising FLAG edges. The latch
  rejects the ripple on DIODE and FIRST as common mode, and SECOND swings rail to rail.
  FLAG now rises once with 10 mV at 1 kHz and at 100 kHz at all five corners, on the steps to 60
  and to 80 mV peak (``signoff sim signoff/powerdetect.toml ripple --corner C``, core
  extracted).
- The trip at ss_cold and fs_hot lies above 60 mV, so the 60 mV step gives no edge there and the
  row also steps to 80 mV, where FLAG rises once at both corners. The row holds the count to at
  most one, and a FLAG that never rises is left to the trip and response rows.

Test gate p-well
----------------

- The SIG gate's nfet MSN had its p-well on TESTB, at VDD in normal mode, which forward-biased it
  into SIG and Y by VDD - VCM: 32.2 nA into SIG at ff 0.66 V 70 C (``make block BENCH=testmux
  CORNER=ff VDD=0.66 TEMP=70``, sig_well_current_na), 33.4 nA from the supply.
- A pull-up of two pfets with their gates on TESTB (V_SG = 0) let 1.1 nA flow the other way at
  ff 70 C, but raised R_on to 102 kohm at sf 0.54 V 0 C. Its leakage falls with temperature
  faster than the junction's, so the well sank towards SIG when cold.
- Fix: MSN's p-well is its own node SWELL, pulled up from TESTB by 24 pfets of W/L 0.42/20 in
  series with their gates on TEST (about 100 Mohm at ff 70 C) and emptied in test mode by MWD.
  The p-well passes 0.16 nA into SIG at ff 0.66 V 70 C and 0.19 nA at fs 0.66 V 70 C, and R_on
  is 65.1 kohm at ss 0.54 V 0 C and 54.6 kohm at sf 0.54 V 0 C (same bench). Cold, the junction
  draws pA and the well stays near VDD.

Supply current of the comparator and test multiplexer
-----------------------------------------------------

- The bias-present pull-up MBU is 16 devices in series instead of 8, which roughly halves its 6.6
  to 7.5 nA at ff and fs 0.66 V 70 C.
- SECOND swings to a rail in both states, so the output inverter carries no crowbar current with
  FLAG high. The comparator draws within 1 nA of the same current with OUT low and high.

.. list-table:: Supply current at 0.66 V 70 C, block benches, schematic
   :header-rows: 1

   * - Block
     - ff, OUT low / high (nA)
     - fs, OUT low / high (nA)
   * - pd_comparator
     - 41.1 / 41.6
     - 44.1 / 44.6
   * - pd_testmux, normal mode
     - 1.41 (33.4 before)
     - 1.42

- The comparator draws 37.0 nA at tt against 28.9 nA for the landed one, and exceeds its 30 nA
  budget by 11 to 15 nA at the hot corners. The rise is M2D and M2F, which carry the full diode
  current so that the latch settles fast enough (section Decision stage failures).
- With beta = 1.1 and M2D and M2F at half the diode current, the whole detector drew 0.113 uW at
  ff 0.66 V 70 C and 0.174 uW at fs 0.66 V 70 C, FLAG low being the larger (``signoff sim
  signoff/powerdetect.toml response --corner ff_hot`` and ``fs_hot``, core extracted). The final
  latch adds about 6 nA, 4 nW. The excess over 0.1 uW is the core's output branches, which the
  core's redesign addresses. These two runs were not repeated on the final latch.

Mismatch at ss 0.54 V 0 C
------------------------

- The first full run (``signoff run signoff/powerdetect.toml``) had 39 of 40 samples in the window and released at zero input. Sample 30
  tripped at 18.7 mV and stayed high with no input: its offset toward tripping exceeded THR - VCM
  less half the hysteresis, about 3.0 mV.
- M3 at nine times its area (two W/L 60/3 in series, same W/L) alone moved that sample only to
  17.7 mV. A mismatch run of the core alone at zero input (``benches/blocks/core.sp`` with
  MC_MM_SWITCH on, 16 seeds) then showed 1.3 mV sigma of OUTB - OUTA, most of it from the
  8 um2 sources MP and MN, whose current mismatch moves the two halves' outputs apart.
- Fix: MP and MN are each four devices in series of four unit fingers, the W/L of the pd_bias
  unit at 16 times its area, and M3 keeps the larger W/L 60/3 pair (previous core; the present
  MP is six in series of three fingers and MN eight in series of one). The core's sigma fell to
  about 0.6 mV. THR - VCM went from 3.7 to 4.0 mV to hold the tt trip at 53 mV, which also widens
  the release margin. The full run now has all 40 samples in the window and released, with 1.39
  to 1.49 mV of hysteresis.

Crossings of process, supply, temperature and passives
------------------------------------------------------

Each block's own bench ran once at ss 0.54 V 0 C and ff 0.54 V 70 C with typical passives, and
with the passives' corner opposite to the transistors': ss with res and cap low, ff with res and
cap high (``make block BENCH=NAME CORNER=ss VDD=0.54 TEMP=0 RES=low CAP=low`` and so on, on the
schematic, outside CI). None failed. The figures:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - ss 0.54 V 0 C
     - ss, res and cap low
     - ff 0.54 V 70 C
     - ff, res and cap high
   * - averager
     - tau 0.297 ms
     - tau 0.224 ms
     - tau 0.297 ms
     - tau 0.383 ms
   * - bias
     - source 9.58, sink 8.78 nA
     - 9.59, 8.78 nA
     - 11.27, 11.16 nA
     - 11.27, 11.16 nA
   * - core
     - K 8.28 /V, R_in 8.9 Mohm
     - same
     - K 6.41 /V, R_in 2.5 Mohm
     - same
   * - comparator
     - offset +0.07 mV, hysteresis 1.08 mV, ratio 0.772, no-bias OUT 0.81 %
     - +0.07 mV, 1.07 mV, 0.771, 0.94 %
     - -0.04 mV, 1.78 mV, 0.753, 0.003 %
     - -0.04 mV, 1.78 mV, 0.753, 0.003 %
   * - testmux
     - SIG offset 0.0003 mV, TY leak into Y 0.1 fA
     - same
     - SIG offset 0.004 mV, TY leak 0.35 pA
     - same
   * - pwell_diode
     - -99.99 mV
     - same
     - -99.95 mV
     - same

The passives move only the averager's time constant. The core, comparator, test gates and bias
hold no resistor, and their capacitors only set edges, so their figures do not change with the
passives' corner.

Averager false solution
-----------------------

- res_xhigh_po's voltage coefficient turns its resistance negative beyond about 1.6 kV per
  segment, so the averager has a false solution at megavolts that its saturating current never
  leaves. In some mismatch samples a comparator edge on a long time step threw AVGB there and
  the dc_trip run reported nonsense (hysteresis of 41 V).
- Fix: dc_trip and quadrants take steps of at most 10 and 20 us, and dc_trip voids any run whose
  AVGB - AVGA leaves +-0.1 V, so a run that reaches the false solution gives no figures instead
  of wrong ones.

Averager temperature coefficient
--------------------------------

- The averager's time constant was 0.2972 ms at 0, 27 and 70 C with typical passives at tt
  (``make block BENCH=averager CORNER=tt VDD=0.60 TEMP=0``, 27 and 70), and its .noise run gave
  0.167 to 0.183 uV at AVGA. The PDK's res_xhigh_po card puts the body in a behavioural resistor
  (``r = {...v(t1,t2)...}``), which ngspice turns into a source that ignores the body's .model, so
  both the temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25) and the
  thermal noise were lost.
- Fix: pd_res_xhigh_po, a copy of the PDK's card in the code block of pd_averager, multiplies the
  body by 1 + tc1 (T - 25) + tc2 (T - 25)² through ngspice's ``temper``. The mismatch, corner and
  voltage terms, the heads and the substrate capacitance are the PDK's. The body's thermal noise
  is the noise current of a 1 ohm resistor, scaled by a current-controlled source to the body's
  resistance at its temperature. The same runs then give 0.3161, 0.2957 and 0.2658 ms (+6.9 %
  and -10.1 % against 27 C) and 13.55, 14.21 and 15.20 uV, the kT/C of 20 pF. AVGA stays within
  1e-4 uV of INA at the operating point.
  At ss 0.54 V 0 C with res and cap high tau is 0.408 ms (0.383 ms before), at ff 0.66 V 70 C with
  res and cap low 0.202 ms (0.224 ms before).
- ngspice's own noisy=1 on the body gives the same noise, but it adds a second source that
  evaluates the body's expression again. One trip run at tt on the schematic took 27.2 s with it,
  against 14.7 s with the PDK's card and 16.5 s with the scaled 1 ohm resistor (ngspice alone on
  the deck that signoff wrote for ``signoff sim signoff/powerdetect.toml trip --corner tt
  --schematic``), so we kept the cheaper noise source.
- The first copy also went into pd_bias. signoff lifts a subcircuit defined inside a cell to the
  top level, so the deck held two copies, ngspice ignored the second ("redefinition of .subckt
  pd_res_xhigh_po") and then failed on its parameters ("Mismatch: 20 formal but 3 actual
  params"), which voided all nine trip runs (``signoff sim signoff/powerdetect.toml trip --corner
  ff_hot -j 2``). The card now lives in pd_averager alone. RF in pd_bias keeps the PDK's card,
  because its 30 mV drop only moves the IREF pin (VBP 0.3016 V, IREF 0.2714 V at tt, ``make block
  BENCH=bias``).
- The trip at ff_hot with the extracted core hardly moves, because the trip reads the mean of the
  averaged square and not its time constant: 60.77 mV before and 60.74 mV after at 0.66 V 70 C,
  51.85 and 51.86 mV at 0.54 V 0 C (same command). trip_typical prints as missed there, since
  signoff sim moves that tt row onto the corner it is asked for.
- FLAG's rise, the row that the slower cold averager could reach first, still meets its 2 ms at
  ss_cold: 0.69 to 0.85 ms over the supply and temperature extremes, with every other row of the
  response bench met (``signoff sim signoff/powerdetect.toml response --corner ss_cold -j 2``,
  extracted core).

Production tester
-----------------

- The first tester run at tt gave K 19 % above the multiplier's slope (k_tester 6.64, k_dc 5.57,
  ``make tester``). The trips of all four quadrants sat 2.3 mV below the output difference D
  read at the trip, so the procedure itself was sound. D had been read just before the first THR
  step, 2 ms after power-up, while the averager was still charging at the few nA that M7 passes,
  and D grew from 9.0 to 10.5 mV over the next 3 ms.
- Fix: D is read at each quadrant's trip. The same run then gave k_dc 6.63 and 0.19 %.

Bias
----

- The VBN diode and the unit sink give 10.03 nA at tt, 8.8 nA at ss 0.54 V 0 C and 11.8 nA at
  ff 0.66 V 70 C, and the unit source 10.3, 9.6 and 11.6 nA (``make block BENCH=bias``). The
  spread comes from the different drain voltages of the diode and its copies.

Verilog-A model
---------------

The model (model/powerdetect.va) is fitted at each corner by ``python3 -m powerdetect.model``,
which runs two block decks on transistors: benches/model/core.sp (the squarer in normal mode
behind the front end's 50 kohm, with the averager and the comparator as its load) and
benches/model/comparator.sp (the comparator alone on the bias cell, its inputs at the averager's
common mode). The sign-off bench ``model`` runs it with the extracted core, ``make model`` with
the schematic.

- The first model deck found no operating point. The test-mode select scaled V(TEST) by the
  supply, which is 0 V at the start of the supply ramp. Fix: a fixed 30 mV scale.
- With the extracted core, the DC sweep of X landed on false operating points at several steps
  (OUTB - OUTA of -2.6 mV at X = -45 mV, where the schematic gives +5.9 mV, and a common mode of
  0.22 V at X = -65 mV). The fit returned K = 5.0 /V with vc = 8.4 V, and the model tripped
  3.4 dB above the transistors (``signoff sim signoff/powerdetect.toml model --corner tt``). The
  schematic's sweep was clean. Fix: X ramps from -100 to +100 mV over 100 ms in a transient, which
  follows one solution, and the fit takes the even part of the transfer, which cancels the
  averager's lag. The same run then gave K = 8.25 /V, vc = 57.0 mV and 0.17 dB.
- A model with the averager as its only pole trips at one amplitude from 1 to 20 kHz, while the
  transistors do not: 52.7, 52.8, 54.3, 57.8 and 64.2 mV at 1, 2, 5, 10 and 20 kHz at tt with the
  extracted core (``signoff sim signoff/powerdetect.toml trip --corner tt --at
  frequency=1000,2000,10000,20000``). The squarer runs on a few nA per branch, and its own pole
  lies near 30 kHz. Fix: the model puts one pole (tau_input) ahead of the squarer,
  fitted from the mean of AVGB - AVGA for a 60 mV sine at 1 and 20 kHz. It is 5.5 us at tt with
  the extracted core, and the model then trips at 53.0 mV at 1 kHz and 67.8 mV at 20 kHz. The
  stretch row on the model's flatness (1.5 dB) was therefore missed, by the same rise that the
  transistors show. The fix is in the core (section Squarer speed).

- A .noise run on the model's core deck, to give the datasheet a noise figure at AVGB - AVGA from
  the whole core, stopped at its operating point ("Too many iterations without convergence" at tt
  on the schematic, ``make model``): the core's DC solution needs the supply ramp that the
  transient gives it. Fix: none in the model deck; the datasheet's noise stays the estimate from
  the averager's own .noise bench and kT/C, and says so.

Squarer speed
-------------

This section describes the previous core (M6 at W/L 750/0.5 beside M4 at L = 1, M3 at L = 3).

- The model's trip spread 0.69 to 2.32 dB from 1 to 20 kHz over the five corners (2.13 dB at
  tt, 2.32 dB at ss_cold) against the 1.5 dB of the stretch row model_flatness, with M6 at W/L
  1500/1 and the pfet pair on 2.5 nA (``signoff run signoff/powerdetect.toml``, extracted core,
  SIGNOFF PASS with the stretch row missed). The transistors rise the same way, so the cause lies
  in the squarer, not in the model.
- Trials on the schematic at tt (``make model``; 1.46 dB and tau_input 4.08 us as drawn then)
  looked for the slow node. A quarter of the gate area of M1 and M2 (GN) gave 1.59 dB and
  4.38 us, a quarter of M7's (OUT) 1.46 dB and 4.08 us, a quarter of M6's with its n-well
  unchanged 1.52 dB and 4.16 us. A quarter of the n-well junction on GP (DNWA, DNWB), which no
  layout change gives alone, gave 0.96 dB and 2.78 us. The slow node is GP: its n-well of
  2664 um2 to the substrate, on the resistance of the pfet pair at 2.5 nA.
- M6 at W/L 750/0.5, the same W/L at half the length, shrinks GP's n-well to 1141 um2. Redrawn
  and extracted, the spread was 0.67 to 2.00 dB (1.75 dB at tt, 2.00 dB at ss_cold; ``signoff
  sim signoff/powerdetect.toml model``), still above 1.5 dB at tt and ss_cold.
- Fix: with that M6, the sink MN runs the pfet pair at 5 nA (four in series instead of eight),
  which halves GP's resistance. Extracted, the spread is 0.66 to 1.43 dB and tau_input 3.38 us at
  tt (same command). This undoes part of the fix for R5 above: at sf 0.54 V 0 C the sink keeps
  42 mV at zero input instead of 57 mV and K falls from 7.74 to 7.02 1/V; at fs 0.54 V 70 C K
  falls from 6.11 to 5.76 1/V, and the core draws 43 nA at tt instead of 30 nA (``make block
  BENCH=core``, schematic). Every row still holds in the full sign-off run, and the DC trips of
  the 40 mismatch samples spread wider: 26.2 to 47.6 mV at ss 0.54 V 0 C (27.2 to 44.0 mV
  before) and 23.9 to 62.8 mV at sf 0.54 V 0 C (26.6 to 55.8 mV before), inside 18 to 71 mV.
  At ss 0.54 V 0 C the mean DC trips of the two polarities are 36.6 and 41.0 mV, 4.5 mV apart
  instead of 1.8 mV (``make mc CORNER=ss VDD=0.54 TEMP=0 SEEDS=40``, core extracted): with less
  headroom in its sink, half A, whose common mode follows X/2, loses more gain on one polarity.
  A sine averages both, so the trip rows see the mean of the two.
- One run of ``make threshold`` with this core, the trip deck at tt with VCM 10 mV below
  mid-supply and THR - VCM at 2 mV, stopped 89 us into the power-up with "timestep too small" at
  VBP. The same deck with a 2 us step limit, or with gear integration, completes and trips at
  39.76 mV, so the stop is ngspice's trapezoidal step control, not the circuit. No point of the
  sign-off run stopped, so the benches keep their 4 us step and the default method.

Python environment on a fresh clone
-----------------------------------

- In a fresh clone ``make sim CORNER=tt VDD=0.60 TEMP=27`` ran ngspice and then stopped in
  scripts/plot_flag.py with "No module named 'matplotlib'", and the Python tests of ``make test``
  needed pytest, numpy and scipy the same way. Only .ci/run built a Python environment.
- Fix: the Makefile builds build/venv from requirements.txt on the first Python target and again
  only when that file changes, and runs every recipe with build/venv/bin first on PATH, so the
  sign-off command benches (``python3 -m powerdetect.tester`` and ``python3 -m powerdetect.model``)
  find the same packages. Each target checks its chip tools and the PDK first and names what is
  missing (``sim: needs ngspice, which is not on PATH``, ``block: needs the sky130A PDK, not found
  in /tmp/nokit``).
- In a fresh clone with an empty HOME, ``make sim CORNER=tt VDD=0.60 TEMP=27`` took 26 s, 14 s of
  it for the environment, and wrote the FLAG plot. ``make netlist layout`` and ``make pytest``
  (239 passed) ran after it. In another fresh clone ``make test SIGNOFF_JOBS=2`` built the
  environment, passed the tests and ended ``signoff run signoff/powerdetect_core.toml`` in SIGNOFF
  PASS. We stopped it there, so the whole sign-off run and the schematic trip have not yet run
  through ``make test``.

Netlist column of the datasheet
-------------------------------

- The electrical table read "schematic" in all 26 rows, the model rows and the rows with the
  extracted core included, because it copied signoff's label from values.csv.
- Fix: powerdetect/datasheet.py reads each row's bench decks beside the values.csv (the
  cells.spice of every run folder) and names the cells extracted by Magic there. The rows given
  with --model-row read "model". ``signoff sim signoff/powerdetect.toml model --corner tt -j 2``
  labels model_agreement and model_flatness "model" and model_hysteresis "pd_mult_core
  extracted", and the trip bench run with --schematic reads "schematic".

Schematic trip in CI
--------------------

- The specification holds the tt trip on the schematic and on the extracted core, but only the
  extracted run gated CI.
- Fix: ``make test`` ends with ``signoff sim signoff/powerdetect.toml trip --corner tt --schematic
  -j 2``, whose failure fails the target after the other steps have printed. It runs the nine
  points of the trip bench at tt, which took 72 s on two cores with the PDK's resistor card and
  149 s on one core with pd_res_xhigh_po. With pd_res_xhigh_po the tt trip on the schematic is
  52.86 mV, the supply and temperature extremes at tt give 50.98 to 57.35 mV, and the VCM and TY
  points 52.80 to 52.92 mV, all rows met.


Core ratios at one length (V1, V3, P4)
--------------------------------------

The translinear loop M1, M4, M3, M6 sets the output current of a half to the geometric mean of
the two pair devices' currents, scaled by the ratios of M3 to M1 and M6 to M4. The previous core
built those ratios from devices of different length (M3 two W/L 60/3 in series beside M1 at
L = 1, M6 W/L 750/0.5 beside M4 at L = 1). The kit's lvt threshold moves with length, so the
ratios were the kit's and not ours.

- Failure: the previous core carried 11.7 nA per half at tt, where its ratios give 3.5 nA, and
  70.9 nA at fs 0.54 V 70 C, and each core drew 173 nA at fs 0.66 V 70 C (``make block
  BENCH=core`` on the previous core's schematic). Half A's sink had 42 mV at zero input and
  25 mV (1.05 U_T) at X = -50 mV at sf 0.54 V 0 C, because the pfet pair ran at 5 nA for the
  stretch row model_flatness.
- Fix, ratios: every ratio is now built from identical units at one drawn length. M3 is four
  devices in series of four of M1's 20/1 fingers (W/L 20, 320 um2, ten times weaker than M1), and
  M6 is sixty of M4's 12.5/1 fingers (W/L 750, ten times stronger than M4), so r = 10.
- Fix, headroom: GP sits V_SG of the pfet pair below the input, and half A's input sits X/2
  below VCM at X = -50 mV. At sf 0.54 V 0 C that leaves room for a current density of about
  0.008 nA per unit of W/L. The pfet pair stays W/L 75 and runs at 1.25 nA (the sink MN, eight
  pd_bias unit fingers in series), which gives 2.13 U_T there.
- We chose the sizes with a sizing deck outside the benches: a parametrised copy of the core's
  schematic behind the front end's 50 kohm, gain read at X = 50 mV in normal mode, so its gains
  sit below the block bench's. A wider pfet pair at a higher current gives the same headroom,
  but the pair's zero-bias current at fs 70 C grows with its W/L and lowers the input resistance
  (R5): at r = 20 the gain at fs 0.54 V 70 C was 2.2 1/V for W/L 125 and 2.9 1/V for W/L 75.
- The pfet lvt threshold spreads by about 0.3 V from sf 0 C to fs 70 C, more than the V_SG that
  the headroom allows at sf 0 C. At ff and fs 70 C the pfet pair therefore sits at zero bias
  (V_SG of a few mV), and the output current there is set by M6's own strength, not by the
  ratios. A smaller r gives more K at fs 70 C and more current: in the sizing deck r = 20 gave
  11 nA per half and 2.9 1/V at fs 0.54 V 70 C, r = 10 17 nA and 3.9 1/V, r = 5 20 nA and
  4.2 1/V (all with the nfet pair on 10 nA). With r = 10 and the nfet pair on 10 nA the block
  bench gave 67.5 nA per core at fs 0.66 V 70 C, so the nfet pair now runs at 5 nA (MP, six in
  series of three pd_bias unit fingers, 144 um2 for matching). The output current falls by the
  square root of two and K does not change.
- M7 is now W/L 40/4 (W/L 10), so it stays a log diode at the lower current (table below).

The block bench gives, per half and on the schematic (``make block BENCH=core CORNER=..
VDD=.. TEMP=..``), the output current at zero input against the ratios' prediction, the root of
the product of M1's and M4's drain currents, and the supply current of one core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output (nA)
     - Ratios (nA)
     - Core supply (nA)
     - M7 V_GS (U_T)
   * - tt 0.60 V 27 C
     - 1.67
     - 1.26
     - 12.6
     - 5.36
   * - ss 0.54 V 0 C
     - 1.25
     - 1.16
     - 11.3
     - 7.50
   * - sf 0.54 V 0 C
     - 1.25
     - 1.16
     - 11.5
     - 5.95
   * - sf 0.54 V 70 C
     - 1.94
     - 1.33
     - 13.6
     - 2.53
   * - sf 0.66 V 70 C
     - 2.01
     - 1.35
     - 13.8
     - 2.57
   * - ff 0.54 V 70 C
     - 9.97
     - 1.37
     - 29.8
     - 4.31
   * - ff 0.66 V 70 C
     - 10.3
     - 1.40
     - 30.5
     - 4.34
   * - fs 0.54 V 70 C
     - 14.4
     - 1.23
     - 40.5
     - 5.91
   * - fs 0.66 V 70 C
     - 14.9
     - 1.26
     - 41.6
     - 5.94

- At the slow corners the current lies within 8 % of the ratios, and at tt 33 % above them,
  where the pfet pair is already near its zero-bias region. At ff and fs 70 C it is 7 to 12
  times the prediction for the reason above. That is 5 to 6 times less than the previous core's
  70.9 nA.
- The output current per half is 1.7 nA at tt, not the 5 nA of the budget. More current would
  need more pfet pair current, which the headroom forbids, or ratios above one, which raise the
  current at fs 70 C as much.
- M7 keeps V_GS at 4.31 to 4.34 U_T at ff 70 C and 5.9 U_T at fs 70 C. At sf 70 C, where the nfet
  is fast and the current low, it is 2.5 U_T, so its zero-bias current is about 8 % of the
  output current there. The sf 70 C trips below stay inside their window.

The headroom row runs benches/core_headroom.sp: the whole detector through the fixture, DC
X = +50 mV and then -50 mV held 1 ms each after the supply ramp, normal mode, and the lowest of
VDD - GNA, VDD - GNB, GPA and GPB over the last 0.3 ms of each, divided by kT/q. With the
extracted core (``signoff sim signoff/powerdetect.toml core_headroom --corner C`` at each corner,
about 3 s a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest at the corner (U_T)
     - Lowest over its extremes (U_T)
     - Where
   * - tt
     - 6.94
     - 4.87
     - source, 0.54 V 0 C
   * - ss_cold
     - 3.74
     - 3.74
     - sink, 0.54 V 0 C
   * - ff_hot
     - 9.28
     - 5.53
     - source, 0.54 V 0 C
   * - sf_hot
     - 5.90
     - 2.11
     - sink, 0.54 V 0 C
   * - fs_hot
     - 6.43
     - 3.83
     - source, 0.54 V 0 C

The sink at sf 0.54 V 0 C is the binding point, 2.11 U_T against the row's 2.

The drawn core follows the new sizes in the same script and rows (section Drawn core). It covers
27,360 um2 (18,722 um2 before), mostly because M6 at L = 1 is twice as long as before and its row
sets the width. ``signoff run signoff/powerdetect_core.toml`` ends SIGNOFF PASS (DRC, LVS,
extraction, the planted LVS fault caught) with an extracted K of 7.88, 8.30 and 6.17 1/V at tt,
ss_cold and ff_hot.

Squarer speed with the new core:

- The pfet pair's current density is a quarter of the previous core's, so GP, the slowest node,
  is slower. The model's input pole is 5.27 us and its flatness 1.92 dB on the schematic at tt
  (``make model CORNER=tt``), and 7.00 us and 2.80 dB with the extracted core (``signoff sim
  signoff/powerdetect.toml model --corner tt``), against 3.38 us and 1.43 dB for the previous core.
  The extracted run loads GP twice with its n-well (section Drawn core), which accounts for the
  gap between the two. model_agreement stays at 0.16 dB (extracted) and 0.35 dB (schematic).
- The stretch row model_flatness is therefore missed. GP's pole is set by the pair's current
  density, which the headroom fixes, and by the n-well area on GP, of which M6 holds four
  fifths. With r = 5 M6's n-well would halve, which makes GP about a third faster, not enough
  for 1.5 dB, and the current at fs 70 C would rise. We left the flatness as a printed miss.
- The slower squarer also lowers the core's 5 kHz output, so the tt trip rose from 53.0 to
  55.7 mV at the same THR (extracted core). THR - VCM is now 3.6 mV, which puts the tt trip at
  53.2 mV (``signoff sim signoff/powerdetect.toml trip --corner tt --at thr_offset=0.0035,0.0036``).

Whole detector with the extracted core (``signoff sim signoff/powerdetect.toml trip --corner C``,
THR - VCM at 3.6 mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip at the corner (mV)
     - Trip over 0.54 and 0.66 V, 0 and 70 C (mV)
   * - tt
     - 53.2
     - 51.4 to 56.7
   * - ss_cold
     - 54.4
     - 52.5 to 58.5
   * - ff_hot
     - 59.0
     - 50.1 to 59.0
   * - sf_hot
     - 64.2
     - 53.3 to 64.2
   * - fs_hot
     - 64.0
     - 48.1 to 65.1

Every run gave one rising FLAG edge. The previous core tripped at 49.9 to 65.4 mV over the same
points.

- The response bench at fs 0.66 V 70 C (``signoff sim signoff/powerdetect.toml response
  --corner fs_hot --at vdd=0.66``) gives 0.103 uW with FLAG high and 0.100 uW with FLAG low, a
  supply current of 156 nA with the reference. The previous core gave 0.194 uW there. One core
  draws 41.6 nA of it (block bench above), and the rest is the blocks that the core does not
  hold: the selected test gate's p-well, the bias-present pull-up and the comparator. FLAG rises
  0.52 ms after the step there.

Mismatch with the new core, ss 0.54 V 0 C (``signoff sim signoff/powerdetect.toml dc_trip
--corner ss_cold --samples 40``, extracted core):

- 39 of the 40 samples have both DC trips in the window and release at zero input. The trips
  spread from 23.7 to 42.3 mV (positive, mean 33.4 mV) and 25.6 to 42.7 mV (negative, mean
  34.4 mV), and the hysteresis from 1.48 to 1.84 mV. With VCM 10 mV off mid-supply the trips
  are 33.5 to 35.2 mV. The trips sit lower than with the previous core because THR - VCM is now
  3.6 mV.
- Sample 15 gave no figures. 169 us into the power-up, while the comparator settled, OUTB fell
  from +0.31 to -0.36 V within one 14 ns step and AVGB then ran into the averager's false solution
  of about 1.6 kV, so the bench voided the run ("Timestep too small" at xdut.xcmp.first). The
  same deck with the transient's step limit at 5 us instead of 10 us runs through and gives
  29.2 and 31.5 mV, in the window and released (the sample's own deck, run again with ngspice
  in the run's compatibility mode). The failure is ngspice's step control, not the circuit.
- The figures above are read from the 40 samples' own logs. The sign-off command did not print
  its rows: the run also repeats the 40 samples at the temp = 0 point of the sf row, which at
  ss_cold is the same point, and we stopped it there. How trip_mismatch scores a voided sample
  was therefore not seen. Counted as a miss, it leaves 39 of 40 against the 38 needed.

Other rows on the new core, extracted: test mode gives all four quadrants at sf_hot and its
extremes, with hysteresis of 1.94 to 2.46 mV (``signoff sim signoff/powerdetect.toml quadrants
--corner sf_hot``), and the production tester's K is 0.37 % from the DC slope at tt (``signoff sim
signoff/powerdetect.toml tester --corner tt``). The other rows were not run with this core.
