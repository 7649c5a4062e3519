.. ============================================================================
.. design_review.rst  -  faults found in the TS1 plan and their cover
.. ============================================================================

==========================
TS1 Design Review Findings
==========================

1 Findings
==========

The plan was reviewed twice before design work, and once more before the core
was drawn (findings L1 to L5). Each finding below was shown by a worked case,
and the plan was changed to remove it. The last column names
the test or run that shows the fix in this project, or what that run still
waits on. Runs named there are ``signoff`` benches of ``signoff/tsense.toml``
unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With every core device's body at the substrate, the model's body-effect
       temperature term bends V(ptat)/T by about 0.5 % from 35 to 70 °C, so
       the trimmed core alone reads -1.6 °C at 70 °C.
     - high
     - Every core device has its body at its own source: three isolated
       p-wells in deep n-well (n1, n2, ptat) and the substrate for A1.
     - ``core`` bench (V(ptat)/T at 0, 35 and 70 °C, ``flat_pct``), the
       ``trim`` bench at every corner, and the substrate-body run recorded in
       the design notes.
   * - R2
     - Two clocks per bit decide each bit on the previous code's comparison,
       so a search for code 40 ends at 48.
     - high
     - Three clocks per bit, 19 clocks a search, and a calibrate transient
       long enough for it.
     - Icarus bench ``benches/logic/ts_cal_tb.sv`` (comparator model one clock
       late, all 64 targets), ``calibrate`` at every corner, and the planted
       fault ``fault_logic`` (synchroniser on the rising edge), which the
       logic bench must fail.
   * - R3
     - A search that keeps the last code below vref truncates by up to one
       LSB, about 1.4 °C at the top codes.
     - high
     - A half-LSB unit steered by cal_en makes the search round. The typical
       part is centred at the ln-midpoint of the range.
     - ``trim`` prints ``best_code`` and ``lsb_max_c``. The Icarus bench checks
       that vref 0.8 LSB above out(c) ends at c + 1.
   * - R4
     - A start-up row judged against the run's own final value passes a dead
       reference.
     - high
     - Both start-up figures are judged against a working-state operating
       point whose reference current must exceed half its typical value.
     - ``startup`` (the post fails a target under 12.5 nA), ``sense`` in
       ``signoff/ts_sense.toml`` on the drawn cell alone, and the planted
       fault ``fault_startup_open``, which cuts MK's drain and must fail
       bias_startup.
   * - R5
     - trim reset to a fixed code with no way to restore a stored one.
     - high
     - ts_cal has load and trim_in[5:0].
     - Icarus reset test ``benches/logic/ts_cal_reset_tb.sv``, and
       ``restore``, the whole-circuit run with a 10 µs ramp followed by loads
       of codes 8 and 56 through ts_cal, at every corner.
   * - R6
     - A calibrate bench that starts at its own answer passes a search that
       never ran.
     - medium
     - Searches also at the outputs of codes 8 and 56, the worst code error
       is taken, and a search whose done never rises fails the run.
     - ``calibrate``, and the planted fault ``fault_start_tied_low`` (start
       decoded on the wrong level), which must fail cal_search.
   * - R7
     - The comparator's load adds through gm_n/gm_p to the pair's offset, so
       the worst of 30 samples lies over 3.0 °C.
     - high
     - Pair and load are each sized for 0.35 mV sigma at the input, and the
       row is budgeted at 3.1 sigma.
     - ``trim`` under 30 mismatch samples, printing ``cmp_offset_mv`` for each
       sample.
   * - R8
     - Centred at code 32 the trim range was -13 to +25 °C.
     - medium
     - Centred at the ln-midpoint of the range.
     - ``trim`` at every corner and sample. The project's row ``trim_centred``
       holds the best code inside 1 to 62.
   * - R9
     - The area was underestimated by about 1.5 times.
     - medium
     - ts_sense budgeted at 8,000 µm² from its device list.
     - The project row ``sense_area`` of ``signoff/ts_sense.toml`` holds
       the drawn cell's bounding box within 8,000 µm².
   * - R10
     - The drain factor of A1 moves with the code by up to 0.46 mV.
     - low
     - The model carries the drain factor of A1.
     - ``model`` at tt: the project row ``model_codes`` holds the model
       within 0.3 °C of the transistors at codes 0, 40 and 63.
   * - R11
     - The plan assumed sub-threshold mismatch terms that the combined models
       do not draw.
     - low
     - The matching budget uses the combined models' AVT values.
     - None needed.
   * - S1
     - A and B of every pair sit in different wells (A1 substrate and B1 n1,
       A2 n1 and B2 n2, A3 n2 and B3 ptat), so a common-centroid array of a
       pair cannot be drawn inside one pocket, and gradients reach the pair
       unmatched.
     - high
     - The layout splits each isolated well into two equal deep n-well
       pockets mirrored about A1 (ptat, n2, n1, A1, n1, n2, ptat), with each
       device's units halved between them. The area budget is redone with
       deep n-well spacing.
     - The drawn ts_sense (``layout/ts_sense.tcl``), with DRC, LVS and
       extraction in ``signoff/ts_sense.toml``, and the planted layout fault
       ``fault_layout`` (half of B2 in the n1 well), which LVS must catch.
   * - S2
     - The supply shift was measured at the reset code, where DAC drift
       against the core feeds nearly cancels. A part trimmed to code 56 can
       move about ten times more.
     - medium
     - ``supply`` finds the best code at the corner's supply, sweeps vdd at
       it and at codes 0 and 63, and prints the largest of the three shifts
       as ``shift_c``.
     - ``supply`` at every corner.
   * - L1
     - MA2 (nf = 5), MB2 (nf = 29) and MA3 (nf = 3) cannot be halved between
       the two pockets, so pairs 2 and 3 land off the common centroid, and
       odd arrays end on a drain.
     - high
     - Every split device has an even finger count of 4 um fingers (MB1 36,
       MA2 4, MB2 24, MA3 2, MB3 24), and MA1 has 10 fingers with MB1 kept in
       ratio. Pair 3 keeps its ratio exactly, pair 2 moves from 5.8 to 6.0,
       and the code was re-centred by simulation.
     - ``core`` (flatness 0.048 % at tt) and ``trim`` (best code 39 at tt)
       after the change, and LVS of the drawn ts_sense in
       ``signoff/ts_sense.toml``.
   * - L2
     - The model stops at ptat while the agreement row compares readings of
       out, and 60 dB of buffer gain alone leaves out 0.1 % low.
     - high
     - Both sides are compared at out, with the buffer as transistors or its
       gain and offset carried from a block simulation.
     - ``model`` at tt (row ``model_agreement``). The model drives the
       transistor-level ts_buf, so both readings are taken at out.
   * - L3
     - The drain factor of A1 entered the model with the wrong sign.
     - medium
     - The model uses ln(1/d), with d solved from its own V(n1), fitted at
       the design-centre code and checked at codes 0 and 63.
     - ``model`` at tt (row ``model_codes``, codes 0, 40 and 63), and the
       planted fault ``fault_model_circuit`` (bit 4 of the DAC one unit
       short), which a fit at code 40 cannot absorb and which must fail
       ``model_codes``.
   * - L4
     - No netlist held the p-well to deep n-well junctions, so the leakage
       term of the budget could not be checked.
     - low
     - ts_pockets places the kit's p-well to deep n-well junction model
       beside ts_sense in ts_top, one diode a pocket, cathode at vdd, with
       the areas and perimeters that the layout script prints.
     - ``leak`` at ff_hot, and the leakage term of ``make budget``.
   * - L5
     - The restore run loads the reset code, so a dead load still passes.
     - low
     - The restore run loads codes 8 and 56 and judges out against each
       code's operating point, with a planted fault that ties load low.
     - ``restore`` at every corner (rows ``restore`` and ``restore_code``),
       and the planted fault ``fault_load_tied_low`` (load taken only after a
       finished search), which must fail ``restore``.
