Design notes
============

These notes keep each design failure met on the way, its cause and its fix. Figures name the run
that made them. All of them come from the schematic (no layout is drawn yet).

Core sizing sweeps (R1, R5)
---------------------------

Before the whole detector ran, we swept the DTMOS pairs and the output diode M7 at DC with the
bias cell on a 10 nA reference and VCM at VDD/2. ``make block BENCH=core CORNER=.. VDD=.. TEMP=..``
repeats the final sizes on the schematic: K from four cores at X = Y = +-20 mV, K in normal mode
behind the front end's 50 kohm (k_source), the input resistance, and the headroom of a fifth core
at zero input.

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
     - 8.03
     - 8.09
     - 8956
     - 187
     - 234
     - 208
     - 148
   * - ss 0.54 V 0 C
     - 8.28
     - 8.40
     - 8917
     - 107
     - 95
     - 127
     - 188
   * - ff 0.66 V 70 C
     - 6.45
     - 6.26
     - 2530
     - 284
     - 327
     - 307
     - 129
   * - sf 0.54 V 70 C
     - 6.59
     - 6.57
     - 7968
     - 231
     - 181
     - 252
     - 80
   * - fs 0.54 V 70 C
     - 6.11
     - 5.09
     - 886
     - 188
     - 269
     - 213
     - 184
   * - sf 0.54 V 0 C
     - 7.74
     - 7.86
     - 8898
     - 147
     - 57
     - 166
     - 149

- In the first sweeps a pfet DTMOS diode for M7, sized for 2U_T of M3 headroom at ss 0 C, fell
  deep into its zero-bias region at ff 70 C, where its V_T drops by more than 0.2 V, so K would
  have collapsed there (R1). M7 is the nfet_01v8_lvt DTMOS diode from VDD (W/L 76/4), whose
  spread is about half that of the pfet. It keeps V_GS above 4U_T at ff 70 C (table above).
- M3 is two W/L 60/3 devices in series and M6 is five times M4, which lowers the shared source node
  so M3 keeps 126 mV at ss 0.54 V 0 C.
- The NMOS pair is the smallest W/L that meets its headroom (200). The PMOS pair runs at a
  quarter of the pair current and is W/L 75 (next section).
- M7 is an NMOS with its body on VDD, so OUTA and OUTB carry no well junction of their own and
  pd_mult_wells has no OUTA and OUTB ports.

Core gain at the fast-pfet hot corner (R5)
------------------------------------------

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
- The nfet pair carries 10 nA and the pfet pair 2.5 nA, so 7.5 nA per half flows into the front
  end. That shifts INP by 0.6 mV and INN by 0.2 mV, which the square law turns into a
  negligible term.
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
- Magic's extraction adds the well area capacitance of GP and GN (0.47 and 0.20 pF), which
  pd_mult_wells already carries as junction capacitance, so these nodes are loaded twice. That
  is the conservative side. The extracted core lowers the 5 kHz gain by about 5 %.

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
- The forward-biased wells of the selected gate pass 0.2 nA into INP at tt and 22 nA at
  ff 0.66 V 70 C. Into the 50 kohm source that is a DC shift of about 1 mV on INP, which the
  square law turns into a negligible term, and it raises the supply current only at the hot
  corner.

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
  hundred times below the hysteresis, so FLAG cannot toggle on it.
- The operating point of every segment is sane (AVGA within 0.1 uV of INA), because each of the
  ten 1.5 Mohm segments holds almost no voltage.

Comparator
----------

- A cross-coupled load set near latching gives hysteresis that load mismatch swamps. The
  hysteresis is a 1/96 share of the load current that the output steers into one side of the
  mirror, so it is a current ratio and holds at 1.19 to 1.30 mV over 30 mismatch seeds at
  ss 0.54 V 0 C (``make block BENCH=comparator_mc``).
- A plain pfet load could not meet both the drain headroom at ss 0 C and 4U_T of V_SD at ff 70 C.
  The load is a DTMOS pfet mirror, whose V_SG moves 0.23 V between the corners instead of 0.31 V.
- Without a matching n-well on FIRST, the well leakage of the load at ff 70 C shifted the offset
  by -0.6 mV and OUT glitched high for 100 us after power-up. A dummy well of the same area on
  FIRST cancels both.
- The comparator trips where the two pairs' currents balance, so the ratio of its two gains sets
  how THR maps onto SIGP - SIGN. Without mismatch it is 0.99 to 1.01 at tt, ss 0 C and ff 70 C.
  Over 20 mismatch seeds at ss 0.54 V 0 C it scattered by 4.7 % sigma, set by the match of the
  two tail currents. Tails of four times the gate area (16 fingers of the VBN unit each) halved
  that to 2.4 % (``make block BENCH=comparator_mc``, seeds 1 to 20). The comparator draws 25 to
  27 nA.
- The load's DTMOS bodies sit on DIODE, so each load source junction is forward-biased by the
  load's V_SG. With a slow pfet at 70 C that junction current unbalances the mirror. At sf the
  offset reaches 10 mV at 70 C, at ss 70 C the comparator block bench finds no trip within its
  sweep (``make block BENCH=comparator CORNER=ss VDD=0.66 TEMP=70``), and tt 70 C already shows
  1.0 mV. In the whole detector this lifts the ss trip at 70 C to 77.6 and 78.3 mV, against the
  80 mV limit of the corner rows (``signoff run signoff/powerdetect.toml``). The corners are not
  closed yet, and this is the first thing to mend there.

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
  unit at 16 times its area, and M3 keeps the larger W/L 60/3 pair. The core's sigma fell to
  about 0.6 mV. THR - VCM went from 3.7 to 4.0 mV to hold the tt trip at 53 mV, which also widens
  the release margin. The full run now has all 40 samples in the window and released, with 1.39
  to 1.49 mV of hysteresis.

Averager false solution
-----------------------

- res_xhigh_po's voltage coefficient turns its resistance negative beyond about 1.6 kV per
  segment, so the averager has a false solution at megavolts that its saturating current never
  leaves. In some mismatch samples a comparator edge on a long time step threw AVGB there and
  the dc_trip run reported nonsense (hysteresis of 41 V).
- Fix: dc_trip and quadrants take steps of at most 10 and 20 us, and dc_trip voids any run whose
  AVGB - AVGA leaves +-0.1 V, so a run that reaches the false solution gives no figures instead
  of wrong ones.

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
