Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan. The
table keeps each finding that held, with the failing case, its severity, the fix and the run that
covers it. Rows and benches are those of signoff/powerdetect.toml. Every figure below comes from
the schematic, in the run that the last column names (``signoff run signoff/powerdetect.toml`` for
rows, ``make block BENCH=...`` for block benches).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet M7 sized for M3 headroom at ss 0 C carries 15 nA at zero bias at ff 70 C, so K
       falls to about 0.45 and the trip to 85 to 100 mV
     - high
     - M7 is an nfet lvt DTMOS diode from VDD, W/L 76/4, near 4U_T at ff 70 C. M3 is weakened
       and M6 strengthened to lower the shared source node
     - trip_corners at ff 70 C; DC sweep in the design notes
   * - R2
     - A summed headroom rule passes with 13 mV left on the NMOS sink at ss 0.54 V 0 C, and half A
       cuts off near X = -30 mV
     - high
     - Each side sized for its own limit with VCM at VDD/2
     - trip_mismatch (both polarities); trip_corners at ss 0.54 V 0 C
   * - R3
     - Half A's common mode moves by X/2, so its headroom at the trip falls from 47 to 22 mV at
       ss 0 C
     - medium
     - Half A's sources and M3 keep 2U_T with X/2 at the trip
     - trip_corners at ss 0.54 V 0 C; dc_trip both polarities
   * - R4
     - THR from K A^2/4 alone puts the tt trip at 57 to 60 mV
     - medium
     - THR - VCM set once from a tt trip run to 4.0 mV, a constant of every bench
     - trip_typical
   * - R5
     - A wide PMOS pair has 80 nA of zero-bias current at ff 70 C, so the input resistance falls
       to 0.64 Mohm and the trip rises by 17 %
     - medium
     - Pair W/L the smallest that meets headroom (300 for the PMOS)
     - trip_corners at ff 70 C
   * - R6
     - The test-gate PMOS is off at mid-rail at ss 0 C, so R_on rests on the NMOS
     - medium
     - Both gate devices are DTMOS. Plain lvt gates gave 7 Mohm, the DTMOS gates give 81 kohm at
       ss 0.54 V 0 C
     - trip_corners and test_sign at ss 0.54 V 0 C; testmux block bench
   * - R7
     - A flag that never rises voids the whole response run
     - low
     - rise_ms is in the response bench's may_fail
     - flag_rise, flag_quiet
   * - R8
     - A cross-coupled load loses its hysteresis at ff 70 C, and ripple then toggles FLAG
     - medium
     - Hysteresis from a steered current, with the cross-coupled pair held at 3/4 of the diode
       loads so it never latches. Load budgeted for 4U_T at ff 70 C
     - flag_edges, flag_edges_corners, hysteresis, hysteresis_corners
   * - R9
     - Mismatch constants taken as pair constants leave the offset 1.4 times larger
     - low
     - Per-device A_VT with the square root of two for each pair
     - trip_mismatch

A second reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With large hysteresis, or a sample offset toward tripping, the falling threshold drops
       below zero and FLAG stays high with no input. No bench lowered the signal after a trip
     - high
     - Hysteresis held to 0.5 to 3 mV at every corner and mismatch sample. The response bench
       steps back to 20 mV peak, and dc_trip returns each polarity to zero
     - flag_release, flag_release_corners, release_mismatch, hysteresis_mismatch_max
   * - C2
     - Load mismatch of a cross-coupled pair swamps 1 to 2 mV of hysteresis, so one chip in seven
       has none
     - medium
     - Hysteresis from a 0.1 nA current steered by the output, a current ratio that V_T mismatch
       does not move to first order
     - hysteresis_mismatch_min, hysteresis_mismatch_max; comparator_mc block bench
   * - C3
     - VCM at VDD/2 on the chip but up to 40 mV higher for the designers starves half A's sink at
       ss 0 C
     - medium
     - VCM is VDD/2 within 10 mV, and both sides are sized for it
     - trip_vcm and dc_trip_vcm at ss 0.54 V 0 C with VCM at both limits

A review of the landed netlists, with block benches and whole-detector runs at single corners and
the two skewed corners sf_hot and fs_hot added, found six more cases. Their figures before the fix
come from the schematic. The rows named in the last column run with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The DTMOS load's source junctions feed DIODE alone when forward-biased, so the
       comparator's offset reaches +4.1 mV at ss 0.66 V 70 C and +9.6 mV at sf 0.66 V 70 C. At
       sf 0.54 V 70 C FLAG rises only near 130 mV peak
     - high
     - Plain lvt diode loads and cross-coupled pair in one n-well held by a replica DTMOS diode,
       so no forward junction current reaches DIODE or FIRST
     - trip_corners, flag_rise and test_sign at sf_hot and every extreme; comparator block bench
       at the five processes and extremes (offset -0.20 to +0.72 mV)
   * - D2
     - With TY at VDD in normal mode the off TY gate passes 2.1 uA into INP at ff 0.66 V 70 C,
       and FLAG sticks high. Every bench held TY at VCM
     - high
     - T-switch of two nfets with its midpoint held at VDD while TEST is low. No pfet in the TY
       path
     - trip_ty_rails and quiet_ty_rails at the five corners; testmux block bench (at most 0.5 pA
       into Y)
   * - D3
     - The hysteresis stack's inner nodes are forward-biased into DIODE, so hysteresis falls to
       0.23 mV at sf 0.66 V 70 C. The 0.5 mV/ms sweep inflated the reading
     - medium
     - A 0.1 nA nfet sink, steered by two nfet switches, whose junctions stay reversed. Slow
       windows of 0.02 mV/ms around each trip
     - hysteresis and hysteresis_corners at every corner and extreme, hysteresis_mismatch_min and
       _max; the run at 0.02 and 0.01 mV/ms in the design notes (0.026 mV apart)
   * - D4
     - At fs 0.54 V 70 C the W/L 300 pfet pair's zero-bias current sets the core's input
       resistance to 296 kohm, and the 50 kohm source halves K. Trip 84.1 mV
     - high
     - The pfet pair is W/L 75, with a quarter of the zero-bias current of W/L 300, and runs at
       5 nA (2.5 nA at first, raised for the squarer's speed; see the design notes, section
       Squarer speed)
     - trip_corners at fs_hot and its extremes; core block bench (R_in 875 kohm at fs 70 C)
   * - D5
     - With the reference absent after power-up and 20 mV peak applied, FLAG stays high for
       about 50 ms, a false wake-up on a chip whose reference starts late
     - medium
     - CSTART holds the second stage's output low through a 10 us supply ramp. A bias-present
       detector (MBU, MBD) pulls STATE low through MBF while VBN is absent, so OUT stays low
       with no bias and while the bias ramps up
     - late_bias and late_bias_corners (reference 5 ms late, every corner and extreme);
       late_bias_open_pin (pin open, reference 5 ms late rising in 10 us or 5 ms, five
       corners); comparator block bench (nobias_out_pct)
   * - D6
     - The specification's comparator has a cross-coupled load for hysteresis, the landed one
       had none
     - specification
     - Cross-coupled pfet pair at 3/4 of the diode loads, clearly below latching. The steered
       current still sets the hysteresis
     - comparator block bench (ratio 0.75 to 0.77 at every process and extreme, at most 0.80 on
       80 mismatch samples); hysteresis rows at every corner and on 40 samples

A review of the landed circuit at every corner, with operating points, short block benches and
eleven whole-detector cases on the extracted core, found that parts of it worked by the kit's
accidents rather than by their own ratios (V1 to V7), and a second reading of the corrected plan
found P1 to P4. P2 belongs to the drawn top level and is not built yet. The figures before the fix
are those of the review. The figures after it name their run in doc/design_notes.rst, and the
rows in the last column run with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - M6 at L = 0.5 beside M4 at L = 1 and M3 at L = 3 beside M1 at L = 1 make the output
       current the kit's: 12.0 nA per half at tt against 3.6 nA from the ratios, 72.4 nA at
       fs 0.54 V 70 C, 0.194 uW at fs 0.66 V 70 C
     - high
     - Every ratio from identical units at L = 1: M3 four 80/1 in series, M6 sixty of M4's
       12.5/1 fingers. The output current is 1.67 nA at tt against 1.26 nA from the ratios. At
       ff and fs 70 C the pfet pair sits below its own zero-bias current, so M6's strength still
       sets 10 to 15 nA there (listed in signoff/pending)
     - power_corners and power_five_corners (0.1 uW at every corner and extreme); core block
       bench (output current against the ratios)
   * - V2
     - The hysteresis came from a steered 0.1 nA sink, not from the cross-coupled load: 1.41 mV
       at tt with it, 0.16 mV without it
     - high
     - A latch decision stage of nfet diodes with a cross-coupled pair of 11 against 10 units
       behind the first stage's current-ratio gain. The steered sink is gone, so the load sets
       all of the hysteresis. The C2 risk of load mismatch is held by the mismatch rows
     - hysteresis, hysteresis_corners, hysteresis_mismatch_min and _max, model_hysteresis;
       comparator block bench (hysteresis without steered current, 100 %); planted fault
       first_stage_cross_pair_oversized. The D5 rows late_bias, late_bias_corners and late_bias_open_pin
       are missed at 70 C with this latch and listed in signoff/pending
   * - V3
     - Half A's sink had 42 mV at X = 0 and 25 mV at X = -50 mV at sf 0.54 V 0 C, below 2U_T,
       after the pfet pair was sped up for the stretch row
     - medium
     - The pfet pair runs at 1.25 nA and the nfet pair at 5 nA, which restores 2U_T on every
       source and sink at X = +-50 mV. The stretch row model_flatness now prints its miss
     - core_headroom (every corner and extreme) and core_headroom_corners
   * - V4
     - The datasheet's table labelled every figure "schematic", the model rows and the
       extracted runs too
     - medium
     - The Netlist column is filled from the run's own decks, the model rows read "model". The
       'tool:' row values_netlist_label stays
     - datasheet table (tests/test_datasheet.py)
   * - V5
     - The schematic tt trip of the specification's row did not gate CI
     - medium
     - ``make test`` runs ``signoff sim signoff/powerdetect.toml trip --corner tt --schematic``
       and fails on a miss
     - CI
   * - V6
     - 10 mV peak of 100 kHz supply ripple at ff 0.66 V 70 C gave three rising FLAG edges at
       the trip
     - high
     - The latch decision stage and a read-out that swings rail to rail in either state, so
       the output inverter no longer sits on the ripple
     - flag_edges_ripple and flag_high_ripple (1 kHz and 100 kHz, five corners)
   * - V7
     - The selected test gate's DTMOS p-well, forward-biased by VDD - VCM, passed 22 to 32 nA
       into SIG at ff 0.66 V 70 C
     - medium
     - MSN's p-well has its own node, pulled up through 24 pfets of W/L 0.42/20 in series:
       0.16 nA at ff 0.66 V 70 C, R_on 65 kohm at ss 0.54 V 0 C
     - testmux block bench; power_corners; test_sign and trip_ty_rails
   * - P1
     - A first-stage gain from a pair's own g_m/g_ds cannot carry the hysteresis at a 2U_T
       drain budget
     - high
     - First-stage gain from the diode load with its 0.75 cross-coupled pair, latch beta 11/10.
       The pairs' drains reach 4U_T at ff 0.66 V 70 C but not at sf 0.54 V 0 C (signal pair
       67 mV, threshold pair 57 mV, listed in signoff/pending)
     - comparator block bench at sf 0.54 V 0 C and ff 0.66 V 70 C; hysteresis rows
   * - P3
     - 0.1 uW at every corner fails at fs 0.66 V 70 C even after V1's fix (158 nA)
     - high
     - Budget branch by branch in the design notes (section Supply budget at the hot corners):
       the core's output branches, the test gate's p-well (V7), the bias-present pull-up of
       16 pfets in series, no crowbar current with FLAG high
     - power_corners and power_five_corners
   * - P4
     - Equal lengths alone break the offset or the area and speed budgets
     - medium
     - M3 keeps its gate area as four series units at M1's length, M6 is parallel copies of
       M4's unit. The GP speed trial and M7's log-diode check at ff and fs 70 C are in the
       design notes
     - trip_mismatch, trip_release_mismatch_sf; model_flatness printed
