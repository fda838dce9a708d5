Design notes
============

These notes keep each design failure met on the way, its cause and its fix. Figures name the run
that made them. All of them come from the schematic (no layout is drawn yet).

Core sizing sweeps (R1, R5)
---------------------------

Before the whole detector ran, we swept the DTMOS pairs and the output diode M7 at DC with the
bias cell on a 10 nA reference and VCM at VDD/2. ``make block BENCH=core`` repeats the final
sizes: K from four cores at X = Y = +-20 mV, headroom from a fifth at zero input.

.. list-table::
   :header-rows: 1

   * - Corner
     - K (1/V)
     - OUT (V)
     - VDD - GN (mV)
     - GP (mV)
     - M3 V_DS (mV)
     - M7 V_GS (mV)
   * - ss 0.54 V 0 C
     - 8.34
     - 0.351
     - 107
     - 96
     - 126
     - 189
   * - tt 0.60 V 27 C
     - 8.03
     - 0.451
     - 187
     - 235
     - 207
     - 149
   * - ff 0.66 V 70 C
     - 6.39
     - 0.531
     - 285
     - 327
     - 307
     - 129
   * - ff 0.54 V 70 C
     - 6.35
     - 0.412
     - 225
     - 267
     - 247
     - 128

- In the first sweeps a pfet DTMOS diode for M7, sized for 2U_T of M3 headroom at ss 0 C, fell
  deep into its zero-bias region at ff 70 C, where its V_T drops by more than 0.2 V, so K would
  have collapsed there (R1). M7 is the nfet_01v8_lvt DTMOS diode from VDD (W/L 76/4), whose
  spread is about half that of the pfet. It keeps V_GS above 4U_T at ff 70 C (table above).
- M3 is two W/L 60/3 devices in series and M6 is five times M4, which lowers the shared source node
  so M3 keeps 126 mV at ss 0.54 V 0 C.
- The pairs are the smallest W/L that meet the per-side headroom (200 for the NMOS, 300 for the
  PMOS). A wider PMOS pair would raise its zero-bias current at ff 70 C and lower the input
  resistance (R5).
- M7 is an NMOS with its body on VDD, so OUTA and OUTB carry no well junction of their own and
  pd_mult_wells has no OUTA and OUTB ports.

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
