sukdecade: design review
========================

The project's one review table. Each finding, from the plan's review (DR-1 to
DR-10), the second review of the plan (SR-1 to SR-3), the review of the first
cut (FC-1 to FC-6), the review of the signed-off design (RV-1 to RV-6) and
the review of the planned changes (PC-1 to PC-5; PC-3 has a line for the
refresh and one for fine mode):
the failing case, its severity, the fix or the reason for none, and the row,
test or run that covers it. Severity: *high*, a wrong result or a locked row
missed; *medium*, a budget or a margin lost, or a figure that holds only on a
bench's or model's flattery; *low*, a document or process fault. Figures are
in the results (README, each named run) and in ``doc/design-notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Comparator strobed on the wrong phase: every decision "below", every frame walks to R4, iin rails at 630 uA
     - high
     - Evaluates while strb is high; a latch holds q through reset
     - rows cmp_hold, cmpn_hold; mid_code at 630 uA
   * - DR-2
     - Reset step on VOUT kicked into iin through S3 and S1 (55 to 64 mV on R4)
     - high
     - p1e resets VOUT >= 100 ns after clk while p2 holds Cs on vss; p2 falls >= 150 ns later
     - rows clk_p1e, clk_p2_after_p1e, input_node (196 nA, 1.96 uA, 2 mA)
   * - DR-3
     - DONE high while VOUT sits at VRST; an old DONE read after a tm or frc change
     - high
     - DONE only in cycle 8's phase 2; host samples at DONE falling; a change restarts the frame, the second DONE is taken
     - ctrl bench (logic_failures, logic_checks); row clk_lclk_fall; fault done_ignores_lclk
   * - DR-4
     - 2 mA at ss_hot: R0 plus unmodelled wiring past 50 mV
     - high
     - R0 <= 18 ohm, wiring <= 1.5 ohm from Magic's resistance extraction
     - rows bank_r0, bank_wiring, bank_iin_2ma, input_node at 2 mA
   * - DR-5
     - R4 never settles and S3 injects a pedestal: a "settled" model misses the 3% row
     - high
     - Model carries charge sharing and relaxation phase by phase, pedestal and finite gain; S3 dummy
     - rows model, model_ends, scamp_pedestal; conv's vin_sample_mv
   * - DR-6
     - Curvature left after a two-point trim exceeds the trim budget
     - medium
     - L >= 2.5 um on every resistor; fixed per-range c_k in the reading formula
     - rows bank_curvature, trim, trim_1pct
   * - DR-7
     - Load step to 2 mA while R4 is held: a clipped result with DONE
     - high
     - Overrange comparator on VOVR restarts the frame from R0; NMOS steering in itest
     - rows loadstep_*; ctrl bench overrange checks
   * - DR-8
     - Flops and test steering random from power-up
     - medium
     - Host holds en low while vdd comes up (no power-on reset); en clears every flop, releases through two flops
     - ctrl bench (en and X checks); conv and power from power-up
   * - DR-9
     - PMOS input pairs out of headroom at ss_cold, 1.62 V
     - medium
     - Tail Vsd >= 0.25 V; low-Vt pairs where needed
     - rows ota_tail_headroom, cmp_headroom, cmpn_headroom
   * - DR-10
     - Noise budget sized Cc wrong (~1.7% against 1.5)
     - medium
     - Cc = 3 pF with gm1 ~0.5 mS; the stretch row is still missed after three attempts
     - stretch row noise (pending: stretch_noise)
   * - SR-1
     - R0's turn-on edge at the next frame's start lay outside the measured window
     - high
     - conv measures through frame 2's R0 edge; R0 in five segments turned on in sequence
     - rows input_node, bank_kick
   * - SR-2
     - A PMOS-input overrange comparator cannot decide at 1.15 V and 1.62 V
     - high
     - Overrange comparator cmpn has an NMOS input pair
     - rows cmpn_at_rail, cmpn_resolve, loadstep_overrange_restart
   * - SR-3
     - Load step in cycle 8 gives a wrong result with DONE
     - high
     - Host rule: CODE above R0 with VOUT above VOVR is discarded
     - rows loadstep_no_wrong_result, loadstep_recovers (steps in cycles 6 and 8)
   * - FC-1
     - R0's turn-on kick was cancelled only from R4 (to 46 mV from R2, R3)
     - high
     - R0 in five segments, no cancel capacitor
     - row bank_kick (from each of R1 to R4 and by en); input_node
   * - FC-2
     - A held StrongARM state flipped within one step: sign-off held by an integration setting
     - high
     - Both comparators reset themselves once their decision is held
     - rows cmp_wrong, cmpn_wrong; conv on the default trapezoidal rule
   * - FC-3
     - Pedestal had no room for layout coupling onto x
     - medium
     - Dummy centred on clkgen's p1e edge; x shielded in the layout
     - rows scamp_pedestal, scamp_pedestal_drawn (extracted scamp)
   * - FC-4
     - Plan's track time and node capacitance were not the circuit's
     - medium
     - Model takes clkgen's edges and the extracted node capacitance at the corner
     - model bench (sampled input beside the transistors'); row model
   * - FC-5
     - Sign-off would not fit CI on two cores
     - medium
     - Benches simulate what their figures read; no held state, so no step cap
     - .ci/run prints make test's CPU time (budget 180 CPU-minutes)
   * - FC-6
     - scamp and ota_op benches flattered their block's load
     - medium
     - The real comparators on VOUT; the margin in the real phase-1 loop
     - rows gain, settling, ota_phase_margin
   * - RV-1
     - Three of the four planted faults the specification asks for were missing and unlisted
     - medium
     - Two faults in circuits (one caught by a trim or model figure) and one in the layout, each a patch applied to a copy
     - signoff's faults check (signoff/sukdecade.toml: bias_accuracy, trim; signoff/scamp.toml: lvs); tests/faults/
   * - RV-2
     - The crossings of the specification's ranges were never run
     - medium
     - Each block's shortest bench run once at six crossings, outside CI; every block works; three misses listed, not mended (OTA gain-bandwidth, phase margin at ss 85 C with passives low, stretch noise)
     - ``make crossings``; design notes, "Crossings of the specification's ranges"; signoff/pending (crossing_*)
   * - RV-3
     - Trim met only on a noiseless model: one frame's noise at 20 nA is ~5% of the reading
     - high
     - Model adds each conversion's noise (rms from .noise at the corner); the trim and the host average frames, as the datasheet says
     - rows trim, trim_1pct (worst over 20 seeded parts); trim bench
   * - RV-4
     - One trim holds over a few kelvin and a few percent of supply only
     - high
     - In-system refresh of each range's gain with the test current, as the datasheet tells the host; the test current's drift carried as a constant per decade; the drift bench gives the refresh interval
     - rows refresh, refresh_1pct (refresh bench, every corner: trim at 27 C and 1.8 V, read at the corner, 20 seeded parts); drift bench
   * - RV-5
     - A forced step from R0 to R4 pulls iin to about -120 mV
     - medium
     - Bounded by a row that keeps the drain junctions off (-200 mV); the search never takes the step
     - row testmode_iin_min (testmode bench, every corner)
   * - RV-6
     - Two review files, cells full of figures; results led by the project's rows, "on the schematic" for extracted rows
     - low
     - This one table; README leads with the specification's rows and the view each was judged on
     - scripts/results_table.py (checks each view against signoff's values.csv)
   * - PC-1
     - The refreshed gain as a raw slope between two high points reads the top of R2 2.6% low
     - high
     - Each refresh point passes through the reading formula before the difference
     - row refresh (refresh bench)
   * - PC-2
     - The test current's drift (100 nA decade, 1.8%) budgeted below its own figure; ibias not budgeted
     - high
     - A constant per decade against T and vdd (model/itest_drift.txt, fitted at tt); the 100 nA decade redrawn so that its drift follows the unit's at every process; the datasheet adds ibias's drift one for one
     - rows itest_drift_resid, itest_drift_resid_ends (itest bench); row refresh
   * - PC-3
     - The test current on top of a reading at a range's top overdrives iin (46.7 mV, VOUT 1.32 V at ss_hot)
     - medium
     - The host refreshes only while VOUT + 1.5 (V1_k - V0_k) <= 1.1 V
     - rows refresh_iin, refresh_vout (refresh bench prints every point)
   * - PC-4
     - A forced frame ignored OVR: a load step during a refresh stores a clipped V1' and every R4 reading is then ~75% low
     - high
     - OVR in a forced frame above R0 selects R0, turns the test source off and holds DONE low until frc changes; the host drops a pair without both DONEs or with VOUT >= VOVR
     - logic bench (trip checks, row logic_checks); rows loadstep_frc_* (forced R4, tm = 00 and 01, steps in cycles 3, 6 and 8, every corner, on transistors); row refresh_dropped
   * - PC-3 (fine mode)
     - I_k on R_kh gives 57 to 63 mV at iin at ss_hot, VOUT at the rail: a trim of R_kh with its own decade's current is a clipped point
     - medium
     - R_kh is trimmed with the next decade's current I_(k+1) (a forced R_kh selects test decade k + 1); R4h with a sixth decade, I_5 = 10 nA
     - rows trim_iin_max, trim_vout_max (trim bench prints every trim point's iin and VOUT); rows itest_* over six decades
   * - PC-5
     - An overrange on R0h was kept as an R0 result: 300 uA, then a step to 2 mA in cycle 8, read as 1.55 mA (0.98 mA at ss_hot)
     - high
     - OVR restarts the frame on every range but plain R0, R0h included; the host's rule 2 discards CODE above R0, or half, with VOUT above VOVR
     - logic bench (restart checks on R0h and every R_kh); rows loadstep_fine_* (300 uA on R0h, a step to 2 mA in cycles 3, 6 and 8, every corner, on transistors)
