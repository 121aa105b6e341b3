Design review record
====================

Every finding of the design reviews of the front end is listed here once. Each row gives
the case that showed the finding, its severity, the fix or the reason for none, and the
test or run that covers it now. A finding whose part is not built yet is covered by a row
of ``signoff/pending``, which CI prints, and the row says so.

Severity is serious where the part would fail on silicon or a signed-off figure would be
wrong, moderate where a check could pass a broken design, and minor where only the
verification or the record falls short.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 29 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-1
     - 137 squares of res_generic_m2 at 1 µm width give 20.93 Ω at ss, over the
       20.4 Ω limit (ngspice 45, run by the review of the plan). ngspice ignores
       ``tref = 30`` and narrows metal 2 by ``dw``.
     - moderate
     - The heater was sized for 16.85 Ω at tt on Magic's count of squares, each bend one
       square. That count is 8.9 % above what the metal carries, and the heater missed
       the row on silicon at ff. LR-1 below redraws it and holds the silicon value too.
     - Row ``heater_resistance`` on the extracted heater at every corner, and
       ``tests/test_heater.py``, which holds the hand value rsh x squares x w / (w − 2 dw)
       against the bench within 2 %.
   * - DR-2
     - A 2 to 4 µm heater band at 0.2 A carries 38 to 70 mA/µm and runs hundreds of
       kelvin above the silicon.
     - serious
     - The heater is 11.1 µm wide with 17 268 µm² of metal 2, so the 0.659 W that the
       drawn metal takes at tt makes 38.1 W/mm², under the paper's 41 W/mm². The wire runs
       about 55 K above the silicon during a pulse, and the pulses' duty cycle must stay
       under about 11 % for the metal's current rating.
     - ``tests/test_heater.py`` reads the drawn metal area and width back from the GDS.
       The thermal estimate is in the datasheet.
   * - DR-3
     - ngspice drops the temperature coefficient of res_xhigh_po, so simulated Rb is flat
       over temperature while the card predicts 0.78 of its 27 °C value at 125 °C.
     - moderate
     - No fix in the design, because the simulator is at fault. The supply budget allows
       for the silicon current, about 1.25 times the simulated one when hot.
     - ``test_xhigh_po_follows_its_card_temperature_coefficient`` (strict expected
       failure, listed below) and ``test_xhigh_po_is_flat_over_temperature_in_ngspice``.
       The ``rb_tc`` bench writes the coefficient in: the currents at 125 °C rise by 25
       to 29 % (``make rb-tc``, commit 4ed10a6, datasheet).
   * - DR-4
     - One shorted Rb segment raises the supply current to about 11 µA, far under the
       25 µA limit, so the supply row cannot catch it.
     - minor
     - Currents are not raised to catch a fault. The unit-current window catches the
       short instead.
     - Faults ``rb_segment_shorted`` (unit-current row, caught at 0.913 µA) and
       ``rb_segment_shorted_supply`` (supply row, not caught, as expected: 12.42 µA
       against 25 µA at ff, 1.8 V, 125 °C), which stands in ``signoff/pending`` with
       these numbers.
   * - DR-5
     - A PTAT loop with an ideal op-amp settles at zero current in ``.op``, and the
       supply row has only a maximum.
     - serious
     - A start-up injector and a tail floor in the op-amp, and no ``.nodeset`` or ``.ic``
       in any bench.
     - Rows ``unit_current``, ``startup_fast_ramp`` and ``startup_slow_ramp``, and the
       planted fault ``start_up_removed``, caught by the fast-ramp row. The start-up
       devices and the tail floor are drawn in ``bias_amp``, whose LVS matches them
       (``signoff run signoff/frontend.toml``, lvs item bias_amp, commit 8c16f51).
   * - DR-6
     - A mis-sized PNP other than W0p68L0p68 has no model, and the skipped rotation alone
       stays under the spread limit with ideal sources.
     - minor
     - The mis-size is W0p68L0p68, and the catch rests on the mirror units' mismatch
       σ_ε, which must exceed 0.15 to 0.22 %.
     - σ_ε from ``make mirror-mc`` (sizing study). The fault itself is open
       (``fault:skipped_rotation``).
   * - DR-7
     - With μ = α/X only A·α is identifiable, so a joint fit may crash instead of
       failing a test.
     - minor
     - The calibration test asserts on the residual and counts non-convergence as a
       failure.
     - Open (``fault:mu_alpha_over_x``, ``release2:calibration_model``).
   * - DR-8
     - Tests that read the sign-off's runs ran before the build.
     - minor
     - ``make`` builds, ``make signoff`` builds and signs off, and CI runs
       ``make signoff``, then ``make test``, then prints the pending list.
     - ``bash .ci/run`` on a clean clone (build record).
   * - DR-9
     - The memory's rows appeared only in its release, so nothing printed them.
     - minor
     - ``signoff/sram.toml`` exists from the start with every cell listed.
     - ``signoff run signoff/sram.toml`` is SIGNOFF OPEN under ``sram:spec:*`` and
       ``sram:goals:*`` in every CI run.
   * - DR-10
     - About 150 ngspice runs were counted as 100, so the CI budget was too small.
     - minor
     - A whole CI run is timed and kept item by item, renewed when a bench is added.
     - Sign-off timing in the build record.
   * - DR-11
     - res_xhigh_po extracts only at five widths, and the op-amp's inputs sit between
       0.45 and 0.86 V over the corners.
     - moderate
     - Rb uses the 0.69 µm width. The op-amp's input stage was checked at every corner,
       supply and temperature.
     - ``make loop`` (inputs and tail headroom, sizing study). LVS of ``rb_segments``
       extracts four res_xhigh_po_0p69 devices, and ``tests/test_rb_segments.py`` holds
       the drawn width to the extractable ones (commit fe2c6d3). ``make opamp-dc``
       sweeps the inputs over 0.45 to 0.86 V at ss and tt, 1.62 V, −40 °C and at ff and
       tt, 1.98 V, 125 °C: the tail keeps at least 83.7 mV and the input pair at least
       87.8 mV above saturation, the offset is −0.19 to −2.21 mV and the gain 44.0 to
       48.7 dB (commit 4ed10a6, datasheet).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 29 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - Case 1
     - The memory's rows run without mismatch, so a sense amplifier with 20 mV of offset
       against a 50 mV bit-line split would pass. At 16 columns a 1.2 % miss per column
       fails about 18 % of chips.
     - serious
     - Three own goals in ``signoff/sram.toml``, each a margin in sigma from a
       fixed-seed Monte Carlo at tt, sf and fs, held at 4.5 σ so that 128 cells and 16
       sense amplifiers are good in 99.9 % of chips.
     - Open until the memory is built (``sram:goals:*``, ``release3:sram_cells``).
   * - Case 2
     - DEM does not average the mirror reference against its outputs, so a heater
       gradient shifts the unit current and VBE, and calibration stores the error at the
       hot point.
     - moderate
     - Reference, bias legs and outputs on one centroid, and the op-amp's input pair
       symmetric to the heater. ``make gradient`` gives +0.60 %/K of unit current
       (0.59 to 0.61 %/K over the corners), about 0.31 mV of VBE for 2 K, a third of
       the case's estimate.
     - ``make gradient`` (sizing study). The floorplan rule is open under
       ``cell:pfet_mirror``, ``cell:bias_amp``, ``cell:frontend`` and
       ``release2:calibration_error``.

Review of the schematic front end
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 29 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - RV-1
     - Bias-loop phase margin 23.7 to 35.8° at 8 of 9 corner and temperature points
       (50.8° only at ss, −40 °C), with 46 to 53 % overshoot on a step.
     - serious
     - A lead zero (high_po, 0.35 × 72 µm) in series with eight MIM units on the first
       stage's output, a reference of two units, and an op-amp tail of its own. The
       least margins are now 76.9° (ff, 125 °C) and 19.6 dB (ff_res_high, 125 °C),
       from ``make stb`` at commit ac107cb.
     - Rows ``phase_margin`` (at least 60°) and ``gain_margin`` (at least 10 dB) from
       the ``stb`` bench at five corners and −40, 27 and 125 °C. Faults
       ``compensation_removed`` (phase-margin row) and ``compensation_open_at_top``
       (bias-ripple row). The step overshoot agrees with the one predicted from the
       measured loop gain (sizing study).
   * - RV-2
     - The supply bench's ``.op`` was voided by an ngspice overflow in Rb's body at ff,
       1.98 V, 85 °C and at ff transistors with high resistors, 1.98 V, 27 °C.
     - moderate
     - The supply bench settles by a power-up transient. Two crossing corners,
       ``ff_res_high`` and ``ss_res_low``, hold every row.
     - Rows ``unit_current`` and ``bias_ripple`` at 1.62, 1.8 and 1.98 V and −40, 27, 85
       and 125 °C, at every corner.
   * - RV-3
     - No row holds ΔVBE's value, so a steering of 2:4 in every state (18.1 mV) would
       pass every row.
     - moderate
     - Row ``dvbe_value``, 41.69 to 42.53 mV, the Gummel-Poon value of the card at the
       unit current ±1 %.
     - ``test_dvbe_hand_value.py`` ties the window to the card. Fault
       ``dem_switch_inverted``, caught by the row.
   * - RV-4
     - The op-amp's tail had 78.7 mV across it at ss with low resistors, 1.62 V,
       −40 °C. By BSIM's own vdsat the mirror copy that fed it was in the triode region
       over most of the range at 1.62 V.
     - minor
     - The tail is a wide pfet in weak inversion (16/1 µm) on a bias line of its own,
       and the input pair is 16/2 µm. The least margin is now 93.6 mV (ss_res_low,
       1.62 V, −40 °C), from ``make loop`` at commit ac107cb.
     - ``make loop`` prints ``tail_margin_mv`` at every corner, supply and temperature
       (sizing study).
   * - RV-5
     - Start-up under 20 mismatch samples at ss, 1.62 V, −40 °C left 0.2188 µA against
       the 0.20 µA row.
     - minor
     - Not fixed. The same 20 samples now give 0.2170 µA least and 0.2844 µA mean, from
       the run in the next column at commit ac107cb. The op-amp's offset (σ 2.72 mV)
       sets the spread, and a larger input pair would narrow it at the cost of area.
     - ``signoff sim signoff/frontend.toml startup --schematic --corner ss,ss_res_low
       --samples 20 --at temp=-40`` (sizing study).
   * - Mutant
     - One of the eight bias PNPs removed moves the unit current by −6.4 % and stays in
       the window.
     - minor
     - None. The bias ratio only sets the current level, which calibration absorbs, and
       no row should see a 6 % shift inside a 0.29 to 0.67 µA spread. LVS catches the
       missing device once ``bias_pnp`` is drawn.
     - LVS of ``bias_pnp`` fails with eight units drawn of nine (commit fe2c6d3).
   * - Mutant
     - One Rb segment at half length raises the unit current to 0.762 µA, inside the
       0.80 µA window.
     - moderate
     - LVS does not compare resistor bodies, so a wrong segment would pass layout too.
       Row ``rb_value`` holds the extracted Rb to 132.48 kΩ ±6.25 %, at tt only, because
       the sheet resistance alone moves Rb by ±15 % over the corners.
     - Fault ``rb_segment_half_length``, caught by the row (commit fe2c6d3).

Two more weaknesses were found while these were fixed, and both are covered now.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 29 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - RV-1a
     - A res_xhigh_po lead resistor in series with the compensation capacitor ran away in
       a power-up at ss, −40 °C, 1.98 V: the capacitor node reached −43 kV and the unit
       current 6.5 µA. Its body model turns negative above about 70 V across it.
     - serious
     - The lead resistor is res_high_po, whose model is linear.
     - Row ``unit_current`` at every corner and supply caught it.
   * - RV-1b
     - The ``stb`` bench assembles the loop from the cells, so it cannot see the top
       cell's wiring. With the capacitor open in the top cell the loop rings at 100 to
       450 mV on the gate line while every averaged figure stays in its row.
     - moderate
     - Row ``bias_ripple`` (at most 1 mV peak to peak on the gate line, 50 to 60 µs
       after power-up).
     - Fault ``compensation_open_at_top``, caught by the bias-ripple row.

Found while drawing the layouts
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 29 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - LY-1
     - The op-amp's tail is biased from the gate line through the mirror's BIAS copy, so
       the op-amp closes a positive loop of its own (gate line, BIAS copy, tail, first
       stage, gate line). Its gain is 0.72 to 0.75 at −40 °C, 0.76 to 1.11 at tt, 1.98 V,
       125 °C and 0.78 to 1.70 at ff, 1.98 V, 125 °C over the input common mode, and
       1.05 at ff, 125 °C at the front end's own common mode (``make opamp-dc``, commit
       4ed10a6). Where it passes 1
       the op-amp's gain to the gate line changes sign, and with its inputs held the
       op-amp and mirror have a second solution near PG = 0.25 V.
     - moderate
     - Not fixed. The main bias loop (about 70 at tt, 27 °C) outweighs it, and the
       stability rows judge the whole loop, extracted, at every corner (since LR-2 also
       on the top cell itself). A tail bias that
       does not follow the gate line, or a first stage with better rejection of its own
       tail current, would remove it.
     - ``make opamp-dc`` prints ``bias_loop_<cm>`` at each common mode; rows
       ``phase_margin_top`` and ``gain_margin_top`` on the whole extracted top cell, and
       ``bias_ripple`` on the extracted front end (LR-2).
   * - LY-2
     - Once every block was extracted, a planted fault that patched only a schematic no
       longer reached its row, because the benches simulate the layout and only LVS saw
       the patch.
     - moderate
     - Each fault now patches the schematic and the layout generator alike, so the
       faulted design is LVS-clean and the row judges it.
     - The faults check of ``signoff run signoff/frontend.toml``.
   * - LY-3
     - Under the heater's band metal 2 is the heater, so a crossing on metal 3, as the
       plan has it, would need a via through the heater.
     - minor
     - Crossings under the band are taken in li1. Every change to metal 2 or above is
       made inside the heated zone's south strip, between the Rb ring and the heater.
     - ``test_only_the_heater_has_metal_2_outside_the_zone`` and
       ``test_no_via_reaches_metal_2_under_the_band`` in ``tests/test_frontend.py``.
   * - LY-4
     - With Rb's temperature coefficient written in, the unit current at ff, 1.62 V,
       125 °C reaches 0.850 µA, above the operating-point row's 0.80 µA. The row judges
       the simulator's flat Rb, where the same point gives 0.674 µA.
     - moderate
     - Not fixed. The row stays as it is, because widening it would ease a gate. The
       supply current keeps its margin (11.5 µA against 25 µA), and the plan's
       linearity estimate allows 0.25 % at 1 µA.
     - ``make rb-tc`` (commit 4ed10a6, datasheet).

Review of release 1
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 29 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - LR-1
     - A field solve of the heater as drawn at ada4d1f (Laplace's equation on its metal 2
       between the marker's edges, grids of 0.25, 0.125 and 0.0625 µm, extrapolated)
       gives 123.39 squares where Magic extracts 135.41. Magic counts each of the 18
       bends as one square and each of the 4 U-turn jogs as two, where the metal carries
       about 0.56 and 0.97. On silicon at 27 °C the heater reads 15.36, 17.75 and 12.97 Ω
       at tt, ss and ff, so ff lies 0.63 Ω under the row's 13.6 Ω while the row passed on
       Magic's count.
     - serious
     - The field solve is now the project's own analysis, and the heater is redrawn as a
       double spiral of 15 sharp bends and one U-turn. The zone's east edge moves out to
       25.645 µm to hold the length, and the west rows stand one slot off the zone. The
       extraction at ss and silicon at ff, with the card's tref = 30 °C read literally,
       lie 1.32 % inside the row, and silicon at the card's value 2.29 %. Corners cut at
       45° or notched would bring Magic's count nearer the field's, but in a strip of many
       bends Magic's length then becomes unpredictable, so every corner stays sharp. The
       area margin falls from 1315 to 517 µm².
     - ``make heater-field`` and ``tests/test_field.py``. In ``tests/test_heater.py``,
       ``test_silicon_lies_inside_the_row_at_each_corner`` and
       ``test_silicon_lies_one_percent_inside_the_row`` solve the built heater, and
       ``test_field_solve_agrees_with_the_plans_bend_values`` holds the generator's
       estimate against the solve. The planted fault ``heater_sized_on_magic_count``
       sizes the strip on Magic's count, which the row passes and the field-solve test
       must catch. Rows ``heater_resistance`` and ``area`` in ``make signoff`` at commit
       7c83dd6.
   * - LR-2
     - The datasheet and the build record said that every row is judged on the extracted
       top cell. The ``stb`` bench builds its own copy of the top-level wiring from the
       extracted cells, and the ``rb`` and ``heater`` benches run on their own cells. In
       the review's probe, with the loop opened in the top cell's own extracted netlist,
       the margins came out 0.9 to 2.3° and up to 3.6 dB below the bench's, least 75.96°
       (ff, 1.98 V) and 17.79 dB (ff_res_high, 125 °C). The mutant draw below shows the same gap from the other
       side (m08).
     - moderate
     - The datasheet's specification table says what each row is judged on. A command
       bench, ``stb_top``, copies the extracted top cell, moves the second stage's two
       fingers from the gate line to a net of their own and injects between the two, as
       the ``stb`` bench does. Its own rows ``phase_margin_top`` and ``gain_margin_top``
       hold the same limits at every corner and at −40, 27 and 125 °C. They give
       75.94° (ff, 27 °C) and 17.82 dB (ff_res_high, 125 °C) least, against 77.81° and
       19.00 dB from the ``stb`` bench. The top cell's wiring takes 0.87 to 2.31° of
       phase margin at every point and moves the gain margin by −6.85 to +2.46 dB. The
       step of the injected current on the whole top cell overshoots by at most 0.001 %.
       Both benches now check the operating point of every analysis they run, because
       an AC analysis solves its own point and a fallback can place it elsewhere. LY-1's
       argument now rests on these rows.
     - Rows ``phase_margin_top`` and ``gain_margin_top`` (``make signoff``, commit
       4ed10a6), ``make stb-top``, ``tests/test_stb_top.py``. The planted fault
       ``compensation_open_at_top_margin`` opens the capacitor in the top cell, which the
       ``stb`` rows cannot see, and the phase_margin_top row catches it at all 15 points
       (−14.8 to +20.4°, faults check of the same run).
   * - LR-3
     - Documents against the run: each DEM state departs from the average by up to
       1.36 mV under mismatch, not "several hundred µV". The ``dem_switch_inverted``
       fault was described as one inverted switch giving 60.7 mV, while the patch
       inverts every tile and the run gives −42.13 mV, and
       ``tests/test_dvbe_hand_value.py`` held the literal 60.7. Claims rested on a
       "second simulation" that was a scratch run. A dozen figures in the sizing study
       and this record were from older runs, and the datasheet's "about 25 % low" is 20.2
       to 22.2 % by its own table.
     - moderate
     - Every figure in the datasheet, the sizing study and the build record was read
       against the sign-off run of commit 4ed10a6 and renewed, or names its own run, or
       says that it is a hand calculation or a scratch run that is not kept. No claim
       rests on a scratch run. The largest state departure is printed by ``make figures``.
       The hand-value test now holds the window against the inverted pair, the hand value
       with its sign turned.
     - ``test_window_refuses_the_two_steering_faults``, ``make figures`` and its tests,
       and the next review's reading.
   * - LR-4
     - ``intratherm.analysis.stb`` reported a phase margin above 180° where the phase
       leads at unity gain, and no case covered it. The ``stb`` bench checked its own
       operating point inside the deck, and ``benches/opamp_dc.sp`` picked its least and
       greatest figures there, with no case past a limit or in both orders.
     - minor
     - The phase margin is 180° less the size of the phase, so a lead is measured from
       +180° as a lag is from −180°. The rising crossing of the bump cases, reported at
       230.6° before, is 129.4°. The operating-point check moved into the post, which
       reads the point of every analysis the bench runs and refuses more than 5 mV between
       the op-amp's inputs, less than 0.3 V from Rb's top to VDD, a missing file or a
       garbled one. The op-amp bench writes one row a common mode,
       and ``intratherm.analysis.opamp_dc`` picks the worst of each figure.
     - ``stb_lead_worst.txt`` and ``stb_lead_not_worst.txt`` in ``tests/cases/``, and the
       limit and garbled-file cases of ``tests/test_stb_analysis.py`` and
       ``tests/test_opamp_dc_analysis.py``.
   * - LR-5
     - Start-up under 40 mismatch samples of the extracted top cell at ss, 1.62 V,
       −40 °C: least 0.2272 µA, mean 0.2885 µA, σ 0.0273 µA, so the 0.20 µA floor lies
       3.24σ below the mean. At ss_res_low the least is 0.3109 µA (5.31σ).
     - minor
     - None needed, because the front end works at that current. The op-amp's offset sets
       the spread, and a larger input pair would narrow it at the cost of area.
     - ``make startup-mc`` (the same command was run at commit c69651c and reproduced
       every figure of the review).
   * - LR-6
     - With Rb's card temperature coefficient written into the sweep the nonlinearity is
       0.166, 0.159 and 0.173 % at tt, ss and ff (tt's Rb at each corner), against
       0.127, 0.103 and 0.155 % with the simulator's flat Rb.
     - minor
     - None needed for the rows, because 0.3 % holds with margin. The sweep with the
       coefficient is now a bench of its own. With each corner's own Rb it gives 0.166,
       0.138 and 0.197 % at tt, ss and ff, against 0.129, 0.105 and 0.155 % on the same
       schematic with flat Rb, each worst at 125 °C. DR-3 stays open in the simulator.
     - ``make rb-tc`` (bench ``sweep_rb_tc``, commit 4ed10a6), datasheet section "Rb's
       temperature coefficient".
   * - Mutant
     - Of a seeded draw of ten schematic mutants (seed 1221), one of the eight outer bias
       PNPs at twice its size survives every row. The unit current rises by 5.6 %
       everywhere (0.675 to 0.712 µA at the top), VBE by 1.10 to 1.89 mV, exactly PTAT,
       and ΔVBE moves by under 7 µV.
     - minor
     - None. The bias ratio sets only the current level, which the calibration absorbs,
       and the unit-current window is set by the process spread. A drawn unit that
       differs from the schematic fails LVS of ``bias_pnp``. A row holding the unit
       current within a few per cent of a hand value would see the mutant, but the bias
       pair's ΔVBE across Rb is 56.8 mV at tt, 27 °C against 54.2 mV for η (kT/q) ln 8, so
       such a hand value needs the small units' card solved as the ΔVBE test solves the
       large ones. It is listed below as a weakness.
     - Listed below.
   * - Mutant
     - One MIM unit at twice its length survives. The phase margin rises by 1.4 to 3.4°
       and the unity gain falls by 5 to 10 %.
     - minor
     - None, because more capacitance only adds margin.
     - None needed.
   * - Mutant
     - The compensation array on E8 instead of CC was caught only by the ripple, linearity
       and spread rows. The phase and gain margin rows moved by exactly 0 while the loop
       oscillated, because the ``stb`` bench builds its own copy of the top cell's wiring.
     - moderate
     - As LR-2: the rows ``phase_margin_top`` and ``gain_margin_top`` open the loop in the
       extracted top cell itself.
     - Fault ``compensation_open_at_top_margin``.

The mutant rows come from a seeded draw of ten schematic mutants (seed 1221), one change to
one device line each, judged by the specification rows on the schematic. Eight were
caught, two of them (the heater at m = 2 and at twice its width) by the heater row alone.

Listed misses
-------------

Failing test cases kept in the suite as strict expected failures. Each turns into a
failure the day it passes.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Test
     - Reason
   * - ``tests/test_xhigh_po_tc.py::test_xhigh_po_follows_its_card_temperature_coefficient``
     - ngspice drops res_xhigh_po's temperature coefficient, because its body is a
       behavioural resistor (DR-3).
   * - ``tests/test_heater.py::test_bench_meets_the_row_hot_and_cold`` at tt and ss,
       125 °C and at ff, −40 °C
     - Metal 2's temperature coefficient takes the heater outside 13.6 to 20.4 Ω there.
       Out of reach for a metal-2 heater, listed in ``signoff/pending`` with three attempts.

Weaknesses found by probes and kept open, with no test in the suite:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Weakness
     - Reason
   * - A bias PNP unit of the wrong size, drawn and in the schematic alike, passes every
       row (mutant of seed 1221).
     - No row holds the unit current near a hand value. The reason is in the mutant rows
       of the review of release 1.
