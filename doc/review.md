# sukdecade: review table

Each finding of the plan's design review (DR-1 to DR-10), the run that shows
its fix, and its status. Figures name their bench and corner; unless named
otherwise they come from `make test` (the whole sign-off) on commit 08acfe4,
on the schematic: no block is drawn yet.
The second review's cases are in doc/design_review.rst. The first cut's
review (FC-1 to FC-6) follows the DR table; its figures come from the clean
clone's `bash .ci/run` on commit 7db5ca0 (SIGNOFF PASS for bank and scamp,
SIGNOFF OPEN for sukdecade with only trim and model open), with bank and scamp
drawn and simulated from their extraction.

| finding | run that shows the fix | status |
|---|---|---|
| DR-1 comparator strobe polarity | cmp bench: q right for 1 mV and held through reset and an input step 20 ns after strb (rows cmp_hold, cmpn_hold, every corner); conv at 630 uA ends on R0 (row mid_code) | met: cmp_hold_ok = cmpn_hold_ok = 1 at every corner; conv at 630 uA ends on R0 (range 0) at every corner |
| DR-2 reset step kicked into iin | clkgen: p1e rises >= 100 ns after clk and p2 falls >= 150 ns after p1e (rows clk_p1e, clk_p2_after_p1e); conv vin_max_mv at 196 nA, 1.96 uA and 2 mA (row input_node) | met: vin_max_mv at 196 nA / 1.96 uA / 2 mA: tt 21.5 / 30.8 / 23.7; ss_cold 20.3 / 38.0 / 18.9; ss_hot 19.2 / 19.3 / 35.1; ff_hot 24.2 / 29.2 / 27.4 mV (limit 50); p1e at 147 to 165 ns, p2 falls 246 to 271 ns after it |
| DR-3 DONE marks an invalid VOUT | ctrl_tb: no_done_while_p1e, done_only_in_cycle8, code_held_a_frame, the frame checks; the forced-range sequence (forced_rK_tmT, ovr_ignored_forced, search_frcN_tmT) and the tm/frc restart at each phase of each cycle (change_*, to_search_*, to_forced_*, search_tm_*; every_done_one_mode, mode_follows_pins; rows logic_failures, logic_checks); clkgen: lclk falls after p1e (row clk_lclk_fall); conv reads vout_v at DONE falling; planted faults tests/faults/done_ignores_lclk.patch and frc_ignored.patch are caught | met: ctrl_tb 143 passed, 0 failed (commit a4ef079; signoff faults 2 of 2); a tm/frc change acts at the third lclk after it and restarts the frame, so at most one DONE of the old mode follows a change and the second DONE is always of a frame wholly in the new mode; on the transistors, benches/testmode.sp at every corner (signoff sim, circuit of 0341f09; every testmode row met in make test on f9bec81): a tm change restarts the frame at the third lclk after it, frc and tm changes that reach the logic at a frame's end start the next frame in the new mode, and each frame is checked in its mode from cycle 1 to DONE |
| DR-4 2 mA margin without wiring resistance | bank: r0_ohm <= 18 (row bank_r0); conv at 2 mA, every corner (row input_node); scamp gain at 40 mV and flat_pct (row scamp_flatness) | met: r0_ohm 17.3 ohm at ss_hot (11.75 at tt); the drawn bank's wiring from the iin pin through R0 to the vss pin 0.74 ohm (Magic's resistance extraction, row bank_wiring, limit 1.5), iin at 2 mA on R0 with it 36.5 mV at ss_hot (row bank_iin_2ma, limit 50); conv at 2 mA, ss_hot, extracted core: vin_max_mv 35.1 mV, VOUT 1.039 V; flat_pct at most 0.048% (ff_hot) (make test on f9bec81) |
| DR-5 R4 never settles; the model must carry it | conv prints vin_sample_mv at 63 nA, against I x (R4 or 1 Mohm) with R4 from the bank bench at the same corner; scamp ped_mv (row scamp_pedestal) | shown: vin_sample_mv at 63 nA is below I x (R4 or 1 Mohm) by 3.5% at tt (6.75 against 6.99 mV), 4.4% at ss_cold, 6.3% at ss_hot, 3.4% at ff_hot; ped_mv -0.28 to +0.05 mV on clkgen's phases (limit +/- 3, nominal; not run under mismatch; FC-3 below); the model carries it (model/sukdecade_rnm.sv: the input node's C dv/dt with Cs's charge sharing at p1 and the sample at p1e falling on clkgen's edges): its sampled input at 63 nA against the transistors' held on R4, 6.77 / 6.78 mV at tt, 6.26 / 6.30 at ss_cold, 9.75 / 9.80 at ss_hot, 7.01 / 7.03 at ff_hot, and VOUT - VRST within 0.83% of theirs at the five mid-decade currents at every corner (model bench, make test on f9bec81) |
| DR-6 trim curvature budget | bank: curv_pct <= 1.5% (row bank_curvature), L >= 2.5 um on R0..R2; trim bench on the model at every corner, c_k fitted at tt (rows trim, trim_1pct) | met: curv_pct at most 1.46% (ss_cold); trim error after the two-point trim and the c_k term 0.036 / 0.26 / 0.17 / 0.12% at tt / ss_cold / ss_hot / ff_hot, 51 currents from 20 nA to 2 mA (limit 2, stretch 1; make test on f9bec81) |
| DR-7 load step while a high range is held | loadstep bench, steps in cycles 6 and 8 (rows loadstep_*); ctrl_tb overrange_restart; itest steers with NMOS only | met at every corner: step in cycle 6: ovr_restarts 1, kept_wrong 0, final_ok 1; step in cycle 8: the one result with DONE discarded by the host's rule, kept_wrong 0, final_ok 1 |
| DR-8 power-up and enable | ctrl_tb: en_low_clears_without_clock, release_two_flops, x_free_after_en; conv and power start from vdd = 0 with en low for 3 cycles | met |
| DR-9 PMOS input headroom at ss_cold | ota_op tail_vsd_v (row ota_tail_headroom); cmp_op preamp tail \|Vds\| (rows cmp_headroom, cmpn_headroom) | met: OTA tail Vsd 0.62 V at ss_cold; cmp preamp tail \|Vds\| 548 mV, cmpn 465 mV at ss_cold |
| DR-10 noise budget sized the wrong capacitor | scamp: Cc = 3.0 pF MIM with gm1 ~0.5 mS (ota_op gbw_mhz); noise bench at every corner (stretch row noise) | Cc and gm1 met; the stretch noise row is missed: rms_pct 1.55% at tt, 1.37% at ss_cold, 1.01% at ss_hot, 1.83% at ff_hot against 1.5% (noise bench, make test on f9bec81; 1.72 / 1.53 / 1.12 / 2.01% on 08acfe4); pending (stretch_noise) after three recorded attempts |

| finding | run that shows the fix | status |
|---|---|---|
| FC-1 R0's turn-on kick cancelled only from R4 | bank bench: R0 turned on from each of R1 to R4 with iin at the top of that range (240 uA, 24 uA, 2.4 uA, 240 nA through 1 Mohm \|\| 5 pF) and from R4 by en (row bank_kick, every corner, extracted bank); conv vin_max_mv through frame 2's R0 edge (row input_node) | met: the cancel MIM is gone; R0 is five segments turned on in sequence (doc/design-notes.md, bank). kick_r1 / r2 / r3 / r4 / en: tt 0.45 / 0.79 / 1.14 / 1.26 / 1.26; ss_cold 0.32 / 0.23 / 0.62 / 0.80 / 0.81; ss_hot 0.51 / 0.61 / 1.02 / 1.19 / 1.19; ff_hot 0.56 / 1.42 / 1.81 / 2.01 / 2.01 mV (limit 5). conv: ss_cold 2.4 uA 27.6 mV (was 41.6), ff_hot 6.3 uA 9.6 mV (was 34.4), tt 19.6 uA 25.1 mV (was 40.4); input_node worst 35.06 mV at ss_hot, 2 mA |
| FC-2 sign-off held by an integration setting | cmp bench: 24 strobes at +/- 1, 10 and 100 mV about each threshold on the whole-circuit decks' settings (rows cmp_wrong, cmpn_wrong); conv at tt, 630 nA, 196 nA and 1.96 uA on ngspice's default trapezoidal rule with no step cap | met: both StrongARMs reset themselves once their decision is held (doc/design-notes.md, cmp and cmpn); wrong decisions 0 for both at every corner; conv at tt: 630 nA R3, VOUT 0.3845 V; 196 nA R4, 0.7053 V; 1.96 uA R3, 0.7877 V (all code_ok 1, VTHR 0.26 V) |
| FC-3 the pedestal has no room for layout coupling | scamp bench on the extracted scamp (row scamp_pedestal); scamp_ped in signoff/scamp.toml (row scamp_pedestal_drawn) | met: the dummy 0.42/0.15, centred on clkgen's p1e edge (60 to 90 ps), and x shielded (metal5 over a vss metal4 shield, no phase line beside it); both benches on clkgen's phases (scamp instances clkgen; scamp_ped, scamp alone, a PWL of clkgen's edges); ped_mv -0.08 / +0.05 / +0.05 / -0.28 mV (scamp bench) and -0.07 / +0.09 / +0.05 / -0.30 mV (scamp_ped) at tt / ss_cold / ss_hot / ff_hot, limit +/- 3 (doc/design-notes.md, scamp, "Pedestal on clkgen's phases"; circuit of 92ea2d5) |
| FC-4 the plan's track time and node capacitance are not the circuit's | the model bench prints its sampled input beside the transistors' at each mid-decade current (vs_model_mv_*, vs_tran_mv_*); its parameters take clkgen's edges and the input node's capacitance from transistor runs at the corner (extracted bank and scamp) | met: the node 1.44 pF with Cs off and 2.84 pF with Cs on at tt (AC, model bench); sampled input at 63 nA, model / transistors: 6.77 / 6.78 mV at tt, 6.26 / 6.30 at ss_cold, 9.75 / 9.80 at ss_hot, 7.01 / 7.03 at ff_hot; conv's vin_sample_mv at 63 nA: 6.68 mV at tt (make test on f9bec81) |
| FC-5 the sign-off must fit CI on two cores | .ci/run prints make test's CPU time | met: 7,502 s (125 CPU-minutes) user + sys for the whole make test on 7db5ca0, 16.6 min of wall time on 8 cores, against 150; conv 43 s a run at tt on the schematic core with the machine shared (doc/design-notes.md, simulation settings: trapezoidal rule, KLU, TSTEP 100 ns, stops 2 us after DONE falls), loadstep steps in the first frame, one-instance bank and itest benches (95 s to 12 s; 110 s to 2 s). Open: `make` (one extracted conversion) takes 69 to 95 s, over its one-minute aim (doc/design-notes.md, "Run time of the extracted conversion"). Issue 7 (model, trim, test mode, flow in): `make test` took 146 CPU-minutes (8640 s user + 124 s sys) and 20 minutes of wall time on f9bec81, and 172 CPU-minutes (10164 s + 135 s) and 23 minutes on 965710d with the same circuits and benches, against 180; `make` 70.8 s on the idle machine (pending make_conversion_time) |
| FC-6 two benches flatter their block | scamp bench with cmp and cmpn on vout (rows gain, settling); ota_op in the real phase-1 loop: S3 on, the 24 Cs units, Cf and the dummy on x, 1 pF and both comparators on vout, broken by double injection (row ota_phase_margin) | met: gain 23.99 / 23.99 / 23.97 / 23.98, settle_pct at most 0.20% (extracted scamp); pm_deg 71 to 83 deg, 58.35 at ff_hot (was 65.9 with the flattering load), limit 55 |

