.. ============================================================================
.. design_review.rst  -  faults found in the TS1 plan and their cover
.. ============================================================================

==========================
TS1 Design Review Findings
==========================

1 Findings
==========

The plan was reviewed twice before design work, and once more before the core
was drawn (findings L1 to L5). The first release was then reviewed as landed
(D1 to D11), and so were the plan of release 2 (P1 to P5) and its work orders
(W1 to W5). Each finding below was shown by a worked case, and the plan was
changed to remove it. The last column names the test or run that shows the
fix in this project, or the part of release 2 that the fix still waits on. Runs named there are ``signoff`` benches of ``signoff/tsense.toml``
unless stated otherwise. "The final run" is ``make test`` as ``.ci/run`` ran
it in a fresh clone on 2026-12-25 (signoff 1.6c).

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

   * - D1
     - A3's real finger sits alone on its own diffusion island while B3 is a
       long strip, so the kit's length-of-diffusion terms move ptat by about
       +13.8 mV at tt, which one-point trim leaves as about ±1.6 °C at 0 and
       70 °C. Magic's extraction carries no SA or SB.
     - high
     - Continuous diffusion with shared dummies, equal stress means of A and
       B, and the stress simulated through an annotated extraction.
     - Row ``stress_shift`` at tt (0.753 mV against 2.0 mV in the final
       run), every row of ``signoff/tsense.toml`` on the extraction annotated
       with SA and SB at every corner, and the planted fault ``fault_stress``
       (A3 back on its own islands, 11.35 mV), which must fail
       ``stress_shift``. The trimmed error before and after the redraw is in
       the design notes, section 7.1.
   * - D2
     - ts_sense cannot be integrated as drawn: vss lies under another net's
       metal4, every pin is below metal4's minimum width, there are no
       supply straps, and the cell is 15.8:1 with no margin.
     - medium
     - Two rows, metal4 straps on the long edges, pins covering their
       straps, 1 µm margin.
     - DRC, LVS and ``sense_area`` of ``signoff run signoff/ts_sense.toml``
       (7,744 µm² against 8,000 µm² in the final run), on a cell with
       metal4 straps on both long edges, full-width pins and a 1 µm
       margin.
   * - D3
     - The layout script recomputes terminals from the generator's offsets
       and never reads its own DRC count.
     - low
     - Terminals read from the generated cells, and a nonzero DRC count
       fails the layout check.
     - ``make check-layout``, which ``make test`` runs: it fails on a
       nonzero DRC count, a pair's means apart by more than 0.05 µm⁻¹ or a
       centroid off the centre by more than 5 nm, and on a report or
       netlist that is missing. The layout script reads every terminal from
       the generated cells.
   * - D4
     - The cmp, dac, headroom and leak benches run, but no row reads them,
       so the thinnest margins are unguarded.
     - medium
     - Project rows on the headroom margin, the comparator's delay, idle
       current and disabled level, the DAC's smallest step, half-LSB size and
       g1 leakage, and the leak shift.
     - Rows ``headroom_margin``, ``cmp_delay``, ``cmp_idle_current``,
       ``cmp_idle_level``, ``dac_min_step``, ``dac_half_lsb``,
       ``dac_leak_g1`` and ``leak_shift`` at every corner.
   * - D5
     - The half-LSB rounding is checked only in Icarus. A swapped or
       mis-sized half unit still ends every transistor-level search within
       1 LSB.
     - high
     - Transistor-level searches at out(c) + 0.8 LSB and + 0.2 LSB for
       c = 8 and 56, judged exactly, and a row on the half-LSB size.
     - Waits on the offset-cancelled calibration, which gives the half unit
       its own input.
   * - D6
     - The loop bench holds vref at 308.15 mV while out sits at each
       corner's own temperature, so the comparator is never in the state in
       which it decides. There the closed loop peaks at 1.14 at ff_hot.
     - medium
     - The loop bench sets vref at out's operating point and breaks the
       loop with a double-injection probe across ts_buf's feedback tie. The
       peak (1.15 at ss_cold and 35 °C) came from the comparator's second
       stage load kicking vbp, and that load now has its own bias.
     - ``loop`` at 35 °C (rows ``buffer_peaking`` and
       ``buffer_margin_trip``) and at each corner's temperature
       (``buffer_phase_margin``).
   * - D7
     - The logic benches never load during a search, never start and load
       on one edge, have no target whose best code is 0, and never move cmp
       near the sampling edge.
     - medium
     - Those cases in the self-checking bench, one of the slips as a planted
       fault.
     - Waits on the offset-cancelled calibration's logic bench.
   * - D8
     - Model agreement is judged where the fit was made, so the planted DAC
       fault leaves agree_c at 0.05 °C.
     - medium
     - Agreement at 10 and 60 °C, at codes 0 and 63 and with the half unit
       on, printed at every corner whose fit feeds a sweep.
     - Waits on the offset-cancelled calibration's model work.
   * - D9
     - The flow's fast view is ff at −40 °C only, the routed netlist is
       never simulated, and the flow's equivalence check is off without a
       word.
     - low
     - ff at 100 °C as a second fast view, ts_cal's bench on the routed
       netlist, and what stays unchecked written down.
     - Waits on the offset-cancelled calibration's flow work.
   * - D10
     - The documents contradict the run on the comparator's whole-circuit
       sigma and on the stretch row.
     - low
     - Each mismatch figure names its run, netlist and seed.
     - Waits on the release 2 datasheet.
   * - D11
     - ``.ci/run`` installed pytest with pip into the first python3 on the
       path, which a distribution's own Python refuses, so CI failed on a
       fresh machine.
     - medium
     - ``.ci/run`` creates a virtual environment outside the project
       (installing python3-venv where the distribution leaves it out) and
       installs pytest there.
     - ``.ci/run`` in a fresh clone with the distribution's python3 first on
       the path and an empty HOME.
   * - P1
     - In sleep s is discharged, so the kick MK pulls x to vdd, and M4 then
       conducts between vbp at vdd and g at vss, about 3 µA.
     - high
     - A series PMOS (MKS) in MK's source path, off while en is low, with x
       held at vss in sleep. MKS conducts as en rises while s is still low,
       so the kick fires as at power-up.
     - ``sleep`` at every corner (row ``sleep_current``), ``wake`` after 2 ms
       and 0.2 ms asleep at every corner, and the planted fault
       ``fault_sleep_short`` (MK's source back on vdd), which must fail
       ``sleep_current``.
   * - P2
     - With two dummies at each end, A2's and A3's few fingers all lie near
       an end, and the stress means of pairs 2 and 3 differ by 0.12 and
       0.16 µm⁻¹, about 3 mV.
     - medium
     - A and B means within 0.05 µm⁻¹, printed by the layout script, with
       about four dummies a side on A1 to A3.
     - ``make check-layout`` (pairs at −0.0006, +0.0118 and
       +0.0118 µm⁻¹), and row ``stress_shift``.
   * - P3
     - Folding the row about A1 puts both halves of each device at the same
       x, so B1's centroid lands 42.5 µm from A1's.
     - medium
     - Two rows point-symmetric about the cell's centre, A1 at the centre.
     - ``make check-layout`` (every pair's centroid on the cell's centre)
       and ``sense_area``.
   * - P4
     - A rounded mean of the two searches does not cancel: with an offset of
       +0.27 mV and an LSB of 0.6 mV the searches end on n + 1 and n, and the
       tie returns n + 1.
     - medium
     - The half unit gets its own input, and ts_cal keeps S/2 in half-LSB
       steps (seven-bit trim).
     - Waits on the offset-cancelled calibration (rows
       ``residual_offset`` and ``mismatch_cancelled``).
   * - P5
     - ngspice's default gmin of 1 pS across about a hundred reverse-biased
       junctions passes about 0.16 nA in sleep, more than the junctions.
     - low
     - gmin = 1e-15 S in the sleep bench, as in the leak and DAC benches.
     - ``sleep`` (row ``sleep_current``).
   * - W1
     - The new benches of release 2 would take CI past 30 minutes.
     - high
     - Short ripple runs from the operating point, noisy searches as a make
       target outside CI, and the cancelled rows from the trim bench's own
       samples.
     - Each landing's ``.ci/run``, which must finish within 30 minutes.
       The duty-cycled mode's benches run from the operating point, in
       5.3 ms (wake), 5 ms (sleep) and 4.4 ms (duty) of simulated time, and
       with them ``.ci/run`` took 15 minutes in a fresh clone on eight
       cores. The ripple bench runs 1 ms at each frequency from the
       operating point, about a minute of one core a corner.
       On 2026-12-26 ``.ci/run`` took 48.5 and 58.4 minutes in two fresh
       clones, past the 30 minutes, with no simulated file changed since the
       final run's 17.5 minutes; that machine's cores ran a Python loop of 10⁷ additions
       in 2.9 s, and the ``leak`` bench at ss_cold alone took 24 minutes of
       one core there, the longest single run. The cause of the difference
       was not traced further.
   * - W2
     - A stress fault could never be caught if ``make layout`` failed on its
       own stress check, since the fault's copy would never build.
     - high
     - The script writes its checks to a report that ``make check-layout``
       judges, and ``make layout`` always writes the GDS and netlist.
     - The planted fault ``fault_stress``, whose copy builds with
       ``make netlists layout`` and fails ``stress_shift`` in the final
       run, while the layout check
       (``python3 -m tsense.stress check``) on a patched copy failed on
       pair 3 (+1.2215 µm⁻¹).
   * - W3
     - A mend of the supply coupling drawn only in the schematic fails LVS,
       and one made only in ts_pockets would seem to work with nothing
       drawn.
     - high
     - The mend is drawn in the present layout: the deep n-wells on the port
       wb, held from vdd by a diode-connected PMOS, with ts_pockets'
       cathodes on wb.
     - LVS of ts_sense (``signoff run signoff/ts_sense.toml``), and
       ``supply_rejection`` and ``ripple_shift`` at every corner on the
       extraction.
   * - W4
     - The peaking limit tied to 55° of margin was ambiguous, and a miss
       would move ts_buf after its noise was measured.
     - medium
     - Peaking at most 1.10 in the output work, where ts_buf is mended
       first. The peak came from the comparator rather than ts_buf, so
       ts_buf kept its sizes and gained only its feedback tie.
     - ``buffer_peaking`` and ``buffer_phase_margin`` at every corner.
   * - W5
     - No row failed a cancellation that never acts, because the corners
       carry no mismatch.
     - medium
     - The bench adds δ to vref while swap is low and subtracts it while
       swap is high.
     - Waits on the offset-cancelled calibration (``search_cancelled`` and
       ``fault_swap_sense``).

The landed duty-cycled mode and the host's view of out were reviewed too
(a second set numbered R1 to R5, given in their own table below so that
they are not read as the plan's R1 to R5), and so were the plan of release 3
(Q1 to Q5) and its work orders (V1 to V5). Most of these wait on parts of
release 3 that are not built; signoff/pending lists their rows and faults.

.. list-table:: Review of the duty-cycled mode and the host's view
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With /usr/bin ahead of /usr/local/bin on PATH, the distribution's
       Icarus 12 compiled ts_cal for d_cosim, ngspice's runtime (13)
       refused it, and every co-simulated bench gave no value.
     - high
     - ``tsense/cosim.py`` compiles with the first Icarus on PATH whose
       version matches the runtime beside ngspice, and ``make signoff``
       names it first or stops with one line.
     - ``tests/test_cosim.py``, and ``.ci/run`` in a fresh clone with
       /usr/bin first on PATH (the final run).
   * - R2
     - wb's level is set by junction leakage that is not simulated, so after
       a wake or a brownout wb sits 0.4 to 0.5 V above its awake operating
       point and out carries a slow tail.
     - medium
     - The deep n-well to substrate junction beside the pocket junctions, and
       a designed level and time constant for wb.
     - Waits on the second trim point's repairs (rows ``wb_wake``,
       ``wb_brownout`` and ``brownout_tail``, which V4 sets in place of a
       shift of out).
   * - R3
     - A 1 pF sample taken through a 2 µs window reads far off, and the
       datasheet gives only the acquisition time.
     - medium
     - A table of the sampled error against window length in the datasheet,
       and the bounded boost of release 3.
     - Waits on the acquisition bench's window variant (``sampling_window``)
       and the boost's rows.
   * - R4
     - Each wake fires the start-up kick again, most of the charge of a
       reading.
     - low
     - A kick whose charge is limited.
     - Waits on the energy-per-reading row (``reading_energy``).
   * - R5
     - The supply rejection and the ripple shift peak near the frequencies
       at which their rows are read.
     - none
     - None needed; later changes keep reading the worst frequency.
     - ``supply_rejection`` and ``ripple_shift`` at every corner (the final
       run).

.. list-table:: Review of the plan and the work orders of release 3
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - A straight line through 35 and 70 °C leaves the stack's bow, about
       +0.24 °C at 0 °C at every corner.
     - high
     - The host subtracts a fixed bow with one constant c from the corner
       benches.
     - Waits on the two-point rows (``two_point_corners``,
       ``two_point_mismatch``).
   * - Q2
     - The probe's noise was invisible to rows taken in transient or from DC
       trip points.
     - high
     - Each comparison's vref carries a seeded random offset of the
       comparator's rms noise, and the tester averages N comparisons.
     - Waits on the same two-point rows.
   * - Q3
     - A line measured against the tester's vref but applied to the host's
       ADC readings carries the ADC's offset and gain.
     - high
     - Two routes, the host's ADC and the tester's probe, with the ADC
       accuracy the latter needs.
     - Waits on ``two_point_host``.
   * - Q4
     - A fast buffer state tied to valid would break the supply-current row
       and move the buffer's offset between calibration and reading.
     - medium
     - A bounded boost that leaves the balanced operating point alone.
     - Waits on the boost's rows (``boost_offset``, ``boost_current``).
   * - Q5
     - The cell budgets left nothing for wiring, well spacing or ts_cal.
     - medium
     - Budgets re-set from device areas and a trial flow.
     - Waits on the drawn cells and top (``ts_dac_layout``,
       ``ts_buf_layout``, ``ts_cmp_layout``, ``ts_top_layout``).
   * - V1
     - The two-point trips taken as DC sweeps would take CI far past 30
       minutes.
     - high
     - Each trip point is one operating point of a servo inside the trim
       bench's runs; the model's 1,000-sample figure runs outside CI.
     - Waits on the two-point rows; ``.ci/run`` under 30 minutes.
   * - V2
     - fault_probe_half could not fail an analog row, since at the corners
       the stored half is low.
     - high
     - The fault must fail ``logic_bench``, which gains a probe after an odd
       setting is loaded.
     - Waits on the probe in ts_cal (``fault_probe_half``).
   * - V3
     - The tester's comparator was taken on trust: its noise, its delay near
       the trip and the pin read were unset.
     - high
     - A final step of 0.025 mV, cmp read as cmp_sync, σ from .noise in the
       same bench, and a row on the delay.
     - Waits on ``cmp_wait`` and the two-point rows.
   * - V4
     - A row on out's shift with wb at vdd would pass whatever wb does.
     - high
     - Rows on wb itself and on out's tail after a brownout.
     - Waits on ``wb_wake``, ``wb_brownout`` and ``brownout_tail``.
   * - V5
     - fault_cmp_matching could not fail its row, and SA and SB were put on
       nfets only.
     - high
     - The fault puts one input device on its own short island; SA and SB on
       every real finger of every nfet and pfet.
     - Waits on the drawn ts_cmp (``fault_cmp_matching``).
