# sukdecade: design notes

Each entry: what was seen (bench, corner, figure), the cause, the fix, and the
run that showed the fix. Runs are `signoff sim signoff/sukdecade.toml BENCH
--corner C` on the schematic unless named otherwise; "scratch" marks a
throw-away deck outside the project.

## bank

- **Delay capacitor miswired.** The make-before-break delay ended after about
  0.2 ns instead of tens of ns (scratch transient, tt). Cause: the MOS
  capacitor was wired d = node, g = vss, so only its junction counted. Fix:
  gate on the delay node, source, drain and body on vss, and a 0.5/16
  discharge device. Shown by: scratch edge run, tt, overlaps 49 to 72 ns on the
  step-up edges.
- **R0 turn-on kick.** With a 1 ns edge on R0's gate, iin rose from 22 mV to
  231 mV on the R4 -> R0 edge (bank, tt, first version). Cause: as the channel
  forms, the drain half of its charge is drawn out of iin (0.75 pC) before R0
  conducts; a slow constant-current gate alone still gave +31 mV and a 2.7 us
  turn-on. Fix: a three-step gate drive (fast until a replica detector sees
  R0's threshold, slow through it, then a strong finish) and an 18 x 18 um MIM
  from iin to R0's buffered command that cancels the charge. Shown by: bank,
  kick_mv 0.12 / 0.12 / 0.12 / 0.48 mV at tt / ss_cold / ss_hot / ff_hot.
  (Held from R4 only; replaced, see "R0's turn-on from R1, R2 and R3" below.)
- **Kick at ff_hot.** kick_mv 13.7 mV (bank, ff_hot). Cause: the fast phase
  (0.42/0.15 PMOS at 1.98 V) drove R0 into conduction at about 20 V/us. Fix:
  the fast pair at L = 0.3 and the MIM grown from 16 to 18 um square. Shown by:
  bank, ff_hot, kick_mv 0.48 mV.
- **Make-before-break failed on R4 -> R0.** Overlap -284 ns (scratch, tt): R4
  fell on its fixed delay before the slow R0 gate was up. Fix: an interlock
  holds the old resistor's delay node until a high-threshold inverter sees R0's
  gate past about 1.2 V. Shown by: bank, overlap_ns 23.4 / 8.25 / 42.7 / 30.9.
- **Model bins.** pfet W = 0.42, L = 20 aborts at ss ("Pclm not positive"),
  and L > 20 um has no bin. Fix: series devices (itest's 100 nA top is
  0.6/20 + 0.6/17) and R4 as one 0.5/15.4 device. Shown by: bank and itest run
  at ss_cold and ss_hot.

- **R0's turn-on from R1, R2 and R3 (FC-1).** conv, ss_cold, 2.4 uA: frame
  2's R3 -> R0 edge dipped iin to -50 mV and overshot to 41.6 mV on 27 mV; the
  slim bank bench, which now turns R0 on from each range at the top of it,
  gave 15.2 mV from R2 at tt, 14.7 mV from R3 at ss_cold and 22.4 mV from R2 at
  ff_hot (scratch, schematic, the old drive). Cause: the cancel MIM's charge
  came at R0's command and decayed through the old resistor (~10 ns on R2,
  ~80 ns on R3) before R0 drew its own, and at ff_hot the replica detector let
  the fast phase run to 0.66 V, past R0's threshold. Neither a shorter R0 (L =
  1.5 um: curvature 1.53% at ss_cold) nor an lvt one (L = 1 um: 2.4 nA of
  leakage at ff_hot) holds the other rows (scratch, single device). Fix: R0 in
  segments on their own gates, turned on in sequence by limited currents, so
  that each segment joins a node already held by the ones before it; no cancel
  cap. Shown by: bank at every corner, kick_mv 1.27 / 0.76 / 1.20 / 2.01 mV at
  tt / ss_cold / ss_hot / ff_hot (worst of the four edges and en); conv,
  vin_max_mv 27.7 mV at ss_cold 2.4 uA (27.1 mV sampled), 9.65 mV at ff_hot
  6.3 uA (9.1 mV steady), 3.32 mV at ff_hot 19.6 uA.
- **Three segments hid a bump behind the kick figure.** With R0 as 4, 50 and
  700 um the bank bench gave 0.68 mV from R2 at ff_hot, but conv at ff_hot,
  6.3 uA, read 26.6 mV on 9.1 mV steady. Cause: kick_mv was the rise above the
  level at the edge; at the top of a range the first segment pulls iin down
  before the last one (14x wider than the two before it) lifts it by ~19 mV,
  so the rise stayed under the level at the edge. Fix: kick_mv is now the
  largest rise above the lowest value since the edge, and R0 has five segments
  at ~3.5x (4, 16, 49, 171, 512 um; ideal ramps gave 1.5 mV at ff_hot, 10 V/us).
  Shown by: the bank and conv runs of the entry above.
- **Make-before-break on the segmented R0 at ss_cold.** overlap_ns -52 ns on
  every R0 turn-on edge (scratch bank bench, ss_cold): the high-threshold
  inverter xh that releases the old resistor trips at ~0.8 V at ss_cold (its
  PMOS runs out of drive at vdd - |Vtp|), long before g0 reaches 90% of vdd on
  its limited current. Fix: r0ok rises on xh through a 0.42/8 PMOS into a 5/5
  PMOS gate capacitor (~40 to 200 ns), and a 2/0.5 finisher completes g0 once
  xh falls. Shown by: bank, overlap_ns 47.0 to 154 ns over the 15 edges at the
  four corners.
- **g0a kicked above vdd.** 1.74 V on g0a at ss_hot (vdd 1.62 V) at R0's
  turn-off (scratch): the first segment's long pull-up (then 0.42/8) had its
  gate on n0b, whose rising edge coupled through the long gate onto g0a
  before the delayed pull-down came on. Fix: the long device's gate on vss, switched by a short
  PMOS at its vdd end. Shown by: scratch bank bench, every gate within vdd +
  25 mV at ff_hot and ss_hot (g0b, 2.005 V at ff_hot).

- **Layout: gate vias under the wide vss strap.** Magic's full DRC, 18
  errors of met2.3b (metal2 wider than 3 um needs 0.28 um to other metal2):
  each power gate's via on its metal1 bus sat 0.15 um under the vss strap.
  Fix: buses 0.6 um tall, the via 0.45 um under the strap. Shown by: `signoff
  run signoff/bank.toml -j 2`, drc passed (KLayout deck and Magic's full rules).
- **Layout: wiring 2.7 ohm in Magic's resistance extraction.** bank_wiring
  (scripts/bank_wiring.py, tt) with iin and vss ported on metal5 at the left
  edge: extresist tied each port to the far end of its 240 um strap through
  one resistor of the strap's whole length (0.65 ohm each), then spread R0's
  fingers back along it. Fix: ports on the straps' metal2 (1.30 ohm), the vss
  strap continued as a metal4 and metal5 plate over the logic rows, where
  those layers are free (1.11 ohm), and iin ported on the top edge over the
  middle of R0 (0.87 ohm). Shown by: signoff run of signoff/bank.toml,
  wiring_ohm 0.871 to 0.885 ohm at the four corners (Magic's nominal sheet
  and via values at each).
- **Layout: over its area target.** bank.area_um2 15,432 um2 (signoff run of
  signoff/bank.toml; with the scamp's 22,906, 38,338 against the core's
  30,000). Cause: each net had a track of its own across each channel (P 9,
  A 42, B 34: 31 of the cell's 64 um of height); a row's PMOS all on its left
  and its NMOS on its right, so nearly every net crossed the row; rows 6.1 um
  tall for the 5 x 5 um MOS caps; a 50 um empty strip beside the logic rows,
  under the 240 um power row. Fix: small groups (one function each), PMOS and
  NMOS side by side, every other group mirrored; tracks packed left-edge
  (pitch 0.36 um); each riser moved to the free place where the channels need
  the fewest tracks; the NOR4 of the selects among the R1..R4 drivers; the
  power row in its drivers' order, devices 0.6 um apart; the MOS caps, PE0A
  and PE0B in two fingers (same W and L; schematic bank bench: kick within
  0.1 mV at every corner). Shown by: signoff run of signoff/bank.toml, PASS,
  bank.area_um2 6,590 (220.9 x 29.8 um; tracks P 2, A 8, B 8); wiring_ohm
  0.735 / 0.733 / 0.743 / 0.736 at tt / ss_cold / ss_hot / ff_hot (0.70 to
  0.71 before: R0 now starts 36 um from the vss pin); bank bench on the
  extraction, kick_mv 1.26 / 0.81 / 1.19 / 2.01 mV (1.50 / 0.79 / 1.22 /
  2.18 before), overlap_ns 53 to 213, curv_pct 1.46% at ss_cold as before.
- **Layout: a rerun drew over the old cell.** After the script changed, `make
  layout` printed the old bounding box: Magic loaded the bank_h.mag left in
  build/layout by the last run and painted the new cell over it. Fix: the
  script deletes its .mag files first. Shown by: make layout, bbox 220.9 x
  29.8 um.
- **Layout: DRC while compacting** (Magic's rules, printed by the script).
  The kit's generator staggers the gate contacts of a short-channel device of
  two fingers above and below its diffusion (licon, li and var errors on
  PE0B): such a device is drawn as one-finger devices side by side. via1 on a
  0.17 um track lacked its metal1 overlap (via.5a): a 0.32 x 0.26 um pad at
  each via. A riser's landing beside a stub of its own net left a 0.03 um
  metal2 notch: one metal2 piece, the stub's via1 serving both. Shown by:
  signoff run of signoff/bank.toml, drc passed (KLayout deck and Magic's full
  rules).

## itest

- **Operating point of the 13-instance bench.** `.op` fell back silently to a
  transient operating point and reported 189 nA of leakage; each instance
  alone converged. Fix: each figure is read at the end of a 30 us transient.
  Shown by: itest, tt, leak_pa 0.31 pA.
- **Off leakage at ff_hot.** leak_pa 35.5 pA with the iin switch at 20/0.5.
  Cause: at 25 mV the off leakage per square is lowest at the shortest L
  (2.2 pA at L = 0.15 against 36 pA at L = 0.5 for W/L 40, scratch, ff_hot);
  shrinking to 4/0.5 instead starved the 1 mA decade at ss_cold. Fix: 8/0.15.
  Shown by: itest, ff_hot, leak_pa 2.37 pA; ss_cold i0 1032.5 uA.
- **The itest bench took 110 s a corner** (13 instances through three
  30 us transients, signoff sim, tt, on eae4876). Cause: the 13-instance
  operating point did not converge (entry above), so every figure waited for
  a transient. Fix (FC-5): one instance, set up case by case with `alter`
  between operating points (five decades to the pin, five into iin at 0, 12.5
  and 25 mV, three off cases): 2 s a corner. Every figure agrees with the
  transient bench at every corner to the printed digits, but leak_pa at tt
  (0.055 pA against 0.31 pA: the transient's residual charging current at
  30 us). Shown by: itest at tt, ss_cold, ss_hot, ff_hot on 77413a2's
  circuit, both decks.

- **The test current was 11 to 17% low on the chip at ss_cold and ss_hot;
  the itest bench, on an ideal 10 uA sink, never saw it.** Seen by the
  testmode bench (rows testmode_itest_r0 and _r4; section testmode below):
  833.78 uA at ss_cold and 888.38 uA at ss_hot on forced R0, where the
  itest bench gave 1032.5 uA at ss_cold. Cause: itest's reference, a
  standard-Vt PMOS self-cascode (2/1 over 8/1), sat at vdd - 1.52 V = 0.10 V
  at ss_cold, and bias's ib_it sink (an NMOS self-cascode) holds 10 uA within
  1% only above about 0.4 V at its pin (scratch DC sweep of bias: 6.57 uA at
  0.1 V, 9.50 uA at 0.2 V, 9.94 uA at 0.4 V at ss_cold); the pair settled at
  0.139 V and 8.13 uA. A standard-Vt PMOS needs more than vdd - 0.4 V of
  gate swing at ss_cold at any practical density (a single 2/1 at 10 uA:
  1.44 V), and no sink holds 10 uA at 0.1 V with its own cascode. Fix:
  - the bench: benches/itest.sp feeds itest from the real bias block (an
    ideal 10 uA into ibias, as the chip's benches do; ib_it on ib through a
    0 V ammeter) and prints the node and the sink's current (ib_v, ib_ua);
  - the circuit: low-Vt PMOS (pfet_01v8_lvt) in the reference and every
    decade, so ib sits at vdd - 1.01 V (0.609 V) at ss_cold to vdd - 0.72 V
    at ff_hot, inside the vdd - 0.5..1.1 V at which the bias bench holds its
    pins; the reference top 4/1 (ib 0.09 V higher than at 2/1). A low-Vt
    decade cannot be turned off by its gate (105 nA at Vgs = 0 from a
    208/1 over 832/1 pair at ff_hot, scratch), so the gates sit on ib and
    each decade's drain reaches io through an NMOS switch (8/0.15 for the
    1 mA decade); the gate switches are gone. The reference's drain (ib)
    now sits 0.5 to 1.2 V above a decade's, and the cascode's DIBL carries
    that to the top's Vsd: a 16/2 cascode holds a unit copy to +1.0..1.9%
    and 0.038..0.050% over 25 mV, against +2.1..4.0% and 0.073..0.095% at
    8/1 (scratch DC, four corners). The 1 uA and 100 nA decades are series
    stacks of segments at the unit's L (9 x 4/1 over 9 x 16/2; 23 x 1/1 over
    23 x 4/2), which keep the unit's short-channel threshold: 0.0987..0.0998
    and 0.00975..0.01014 of a unit over the corners, where a single 4/10 over
    16/20 carried 0.085..0.097 and a single 0.8/20 over 1.6/20
    0.00932..0.00990 (scratch DC).
  Shown by, on the circuit of 13161d9 (`signoff sim` with `--samples 0`;
  tt / ss_cold / ss_hot / ff_hot): itest with bias, ib_v 0.938 / 0.609 /
  0.750 / 1.256 V, ib_ua 10.004 / 9.970 / 9.986 / 10.029, err_pct 1.88 /
  2.16 / 1.51 / 2.86% (limit 10), dv_pct 0.049 / 0.068 / 0.064 / 0.055%
  (0.1), leak_pa 0.055 / 0.025 / 3.41 / 2.37 pA (10); bias err_pct 0.33 /
  0.41 / 0.39 / 0.45% (2; bias unchanged); testmode (extracted core)
  itest_r0_err_pct 1.44 / 1.16 / 1.15 / 1.80% and itest_r4_err_pct 1.88 /
  2.16 / 1.51 / 2.86% (10), every other testmode row met; power at tt
  0.27907 mW against 0.27893 in the README's run (b22c57f). CPU time of the
  testmode runs (user + sys, bash `time`, two at a time, the machine shared
  with another session's sign-off run): 167.3 / 157.0 / 165.1 / 171.5
  s, 661 s over the four against 539 s on 0341f09 (itest has 54 more
  devices, 77 in its current source and switches against 23; the load on
  the machine differed, so the share of each is not known); the itest
  bench 1.8 to 2.5 s a corner.

## scamp

- **Open-loop gain too low.** A plain PMOS pair into an NMOS mirror gave
  A0 = 51.6 dB (scratch, tt): the pair's drain was pinned at the mirror's Vgs
  (Vsd 0.26 V at L = 0.5) and the second stage sat at 0.2 V. Fix: a folded
  cascode first stage. Shown by: ota_op, a0_db 89.9 to 97.4 dB at every corner.
- **Weak at ff_hot with lvt cascodes.** GBW 16.4 MHz and A0 71 dB (scratch,
  ff_hot): the fold nodes at ~0.5 V left the pair 0.17 V of Vsd. Fix:
  regular-Vt cascodes (fold nodes 0.3 to 0.4 V), pair L = 0.8, wider
  cascodes. Shown by: ota_op, ff_hot, gbw_mhz 25.8, a0_db 89.9.
- **Phase margin 55.0 deg at ff_hot.** Low resistors at that corner shrink
  Rz (2.9 kohm). Fix: Rz length 5.5 -> 7 um (~3.6 kohm). Shown by: ota_op,
  ff_hot, pm_deg 65.9.
- **Scratch decks disagreed with signoff's.** Mirror ratios differed (sinks 48
  against 39 uA) in decks without `set ngbehavior=hsa`, which signoff sets for
  SKY130. Fix: scratch decks take the same setting; sizes redone. Shown by:
  ota_op through signoff matching the scratch figures.

- **Benches that flattered the amplifier (FC-6).** scamp.sp loaded vout with
  1.03 pF (~15 fF a comparator) while the comparators' preamplifier pairs are
  40 and 20 um2; ota_op took the phase-1 margin with 1.2 pF straight on the
  OTA's output, without S3's on-resistance and x's capacitance (OTA gate,
  dummy, junctions): pm_deg 65.9 at ff_hot. Fix: scamp.sp instances cmp and
  cmpn on vout (static, strb low: the state of the whole amplify phase);
  ota_op builds the phase-1 loop of the same devices (S3 on at p1e = vdd, Cs
  through S1 to iin, Cf, the dummy, vout with 1 pF and both comparators) and
  breaks it at the OTA's inm pin by double injection. Shown by: ota_op,
  pm_deg 71.4 / 82.6 / 71.8 / 58.2 at tt / ss_cold / ss_hot / ff_hot (the
  honest margin is 7.6 deg lower at ff_hot, still met; 58.4 at ff_hot with
  the final sizes); scamp, schematic, gain 23.98 to 23.99 and settle_pct at
  most 0.12% at every corner.
- **Pedestal off centre (FC-3).** ped_mv -1.25 / -0.40 / -0.57 / -2.01 mV at
  tt / ss_cold / ss_hot / ff_hot (scamp, schematic, comparators on vout):
  all one side of zero, so ~0.03 fF of phase-line coupling onto x (37 mV per
  fF on Cf at 1.98 V) would have used the rest of the 3 mV. Cause: the
  half-size dummy assumes half of S3's channel goes to x, but the OTA's
  low-impedance output takes more, so the dummy over-cancels. Fix: dummy
  W 0.5 -> 0.465 on the schematic (0.42, 0.44 and 0.46 tried: +1.6, +0.9 and
  +0.2 mV centres): scamp, schematic, ped_mv 0.00 / +0.49 / +0.37 / -0.42 mV.
  Set again on the drawn cell, 0.54 (below, "pedestal on the extraction").

- **Stretch noise row missed: three attempts** (noise.rms_pct against 1.5%,
  from 1.72 / 1.53 / 1.12 / 2.01% at tt / ss_cold / ss_hot / ff_hot; noise
  bench, schematic, every other row rerun each time). Where it goes (.noise
  with per-device totals, scratch, tt): the phase-1 stored OTA noise is white
  at ~13 nV/rtHz to ~20 MHz and rolls off by ~100 MHz; the folded-cascode
  sinks gave 36% of it, the pair 13%, and at ff_hot the output stage (M6 21%,
  Rz 14%, M7 5%) and S3 (10%) lead: output-node noise above the loop's
  crossover, sampled through S3 onto x.
  1. Sinks M11/M12 (and their replica MNB) at L = 4 instead of 2, same W and
     current: half their gm/I, twice their area. rms_pct 1.55 / 1.37 / 1.01 /
     1.84%; ota_op pm_deg 71.0 / 82.1 / 71.3 / 58.1, gbw_mhz 24.6 / 24.2 /
     19.2 / 25.5, a0_db >= 86.4, iq_ua <= 126.8; pair Vsd at ff_hot 0.26 V
     over 0.09 V Vdsat. Kept: every row met, noise down at every corner.
  2. On top of 1, Cc 3.0 -> 3.45 pF (gm1 unchanged): rms_pct 1.52 / 1.35 /
     0.99 / 1.79%; gbw_mhz 21.4 / 21.1 / 16.8 / 22.2, pm_deg 62.8 at ff_hot.
     Not kept: 0.03 to 0.05 points of noise, no corner brought under 1.5%
     that was not already, for 3 MHz of the GBW row's margin at ss_cold
     (21.1 against 20).
  3. On top of 2, M6 16/0.5 -> 24/0.5 (more gm6 against the output stage's
     noise): rms_pct 1.53 / 1.36 / 0.99 / 1.77%, pm_deg 66.4 at ff_hot. Not
     kept: no noise gained (0.01 to 0.02 points), only phase margin.
  Left missed: tt 1.55% and ff_hot 1.84% (attempt 1, schematic); on the
  drawn cell (noise runs 1 and 1b on the extraction, run 2 on the schematic
  OTA) 1.58 / 1.39 / 1.03 / 1.88%; on the compact layout (noise bench,
  extracted) 1.55 / 1.37 / 1.01 / 1.83%. Halving the stored
  noise power takes Cc and gm1 both up by ~2x (noise ~ kT/Cc at a fixed GBW),
  which the 130 uA row does not leave room for (127 uA at ff_hot now). The
  bench's estimate counts the OTA's 1/f twice (it cancels between the phases);
  its share is 12% of the phase-1 part at tt and 5% at ff_hot (46% of the
  small phase-2 part), so a corrected estimate would not reach 1.5% at ff_hot
  either; the bench is left as it is.

- **The kit's generators draw at the origin.** Every device of a first
  layout/scamp.tcl landed on (0, 0) whatever the box: `mos_draw` and
  `cap_draw` set `box values 0 0 0 0` first. Fix: one small cell a device
  (dev_*), placed with `getcell ... child 0 0 parent X Y`. Shown by: make
  build/layout/scamp.gds, the devices in their rows (doc/scamp-layout.png).
- **A channel shifted by the missing bottom contact.** Magic DRC: metal1
  width and spacing errors on the via pads of the small switches (I1N, S1).
  Cause: with `botc 0` the generator moves the channel down by 0.155 um
  (nfet) or 0.18 um (pfet) to keep the top gate contact; the bars were drawn
  about the cell's origin. Fix: bars and gate bars about the shifted channel.
  Shown by: Magic full DRC, 0 errors.
- **MIMs too close to the next unit's bottom plate.** 541 errors of capm.11
  (MIM 1.34 um from unrelated metal3) with the array at 7.4 x 6.4 um and
  metal3 bridges between the plates. Fix: pitch 8.1 x 6.6 um; the Cs plates
  join only on their strip side (1.36 um from the MIM) and through one
  metal3 line in each of two 3.5 um gaps (rows 0/1 and 5/6); Cc's units
  23 x 21 um apart, joined through their own strips on metal4. Shown by:
  signoff run signoff/scamp.toml, drc passed (KLayout and Magic).
- **Dummy W off the generator's grid.** LVS: XS3D W = 0.465 in the
  schematic, 0.47 drawn (the generator rounds to 0.01 um). Fix: widths on
  the 0.01 grid. Shown by: signoff run signoff/scamp.toml, lvs passed.
- **Sink replica ratio moved by the finger width.** Sinks drawn as 4 fingers
  of 3.45 um against the 1.725 um replica MNB: ota_op iq_ua 127.7 tt, 130.8
  ff_hot (over 130): the narrow-width effect is not the same at both widths.
  Fix: the sinks as one 16-finger array of 1.725 um fingers (three bars fit
  in 1.725 um). Shown by: ota_op, iq_ua 122.4 tt, 127.5 ff_hot.
- **Pedestal on the extraction.** With the drawn cell (scamp_ped, 1.3 pF
  load) ped_mv went to +3.74 mV at ff_hot (dummy 0.47), and the scamp bench
  with both comparators on vout reads ~1.4 mV higher at ff_hot than the
  1.3 pF stand-in: the drawn switch pair, its wiring and the vout load move
  S3's charge split. Fix: dummy W 0.47 -> 0.52 -> 0.55 -> 0.54, each run on
  the extraction. Shown by: scamp bench, extracted, ped_mv -0.42 / -1.54 /
  -1.93 / +2.14 mV at tt / ss_cold / ss_hot / ff_hot; scamp_ped (signoff
  run signoff/scamp.toml) -1.20 / -1.89 / -2.28 / +0.66 mV.
- **Gain 1.6% low on the extraction (fixed in the compact layout).** scamp
  bench, extracted: gain 23.55 / 23.61 / 23.59 / 23.47 against 23.98 to
  23.99 on the schematic. The extraction carries 76 fF from x to a (~3.2 fF
  a Cs unit) and 4.2 fF from x to vout (Cf's unit): top-plate metal4 over the
  bottom-plate metal3 outside the MIM, which the MIM model does not hold.
  Cf's share is ~1 fF above a Cs unit's, which is the 1.6%. Met (23.28 is
  the floor) with 0.8% left at ff_hot; not fixed in this cut: the x wiring
  over Cf (its metal2 vout exit under column 3's metal4, Cf's strip beside
  x) is where to look. Fixed below ("Cf's stray").

- **The drawn core over its area target.** scamp.area_um2 22,906 um2 (171 x
  134 um; signoff run signoff/scamp.toml), bank + scamp 38,338 um2 against
  the architecture's 30,000. Cause: one device a row across a stack as wide
  as the 16-finger sink array (70 um), 2.9 um between rows, 22 trunks of
  their own, two 3.5 um gaps in the array for a's joining lines, Cc beside
  the resistors. Fix (layout/scamp.tcl, same devices and sizes): the array
  at the minimum pitch with a joined on metal2 under rows 1 and 5; Cc above
  it; the stack 28 um wide (the pair as two rows of 24 fingers, each ABBA,
  the upper mirrored; the sinks as four ABBA rows of 4 with MNB abutted;
  M13 | M14 and M17 | M18 abutted on one gate bar; rows 0.3 to 0.9 um
  apart); S1, S2 and the p1e inverter west of the channel beside Rz; RB
  and RA under the channel; trunks 0.8 um apart, nets that do not overlap in
  height on one lane (17 lanes for 21 trunks). Shown by: `signoff run
  signoff/scamp.toml -j 2`, PASS, scamp.area_um2 = 8,939 (101.9 x 87.7 um);
  with the bank's 15,432 the core is 24,371 um2.
- **Phase lines beside the amplifier's nodes (first compact cut).**
  scamp_ped -4.98 to -12.23 mV over the four corners (signoff run
  signoff/scamp.toml, extracted) with the lanes packed by height alone:
  p1e's trunk ran beside fa's and fb's (4.6 fF each), p1eb's beside vout's
  (3.7 fF). Fix: a fixed lane order, west to east vss, p1e, p1eb, p1, p2,
  vdd (a shield), a, iin, vrst, then the amplifier's nets. The first grouped
  order had iin beside p1e (5.7 fF, a kick on the input node at each p1e
  edge) and a beside p2 (5.6 fF); a and iin now sit between vdd and vrst:
  iin-p1e 0.08, iin-p1 0.47, a-p2 0.60 fF (first cut 0.07, 0.53, 0.54 fF).
  x's metal4/metal5 way up sat 0.3 um from p1e's trunk (x-p1e 0.13 fF);
  0.5 um more between the vss lane and the next: 0.087 fF (first cut
  0.076). Shown by: the extraction of signoff run signoff/scamp.toml.
- **Pedestal -3.6 mV without the first cut's p1e-vout coupling.** scamp_ped
  -3.61 / -2.84 / -3.08 / -3.88 mV at tt / ss_cold / ss_hot / ff_hot, scamp
  bench -3.17 mV at tt (extracted). Cause: the dummy's 0.54 um was centred
  with S3's gate bar and vout bar side by side across the 70 um stack
  (p1e-vout 4.5 fF, a kick on vout while S3 opens); the compact stack left
  2.1 fF. In scratch copies of the extracted scamp_ped run at tt, +2.4 fF
  p1e-vout moved ped_mv from -3.61 to -0.93 mV, +0.05 fF p1e-x to -2.05 and
  +0.05 fF p1eb-x to -5.22; +20 fF on p1eb or +10 fF p1e-p1eb moved it by
  0.15 mV at most (tt, ff_hot). Fix: S3's gate bar runs 0.15 um above its
  vout bar as far as the vout trunk (p1e-vout 3.7 fF); nothing is added on
  x, and the dummy keeps its size. Shown by: scamp_ped (signoff run
  signoff/scamp.toml) -1.63 / -1.86 / -2.26 / -0.11 mV; scamp bench,
  extracted, -1.00 / -1.60 / -1.98 / +1.14 mV.
- **Cf's stray.** On the compact array vout leaves Cf east under row 3's Cs
  plates (no vout under column 3's x): scamp bench, extracted, gain 23.85 at
  tt (0.55% low), x-vout 3.43 fF against 3.11 fF for each Cs unit (x-a 74.7
  fF / 24). A scratch extraction with every unit's bottom plate on a label
  of its own gave 3.14 fF for each inner unit and for Cf's place, 2.77 to
  3.31 fF for the units beside the dummies (the x line above row 5, the
  dummies beside column 5 and below row 1), and 0.17 to 0.25 fF from S3's
  own vout and x strips. Fix: Cf's bottom-plate contact strip (metal4 and
  via3, which Cf does not use: vout leaves on metal2) cut to 1 um about its
  centre; the MIM itself is the same unit. x-vout 3.11 fF against 74.66 /
  24 = 3.11 fF. Shown by: scamp bench, extracted, gain 23.99 / 23.99 /
  23.97 / 23.98 at tt / ss_cold / ss_hot / ff_hot (first cut 23.55 / 23.61 /
  23.59 / 23.47; schematic 23.98 to 23.99).
- **flat_pct within the bench's numerical floor.** On cuts of this layout
  that differ by a few fF the scamp bench's flat_pct moved between 0.01 and
  0.60% (0.27% at tt and 0.20% at ff_hot on one, 0.53% at tt with +2.4 fF
  p1e-vout on another), the 2.5 mV point's 60 mV step against the deck's
  reltol = 1e-4. The same netlists at reltol = 1e-5 (scratch copies of
  signoff's run.sp) gave 0.001 to 0.17%; the first cut's 0.155% at tt was
  0.021% at 1e-5. Not a circuit effect. Fix: the scamp bench runs at
  reltol 1e-5 (~25 s a corner against ~20). Shown by: scamp bench,
  extracted, compact layout, reltol 1e-5: flat_pct 0.010 / 0.013 / 0.037 /
  0.036%, gain 23.99 / 23.99 / 23.97 / 23.98, ped_mv -0.75 / -1.63 / -1.92 /
  +1.33 at tt / ss_cold / ss_hot / ff_hot (signoff sim on 8bc1096 with this
  change).

- **Pedestal on clkgen's phases (FC-3, DR-5).** Seen: the model bench's
  amplifier run (clkgen's phases, extracted scamp, both comparators on vout,
  Gear) read VOUT - VRST with no input of -3.78 / -3.04 / -3.02 / -5.54 mV
  at tt / ss_cold / ss_hot / ff_hot ("model and trim" below), against
  -0.75 / -1.63 / -1.92 / +1.33 mV on the scamp bench's ideal phases (2 ns
  edges). Cause: p1e's fall time. Scratch copies of the model bench's phases
  deck at tt (signoff sim on 04d790c; V_IN = 0, the scamp bench's
  tolerances: -4.14 mV on clkgen, -3.77 on the model bench's own), with PWL
  phases at clkgen's timing in place of clkgen: every edge 2 ns -0.75 mV,
  every edge 80 ps -4.09; p1e's fall alone at 80 ps -4.09, every edge but it
  at 80 ps -0.75; p1 falling 5 ns after p1e instead of 12.3 ns, strb held
  low, or the OTA's 10 uA from an ideal source instead of the bias block:
  0.003 mV or less. p1e's fall time 0.08 / 0.3 / 0.6 / 1 / 2 / 4 ns gave
  -4.09 / -3.77 / -3.26 / -2.49 / -0.75 / +1.96 mV; with the drawn p1e-vout
  coupling (3.7 fF) taken out of the extraction, -4.36 / -4.73 / -5.08 /
  -5.40 / -5.77 / -5.97 mV. On a slow fall S3 still conducts while p1e's kick
  on vout (that coupling and S3's overlap) reaches x, and x keeps part of it
  when S3 opens; clkgen's p1e falls in 65 / 76 / 89 / 59 ps (10-90%) and S3
  is off first. The dummy's own drive does not count on a fast fall (p1eb
  from an ideal source 0.15 or 3 ns after p1e, rising in 0.2 or 2 ns: -4.07
  mV each; x floats when it turns on); on the 2 ns fall it did (+7.52 mV
  with p1eb 0.15 ns after p1e, -0.84 mV 3 ns after). The dummy's 0.54 um
  and S3's p1e-vout bar (above, "Pedestal on the extraction" and "Pedestal
  -3.6 mV without the first cut's p1e-vout coupling") had been centred on
  the benches' 2 ns edge. Fix: dummy W 0.54 -> 0.42, the kit's least nfet
  width (scratch, clkgen's phases, the dummy's W changed in that
  extraction: -0.19 / -0.03 / -0.04 / -0.41 mV at tt / ss_cold / ss_hot /
  ff_hot, against -4.14 / -2.95 / -3.13 / -5.63 mV at 0.54), drawn in
  layout/scamp.tcl; and the benches read the chip's phases: benches/scamp.sp
  instances clkgen (schematic, own supply, strb to both comparators),
  benches/scamp_ped.sp (scamp alone in signoff/scamp.toml) a PWL of
  clkgen's tt edges. Shown by, on the circuit and benches of 92ea2d5 (the
  drawn dummy): scamp bench, extracted, ped_mv -0.08 / +0.05 / +0.05 /
  -0.28 mV at tt / ss_cold / ss_hot / ff_hot, gain 23.99 / 23.99 / 23.97 /
  23.98, settle_pct at most 0.04 / 0.04 / 0.20 / 0.17%, flat_pct 0.022 /
  0.012 / 0.038 / 0.047%, iq_ua 122.4 / 115.6 / 118.8 / 128.1; scamp_ped
  (signoff run signoff/scamp.toml, SIGNOFF PASS) -0.07 / +0.09 / +0.05 /
  -0.30 mV; model bench, params.txt ped +0.30 mV at tt and -0.18 mV at
  ff_hot (dev_pct 0.56 and 0.59%); ota_op pm_deg 71.4 / 82.7 / 71.9 / 58.35,
  gbw_mhz 24.5 / 24.0 / 19.1 / 25.6, iq_ua at most 127.5. The scamp bench
  takes 75 to 80 CPU-seconds a corner on clkgen's edges (21 to 24 on the
  ideal ones); scamp_ped 3.5 to 4.2.

## cmp and cmpn

- **cmpn read 1 at +/- 1 mV (tt).** The SR latch's gates hung on the
  StrongARM outputs loaded them by the latch's state, an offset above 1 mV.
  Fix: equal two-inverter buffers between the StrongARM and the latch. Shown
  by: cmp, tt, cmpn_tres_ns 0.58.
- **cmp wrong at 1 mV at ff_hot** (cmp_tres_ns 1000, hold_ok 0). The two
  outputs rise together to ~0.75 V before they split; the next inverter
  flipped in that common rise and its Miller kick pulled the leading node
  down. Fix: two-inverter buffers, the first small with a high threshold.
  Shown by: cmp, ff_hot, cmp_tres_ns 1.49, hold_ok 1.
- **Offsets.** cmp ~10 mV sigma with an lvt 20/2 pair and a latch at L = 0.15
  (scratch, tt, 12 samples); cmpn 6.1 mV. Fix: cmp pair pfet_01v8 40/1, tail
  4/0.15, latch L = 0.3; cmpn tail 1/2, pair 16/1, latch L = 0.5. Shown by:
  scratch offset decks, 10 seeds: cmp 3.37 mV (tt), 1.91 mV (ss_cold); cmpn
  1.29 / 1.31 mV.
- **Overrange comparator on PMOS inputs (second review, case 2).** A PMOS pair
  at VOVR = 1.15 V has at most 0.47 V of Vsg at vdd = 1.62 V, and in an
  overrange VOUT goes to the rail. Fix: cmpn, an NMOS-input StrongARM with a
  NAND hold latch; the PMOS-input cmp stays on VTHR. Shown by: cmp,
  cmpn_ovr_rail_ok = 1 and cmpn_tres_ns 3.8 to 7.5 ns at every corner.
- **Kickback onto VOUT froze every conversion on R0.** conv, tt, 63 nA:
  decisions = 1, range = 0. VOUT sat at 0.1996 V in phase 2 and jumped to
  0.279 V at strb rising (the tail's edge through the 40/1 pair's gate
  capacitance; VOUT is 1 pF behind the OTA, VTHR an ideal source), so the
  comparator read "above" 60 mV below the threshold; the host, which samples
  VOUT at DONE falling, the same edge, would read the kick too. The cmp bench
  drove both inputs from ideal sources and could not see it. Tried first:
  equal 15 kohm poly resistors in both inputs (conv, tt, 63 nA still froze on
  R1 with VOUT 0.235 V at DONE falling: the VOUT side and the reference side
  are not alike behind them), and hold switches with the gates floating (the
  gates follow the common source, no decision at tt). Fix: a continuous-time
  preamplifier in front of each StrongARM (cmp: lvt PMOS pair 10/4 with
  ~420 kohm poly loads and 100 fF; cmpn: NMOS pair 10/2 with poly loads and
  lvt clamps), so the latch's kick lands on two equal preamp outputs; the
  StrongARM pairs shrink to 8/1 and 4/0.5. The cmp bench now drives inp like
  VOUT (1 kohm, 1 pF) and on one shared node for both comparators. Shown by:
  make test on 08acfe4: cmp, kick_both_mv 0.38 / 0.21 / 0.20 / 0.63 mV at tt /
  ss_cold / ss_hot / ff_hot, every decision right; conv, tt, 63 nA: range 4,
  5 decisions, VOUT 0.363 V.
- **cmpn kick at the rail.** cmpn_kick_mv 3.1 mV at ff_hot: the long tail
  acts as a resistor, its current nearly doubles with inp at the rail, all of
  it on one load, which put the pair device in triode, and the preamp output's
  kick reached inp through its channel. Fix: lvt diode clamps on the loads.
  Shown by: cmp, ff_hot, cmpn_kick_mv 0.67.
- **cmp offset ~5 mV sigma at ss_hot** with a 4/0.5 StrongARM pair behind a
  preamp gain of ~2.3 (12 scratch samples). Fix: StrongARM pair 8/1. Shown by:
  scratch, ss_hot, 2.26 mV sigma (tt 2.05 mV; cmpn 1.23 / 1.46 mV).
- **Shared-node kick at ff_hot** (7.4 mV with both comparators on one node):
  with inp far above VTHR the preamp device is off, and its gate-to-well
  capacitance (well on the common source) tied inp to the node the StrongARM
  kicks. Fix: the preamp pair's well on vdd. Shown by: cmp, ff_hot,
  kick_both_mv 0.63.
- **A held StrongARM flipped in the whole-circuit run.** conv at tt froze on
  a range too low at 630 nA (R2, VOUT 0.219 V), 196 nA and 1.96 uA (R1, VOUT
  0.206 V): the comparator decided right, then 20 to 45 ns later, still in
  evaluation, the StrongARM's outputs swapped within one simulator step of 4
  to 8 ns and the SR latch took the swap. The same deck with steps capped at
  2 ns held the decision, so the swap comes from the trapezoidal rule's free
  step growth in the held, stiff latch. First fixes: the strobe shortened from
  62 to ~23 ns (clkgen's ramp S), and the whole-circuit benches on Gear with
  steps of at most 10 ns. They hid it: a held-out conversion under mismatch at
  tt still froze at R3 (FC-2). Fixed at the cause by the next three entries.
  Shown by: conv, tt, trapezoidal rule, TSTEP 20 ns, no step cap (the run on
  08acfe4's comparators froze 196 nA on R2, VOUT 0.206 V, in a scratch run of
  that deck); with the comparators below, 630 nA R3 / VOUT 0.388 V, 196 nA
  R4 / 0.710 V, 1.96 uA R3 / 0.792 V, every one code_ok 1, and the hold
  nodes of both comparators change only at decisions, 3 to 5 ns after strb.
- **Held state taken out (FC-2).** Both StrongARMs are self-timed: they
  evaluate from strb rising until their decision is in the hold latch, then
  reset while strb is still high (cmp at ~3 ns, cmpn at ~4.5 ns, tt). The
  evaluation gate is strb and not "done"; "done" is a dynamic node set when
  the hold latch agrees with the StrongARM's buffered outputs and cleared by
  strb low. Every device has its junction areas (W x 0.29 um), so the latch
  nodes carry their diffusion capacitance. Shown by: cmp at the four corners,
  every row met (resolve 1.8 to 6.2 ns, kick_both 0.19 to 0.64 mV, power 0.93
  to 3.24 uW), and the new count of wrong decisions (24 strobes at +/- 1, 10,
  100 mV, the whole-circuit settings) 0 for both at every corner.
- **A NOR SR latch of minimum gates flipped with both inputs at rest.** With
  the StrongARM self-timed, conv at tt, 630 nA, trapezoidal rule, TSTEP 20 ns
  (scratch deck): cmp's latch went from q = 0 to q = 1 in one ~1.4 ns step,
  20 ns after strb rose, in almost every cycle, with oad and obd both at 0,
  where the steps collapse as clkgen's strobe ramp switches. The same with
  the completion gate off its nodes, with KLU, gmin 1e-10 or xmu 0.4; not
  with Gear or reltol 1e-4 or chgtol 1e-16 (each twice the run time); 18 fF
  on each node made it rarer. Cause: nodes of a few fF and strong feedback
  make a latch whose every time step, once steps far exceed its ~50 ps time
  constant, is a bistable equation; a disturbed Newton solve lands in the
  other state. Fix: the hold latch written by strong devices (0.84/0.15,
  1.68/0.15) onto 50 fF MIM a node and held by weak 0.42/4 inverters.
  Shown by: the three conversions above.
- **The completion latch lost its state under longer steps.** conv at tt,
  2.4 uA, trapezoidal rule with trtol 7 (scratch): cmpn's "done" latch (a
  static gate with a keeper) fell with all its inputs at rest, 20 ns into the
  strobe, so the StrongARM evaluated again and read "above" on R2: an OVR
  restart at 44 us, and DONE never fell. The trigger: a node between two off
  PMOS of that gate jumped to -5.2 V in one step (the trapezoidal rule keeps
  driving the current a node last carried into its few fF). With Gear and
  trtol 7 the same latch fell too (at 36 us + 17.6 ns). Fix: "done" as a
  dynamic node without feedback (precharged by strb low, switched once, 20 fF
  MIM), decision devices at the top of its stack so that at rest it shares no
  charge. Shown by: conv, tt, trapezoidal rule, trtol 7 (scratch): 2.4 uA R2,
  VOUT 0.272 V, and 20 nA, 196 nA, 630 nA, 1.96 uA, 6.3 uA and 2 mA all on
  the expected range, the hold nodes moving only at decisions. (trtol 7 is
  not taken for the benches: see "Simulation settings" below.)

## clkgen and bias

- **Delays at 0.6 of target.** The detector inverter's threshold sat well
  below vdd/2. Fix: detector PMOS 1.26/1, capacitors 1.3 to 1.6 times larger;
  a one-inverter lclk buffer also inverted lclk, now two. Shown by: clkgen, tt,
  edges_ok 1.
- **DONE overlapped p1e by ~1 ns.** The logic raises DONE when clk and lclk
  are both low; lclk fell 1.9 ns after clk and p1e 2.8 ns after it (clkgen,
  tt), so DONE came before p1e had fallen (DR-3). Fix: lclk = dl or (clk low
  and ramp F not fired): lclk now falls when ramp F fires, ~12 ns after p1e.
  Shown by: clkgen, lclk_fall_after_p1e_fall_ns 12.3 / 12.8 / 12.7 at tt /
  ss_cold / ff_hot.
- **bias lost 3.3% at ss_hot** with the output at 0.52 V: the self-cascode's
  2/8 bottom device had 0.5 V of Vds that the 8/1 top could not hold. Fix:
  bottom 6/8, top 20/1. Shown by: bias, ss_hot, err_pct 0.39.

## logic and benches

- **Where the logic differs from the architecture's pin table, and why.**
  CODE is registered at the lclk edge that starts cycle 8 (the fifth decision
  froze the range by cycle 6), not by a flop clocked on DONE, so that ctrl.sv
  has one clock and CODE is stable before DONE rises. DONE is done_q and not
  clk and not lclk, so it rises when lclk falls, after p1e (see clkgen below);
  ctrl_tb's no_done_while_p1e and the planted fault done_ignores_lclk guard it.
  The overrange comparator is cmpn (NMOS input), a second block beside cmp.
- **Time reversal in the Icarus shim voided runs.** make test on 8aa8f89:
  21 of 60 conv runs gave no value ("Error: time reversal ... in Icarus Shim
  VPI", ss_cold and others, at lclk edges): the analog solver rejected a step
  after a logic event and stepped back by up to ~0.9 ns, more than the shim's
  tick, which is the simulation precision (1 ps). Fix: ctrl.sv and its wrapper
  at `timescale 10ns/10ns`; the logic has no delays, so the tick only delays its
  outputs by at most 10 ns after lclk, well before p1e. Shown by: make test on
  08acfe4, every conv run measured.

- **d_cosim's bit order.** With ctrl_cosim's vectors listed bit 0 first, the
  logic's outputs never moved (a pass-through module showed the order): ivlng
  takes the first name of each bracket list as the highest bit. Fix:
  spice/sukdecade.spice lists each vector highest bit first. Shown by: a
  pass-through module and the conv bench's sel lines.
- **Timestep control with the logic in the deck.** ngspice cuts trtol to 1
  when XSPICE devices are present; raising it back (xtrtol 3 to 7) halved
  conv's run time but made ngspice step back across logic events ("time
  reversal in Icarus Shim VPI", conv, tt), which voids a run. With the 10 ns
  tick no run stepped back at xtrtol 7 (eight scratch conversions at tt), but
  the figures moved: see "Simulation settings". Kept: ngspice's default for
  XSPICE decks.
- **Precision.** With reltol 1e-3 the comparator's 1 mV decisions under
  hundreds of mV of kick came out by chance (cmp, tt: hold_ok 0 on one run, 1
  on the next). The block benches carry reltol 1e-4 in their decks; conv,
  power and loadstep keep 1e-3 (60 mV margins) for run time.
- **Simulation settings of the whole-circuit benches (FC-5).** conv, power
  and loadstep run ngspice's default integration (the trapezoidal rule,
  trtol 1 as ngspice sets it for decks with XSPICE devices, reltol 1e-3),
  KLU, and TSTEP 100 ns, which also bounds the step; no other step cap.
  conv stops 2 us after DONE falls (54.1 us, was 60.2 us), power reads the
  frame from DONE falling, loadstep steps in the first frame (stops at 76.5
  and 84.5 us, was 124 us). What each setting buys, from scratch runs of conv
  at tt on the self-timed comparators (VOUT, vin_max_mv, CPU seconds with the
  machine shared; the reference is this deck's old setting):

  | setting | 196 nA | 630 nA |
  |---|---|---|
  | Gear, steps <= 10 ns, Sparse, 60.2 us (reference) | 0.709588 V, 21.880 mV, 82 s | 0.388370 V, 23.598 mV, 78 s |
  | trapezoidal, KLU, TSTEP 100 ns, 60.2 us (taken) | 0.709607 V, 21.830 mV, 43 s | 0.388397 V, 23.605 mV, 43 s |
  | as taken, TSTEP 1 us | 0.710198 V, 21.846 mV, 46 s | 0.388393 V, 23.684 mV, 43 s |
  | as taken, trtol 2 | 0.710560 V, 21.815 mV, 32 s | 0.388527 V, 23.656 mV, 31 s |
  | as taken, trtol 7 | 0.696665 V, 21.804 mV, 25 s | 0.388414 V, 21.151 mV, 18 s |
  | as taken, device bypass | froze on R3, 0.258655 V | 0.395140 V, 23.679 mV |

  KLU against ngspice's Sparse 1.3 at 6.3 uA (trapezoidal, TSTEP 100 ns, to
  54 us): the same figures within 0.1 mV, 45 s against 60 s (factor time
  5.9 s against 9.7 s). Gear in the same deck (Sparse): 14 402 time points
  against 9 388, 76 s against 60 s. So: trtol 2 and 7 and device bypass move
  VOUT by 1 to 13 mV or the code, and are not taken; TSTEP 1 us saves nothing
  and moves VOUT by 0.6 mV at 196 nA.
  Run times at tt, bash `time` of `signoff sim ... --samples 0`, one run at a
  time, the same load (two or three other ngspice runs on the machine) for
  before (249c1cc) and after (17581e8), user CPU: conv at 6.3 uA 120 s ->
  77 s (`make`; 38 s with the machine nearly idle), power 149 s -> 79 s,
  loadstep at stepcyc 6 248 s -> 127 s, cmp 41 s -> 88 s (the 97 us
  wrong-decision run is new). The spec check (`signoff run
  signoff/sukdecade.toml --only spec -j 2`, tree of 17581e8): 54 of 56
  items passed (trim and model not built), 94.6 CPU-minutes, 47.6 minutes
  of wall time; conv's 80 runs 60.5 min of it, loadstep 12.0, bank 8.0,
  itest 6.4, cmp 5.9.
- **Run time of the extracted conversion.** `make` (conv, tt, 6.3 uA) took
  69 to 95 s of wall time on the idle machine once bank and scamp were drawn
  (commit 7db5ca0), against the issue's aim of one minute. ngspice's rusage on
  a scratch copy of signoff's deck, the machine shared: extracted core 113 s
  of analysis, 45 657 iterations over 9 559 time points (2 710 rejected), load
  86 s; the same deck on the schematic core 58 s, 46 013 iterations, load
  41 s. The iterations are the same; the load per iteration doubles: the
  extraction gives each finger its own device (bank 198 devices against 127,
  scamp 171 against 52: 613 transistors in the circuit against 420) and adds
  821 capacitors (the same deck with them removed, scratch only: 68 s
  against 86 s). The time points crowd the 100 ns after each clk edge (about
  170 a cycle: strb, the comparators' decisions, lclk and the logic at clk
  rising; p1e, p1, p2 and the OTA's amplify step at clk falling). Not fixed:
  the extraction is signoff's, and the settings that would cut iterations
  (trtol above 1, device bypass) move the figures (entry above). Open as a
  point of the issue; the whole CI stays within its CPU budget (125
  CPU-minutes, README).
  Attempts on a992898 (a scratch copy of signoff's conv deck, tt, 6.3 uA,
  extracted core; `make` itself took 68.6 s of wall time, 64.3 s of it
  ngspice, on the idle machine): (1) the entry above: trtol above 1 and
  device bypass move the figures; (2) itl4 = 30 against 10: 45 620
  iterations, 6 800 accepted and 2 665 rejected points, the same as without
  it, so no step is cut for a Newton failure and the rejections are the
  truncation-error test's; (3) Gear with no step cap: 61 439 iterations,
  10 186 accepted and 4 222 rejected points, 90.7 s against 63.3 s, the same
  figures. Where the points go (the accepted ones, by time after the clk
  edge in each cycle): 1 433 in the 10 ns after clk rising (strb and both
  comparators' regeneration), 1 619 in the 20 ns after clk falling (p1e, p1,
  p2, the amplify step), 800 around p1's rise 300 to 500 ns in; the circuit's
  own edges, not the bench's. Left at 64 s of simulation: pending
  (make_conversion_time).
- **meas prints figures.** ngspice's meas prints `name = value`, which signoff
  reads as figures; the benches measure with vector expressions instead.

## ctrl: test mode

- **How a mode change reaches the frame.** tm and frc pass two lclk flops
  (cleared by en to the search with tm = 00); the logic compares the
  synchronised value with the mode of the running frame and, on a change,
  starts cycle 1 at once in the new mode. A pin change therefore acts at the
  third lclk after it; one DONE of the old mode can come before that (a
  change in cycles 7 and 8), never two, and every later DONE ends a frame
  wholly in the new mode. Shown by ctrl_tb's change_* checks at each phase of
  each cycle and its every_done_one_mode monitor (143 passed, commit a4ef079).
- **The planted fault done_ignores_lclk no longer applied.** Its hunk's
  context held the old `assign toin = 1'b0` lines, which the test-mode logic
  replaced, so the copy could not be patched. Fix: the patch regenerated on
  the new ctrl.sv (same one-line bug). Shown by `signoff run
  signoff/sukdecade.toml --only faults`: 2 of 2 caught.
- **A false mixed DONE at 100 ns.** The first run of the new bench flagged
  one DONE of two modes at 100 ns: DONE going from X to 0 when en first goes
  low counts as a falling edge in Verilog. Cause in the bench, not the logic.
  Fix: the DONE monitors act only on a fall from 1. Shown by: ctrl_tb, 143
  passed, 0 failed.
- **The bench catches what it should.** Mutants of ctrl.sv tried by hand
  (scratch copies, not committed): frc ignored (87 fails), no restart on a
  change (71), toin without a forced range (36), one synchroniser flop (80),
  OVR obeyed on a forced range (5), no restart on a tm change (29), dsel
  without a forced range (64), a forced range not frozen (31).

## ctrl: OpenROAD flow

Runs: `make flow` (flow/config.mk, sky130hd, slow and fast corners), and
`signoff sim signoff/sukdecade.toml flow --corner tt --samples 0` for the
bench, on the branch that adds flow/.

- **Die too small.** Global placement stopped with GPL-0301, utilisation
  112%: 1,663 um2 of cells (the logic with the port buffers that the flow
  adds) in the first 40 um x 40 um core (1,506 um2). Fix: an 80 um x 80 um
  die with a 60 um x 60 um core. Shown by: make flow, 186 cells with the
  taps, 52% of the core, drc 0, antenna 0.
- **Eight threads for 130 cells.** The first complete flow took 5.7
  CPU-minutes (1 min 50 s of wall time on 8 cores); global placement alone
  (steps 3_1 and 3_3) took 227 CPU-s of it on eight threads. Fix: NUM_CORES
  = 1 in flow/config.mk; the same steps then took 2 CPU-s and the whole bench
  1.6 to 1.8 CPU-minutes (three runs).
- **Power without activity.** With only the inputs' activity set, OpenSTA's
  propagation through the registers left the counter all but still (the
  registers' switching power 0.07 nW at the slow corner, where cyc[0] alone
  toggles each cycle); with `set_power_activity -global`, report_power gave
  the first corner's power and zeros for the second (OpenROAD 26Q2, scratch
  session on the routed design). Fix: simulated activity. flow/activity_tb.sv
  runs 22 conversions from 20 nA to 2 mA, scripts/vcd_activity.py turns its
  VCD into each input's and each register's activity, and flow/power.tcl
  sets them before the final report. Shown by: make flow, power 1.85 uW slow
  and 0.906 uW fast, both corners non-zero.
- **The make recipe printed figures.** The first signoff run of the bench
  read `flow_home`, `work_home` and `reports_dir` as figures (value none):
  make echoed the flow's command line, with FLOW_HOME=... in it. Fix: a
  silent recipe that prints one line a step and sends the steps' output to
  build/flow/*.log. Shown by: the bench's next run, only the script's
  figures.

- **The flow bench's four runs emptied each other's folder.** signoff runs
  a no_corners command bench at each of the four corners, at once; each run
  of `make flow` began with `rm -rf build/flow`, and in a run of all four
  three stopped in synthesis (found while writing the datasheet generator).
  Fix: `make flow FLOW_DIR=$SIGNOFF_DIR/flow`, each run in its own folder.
  Shown by: the flow bench at tt and ss_cold at once, both with failures 0,
  setup 9.42 ns, hold 0.08 ns (signoff sim, 89 CPU-s each).

## testmode: the transistor bench of test mode

Runs: `signoff sim signoff/sukdecade.toml testmode --corner C --samples 0`
on the extracted core (bank and scamp; the other blocks on their schematics),
the circuit of commit 0341f09, CPU time from bash `time` (user + sys).

- **v(iin) on R4 read in the cycle after R0 turned off.** The first deck
  read tm = 10 in the first cycle of the forced frame, one run per range
  (frc as the rows' `at`). On R4 it printed v(iin) = -716 uV at tt: not a
  test current but R0's turn-off, which pulls iin to -117 mV at the R0 -> R4
  edge and relaxes on R4 || 1 Mohm (time constant 0.6 to 0.8 us). Fix: the R4 window on the
  pin comes after R4's frame with the current into iin, so iin relaxes from
  the 100 nA's 11 mV; it runs 3 cycles, and v(iin) is the mean over its last
  whole clock cycle, over which S1's charge injection (+-0.15 mV on iin in
  each cycle at tt) nets out. Shown by: tt, iin_off_r4_uv -0.88 uV.
- **The ammeter's current rings from sample to sample.** i(vitst) swung
  -1.25/+1.45 uA between samples in phase 1 around a 0.104 uA current (tt,
  first deck): the trapezoidal rule's ringing of the pin's capacitance
  current after a breakpoint. A single sample cannot be the reading. Fix:
  the trapezoidal mean over the window's last phase 2, which is the charge
  into the source over the time, as an ammeter averages it. Shown by: tt,
  itest_r4_ua 0.10401 (a scratch dump of that run: 0.1040 to 0.1041 uA
  in every 0.5 us from 88.5 us to the end).
- **Two runs a corner did not fit the 10 CPU-minutes.** One range a run
  (56.2 us) took 84 s of wall time at tt (82.8 s user); eight runs over the
  corners would take 11 minutes or more at tt's pace. Fix: one run through both ranges
  (window on the pin on R0, frame on R0, frame on R4, window on the pin on
  R4; 100.1 us), with each pin change timed so that it reaches the logic at
  a frame's end or restarts the frame at once (benches/testmode.sp, its
  parameters). CPU time, one corner after the other with other sessions'
  runs on the machine: tt 110.9 s, ss_cold 154.5 s, ss_hot 126.5 s,
  ff_hot 146.9 s, 539 s in all; a rerun at tt with four other ngspice runs
  beside it (load 5 of 8 cores) took 158.6 s, the same figures.
- **The bench stopped on its own timing check.** The first full run stopped
  with "the current was not on the itest pin before frame 1": the check
  compared the window's end (24.10 us) with DONE falling minus 8 cycles
  (24.01 us), but a frame starts at lclk, 90 ns after clk. Fix: the window
  must end by the frame's start plus 0.2 us. Shown by: tt, every figure
  printed.
- **The itest pin current is 10.7 to 16.6% low at ss_cold and ss_hot
  (fixed since in itest: low-Vt reference and decades; section itest).** testmode_itest_r0: 833.78 uA (16.6% low) at ss_cold,
  888.38 uA (11.2%) at ss_hot; testmode_itest_r4: 89.031 nA (11.0%) and
  89.286 nA (10.7%); tt 0.65% and 4.0%, ff_hot 3.2% and 2.9%. The itest
  bench, on an ideal 10 uA sink, gives 1032.5 uA at ss_cold. Cause: bias's
  ib_it sink (a self-cascode that copies 10 uA down to about 0.5 V at its
  pin) pulls on itest's reference PMOS stack, whose node sits at vdd - 1.52 V
  = 0.10 V at ss_cold with 10 uA; with the real sink it settles at 0.139 V
  sinking 8.13 uA at ss_cold, 0.239 V and 8.95 uA at ss_hot, 0.612 V and
  9.97 uA at ff_hot (scratch DC of bias and itest together, the run's models
  at each corner; pin currents 833.78, 888.38 and 967.75 uA, the bench's
  own figures). Each block's bench hides it: itest's sinks an ideal 10 uA,
  and bias's holds its pins at vdd - 0.5 to 1.1 V. Not fixed here (the bench
  was this issue's part): it needs a sink that holds 10 uA down to about
  0.1 V at ss_cold (a weak-inversion NMOS output with a diode of its own),
  or a reference node that sits higher (a lower current density or low-Vt
  PMOS in itest's reference and every decade), and the bias bench must then
  hold the itest pin where itest holds it. Pending:
  sukdecade:spec:testmode_itest_r0 and _r4.
- **What the no-test-current rows catch.** A scratch mutant of itest with
  the iin switch driven by act (on with either steering), ff_hot: with
  tm = 10 on R0, iin_off_r0_pct 42.2% and itest_r0_err_pct 48.8%, both
  caught; on R4, 0.0948% against 0.1%: the tester's 0 V source holds the
  switches' common node near 0 V, so with 100 nA only the switch's drop
  (~10 uV) drives current into R4 || 1 Mohm. Codes, VOUT (within 0.1 mV)
  and the sampled inputs were as without the mutant; the R0 rows are the
  ones that see a steering fault.

- **A forced step from R0 to R4 dips iin to -110 to -128 mV (RV-5).** The
  bench's frc 0 -> 4 change at frame 1's end, with tm = 01, turns R0 off
  into a node that R4 alone holds; R0's channel charge leaves through R4 ||
  1 Mohm and iin relaxes in about 2 us. Figure vin_min_mv, the lowest v(iin)
  from en release to the run's end (signoff sim testmode, circuit of
  08ed75e, each corner): tt -121.8, ss_cold -128.1, ss_hot -113.7, ff_hot
  -110.4 mV. The search never takes this step (it moves one range up at a
  time), but a tester or host may force it. The dip is set by R0's charge,
  the node's capacitance and R4; a sense current only raises iin. What it
  costs: one n+ drain of the bank's size on iin (850 um wide, 250 um2 of
  drain, gate tied to drain so the channel stays off) passes 8 nA at -100 mV,
  21 nA at -150 mV, 64 nA at -200 mV and 206 nA at -250 mV forward at ff,
  85 C (scratch DC on the ff_hot models): under 5% of what R4 carries at
  those voltages, for about a microsecond. Chosen: a row (testmode_iin_min,
  v(iin) at or above -200 mV at every corner) rather than a forced sequence
  in the logic (stepping through R1..R3 would cost a cycle a step in every
  forced frame, and the trim and the next issue's refresh force ranges
  often) or a host order (which a row would still have to check). Margin:
  72 mV at ss_cold.

## drift: R_k and I_k over temperature and supply (RV-4)

benches/drift.sp (post script benches/drift.py) holds the corner's process
and steps the temperature (-40 to 85 C at 1.8 V) and the supply (1.62 to
1.98 V at 27 C) by operating points: R_k at 10 mV on each range, and each
decade's test current into the itest pin at 0 V, fed from the real bias block
on the bench's ideal 10 uA. Runs: `signoff sim signoff/sukdecade.toml drift
--corner C --samples 0`, circuit of 08ed75e (the bench added in 2bef8ac),
17 to 27 s of CPU a corner.

| corner (process) | R_k at -40 / 85 C | R_k at 1.62 / 1.98 V | dR/R per K at 27 C | dR/R per % of vdd | I_k over T / over vdd |
|---|---|---|---|---|---|
| tt | -30.8 / +28.8% | +13.0 / -9.2% | 0.482% | 1.08% | 1.77% / 0.51% |
| ss (res, cap high) | -30.8 / +28.8% | +13.2 / -9.3% | 0.480% | 1.10% | 2.25% / 0.55% |
| ff (res, cap low) | -30.9 / +28.9% | +12.7 / -9.1% | 0.483% | 1.06% | 1.43% / 0.48% |

Each is the worst of the five ranges or decades. R0..R2 move together
(L = 2.5 um); R3 and R4 move ~13% less with temperature and ~8% more with
supply. The test current drifts least at 1 mA and most at 100 nA (the
1.8% of RV-4's review at tt). A reading after one trim at 27 C and 1.8 V
is off by R_k's drift, one for one (G_k is R_k's times the amplifier's
capacitor ratio; I_k only enters through the trim), so one trim holds
within the trim row's 2% only over about a kelvin or two and a percent of
supply. Issue 12's datasheet stated that window; issue 13 replaced it with
the in-system refresh ("refresh" below), and the bench now gives the
datasheet's refresh interval: how far T or vdd may move, at R_k's steepest
slope over these sweeps, before a range is refreshed again.

## model and trim: the real-number model and its benches

- **The held transistor runs rang under the trapezoidal rule.** The model
  bench's first transistor runs (each compared current on its range, held,
  bias + clkgen + bank + itest + scamp + both comparators, the deck settings
  of conv.sp: trapezoidal rule, TSTEP 100 ns) gave VOUT at 63 nA on R4 of
  0.3316, 0.3660, 0.3371, 0.3510, 0.3521, 0.3525 and 0.3664 V in seven
  successive cycles (tt, scratch rerun of the bench's deck); iin dipped to
  -1.3 mV in one phase 1 and not at all in the next. Cause: the trapezoidal
  rule does not damp the step that S1's charge sharing puts on iin (1.4 pF
  onto 6.4 pF) when the step size is large at that edge. Fix: Gear in the
  model bench's transistor runs and in its amplifier run (the same CPU time:
  24.7 s for seven cycles against 25.9 s for the trapezoidal rule at 10 ns);
  VOUT then holds 0.3590 to 0.3596 V from the second cycle on. The
  amplifier run moved by 0.43 mV between the two rules (ideal source on iin,
  no charge sharing). conv.sp keeps the trapezoidal rule ("Simulation
  settings" above: Gear at 10 ns gave the same conv figures), and does not
  show the ringing: conv at 63 nA, tt, gave vout_v 0.3591 V and
  vin_sample_mv 6.771 (signoff sim on 9895821), against 0.3590 to 0.3596 V
  for the held Gear run and 0.3582 V for the model.
- **The first whole cycle of a held run started from a floating x.** With
  clk low at t = 0 the operating point is phase 2, where S3 is open and x
  floats; cycle 1 then dipped iin to -24 mV at p1 (tt) and at ss_hot VOUT on
  R4 still moved 12 mV (3%) from cycle 2 to cycle 3. Fix: clk high at t = 0,
  so that the operating point is phase 1 with S1 and S3 closed, a state of
  the running circuit; the largest change from the first whole cycle to the
  second is then 1.07 mV (ss_hot, R4, 200 nA, 0.14%) and 0.47 mV at
  ss_cold on R1 at 20 uA (1.0% of its 45 mV). The bench compares the model
  with both cycles and keeps the larger difference, so that what is left of
  the approach counts against the model.
- **The pedestal on clkgen's real phases is larger than on the scamp
  bench's ideal ones.** The model's amplifier run (clkgen's phases, both
  comparators on vout, Gear) reads VOUT - VRST with no input of -3.78 mV at
  tt, -3.04 at ss_cold, -3.02 at ss_hot and -5.54 mV at ff_hot (params.txt
  `ped` of the model bench runs on 4a697d5), against -0.75 / -1.63 / -1.92 /
  +1.33 mV on scamp.sp's ideal phases (p1 falls 5 ns after p1e there, 13 ns
  from clkgen at tt) and the architecture's 3 mV. The model carries it, the
  trim removes it (V0_k), and the range boundaries move by it / 24 at the
  input (0.23 mV of the 2.5 mV threshold at ff_hot). Fixed: the dummy
  centred on clkgen's edges, and the scamp benches on clkgen's phases
  (scamp, "Pedestal on clkgen's phases"); params.txt ped +0.30 mV at tt,
  -0.18 mV at ff_hot (model bench on 92ea2d5's circuit).
- **What the model carries, and what it leaves out.** Parameters at each
  corner from the bench's own transistor runs (model/characterise.py): the
  bank's DC I(V) on each range with the off devices' and the off test
  source's leakage, the input node's capacitance by AC in phase 2 and phase 1
  (1.44 and 2.84 pF at tt: Cs adds 1.39 pF), the test source's currents into
  iin and into the itest pin, clkgen's edges, and the amplifier's VOUT at the
  end of phase 2 against V_IN (pedestal, gain 23.97 to 23.99, a quadratic
  term). Left out: S1's charge injection onto iin (the model's samples at
  20 nA on R4 sit ~1.3% below the transistors', 0.028 mV, the largest
  disagreement at a decade end), the comparators' offsets (VOUT against
  VTHR and VOVR exactly), the bank's switching transients (the range changes
  at once) and noise. The trim, on the model, therefore measures the
  formula's own error and the corners' curvature, not noise or the
  transistors' offsets, as the specification's row reads ("on the model").
- **The whole sign-off at 180 CPU-minutes.** The first clean-clone CI with
  the model, trim, test mode and flow in (090fd5b) printed `CPU 10666.824 s
  user + 135.391 s sys` (180.0 CPU-minutes, 24.5 minutes of wall time),
  against this issue's 180. From the run folders' file times: conv 80 runs
  of ~84 s, the model bench 238 s a corner (174 s of it its 15 held
  transistor runs, 38 s its DC runs), loadstep 117 s a run, testmode 172 s,
  the flow 98 s (run at each corner), scamp 87 s. Fixes, each checked
  against the figures it could move: the held runs on R0 to R3 end at 8 us
  instead of 12 (their node settles within ns, so the sample of the first
  half cycle is already a periodic one); the bank's DC grid at 2.5 mV steps
  (25 + 9 points a range instead of 31 + 17); the scamp bench's steps capped
  at 20 ns instead of 5 (ff_hot: gain, ped_mv and settle_pct the same to
  1e-4 of their value, flat_pct 0.0483 against 0.0475%; 56 s against 80).
  The model bench then took 140 to 160 s a corner. The next CI (f9bec81)
  printed `CPU 8640.430 s user + 123.550 s sys`: 146 CPU-minutes, 20 minutes
  of wall time. The drop is larger than these fixes account for (about 8
  CPU-minutes): the run after it, on 965710d, with the same circuits and
  benches, printed `CPU 10163.602 s user + 135.103 s sys`, 172
  CPU-minutes. The same work's CPU time varies by about 15% from run to run
  on this machine, so 180 CPU-minutes leaves no room at the top of that
  spread; whether the first run also shared the machine with simulations
  left from an earlier, stopped run was not checked.
- **A false DC solution of the test source.** Taking the amplifier out of the
  model's DC runs (it draws only S1's off leakage from iin) halved their
  time, but the 100 nA decade's current into iin then read 257 nA at tt
  against 102 nA at the itest pin, and the pin's current moved with iin:
  a false solution of the decade's long series chains (the trim error at tt
  went to 57% on R4). The first point of the first sweep (R0 at 0 V) also
  read -4 uA at ss_cold with no operating point before it. Fix: the
  amplifier stays in the DC runs, an operating point comes first, and the
  bench stops with an error when the test source's current into iin and
  into the pin differ by more than 1% or the pin's moves with iin. Shown by
  the trim bench at tt and ss_cold: 0.037 and 0.26% (signoff sim on
  8d856e5's tree before its commit).

### The trim with the part's noise (RV-3)

- **The trim stored one conversion's noise.** The trim bench read V0_k and
  V1_k once each on a noiseless model (0.26% worst at ss_cold, 0.036% at
  tt), while one conversion carries ~108 uV rms at the input at tt (noise
  bench): on R4 at 20 nA, 2.15 mV of sample, V0_4 alone would keep 5% rms
  of that reading for the part's life. Fix: the model adds each
  conversion's input-referred noise to its sample (seeded draws, a seed a
  part fixed by its index), the trim bench estimates that noise at the
  corner by .noise on each range and reads 20 parts, and the procedure
  averages N_T = 1024 frames for each of V0_k and V1_k and N_R = 512 frames
  for a reading. The analysis below chose N_T and N_R.
- **One conversion's noise on each range.** model/characterise.py's noise()
  is the noise bench's estimate (sampled kT/C of Cs with the node and the OTA
  noise stored in phase 1, the OTA in phase 2, integrated 1 Hz to 10 GHz),
  with the bank on range k and the sense current at the bottom of decade k
  (20 nA x 10^(4-k)); scamp_ota for the phase-2 run comes from
  spice/scamp.spice beside the flat extraction. R4 at tt gives 108.0 uV, the
  noise bench's 108 uV at 63 nA. Trim bench at each corner (noise_uv_rK,
  and noise_pct_rK against the input at the bottom of the decade: VTHR's
  input, 2.49 to 2.51 mV, for R0 to R3; R4's sample at 20 nA):

  | corner | R0 | R1 | R2 | R3 | R4 | R4's bottom |
  |---|---|---|---|---|---|---|
  | tt | 115.7 uV, 4.65% | 114.7, 4.61% | 110.3, 4.43% | 108.2, 4.35% | 108.0, 5.03% | 2.146 mV |
  | ss_cold | 94.8, 3.79% | 94.1, 3.76% | 90.6, 3.62% | 88.4, 3.53% | 88.1, 4.44% | 1.984 mV |
  | ss_hot | 113.2, 4.54% | 112.1, 4.49% | 107.7, 4.32% | 106.0, 4.25% | 105.9, 3.43% | 3.086 mV |
  | ff_hot | 141.0, 5.62% | 139.7, 5.57% | 134.4, 5.36% | 132.7, 5.29% | 132.7, 5.97% | 2.221 mV |

- **The error terms.** On range k a reading of sampled input V subtracts V0_k
  and divides by G_k, whose test step at the input is V_t = (V1_k - V0_k) /
  gain (10 to 19 mV over the ranges and corners). With n_R, n_0, n_1 the
  mean noise of the reading's N_R frames and of the N_T frames of V0_k and
  V1_k, to first order
    e = n_R / V - n_0 (1/V - 1/V_t) - n_1 / V_t,
    sigma_e^2 = sigma_k^2 [ 1/(N_R V^2) + ((1/V - 1/V_t)^2 + 1/V_t^2) / N_T ].
  The V0 term binds: it is a lasting offset that every reading on the range
  subtracts, largest where V is least, the bottom of a decade. One frame's
  three terms at the worst point (ff_hot, R4, 20 nA: V 2.221 mV, V_t
  11.46 mV, sigma 132.7 uV): reading 5.97%, V0 4.82%, V1 1.16%; with
  N_R = 512 and N_T = 1024: 0.264%, 0.151% and 0.036%, sigma_e 0.306%. The
  same at R4's bottom: tt 0.258%, ss_cold 0.227%; at ss_hot R0's bottom
  binds (R4's sample at 20 nA is 3.09 mV there): 0.235%.
- **The worst over parts.** The reading term is fresh at each reading; the
  trim terms are fixed for a part and a range. A population of parts read
  at every current must stay inside the limit at a decade's bottom with a
  thin tail; the design takes 4 sigma_e (two-sided 6e-5)
  plus the formula's own error there (err_nonoise_pct, the noiseless part:
  0.036% tt, 0.263% ss_cold, 0.174% ss_hot, 0.122% ff_hot). The bench's
  own worst over 20 parts and 51 currents is a smaller quantile: about five
  currents a part sit near a decade's bottom, ~100 draws, whose largest
  |z| is 2.5 on average; its figure is therefore about 2.5 to 3 sigma_e.
- **What 2% and 1% need, and the choice.** 2% at 4 sigma_e needs sigma_e
  <= 0.47% at ff_hot: N_R = 256 with N_T = 512 gives 0.433% (1.85% with the
  formula's error), N_R = N_T = 256 0.485% (fails). Chosen with a factor of
  two in frames: N_T = 1024, N_R = 512: 4 sigma_e + formula = 1.35% at
  ff_hot, 1.17% ss_cold, 1.11% ss_hot, 1.07% tt. The 1% stretch at 4
  sigma_e needs sigma_e <= 0.22% at ff_hot and <= 0.185% at ss_cold (its
  formula error is 0.26%): N_R = 1024 with N_T = 4096 (0.93% ff_hot, 0.86%
  ss_cold) or N_R = N_T = 2048 (0.81%, 0.77%). Cost, at 8 cycles (32 us)
  a frame: the chosen trim takes 10 x 1024 frames, 0.33 s of tester time a
  part (plus two frames after each of the 15 mode changes), and a reading
  512 frames, 16.4 ms (61 readings a second). The 1% choices take 1.31 s
  of tester time and 32.8 ms a reading (30 a second), or 0.66 s and 65.5 ms
  (15 a second). The choice stays at 2% with margin: a 1% reading at the
  decade's bottom costs the host two to four times the frames. The row
  trim_1pct, judged on the bench's 20 parts, reads met (worst 0.88%, ff_hot)
  since the bench's worst is 2.5 to 3 sigma_e, not 4. A host that can take
  fewer frames where the reading is high in its decade keeps the bottom's
  share with N_R (2.5 mV / V)^2 frames (the bench averages N_R everywhere).
- **Are the frames' noises independent?** The averaging assumes it. The
  estimate, integrated from 30 Hz instead of 1 Hz (scratch copy of the
  trim bench's noise deck, tt, R4 at 20 nA): sigma_4 108.02 -> 107.83 uV.
  Of run 1's 4.75 uV below 30 Hz, 4.75 uV is scamp's devices' (the OTA's
  1/f, which the offset storage cancels; the estimate counts it) and
  0.20 uV the bank's devices (0.02 uV of it their 1/f): the input node's
  noise is white, and 512 frames (16 ms) average it as 1/sqrt(N).
- **The short form against the long form.** The bench lets one sample whose
  noise is sigma_k / sqrt(N) stand for the mean of N frames (its header
  gives why: a linear chain from sample to VOUT, independent noise per
  conversion, the reading formula's c_k factor moving by 6e-5 over one
  frame's noise, and the decade edge). The long form simulates every frame:
  V0_k and V1_k the mean of 1024 frames' VOUT, each reading the mean of 512
  frames' readings, each frame read through its own range's trim. At tt
  (the model made ~100x faster first, below):
    SUKDECADE_TRIM_LONG=1 SUKDECADE_TRIM_PARTS=20 SUKDECADE_TRIM_FIRST=0 signoff sim signoff/sukdecade.toml trim --corner tt --samples 0 --out /tmp/trim/long_a
    (and SUKDECADE_TRIM_FIRST=20 into /tmp/trim/long_b): 14.4 and 12.9 CPU-minutes
    SUKDECADE_TRIM_PARTS=40 signoff sim signoff/sukdecade.toml trim --corner tt --samples 0 --out /tmp/trim/short40
  on 69ffbbe (its bench is the final one's but for comments; the model's
  later fix, 3c2a87b below, moves no result). Over the same 40 parts'
  indices (their draws differ):

  | tt, 40 parts | worst | rms over parts and currents | rms at 20 nA | rms at 2 uA | rms at 20 uA | rms at 200 uA |
  |---|---|---|---|---|---|---|
  | short form | 0.746% | 0.115% | 0.302% | 0.210% | 0.253% | 0.045% |
  | long form | 0.688% | 0.113% | 0.248% | 0.173% | 0.200% | 0.075% |
  | analysis (sigma_e) | | | 0.258% | 0.227% | 0.236% | |

  The two agree within the spread of 40 parts (an rms over 40 parts is
  known to ~11%; the worst of ~200 near-bottom draws to more). At 200 uA,
  0.1 mV under R0's threshold, a share of the long form's frames freeze on
  R0 at its bottom and add its noise (0.075% against 0.045%); that is the
  decade edge of the header, and stays far under a decade bottom's figure.
  The short form with 400 parts (SUKDECADE_TRIM_PARTS=400, tt, 6e2ede8,
  whose only change, the DC runs' split below, moved the model's parameters
  by 1e-8 of themselves) gives an rms at 20 nA of 0.267% against the
  analysis's 0.258%, 0.228% at 2 uA and 0.232% at 20 uA, and a worst of
  0.856% over its 400 x 51 readings (3.2 sigma_e at 20 nA): the 40-part
  runs' spread, not a bias of either form.
- **The model integrated exactly.** It took ~0.32 s a job (tt: the trim
  bench's 56 jobs in 13 s), too slow for 20 parts. The bank's I(V) is linear
  between its table's points, the test source linear in v, and the node's
  relaxation is then exact inside a segment: the model steps from event to
  event (range, en, sense current, test source, p1, each sample), and a
  step that meets a segment's edge stops there and goes on in the next
  (model/sukdecade_rnm.sv), with no 5 ns cap and no 20 ns tick. The 56
  jobs take 0.14 s; every result of them moved by at most 4e-6 of itself
  (vin_max, now the exact peak). The model bench at tt before (acba8a1) and
  after (4be4c06): dev_pct 0.5824 / 0.5824, dev_ends_pct 1.495 / 1.495,
  range_ok 1 / 1, every vs_*_mv the same, cases.csv identical; its model
  runs took 4.7 s, now 0.05 s. Each bench took 7.7 CPU-minutes at tt
  (465 s; the transistor runs, unchanged, are most of it).
- **Without the tick, an event's interval took the new equation.** The
  model advanced the node at each event with the inputs as they stood
  after it: with a 20 ns tick that misread at most 20 ns, without it up to
  the time since the last event (microseconds after a change of the sense
  current or of the test source). No figure showed it (the node settles
  for frames before each read), but the integration was not exact. Fix
  (3c2a87b): the node's equation keeps the sense current and the test
  source's state until the node is advanced to the event. Against
  acba8a1's model on the model bench's jobs (its tt parameters) and the
  trim bench's noiseless jobs: every range, VOUT and sample the same to 9
  digits, vin_max within 4e-6; the model bench's figures read only ranges,
  VOUT and samples, so it was not run a third time.
- **KLU for the bank's DC sweeps was faster at ss_cold only.** The
  characterisation's DC runs (one deck) are most of the trim bench's time:
  at ss_cold 100 s (scratch rerun of the bench's deck; 160 s inside the
  bench while the machine was busy), 68 s of it the bank's ten sweeps. With
  KLU the sweeps took 31 s there and gave the same currents to 8e-9 of
  themselves (the test source's steps slowed from 35 to 50 s, so they went
  into a second run on the default solver: 6e2ede8, the trim bench's
  figures at ss_cold the same to the last digit). At ss_hot the KLU sweeps
  then took 206 s against the whole deck's 34 s before, with 146 dynamic
  gmin steppings against 1 (153 s at tt): under KLU, Newton's iteration
  failed to converge at many sweep points and fell back to gmin stepping;
  why it converges worse on this circuit was not looked into. Reverted
  (f434a59): one deck on the default solver, as before.
- **CPU of the trim bench.** Before (acba8a1, tt, run beside the model
  bench): 155 CPU-s (blocks_dc 94 s wall, phases 38 s, the model 13 s).
  After (3c2a87b, two corners side by side, user + sys of each `signoff
  sim`): ss_cold 168 s, ss_hot 70 s, ff_hot 79 s, tt 107 s, 7.1
  CPU-minutes for the four (1.8 a corner). Wall time of its steps
  (blocks_dc / phases / noise / the 21 model runs): ss_cold 122 / 23 / 13 /
  2 s, ss_hot 28 / 22 / 10 / 3, ff_hot 33 / 26 / 9 / 4, tt 61 / 24 / 11 / 3.
  The noise deck and the parts add 12 to 16 s a corner, about what the
  faster model saved (13 s at tt). ss_cold stays over 2.5 CPU-minutes by
  its DC runs (122 s, 23 dynamic gmin steppings in them), as before this
  change; the same DC runs are in the model bench.

## Planted faults

The specification asks for four planted faults: two in circuits (one moving
a figure of the model), one in the layout, one in the logic. The logic's are
done_ignores_lclk and frc_ignored, caught by the logic's bench (make
ctrl-tb). The other three are patches in tests/faults/ that signoff applies
to a copy of the project; none is a switch in the product.

- **bias_itest_wl_swapped** (circuit, a block's own row): the itest branch's
  bottom device in spice/bias.spice with W and L swapped (8/6 for 6/8).
  ib_it sinks 16.8 uA, not 10 uA. Caught by row bias_accuracy at all four
  corners: bias.err_pct 68.8 to 69.2% against 2% (clean copy: 0.33 to
  0.45%). The bias bench is operating points only, a few CPU-seconds for
  the four corners.
- **itest_decade2_ten_units** (circuit, moves a figure of the model): the
  10 uA decade in spice/itest.spice drawn with decade 1's ten units. The
  characterised current is 97 to 102 uA, the same into iin and into the
  itest pin (so model/characterise.py's steering check passes and the
  bench runs to its end). On forced R2 that is ~0.13 V at iin, and the
  trim's V1_2 stops at VOUT's rail (vout_max, 1.62 to 1.98 V). G_2 comes out
  a half to a third of its true value, and every current read on R2 reads
  1.8 to 3.1 times its true value. Caught by row trim at all four corners: trim.err_pct
  96.7% tt, 76.0% ss_cold, 211.6% ss_hot, 105.4% ff_hot against 2%, all
  on R2 (clean copy: 0.036 to 0.26%). A slip in the bank would not do
  here. A resistor large enough to clip the trim's test reading also puts
  the top of its decade above VOVR during the search. OVR on a range above
  R0 restarts the frame every time, so the model never gives DONE, and the
  bench stops with an error, which is a crash and not a catch.
- **scamp_s3_no_via** (layout): in layout/scamp.tcl the via1 that joins S3's
  x-side strip to the x column is left out; Magic still writes the cell.
  Caught by LVS in signoff/scamp.toml: x has 2 of the schematic's 3 nfet
  terminals, and S3's strip is a net of its own. The fault's build is
  `make -B build/layout/scamp.gds`.

Shown by, on 293f5fc's tree:
- `signoff run signoff/scamp.toml --only faults -j 2`: 1 of 1 caught. This
  took 8.2 CPU-seconds, the rebuild and LVS of the clean copy included.
- `signoff run signoff/sukdecade.toml --only faults -j 2`: each fault's own
  run failed its row, with the figures above (bias 2 s; trim 490 s of wall
  time at -j 1 on the shared machine). With --only faults, signoff reruns the
  whole spec check on the clean copy (`--only =spec --items=` with no
  items). That rerun was stopped at its first conv runs, because it is the
  bulk of CI.
- Clean side: a scratch configuration, not committed, held only the rows
  bias_accuracy and trim and these two faults. Its `--only faults -j 2` run
  printed `PASS faults 2 of 2 items passed` in 16.0 CPU-minutes, clean
  and faulted runs together.

Cost in CI: with spec in the same run, a fault reuses that run's clean
result. `signoff run signoff/scamp.toml --only lvs,faults` made no clean LVS
of its own. So CI pays for the faulted runs only. That is a few CPU-seconds
for the bias and layout faults. The trim fault costs about 8 CPU-minutes
(its four corners, half of the 16.0 above; 2.45 CPU-minutes at tt alone).
If the trim bench grows, this cost grows with it.
With the noisy trim bench (20 parts) the itest fault still reads 97.5% at
tt (signoff sim on a patched clone of 4d27471), and the clean-clone CI on
8765896 caught all five: faults 4 of 4 in sukdecade, 1 of 1 in scamp.

## Crossings of the specification's ranges (RV-2)

The specification's corners pair slow transistors with passives high and
fast with passives low. These runs take each block's shortest bench, and conv
at 63 nA, 196 nA and 2 mA, once at six crossings that the ranges (supply 1.62
to 1.98 V, -40 to 85 C) also allow: xs_cold_low (ss, 1.62 V, -40 C, res and
cap low), xs_hot_low (ss, 1.62 V, 85 C, low), xf_hot_162_low (ff, 1.62 V,
85 C, low), xf_hot_high (ff, 1.98 V, 85 C, high), xsf_cold and xfs_cold (sf
and fs, 1.62 V, -40 C, the kit's typical passives: signoff accepts a corner
with res and cap left out and then includes res_typical__cap_typical).
signoff/crossings.toml adds these corners to signoff/sukdecade.toml and
reuses its benches and cells, so bank and scamp are simulated extracted, as
in CI; `make crossings` runs `signoff sim signoff/crossings.toml BENCH
--corner C --samples 0` for each (two at a time, outside CI and `make test`)
and scripts/crossings_table.py judges the figures and prints the table
below (into build/crossings, or CROSS_DIR=...). Run: `make -j 2 crossings-runs CROSS_DIR=/tmp/crossings/runs` on
cd7e32229c4e (its circuits and benches are those of acba8a1; it adds only the
configuration and the target), 78 runs, 47 min of wall time and 94
CPU-minutes (93 min 26 s user + 44 s sys).

Each figure is judged by the rows of signoff/sukdecade.toml and the locked
limits that name it. These are findings, not sign-off rows. A row that names
fewer corners is applied where the crossing's nearest specification corner is
among them (xs_hot_low beside ss_hot, the other ff crossings beside ff_hot,
the cold ones beside ss_cold), so ota_gbw (20 MHz) judges every crossing but
xs_hot_low, which ota_gbw_hot (12 MHz) judges. power names tt only: its
figure is printed unjudged. The mismatch rows need samples and were not run.
`signoff sim` itself judges every row of a bench whatever corners and
currents the row names, and exits 1 on such a miss (at the specification's
ss_hot too: ota_gbw, 19.09 MHz, "missed"); the script reads the rows' own
lists instead. A cell a..b is a bench that prints several values.

From the runs of `make crossings` on commit `cd7e32229c4e` (signoff sim signoff/crossings.toml, --samples 0; bank and scamp extracted). Generated by scripts/crossings_table.py.

| Run | Figure | Row | Limit | xs_cold_low | xs_hot_low | xf_hot_162_low | xf_hot_high | xsf_cold | xfs_cold |
|---|---|---|---|---|---|---|---|---|---|
| bank | leak_na | bank_leakage | <= 2 nA | 0.001851 | 0.6451 | 1.227 | 1.227 | 0.002024 | 0.001833 |
| bank | r0_ohm | bank_r0 | <= 18 ohm | 9.382 | 17.27 | 16.45 | 13.56 | 8.842 | 9.45 |
| bank | ratio_min | bank_ratio_min | >= 8 | 10.06 | 10.06 | 9.367 | 9.251 | 9.547 | 9.663 |
| bank | ratio_max | bank_ratio_max | <= 12 | 11.2 | 10.74 | 10.74 | 10.74 | 10.74 | 10.74 |
| bank | curv_pct | bank_curvature | <= 1.5 % | 1.461 | 1.379 | 1.415 | 1.073 | 1.403 | 1.479 |
| bank | overlap_ns | bank_overlap | >= 5 and <= 1000 ns | 67.34..161.2 | 87.14..213.2 | 68.01..157.9 | 53.37..98.26 | 56.75..106.3 | 54.32..144.2 |
| bank | kick_mv | bank_kick | <= 5 mV | 0.8089 | 1.193 | 1.261 | 2.007 | 0.8363 | 0.8697 |
| itest | err_pct | itest_accuracy | <= 10 % | 2.156 | 1.511 | 2.515 | 2.858 | 5.829 | 1.386 |
| itest | leak_pa | itest_leakage | <= 10 pA | 0.02504 | 3.414 | 2.374 | 2.374 | 0.02511 | 0.025 |
| itest | dv_pct | itest_compliance | <= 0.1 % | 0.0681 | 0.06369 | 0.05079 | 0.05483 | 0.06174 | 0.05737 |
| bias | err_pct | bias_accuracy | <= 2 % | 0.4097 | 0.39 | 0.3701 | 0.4457 | 0.3711 | 0.4271 |
| clkgen | strb_w_ns | clk_strobe_width | >= 10 ns | 19.51 | 19.72 | 17.95 | 30.09 | 20.23 | 21.86 |
| clkgen | strb_before_p1e_ns | clk_strobe_before_p1e | >= 1 ns | 102.1 | 108.2 | 99.92 | 159.1 | 104 | 113.2 |
| clkgen | lclk_ns | clk_lclk | >= 50 ns | 73.93 | 76.44 | 70.05 | 113.1 | 75.49 | 82.09 |
| clkgen | lclk_fall_after_p1e_fall_ns | clk_lclk_fall | >= 1 ns | 9.394 | 8.886 | 9.018 | 17.11 | 10.59 | 11.35 |
| clkgen | p1e_ns | clk_p1e | >= 100 ns | 122.1 | 128.4 | 118.2 | 189.4 | 124.5 | 135.6 |
| clkgen | p2_after_p1e_ns | clk_p2_after_p1e | >= 150 ns | 196.1 | 214.4 | 199.1 | 316.4 | 197.2 | 218 |
| clkgen | p1_after_p2_ns | clk_p1_after_p2 | >= 10 ns | 27.14 | 26.4 | 24.09 | 38.72 | 28.16 | 30.84 |
| clkgen | p1_after_p1e_fall_ns | clk_p1_after_p1e | >= 5 ns | 9.56 | 9.075 | 9.146 | 17.22 | 10.75 | 11.49 |
| clkgen | p2_after_p1_fall_ns | clk_p2_after_p1 | >= 10 ns | 17.96 | 15.74 | 14.03 | 25.31 | 18.62 | 18.49 |
| clkgen | overlap_ok | clk_no_overlap | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| clkgen | p_uw | clk_power | <= 5 uW | 1.02 | 1.1 | 1.829 | 4.388 | 1.141 | 1.155 |
| cmp | cmp_tres_ns | cmp_resolve | <= 10 ns | 5.881 | 3.971 | 2.968 | 1.867 | 5.517 | 4.739 |
| cmp | cmp_hold_ok | cmp_hold | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp | cmp_p_uw | cmp_power | <= 5 uW | 0.9791 | 0.9186 | 1.53 | 3.253 | 0.9476 | 1.597 |
| cmp | cmpn_tres_ns | cmpn_resolve | <= 10 ns | 4.953 | 6.169 | 4.554 | 3.057 | 4.375 | 4.352 |
| cmp | cmpn_hold_ok | cmpn_hold | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp | cmpn_ovr_rail_ok | cmpn_at_rail | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp | cmpn_p_uw | cmpn_power | <= 5 uW | 1.467 | 1.066 | 1.49 | 2.551 | 1.86 | 1.578 |
| cmp | kick_both_mv | cmp_kick | <= 2 mV | 0.1889 | 0.185 | 0.3231 | 1.433 | 0.3535 | 0.189 |
| cmp | cmp_wrong | cmp_wrong | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp | cmpn_wrong | cmpn_wrong | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_op | cmp_tail_vds_mv | cmp_headroom | >= 250 mV | 548.4 | 740.6 | 853.6 | 1.13e+03 | 505 | 712.1 |
| cmp_op | cmpn_tail_vds_mv | cmpn_headroom | >= 250 mV | 465.1 | 569.9 | 584.4 | 573.5 | 493.2 | 452.6 |
| ota_op | tail_vsd_v | ota_tail_headroom | >= 0.25 V | 0.6192 | 0.805 | 0.948 | 1.256 | 0.5732 | 0.8126 |
| ota_op | iq_ua | ota_current | <= 130 uA | 116.8 | 119.8 | 122.3 | 127.1 | 113 | 122 |
| ota_op | a0_db | ota_gain | >= 74 dB | 95.79 | 89.85 | 85.55 | 78.48 | 96.62 | 96.28 |
| ota_op | gbw_mhz | ota_gbw | >= 20 MHz | 30.4 | 24.33 (not judged) | 23.61 | **18.93 missed** | 26.13 | 28.66 |
| ota_op | gbw_mhz | ota_gbw_hot | >= 12 MHz | 30.4 (not judged) | 24.33 | 23.61 (not judged) | 18.93 (not judged) | 26.13 (not judged) | 28.66 (not judged) |
| ota_op | pm_deg | ota_phase_margin | >= 55 deg | 63.34 | **51.71 missed** | 55.91 | 78.39 | 76.35 | 74.89 |
| scamp | gain | gain | >= 23.28 and <= 24.72 | 23.99 | 23.98 | 23.98 | 23.94 | 23.99 | 24 |
| scamp | settle_pct | settling | <= 1 % | 0.02207..0.03395 | 0.1197..0.181 | 0.12..0.1812 | 0.1479..0.1925 | 0.02372..0.03389 | 0.02036..0.03049 |
| scamp | ped_mv | scamp_pedestal | >= -3 and <= 3 mV | 0.07693 | 0.1116 | -0.4959 | -0.6214 | -0.2933 | 0.113 |
| scamp | flat_pct | scamp_flatness | <= 0.2 % | 0.01459 | 0.03306 | 0.04857 | 0.0995 | 0.01567 | 0.01208 |
| noise | rms_pct | noise (stretch) | <= 1.5 % | **1.639 missed** | 1.287 | **1.554 missed** | **1.511 missed** | **1.767 missed** | **1.587 missed** |
| power | supply_mw | power (not judged: the row names tt) | <= 0.7 mW | 0.239 | 0.2442 | 0.2528 | 0.3246 | 0.2386 | 0.2453 |
| conv 63n | vin_max_mv | input_node | <= 50 mV | 7.209 | 11.07 | 9.668 | 8.586 | 6.296 | 6.849 |
| conv 63n | decisions | decisions | <= 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| conv 63n | code_ok | mid_code | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| conv 63n | vout_v | mid_window | >= 0.15 and <= 1.35 V | 0.3524 | 0.4397 | 0.3999 | 0.3658 | 0.3302 | 0.3418 |
| conv 196n | vin_max_mv | input_node | <= 50 mV | 20.82 | 4.427 | 4.563 | 5.84 | 17.88 | 19.4 |
| conv 196n | decisions | decisions | <= 5 | 5 | 4 | 4 | 4 | 5 | 5 |
| conv 196n | code_ok | mid_code (not judged: the row's currents are others) | >= 1 | 1 | 0 | 0 | 0 | 1 | 1 |
| conv 196n | vout_v | mid_window (not judged: the row's currents are others) | >= 0.15 and <= 1.35 V | 0.6762 | 0.288 | 0.2757 | 0.2615 | 0.6076 | 0.6425 |
| conv 2m | vin_max_mv | input_node | <= 50 mV | 18.91 | 35.06 | 33.36 | 27.38 | 17.81 | 19.06 |
| conv 2m | decisions | decisions | <= 5 | 1 | 1 | 1 | 1 | 1 | 1 |
| conv 2m | code_ok | mid_code (not judged: the row's currents are others) | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| conv 2m | vout_v | mid_window (not judged: the row's currents are others) | >= 0.15 and <= 1.35 V | 0.6522 | 1.039 | 0.9977 | 0.8527 | 0.6254 | 0.6557 |

Every block works at every crossing: every conversion gives its code with
the output in the window, the input node stays at or under 35.1 mV (2 mA,
xs_hot_low: R0 at 17.27 ohm, the same device as at ss_hot), and each block's
rows are met but three:

- **OTA gain-bandwidth 18.93 MHz at xf_hot_high** (row ota_gbw, 20 MHz; the
  review's figure again). Cause: Cc is a MIM capacitor, whose capacitance a
  unit area is 11.5% over nominal at cap high (and 11% under at cap low: the
  25.6 MHz of ff_hot comes from there), and at 85 C the input pair's gm is at
  its least; 1.98 V does not help the pair, whose current the 10 uA
  reference sets. The same Cc gives 19.09 MHz at ss_hot, where the
  architecture asks 12. The settling row that the 20 MHz budget serves is
  met there by far: scamp settle_pct 0.19% against 1%. Mends weighed, none
  made: a smaller Cc costs phase margin where it is least (the next item);
  more tail current has 2.9 uA left under ota_current's 130 uA (127.1 uA
  there). Pending: crossing_ota_gbw.
- **OTA phase margin 51.71 deg at xs_hot_low** (row ota_phase_margin, 55 deg;
  55.91 at xf_hot_162_low, the review's 0.9 deg). Cause: at res and cap low
  Rz is ~15% short, so the Miller zero sits higher and gives less lead, and
  Cc is 11% small, so the crossover rises (gbw_mhz 24.3 against 19.1 at
  ss_hot), while at ss and 85 C the output stage is slowest (its pole
  was not measured apart). Candidate mend, not made: Rz longer. ota_op on the
  schematic OTA in a scratch copy, Rz w 0.69 l 7 -> 8 -> 9 um: pm_deg 51.71 ->
  57.53 -> 62.86 at xs_hot_low, 55.91 -> 61.68 -> 66.86 at xf_hot_162_low,
  58.35 -> 64.34 -> 69.54 at ff_hot, at least 71.4 at tt, ss_cold, ss_hot
  and xf_hot_high; gbw_mhz the same to 0.1%. Rz is drawn in layout/scamp.tcl
  and adds to the stored noise (14% of the OTA's at ff_hot), so it needs the
  drawn cell, the noise bench and scamp's settling before it is taken.
  Pending: crossing_ota_phase_margin.
- **Noise 1.51 to 1.77% at five crossings** (stretch row noise, 1.5%; 1.29%
  at xs_hot_low). Cause: that of stretch_noise, the stored OTA noise (89 to
  126 uV), read against the smallest signals: the signal is 63 nA on R4,
  which is least at -40 C and on fast NMOS (sig_mv 5.51 at xsf_cold, 6.45
  at xs_cold_low, against 10.44 at xs_hot_low), and cap low leaves Cc and
  Cs smaller than at the specification's slow corners. Pending:
  crossing_noise.

Within 5% of a limit: bank_curvature 1.479% at xfs_cold and 1.461% at
xs_cold_low (1.5%; 1.4614% at ss_cold); bank_r0 17.27 ohm at xs_hot_low
(18); ota_current 127.1 uA at xf_hot_high (130); ota_phase_margin at
xf_hot_162_low. At 196 nA the three hot crossings end on R3 (code_ok 0,
vout_v 0.26 to 0.29 V, in the window): R3 is 13.5 to 19.1 kohm there
(12.5 nominal), so 196 nA reads 2.62 to 3.58 mV on it (vin_sample_mv), over
the 2.5 mV (VTHR) at which the search would move on to R4. 196 nA is 2% under
the decade edge, not a mid-decade current; the rows that judge it there,
input_node and decisions, are met.

## The whole sign-off on a slower machine (issue 12)

- **The first clean-clone CI failed on the drift bench.** On 9145b86
  signoff stopped the row drift_swept: "the deck of bench drift never uses
  {vdd}, which this row or its corners set". The deck set its own supply
  for both sweeps, so the corner's supply was never simulated. Fix
  (8765896): the deck's first operating points are at the corner's own
  temperature and supply ({vdd}), and the post script prints R_k and I_k
  there against the trim's point (r_corner_pct, it_corner_pct): 0 at tt,
  -21.9% and +2.0% at ss_cold, +43.9% and -1.6% at ss_hot, +18.4% and
  -0.9% at ff_hot (clean-clone CI on 8765896), the error of a reading at
  that corner after one trim at 27 C and 1.8 V.
- **The whole sign-off on a slower machine.** The clean-clone CI on
  8765896 printed `make test took 3664.332 s of wall time; CPU 26342.757 s
  user + 185.190 s sys` (442 CPU-minutes; SIGNOFF PASS for bank, scamp and
  sukdecade, 79 of 79 spec items, faults 4 of 4 and 1 of 1); the one on
  9145b86 before it, the same benches but the drift deck, `CPU 25789.613 s
  user + 185.796 s sys` (433). Cause: this session's machine runs the same
  work ~2.3 times slower. `make` (conv, tt, 6.3 uA, extracted core) on the
  idle machine took 164 s of wall time on 08ed75e, the signed-off design
  before this issue, and 152 s on 9145b86, against the 70.8 s recorded on
  f9bec81 with the same circuit; /proc/stat showed no stolen time during
  the CI, and the CPU reads 2.0 GHz. What this issue adds, from single
  runs: the drift bench 17 to 27 s a corner, the trim-bench fault four trim
  runs of ~1.7 CPU-minutes, the trim bench itself as before (its model now
  0.14 s for what took 13 s; its noise deck adds 9 to 13 s a corner).
  Not mended: the 180 CPU-minutes of the issue are not shown on this
  machine (pending: ci_cpu_time). The largest costs are conv (80 runs),
  loadstep (8 runs of ~3 to 6 CPU-minutes here), testmode and the model
  bench's held transistor runs; the DC runs of the model and trim benches
  take ~2 CPU-minutes at ss_cold, where each point needs gmin stepping
  (KLU halved them there but took six times as long at ss_hot; "The trim
  with the part's noise").

## The test current's drift (PC-2)

The host refreshes each range's gain in the system with the test current
into iin at the die's temperature T and supply vdd, against the I_k that
the tester read at the itest pin at 27 C and 1.8 V; it takes the current
there as I_k (1 + d_k), d_k = a1 (T - 27) + a2 (T - 27)^2 + b1 (vdd - 1.8),
with a1, a2, b1 per decade in model/itest_drift.txt, fitted at tt and used
at every corner (like c_k). The itest bench (benches/itest.sp) runs each
decade to the pin (itest at 0 V) and into iin at 12.5 mV at the corner's
temperature and supply, at its temperature and the supply ends 1.62 and
1.98 V, and last at 27 C and 1.8 V; its post script,
scripts/itest_drift.py, prints each decade's drift (it_drift_pct_k into iin,
it_pin_drift_pct_k at the pin), what d_k leaves (it_resid_pct_k), the worst
over the decades and both currents (it_resid_max_pct, row
itest_drift_resid) and over the supply ends (it_resid_ends_max_pct, row
itest_drift_resid_ends), both at most 0.5%, the architecture's budget.
`make itest-drift` runs the bench at tt at -40, 27 and 85 C (each run with
its supply ends: the nine points of -40/27/85 C by 1.62/1.8/1.98 V) and fits
d_k to the current into iin by least squares; the largest residual over the
nine points is 0.068% (decade 2).

- **The 100 nA decade's drift moved with process.** With the constant fitted
  at tt, the decade of 23 x 1/1 over 23 x 4/2 left 0.435% at ss_cold
  (0.492% at -40 C and 1.98 V) and 0.68% at the crossings xsf_cold and
  xfs_cold (0.75% at xsf_cold's temperature and 1.98 V): within the rows at
  the four corners by 0.01%, outside the budget at two crossings the ranges
  allow (itest on 2b662ab, four corners and the six of
  signoff/crossings.toml). At tt and 1.8 V its current is +1.77% at -40 C
  and -1.25% at 85 C against 27 C (RV-4 and PC-2 of the review read
  "+1.8% from 27 to 85 C": the 1.8% is at -40 C). Cause: the kit scales
  each process corner's Vt shift by (0.008 x 7/W + 0.992) (0.0006 x 56/(W L)
  + 0.9994) (models_fet.spice, pfet_01v8_lvt), 6.8% more at 1/1 than at the
  unit's 4/1 and 2.2% more at 2/1, so a narrow decade's Vt stands off the
  unit's by an amount that differs by process, and with it its ratio to the
  unit and that ratio's change with temperature. Scratch DC (ideal 10 uA
  reference, drains at 0.1 V, the ratio to a unit copy, 27 to -40 C at
  1.8 V over tt, ss, ff, sf, fs): 23 x 1/1 over 23 x 4/2 +1.76% at tt,
  +1.08..+2.54%; 45 x 2/1 over 45 x 8/2 -0.82%, -0.46..-1.01%; the 1 uA
  decade's 9 x 4/1 over 9 x 16/2 -0.49%, -0.40..-0.49%; the same 2/1 tops
  over 23 x 4/1 or 12 x 16/2 moved as much as 1/1 or more, and 2/2 tops
  about as much. Fix
  (159099a): the decade as 45 x 2/1 over 45 x 8/2, the unit at half its W,
  its L and its top/cascode mix (0.0098..0.0100 of a unit, scratch DC);
  model/itest_drift.txt refitted on it (de9e960). Shown by (itest, on
  de9e960; it_resid_max_pct / it_resid_ends_max_pct): tt 0 / 0.032%,
  ss_cold 0.123 / 0.150%, ss_hot 0.061 / 0.102%, ff_hot 0.052 / 0.119%;
  xsf_cold 0.283 / 0.283%, xfs_cold 0.357 / 0.382% (the worst; the other
  four crossings repeat the corners' processes, and itest has no passives);
  ff_hot at -40 C (`--at temp=-40`) 0.201%, xsf_cold and xfs_cold at 85 C
  0.152% and 0.177% at most. The other itest rows at the four corners:
  err_pct 1.24..2.28% (10), dv_pct 0.049..0.068% (0.1), leak_pa
  0.025..3.41 pA (10). The trim bench at tt on de9e960: err_pct 0.7449%
  (2; stretch 1), its c_k fit unchanged (model/trim_ck.txt).
- **What the mend costs.** itest has 44 more devices (196 against 152), in
  every bench that holds it: conv at 63 nA took 167.2 and 176.3 s of CPU at
  tt against 157.9 and 166.1 s with the 1/1 decade (two pairs, each pair
  side by side, the circuit of 159099a against 2b662ab's), 169.8 against
  160.7 s at ss_cold: +5.7 to +6.1%. The itest bench itself (user + sys of
  `signoff sim ... itest --samples 0`, one corner at a time, the machine
  shared): 2.3 to 2.5 s at tt before the drift points, about 3.5 s with
  them, 4.6 to 5.1 s with the mended decade; at ss_cold 13.5 s against
  5.3 s, four of its operating points needing gmin stepping; the four
  corners two at a time 25.6 s against 14.8 s (the 1/1 decade with the
  drift points, the same hour). Reverting 159099a and the two refits after
  it (5383247, de9e960) restores the 1/1 decade and its constants (rows met
  at the four corners by 0.01%, missed at two crossings).
- **ibias.** The bench feeds bias with an ideal 10 uA, as every chip bench
  does, and the test source copies bias's sink one for one: an external
  reference that drifts over temperature or supply moves every I_k, and so
  the refreshed G'_k, one for one. That drift is not in these figures; it
  needs its own share of the reading's budget (architecture, One trim over
  temperature and supply).
- Not run: the testmode, model and drift benches and conv at other corners
  and currents on the mended decade, and mismatch: the residual rows have no
  samples, so how far the decade's mismatch to the reference moves its
  drift in one part is not known.

## refresh: one trim over temperature and supply (RV-4, PC-1 to PC-3)

**Choice.** Two ways hold a reading over the range after one trim at 27 C
and 1.8 V: gates that hold R_k against a reference (a replica servo on each
range's gate drive), or refreshing each range's gain in the system with the
test current. The servo needs a new analog loop whose own drift and noise
land on every reading, a reference resistor that drifts itself, and a
redrawn bank; the refresh needs no new circuit (frc and tm = 01 exist), and
its reference, the test current, drifts 0.4 to 2% over the range where R_k
drifts -31 to +44% (drift bench). The refresh was built, as the
architecture plans it.

**The bench.** benches/refresh.py, a command bench on the model: at the
corner's process it characterises the blocks at 27 C and 1.8 V (a copy of
signoff's header with its .temp and vdd lines replaced, model/characterise.py
at_point) and at the corner itself, with one conversion's noise at each, and
for each of 20 seeded parts trims at the first (the tester's steps, N_T =
1024) and reads at the second: a reading (N_R = 512); a refresh of its range
where VOUT + 1.5 (V1_k - V0_k) <= 1.1 V (N_F = 512 frames for each of V0'
and V1'); the current read with the range's latest refresh. The short form
of the trim bench stands for each mean (its header gives why). 1.5 covers
R_k's rise to 1.44 times its 27 C value (ss, 1.62 V, 85 C) and I_k's drift.
N_F: the refreshed gain's rms is sqrt(2) sigma / (sqrt(N_F) I_k R_k); with
sigma 141 uV and I_k R_k about 11 mV at ff_hot, N_F = 512 gives 0.08%, so
that the worst over 20 parts and 51 currents stays a fraction of the
reading's own noise at a decade's bottom.

**PC-1.** Each refresh point goes through the reading formula f_k before
the difference, G'_k = (f_k(V1') - f_k(V0')) / (I_k (1 + d_k)): the
bench's error is that of the formula (with c_k from tt) at the corner.
**PC-2.** d_k(T, vdd) from model/itest_drift.txt ("The test current's
drift (PC-2)" above); the bench prints it_drift_pct_k and what d_k leaves,
it_resid_pct_k (0.12% at most at the four corners). **PC-3.** Every
refresh point of part 0 is printed with v(iin) and VOUT of its V1' frame,
and the bench's rows bound the highest over all parts: 37.5 mV and 1.045 V
at ss_hot (rows 50 mV and 1.1 V).

**Runs** (`signoff sim signoff/sukdecade.toml refresh --corner C --samples
0`; tt and ff_hot on 3b0d98e, ss_cold and ss_hot on 57bafeb with the same
bench and model): err_pct 0.574 / 1.343 / 0.851 / 0.951% at tt / ss_cold /
ss_hot / ff_hot (row 2%, goal 1%); without the refresh the same readings
err 0.53 / 22.7 / 44.1 / 18.7%. r_k = G'_k / G_k at the first refresh:
0.78 (R0..R2), 0.84 (R3), 0.85 (R4) at ss_cold; 1.44, 1.40, 1.32 at ss_hot.
R3 and R4 move less than R0..R2, as the drift bench shows, so a range's
ratio can not stand in for another's: each range is refreshed on its own.

**Design failure: the goal missed at ss_cold, mended by refreshing the
offset.** The runs above left 1.343% at ss_cold (goal 1%): the readings'
mean error there was -0.3 to -0.5% across each decade and -0.7 to -0.9% at
each decade's bottom (mean over the parts, refresh.csv). Cause: the
amplifier's offset, which the gain refresh can not see (the sense current
flows): ped, read by the model's transistor runs, is +0.373 mV at VOUT at
ss, 27 C, 1.8 V and -0.033 mV at ss, -40 C, 1.62 V, -17 uV at the input,
0.7% of the 2.5 mV at a decade's bottom (the architecture's "microvolts").
Fix: the host refreshes the offset too, whenever a reading lands on R4
(20 to 200 nA), by forcing R0, where the sense current's share is 0.25 to
2.5 uV at the input and known from the R4 reading; N_O = 2048 frames give
about 2 uV rms (sigma 95 to 141 uV a frame). Every range's V0_k and V1_k
move by the same dV0 in the formula (the model's offset is the amplifier's,
common to the ranges; a range-dependent part of the offset that drifts
would not be seen, and the model does not hold one). Runs with it (the
working tree of f2b89ec, the bench as committed next): err_pct 0.816 /
0.807 / 0.707 / 0.932% at tt / ss_cold / ss_hot / ff_hot; part 0's first
dV0 at ss_cold -283 uV at VOUT. tt is 0.24% worse than without (the
offset's own noise, where nothing drifts), every other corner better; the
worst corner is now ff_hot, whose bottom-of-decade noise (5.6% a frame)
the reading's N_R sets. The offset's availability is the gain refresh's:
a host whose current never visits R4 keeps the tester's offset.

**Design failure: a characterisation deck that took 19 minutes.** The
first runs at ff_hot took 9 minutes of CPU, then 19+ minutes once the
100 nA decade was mended: at ff, 27 C and 1.8 V, every point of the bank's
DC sweeps fell back on gmin stepping (177 times in one deck). Cause: the
test source, enabled but idle, has chains whose nodes float at ff and
27 C; without it (or with the source disabled) the same sweeps converge
at once; gmin = 1e-10 also converged, but moved R4's current by 0.08%.
Fix (3b0d98e): the source's own en is low while the bank is swept (the
sweep reads the bank's current alone either way), and high for the
decades and the node's capacitance; the bank's tables came out
bit-identical at tt, and the ff_hot run took 3.2 minutes.

## Trip of a forced frame (PC-4)

Runs: `make ctrl-tb`, and `signoff sim signoff/sukdecade.toml BENCH --corner
C --samples 0 -j 2` for the benches ctrl, flow and loadstep_frc, on the
branch that adds the trip's checks (commits named in each entry); CPU time
from bash `time` (user + sys), with other workers' runs on the machine.

- **The logic's bench still tested the old rule.** On 41df7f8 (the trip in
  rtl/ctrl.sv) ctrl_tb stopped at its 500 ms timeout after forced_r3_tm11,
  38 passed: forced_r4_tm00 read R4 at 630 uA, VOUT at the rail, which now
  trips the logic and gives no DONE; ovr_ignored_forced (R1 at 2 mA, three
  DONEs on R1) tested OVR ignored. Fix (e6ee2d6): the forced reads take R4
  at 300 nA (VOUT 1.0 V, under VOVR; the search would pick R3), and the
  trip's checks replace ovr_ignored_forced: R1..R4 with tm = 00, 01 and 10
  and a load step to 2 mA in phase 1 of each cycle 1..8 (OVR read at the
  lclk of each cycle of the frame) gives R0 at that lclk with the test
  source off and no DONE for two whole frames (trip_*, 96); a tm change
  while tripped keeps it (trip_tm_holds_*, 96); frc releases it to the next
  range, to forced R0 or to the search, at each phase of each cycle, with
  the first DONE 8 cycles after the restart and of the new mode
  (trip_release_*, 96); OVR at the lclk where a synchronised tm or frc
  change acts (8, each released to the search after); forced R0 with OVR
  high keeps R0 with a DONE each frame (3); en low clears the trip (1). The
  mode monitor expects R0 and no steering while the bench expects a trip.
  The timeout's line names the last check made.
- **The trip came one cycle late at a frame's start.** ctrl_tb on e6ee2d6
  (the logic of 41df7f8): 433 passed, 17 failed: trip_rK_tmTT_step8 for all
  twelve ranges and modes, trip_at_tm_change_rK for all four, and
  mode_follows_pins. An OVR at the lclk that ends a forced frame's cycle 8,
  or at the lclk where a synchronised tm change acts, met the frame-start
  branch first, which started the forced range again and ignored OVR; the
  trip came at the next lclk, the range on at full load for one more cycle
  (iin at the mirror's compliance, 2.47 to 2.48 V at tt in loadstep_frc,
  for 4 us more). Fix (8006806): the trip is judged before a frame's
  start, unless the synchronised frc changes at that lclk; then the new
  range starts and trips on its own sample (trip_at_frc_change_*). Shown
  by: ctrl_tb 450 passed, 0 failed on 8006806; the ctrl bench at tt,
  failures 0, checks 450 (row logic_checks now at least 450), 1.9 CPU-s.
- **The checks catch what they should.** Mutants of ctrl.sv on 8006806
  (scratch copies, not committed), failed checks: no trip at all 306; tm
  change releases the trip 101; toin on while tripped 202; topin on 65;
  dsel on 306; the trip obeyed on a forced R0, and the trip not cleared by
  frc, each hang the bench to its timeout (FAIL timeout, the last check
  named); DONE in tripped frames 236; the trip ahead of a frc change at the
  same lclk 5.
- **The flow.** The flow bench at tt on 8006806 (`make flow` into its own
  folder): failures 0, setup slack 9.43 ns, hold slack 0.09 ns, drc 0,
  antenna 0; 203 cells with the taps (186 before the trip), 1,911 um2, 56%
  of the core; power 2.0 uW slow and 0.998 uW fast (the activity bench runs
  the search only, so the trip flop is still). 152 CPU-s.
- **A load step during the refresh, on transistors (loadstep_frc).** The
  whole chip (extracted bank and scamp, the other blocks on their
  schematics) with frc = 4 from en, tm = 00 or 01, 100 nA, frame 1's DONE as
  the premise, and 2 mA from 0.5 us into cycle 3, 6 or 8 of frame 2; the
  run ends 0.5 us past the eighth cycle from the trip (96.5, 108.5 and
  116.5 us). All 24 runs on f53af4b (the logic of 8006806), two at a time:
  premise_ok 1, trip_cycles 1 (R0 at the lclk after the strobe that reads
  the step's sample, cycle 8's included), r0_held 1 (R4 and toin off), no
  DONE after the trip, kept 0; a step in cycle 8 gives its frame's own
  DONE with VOUT clipped, which the host's rule drops (dropped 1), as the
  logic's bench has it. Per corner, the same for the three step cycles:

  | corner | VOUT at the premise DONE, tm 00 / 01 | v(iin) at the end of the R0 cycle | v(iin) peak after the step |
  |---|---|---|---|
  | tt | 0.4591 / 0.7246 V | 23.58 mV | 2.47 to 2.48 V |
  | ss_cold | 0.4398 / 0.6862 V | 18.85 mV | 2.41 V |
  | ss_hot | 0.5733 / 0.9458 V | 35.00 mV | 2.20 V |
  | ff_hot | 0.4680 / 0.7460 V | 27.29 mV | 2.56 V |

  v(iin) at the cycle's end is 2 mA on R0, settled (ss_hot's 35.0 mV
  against the input_node row's worst, 35.06 mV at ss_hot and 2 mA in the
  README's run); the peak is the compliance diode
  while R4 carries the step for under a cycle. Cost: one run at tt (step
  in cycle 3, tm = 01) 4 min 20 s; the four tt runs at cycles 6 and 8,
  22 min 21 s; the 24 runs of the four corners, 135.5 CPU-minutes (68 min
  of wall time two at a time), about 5.6 a run, which CI adds to its 442
  CPU-minutes on this machine (pending: ci_cpu_time).
- **The planted logic faults no longer apply.** tests/faults/
  done_ignores_lclk.patch and frc_ignored.patch hold context lines of the
  ctrl.sv before 41df7f8 (new_mode and the steering lines, which the trip
  changed), so `patch` and `git apply` refuse them on 41df7f8 and after.
  The same one-line bugs regenerated on 8006806 apply and are caught
  (FAIL no_done_while_p1e; FAIL forced_r0_tm00); they replaced the old
  patches at the merge (make ctrl-tb on patched copies: 448 passed, 2
  failed; 76 passed, 374 failed).
- **A frame more than the figures need, in 24 runs.** The step first came
  in frame 2, after frame 1's DONE as the premise: 96.5 to 116.5 us a run,
  135.5 CPU-minutes for the 24. A forced frame is the same from its first
  cycle on, and R4's select and toin over the cycles before the step show
  the premise; so the step now comes in frame 1 (64.5 to 84.5 us, the
  premise now no DONE before the step). Runs on the shortened deck: tt,
  cycle 8, tm = 01: every row met, 4 min 39 s; ss_hot, cycle 3, tm = 00:
  every row met, 3 min 12 s (vin_r0_end_mv 23.58 and 35.00 mV, as in
  frame 2). The other 22 are run by the clean-clone CI only.

## The trip and the planted trim fault (issue 13's first CI)

- **A planted fault turned from a wrong figure into a crash.** The
  clean-clone CI on 77201ca (`bash .ci/run`, empty HOME) exited 2: bank and
  scamp SIGNOFF PASS, sukdecade's every row met but its faults check 3 of
  4: itest_decade2_ten_units "no item of spec:trim went from pass to fail
  (error ... trim_nonoise: the model run failed)". Cause: with the trip
  (PC-4), the fault's tenfold decade 2 drives VOUT to its rail in the
  tester's V1_2 step, OVR trips the forced frame, DONE never comes, and
  the model's bench waited for it until its 40-cycle limit and exited 1;
  before the trip the step read at the rail and gave a wrong G_2. A real
  tester that sees no DONE rejects the part. Fix: the model's bench gives
  each step's DONEs 20 cycles each and reports "trim K nodone" (and
  "force I nodone" for a forced frame); benches/trim.py rejects a part
  with such a step (not read), prints nodone, and the new row trim_done
  (at most 0) judges it; the fault now names trim_done. Runs (the working
  tree of the commit that follows 77201ca, trim bench at tt): clean,
  err_pct 0.7449%, nodone 0, the figures of before; with the fault in a
  copy, nodone 21 (every part), parts 0, row trim_done missed. The CI
  cost of that CI: `make test took 4918.333 s of wall time; CPU 36314.774
  s user + 235.439 s sys` (609 CPU-minutes, 82 minutes on 8 cores).

## The 10 nA test decade (fine mode)

Fine mode trims R4h (395 kohm at tt) with the next decade's current, I5 =
10 nA (architecture, Fine mode; PC-3): itest has a sixth decade on dsel5
(port order `iin itest ib dsel0..dsel5 toin topin en vdd vss`). It is decade
4's stack split ten ways, not a stack of its own (a stack of decade 4's
segments for 10 nA would be 450 of them): ten equal legs of lvt PMOS 0.42/16
on nd4, gates on sb5 = NAND(dsel5, act); one leg's drain nd5 reaches iin or
itest through XSIN5 or XSPN5, nine dump to vss. A leg's share is set by the
legs' equality, so I5 keeps decade 4's process and temperature behaviour
and its constant d_5 in model/itest_drift.txt is close to d_4's. itest has
230 devices against 196 (+10 legs, 4 switches, 20 logic).

- **The off decades' switches leaked into io.** With decade 5 reaching iin
  through io as the others do, XSD0..XSD4 (drains at vdd, io at 0 V) passed
  92 pA into io at ff_hot with io at 0 V and 47 pA at 25 mV (scratch DC on
  the first cut): 0.9% of I5, and 0.5% over 25 mV (row itest_compliance,
  0.1%). Fix: decade 5 has its own steering switches XSIN5 and XSPN5
  (0.42/0.15); with dsel5 high, ton and tpn are masked (NOR with dsel5) and
  XSOF5 (gate dsel5) holds io on vss, so that leakage goes to vss.
- **The first cut put an NMOS switch between nd4 and the legs' common
  source:** at ss_cold, with the legs' source near 0.8 V and a 1.62 V gate,
  it passed 3.5 nA of the 10 nA (itest, ss_cold, scratch). Fix: no series
  switch; the legs are turned off by their gates (vdd over a source near
  0.1 V while decade 4 runs).
- **The output leg's DIBL.** The output leg's drain follows iin (0..25 mV)
  while the dumps stay at vss; at 10 nA a wide leg sits deep in weak
  inversion, where the current moves most with its drain. I5 over 0..25 mV
  at ff_hot (itest bench in a scratch copy): 1/8 0.10%, 1/16 0.090%, 2/16
  0.14%, 0.42/8 0.077%, 0.42/16 0.056%, 0.42/20 0.055%. Chosen: 0.42/16.
- **nd5 floated while decade 5 was off:** with decade 4 off too, the off
  output leg (Vgs = 0 over nd4 at vdd) took nd5 to 1.94 V and XSIN5 passed
  6.3 pA from it into iin (ff_hot; leak_pa 3.81 pA). Fix: XSK5 (0.42/0.15,
  gate sb5) holds nd5 on vss while decade 5 is off: leak_pa 2.99 pA.
- **The nine dumps as one device of nf = 9 (3.78/16)** gave I5 = 8.45 nA at
  ss_cold and 11.30 nA at ff_hot against 10.05 nA at tt (scratch): the kit's
  corner terms in 7/W read the instance's whole W, so the dumps are nine
  separate devices like the output leg.
- Decade 4 is 18 to 20 pA higher than on 091f9af at ff (+0.02%, alike at
  27 and 85 C): the legs held off by their gates at vdd over nd4 (GIDL, it
  seems). Its drift constant moved little (b1 0.0097203 to 0.0098162 /V).

Shown by (itest, `signoff sim ... --samples 0`, on 792adf9, constants
refitted by `make itest-drift` on 5542481, largest residual over the nine
fit points 0.068%, decade 5's 0.028%), decade 5 at tt / ss_cold / ss_hot /
ff_hot: I5 at the pin 10.048 / 9.8036 / 9.8778 / 10.180 nA (err 0.48 /
1.96 / 1.22 / 1.80%, limit 10), iin at 12.5 mV against the pin 0.0083 /
0.0072 / 0.029 / 0.030%, change over 0..25 mV 0.017 / 0.015 / 0.053 /
0.056% (0.1) (these three from a scratch copy of the bench that prints
decade 5's own), drift into iin 0 / -1.160 / -0.433 / -0.185%, residual
after d_5 into iin 0 / -0.129 / 0.032 / -0.080% and at the pin 0 / -0.129 /
0.053 / -0.059%, at the supply ends at most 0.011 / 0.129 / 0.020 / 0.033%
(0.5). The rows over six decades: err_pct 1.655 / 1.964 / 1.239 / 2.282%
(decade 5 the worst at ss_cold), dv_pct 0.049 / 0.068 / 0.064 / 0.056%
(decade 5 the worst at ff_hot), leak_pa 0.082 / 0.050 / 3.573 / 2.994 pA,
it_resid_max_pct 0 / 0.129 / 0.061 / 0.080%, it_resid_ends_max_pct 0.032 /
0.150 / 0.102 / 0.119%. Crossings (signoff/crossings.toml, same commit):
xfs_cold decade 5 residual 0.360% (decade 4 0.356%), ends row 0.389%;
xsf_cold 0.287%, 0.288%. The itest bench's CPU (user + sys, two at a time,
the machine shared): tt 5.0 s, ss_cold 4.2 s, ss_hot 10.3 s, ff_hot 5.7 s,
25.2 s over the four, against 3.8 / 9.7 / 4.4 / 4.4 s, 22.3 s, on 091f9af.

Not run: mismatch (the legs' split is one 0.42/16 against nine; its spread
is not known), the top level and every bench that holds itest through it or
through model/characterise.py (their instances still have five dsel pins),
the trim, refresh, testmode and drift benches, and the planted fault
tests/faults/itest_decade2_ten_units.patch's row trim_done (the patch still
applies unchanged; it moves decade 2 only).

## The fine search (fine mode)

Issue 14's logic (rtl/ctrl.sv; the architecture's fine-mode ctrl and frame
rows, PC-3 to PC-5).

- **What the logic does.** Ten range lines: sel (R0..R4) and selh
  (R0h..R4h), one high at a time; CODE stays the decade one-hot and a new
  output half, registered with CODE at the start of the last cycle, tells
  R_k from R_kh. frc = 6 is the fine search (5 and 7 the decade search, as
  before): the same decisions, and the one that freezes the range (CMP high
  below R4, or the decision on R4) also reads CMPF, a third comparator's
  VOUT > VTHF: CMPF low moves to R_kh at that lclk. The move is part of the
  freezing decision, so there are still at most five. The fine frame is
  FINE_CYCLES = 12 cycles (a localparam; the code and the bench are written
  for any value 9..16), DONE in phase 2 of its last cycle. frc3 with
  frc = 0..4 forces R_kh in an 8-cycle frame with test decade k+1 (dsel
  widens to six lines, dsel[5] = 10 nA: PC-3); frc3 is synchronised with
  frc, and frc3 is ignored with frc = 5..7.
- **OVR on R0h (PC-5) and the trip on R_kh (PC-4).** Both conditions were
  "range above R0" (rng != 0). R0h has rng = 0, so an R0h result with a
  load step (the review's 300 uA to 2 mA) would have been kept, and a forced
  R0h would never trip. Fix: both now read "any range but plain R0"
  (rng != 0 or half). In the bench, the old condition (a copy with it put
  back) fails 74 checks, fine_ovr_r0h_restarts and trip_r0h_* among them.
- **A change of frc3 restarts the frame with frc = 5..7 too.** The restart
  compares the whole synchronised {frc3, frc}, as a change from frc = 5 to
  7 already restarts a search that does not change. A host that moves frc3
  during a search loses one frame. This follows the brief's "a change of
  {frc3, frc} restarts" literally; leaving frc3 out of the comparison when
  frc = 5..7 would be a one-line change (bench case frc3_on_search).
- **Tripped frames stay 8 cycles.** With the counter widened to 4 bits for
  the fine frame, the tripped state's free count would have run 16 cycles
  a frame; it wraps at cycle 8 as before (the trip only happens in a forced,
  8-cycle frame).
- **The bench read the DONE before the last one.** benches/ctrl_tb.sv's
  frame task ended its loop at DONE rising and took CODE and VOUT from the
  last DONE fall, which belonged to the frame before. The decade checks ran
  two equal frames, so they passed either way; the fine checks' timing
  (DONE fall against cycle 1) showed -51 ns. Fix: the task waits for this
  frame's DONE to fall. All checks then passed.
- **The activity bench broke the flow.** flow/activity_tb.sv dumped the
  whole dut scope; with ctrl's new localparams, Icarus writes their values
  before the VCD's first time, and scripts/vcd_activity.py stopped on them
  (a None time). Fix: the activity bench dumps ctrl's ports and registers
  by name (flow/power.tcl stops the flow on a missing one);
  scripts/vcd_activity.py could instead skip `$var parameter` lines.
- **Runs.** `signoff sim signoff/sukdecade.toml ctrl --corner tt --samples
  0` on 72ba610: failures 0, checks 1027 (logic_checks now at least 1027;
  450 before); 2.8 CPU-s (0.44 s for the 450 checks before). Copies of
  ctrl.sv with one change each: CMPF never read, 95 failures; half never
  registered, 374; dsel k for R_kh, the trip's premise overloads and the
  bench times out (FAIL timeout); FINE_CYCLES 9 and 16, 1009 and 1051
  checks, none failed. The two logic faults regenerated on this ctrl.sv
  (make ctrl-tb on patched copies): done_ignores_lclk, 2 failed (FAIL
  no_done_while_p1e); frc_ignored, 821 failed (FAIL forced_r0_tm00).
  `signoff sim signoff/sukdecade.toml flow --corner tt --samples 0` on
  9179052: failures 0, setup slack 9.36 ns, hold slack 0.11 ns, DRC 0,
  antenna 0, 263 cells (46 taps), 2,429 um2 (71% of the 60 um x 60 um
  core), power 2.31 uW slow and 0.997 uW fast; 2 min 53 s, 174 CPU-s.
- **Left to the other parts of issue 14.** spice/sukdecade.spice must wire
  ctrl_cosim's new vectors (12 in, 25 out) and model/sukdecade_rnm.sv must
  tie or drive ctrl's new inputs frc3 and cmpf (unconnected, they are Z and
  the logic goes X) and take dsel[5:0], selh and half.

## The half-decade resistors (fine mode)

R0h..R4h (issue 14; architecture, "Fine mode: two steps a decade", bank
row) sit beside R0..R4 on sel0h..sel4h. Sizes from single-device scratch
runs at the four corners (W/L at Vgs = vdd, 12 mV): R0h 238/2.5, R1h
22.2/2.5, R2h 2.75/3, R3h 1/10.4, R4h three 0.42/13.6 in series. The
figures below are from `signoff sim signoff/sukdecade.toml bank --corner C
--samples 0` on the extracted bank, commit d941feb (the working tree of it).

- **R4h cannot be one device.** 395 kohm at W = 0.5 needs L ~ 49 um; the
  kit has no nfet_01v8 bin past L = 20.2 um, and two 0.42/19 or 0.42/20 in
  series fail the operating point at ss ("timestep too small"; 0.42/18
  runs) (scratch, single devices). Fix: three 0.42/13.6 in series (17 um2
  of gate, ~0.2 pC of channel charge, 2.2x R4's). The layout's power row
  drew only vss/iin columns: it now takes each column's net from the
  device (a chain's inner nodes are merged metal1 strips).
- **Layout: a device cell read at half its size.** Magic writes a .mag
  without "magscale 1 2" when every coordinate is on the 0.01 um grid
  (R2h, 2.75/3); the script read its rectangles as 0.005 um units and
  placed R2h over R1h's last column (81 DRC errors, `make layout`). Fix:
  readmag scales by the file's magscale. Shown by: `make layout`, Magic
  DRC 0; `signoff run signoff/bank.toml -j 2` PASS (drc, lvs, pex, 4 of
  4 rows: wiring_ohm 0.727 to 0.737, bank_r0_pins 17.50 ohm at ss_hot,
  area 11,670 um2, 352.9 x 33.1 um).
- **Layout: metal1 notch between two pads of one net.** Two stubs of n0h
  0.44 um apart on one track left a 0.12 um notch between their via pads
  (met1.2, 4 errors). Fix: the gap between pads of one net closer than
  0.5 um is filled. Shown by: the same runs.
- **The bench left R4h on in the transient.** vpre_mv 20.8 mV instead of
  26.7 (scratch, schematic, tt): the DC loop's last alter (sel4h high)
  stayed on the select sources that have no wave. Fix: sel1h..sel4h back
  to 0 before the transient. Shown by: vpre_mv 26.73 (tt), as before.
- **R0h's turn-on and make-before-break.** R0h's ~5 pF gate rises on a
  3/1 PMOS (6 to 18 V/us), with a high-threshold detector xhh and a 1/0.5
  finisher as R0's; r0ok now holds every other resistor (R0 included,
  through a0's discharge) while R0 or R0h is commanded and its gate is not
  up. kickh_mv (R0h's turn-on from R0 while R0 holds; R0's from R0h at
  640 uA) 1.97 / 1.54 / 2.78 / 2.30 mV at tt / ss_cold / ss_hot /
  ff_hot (R0h's own turn-on 0.81 / 0.73 / 1.20 / 0.78 mV); overlaph_ns
  142 to 386 ns. The decades' figures are as before but overlap_ns's top
  end (r0ok now rises through two series PMOS): 53 to 310 ns.
- **R4h's curvature fails at the hot corners (unmet).** curvh_pct 1.854%
  at ss_hot and 1.639% at ff_hot against 1.5% (R0h..R3h 0.94 to 1.30%,
  R4h 1.13% at tt). Cause: the bank's off-state leakage (0.85 nA at
  ss_hot, 1.61 nA at ff_hot at 25 mV, mostly R0 and R0h) is a
  subthreshold current, far from linear in Vds below ~3 kT/q, and it is
  2 to 3% of R4h's current: R4h's own curvature is 1.17% (ss_hot) and
  0.81% (ff_hot) on the single device. Candidate fix, not built: R0h as
  R0's segments b, c and d (235.6 um, ~37 ohm, ratio ~3.19) instead of a
  device of its own, which takes 238 um of leaking width off iin.
- **CPU cost of the bank bench.** 94 s (user + sys, bash \`time\` of the
  signoff sim at tt) against 39 s before: the bank has 226 devices against
  127 (each time step costs ~2.1x on the same 13,900 points), and the
  transient is 5 us longer for the two R0h edges; the DC analyses now run
  only the three points the figures read (2.5, 12, 25 mV) instead of 46
  (122 s with the 46).

## A wider R0 for fine mode's window

Issue 14's row fine_window asks VOUT at DONE within 0.30 to 1.0 V from 20 nA
to 2 mA. At 2 mA the range is R0, and R0 at the pins was 17.50 ohm at ss_hot
(bank_r0_pins): conv_fine at ss_hot, iin = 2 mA gave V_IN 34.9 mV and VOUT
1.039 V. Figures below on commit 9ea614e, the extracted bank (`signoff sim
signoff/sukdecade.toml BENCH --corner C --samples 0`; `signoff run
signoff/bank.toml -j 2`).

- **R0 too narrow for fine mode at ss_hot.** Cause: R0 (752 um) was sized for
  the decade window (VOUT <= 1.35 V), which leaves 0.35 V more room than
  fine mode's 1.0 V. Fix: R0's last segment 47 fingers x 12.2 um (573.4 um,
  3.36x segment d; R0 813 um in all), and its current-limited pull-up XPE0A
  3/1 -> 3.36/1 so that g0 rises as fast on its 12% larger gate. Shown by:
  bank_r0_pins 10.90 / 8.71 / 16.16 / 12.61 ohm at tt / ss_cold / ss_hot /
  ff_hot (wiring 0.69 to 0.70 ohm, DRC and LVS pass); conv_fine at ss_hot,
  2 mA: vin_max_mv 32.38, vout_v 0.975; conv at ff_hot, 2 mA: vin_max_mv
  25.31 (R0's turn-on kick adds nothing visible). The bank bench, before ->
  after, tt / ss_cold / ss_hot / ff_hot: r0_ohm 11.72 / 9.38 / 17.27 / 13.56
  -> 10.84 / 8.68 / 15.98 / 12.54; ratio_max (now R1/R0 at every corner)
  10.74 / 11.20 / 10.74 / 10.74 -> 11.61 / 11.61 / 11.61 / 11.61 (limit 12);
  ratioh0 (R0h/R0) 3.16 -> 3.42 (limit 3.76), so fine mode's two steps in the
  lowest decade are now 3.42 and 3.40 (R1/R0h); leak_na 0.043 / 0.0025 /
  0.846 / 1.612 -> 0.046 / 0.0026 / 0.893 / 1.702 nA (limit 2); curv_pct at
  ss_hot 1.431 -> 1.444% and ff_hot 1.139 -> 1.154% (R0's leakage on R4;
  worst is still ss_cold, 1.461%); curvh_pct (unmet, see "The half-decade
  resistors") 1.854 -> 1.892% at ss_hot, 1.639 -> 1.685% at ff_hot; kick_mv
  within 0.01 mV of before (1.26 / 0.75 / 1.19 / 1.94); kickh_mv 1.97 / 1.54
  / 2.78 / 2.30 -> 1.72 / 1.35 / 2.43 / 2.02 mV; overlap_ns 53.4 to 304.7,
  overlaph_ns 141.7 to 388.6. The before figures are those of "The
  half-decade resistors" (d941feb).
- **Layout: an odd finger count broke R4h's chain.** LVS failed (128 nets
  against 126; r4h1 and r4h2 unmatched). Cause: the power row alternates
  vss and iin columns, and R0 with 47 fingers ends on vss where it ended on
  iin; every device after it flipped, R3h ended on iin, and R4h's chain
  (drawn vss first) started with no shared net and in the wrong
  orientation, so its inner nodes' columns were not neighbours. Fix: the
  chain drawn iin first (XR4HA, XR4HB, XR4HC), and a device with no net of
  its neighbour now ends on a net of the device after it. Shown by: `signoff
  run signoff/bank.toml -j 2`, PASS (lvs, drc, pex, 4 of 4 rows); bank
  356.1 x 33.4 um, area_um2 11,904 (11,670 before).

## Fine mode on the chip: the third comparator, the frame, conv_fine and loadstep_fine (issue 14)

Runs here are `signoff sim signoff/sukdecade.toml BENCH --samples 0` at one
corner each, on the working tree of the commits named (the commits after
b453ecf on main; the crossings with signoff/crossings.toml), none in CI yet.

- **The third comparator on vout and the phase margin.** cmpf, a second
  instance of cmp on VTHF (0.39 V), loads vout. With Rz at L = 7 um and three
  comparators, ota_op (schematic OTA) gave 51.1 deg at the crossing
  xs_hot_low (ss, 1.62 V, 85 C, passives low; 51.7 with two) and 55.3 deg at
  xf_hot_162_low (ff, 1.62 V, 85 C, low; 55.9 with two): 0.3 deg of margin
  where the issue asks 55. Rz L = 8 um gave 56.9 and 61.0; L = 9 um (about 4.6
  kohm) gives 62.2 and 66.2 there, 80.3 / 86.5 / 81.7 / 68.9 deg at tt /
  ss_cold / ss_hot / ff_hot, GBW unchanged (24.5, 24.0, 19.1, 25.6 MHz).
  Taken: L = 9 um, drawn (layout/scamp.tcl; scamp's own configuration passes
  DRC, LVS and extraction). It clears the pending crossing row
  crossing_ota_phase_margin (51.71 deg at xs_hot_low before). Cost: the
  noise at 63 nA rises 1.55 -> 1.59% at tt (ota_uv 100.5 -> 104.0 uV; the
  stretch row stays unmet); scamp's settle_pct at ss_hot 0.198 -> 0.205%.
- **The strobes' kick.** The cmp bench's shared VOUT-like node (1 kohm, 1 pF)
  now carries all three comparators; its figure is kick_vout_mv (row
  cmp_kick, 2 mV): 0.39 mV at tt. The scamp and ota_op benches load vout
  with the three.
- **The fine frame's length.** conv_fine's settle_pct reads what is left of
  the input node's settling at the sample that DONE marks. A first form took
  the Aitken estimate from v(iin) at the last three samples and gave 7.6%
  and 9.3% at ss_hot and ss_cold, 20 nA: the samples move by ~5 uV (reltol
  1e-3 on a 5 mV node, and the sample's place on the solver's grid on a
  node still recovering from phase 1's charge sharing), while the settling
  itself was over by cycle 9 (samples 4.973, 4.921, 4.911, 4.915, 4.911,
  4.916 mV at ss_cold). Fix: VOUT at the end of phase 2 (flat) of the cycle
  in which the final range came on and the two after it, where the
  differences are large, give r and the error left at the last sample. At
  ss_hot, 63 nA (R4 to R4h at the start of cycle 6): r = 0.23 a cycle,
  0.058% left with 10 cycles, 0.014% with 11, 0.0032% with 12; 20 nA:
  0.0038% with 10. FINE_CYCLES = 11 (rtl/ctrl.sv), against the
  architecture's estimate of about 11.
- **conv starts one cycle after power-up.** conv (and the new fine benches)
  hold en low for one cycle instead of three: at tt, 196 nA, the figures
  agree to 0.1% (vout_v 0.70922 against 0.70941 V, vin_sample 21.157
  against 21.140 mV) and the run takes 139 s instead of 161 s.
- **The cost of fine mode's circuits on every chip bench.** conv at tt, 196
  nA: 138 s before issue 14, 209 s with the half-decade resistors, the 10 nA
  decade and cmpf (168 s against 121 s with the bank on its schematic). The
  number of time points is the same (8696 against 8426, ngspice's rusage);
  the matrix load, the devices' evaluation, takes 157 s against 120 s: the
  cost is the devices (the bank 127 -> 226 devices, 822 -> 1471 extracted
  capacitances on the chip).
- **fine_window at 2 mA.** 2 mA on R0 at ss_hot read 34.9 mV, VOUT 1.039 V
  against fine mode's 1.0 V; loadstep_fine's final_ok failed there for the
  same reason. Fix: R0 8% wider (section "A wider R0 for fine mode's
  window"): VOUT 0.975 V.
- **conv_fine figures so far** (14 currents in CI, every corner; here): tt
  20 nA range 4, half 1, VOUT 0.324 V, settle 0.05%; ss_cold 20 nA VOUT 0.318
  V; ss_hot 20 nA 0.359 V, 63 nA 0.698 V; ff_hot 630 nA R3 plain, VOUT 0.400
  V (a half edge); tt 356 uA R0h, VOUT 0.516 V, one decision; ff_hot 2 mA
  VOUT 0.854 V.
- **loadstep_fine** (300 uA on R0h, a step to 2 mA): at tt in cycle 8, one
  OVR restart, nothing kept, the last result plain R0 in the window; at
  ss_hot in cycle 8, the same but final_ok 0 before the wider R0 (above).
- **noise at 63 nA in fine mode** (R4h, noise bench runs 1f and 1bf): 0.62%
  at tt, 0.55% at ss_cold, against 1.60% and 1.46% in the decade mode.
- **conv_fine at tt, all 14 currents** (on 7b9075c's circuits, `signoff sim
  ... conv_fine --corner tt --samples 0`): every fine row met; range and half
  as expected at the ten mid-steps; VOUT 0.324 (20 nA) to 0.787 V (630 nA,
  R3h at the half edge's top); input node at most 25.0 mV (630 nA);
  decisions 1 to 5; settling left 0.0008% at most (20 nA; r 0.12 to 0.14 a
  cycle at tt).
- **loadstep_fine at ff_hot**, steps in cycles 3, 6 and 8 (same tree): one
  OVR restart each, nothing kept, the last result plain R0 in the window.
- **conv_fine at ss_hot, all 14 currents** (01ee775, the same circuits):
  every fine row met; VOUT 0.358 (20 nA) to 0.975 V (2 mA, R0 widened);
  input node at most 32.4 mV (2 mA); settling left at most 0.010% (63 nA, r
  0.22 a cycle). At 630 nA, a half edge by the nominal resistors, the search
  keeps R3 plain (VOUT 0.484 V): the edge moves with the corner, and the
  step rows judge the mid-steps only.
- **loadstep_fine at ss_cold**, cycles 3, 6 and 8 (same tree): one restart
  each, nothing kept, the last result plain R0 in the window.
- Not run yet then: conv_fine at ss_cold and ff_hot over all currents,
  loadstep_fine at tt (cycles 3, 6) and ss_hot (3, 6), and a whole CI (the
  first two: see "Before the first CI of fine mode" below).
- **The flow with FINE_CYCLES = 11** (flow bench at tt, 01ee775's logic):
  setup slack 9.34 ns, hold 0.11 ns, 260 cells with 46 taps, no DRC or
  antenna violation (at 12 cycles: 9.36 ns, 0.11 ns, 263 cells).
- **After the wider R0** (7b9075c's circuits; runs on the
  tree of the commit that adds this line): loadstep_fine at ss_hot, cycle 8:
  one restart, nothing kept, final_ok 1 (VOUT of 2 mA now inside 1.0 V);
  conv_fine at ff_hot, 20 nA: R4h, VOUT 0.324 V, settling left 0.0037%.

## Before the first CI of fine mode (issue 14)

Runs on 5bd2f8f's circuits (`signoff sim` unless named), on a machine with 8
vCPUs (Intel Xeon, 2.6 GHz), with other runs beside them where said.

- **conv_fine at ss_cold and ff_hot, all 14 currents** (`--corner
  ss_cold,ff_hot -j 6`): every fine row met. VOUT 0.318 (ss_cold, 20 nA) to
  0.805 V (ff_hot, 2 mA); input node at most 25.3 mV (ff_hot, 2 mA);
  decisions 1 to 5; settling left at most 0.0037% (ff_hot, 20 nA). At ff_hot,
  630 nA (a half edge by the nominal resistors, no step row there) the search
  keeps R3 plain, VOUT 0.400 V, as at ss_hot.
- **The CPU of a run doubles with the machine full.** Those 28 runs took
  102 CPU-minutes with eight simulations on the machine, 3.6 a run; one
  conv at tt, 196 nA, alone on it took 84 s of user time (ngspice's rusage:
  40 843 iterations over 8 582 time points, 2 438 rejected; load 75 s), and
  conv_fine's frame is 58 us against conv's 46. A CI, which keeps every
  core busy, so prints about twice the CPU of the same runs one at a time.
  Where the 6 135 accepted points of that conv fall in each 4 us cycle: 1 551
  in the 25 ns after clk rises (strb and the three comparators), 1 472 in the
  25 ns after it falls (p1e, p1, p2, the amplify step), about 1 100 from 100
  to 500 ns (lclk and the range switch, p1e, p2 falling and p1 rising), the
  rest at the 100 ns step cap; about 500 points in every cycle, those before
  cycle 1 included.
- **en at power-up, tried and not taken.** Cycle 1 starts at the third lclk
  edge after en rises (two synchronising flops), 12 us into each chip bench.
  With en rising at 60 ns, on the first edge, cycle 1 would start at 8 us and
  every chip run would save 4 us (about 8% of conv). conv at the four
  corners, 20 nA and 196 nA (scratch worktree): tt agreed (196 nA: VOUT
  0.70886 against 0.70840 V), but at ss_hot 196 nA froze R3 (code_ok 0) and
  at ff_hot the input node read 129 mV, at both currents: the edge at 90 ns
  comes while the bias and the clock generator are still starting. en stays
  at 4.06 us.
- **The planted faults on this tree, by hand** (each patch applied to a
  worktree of 5bd2f8f; `signoff run --only faults` reruns the whole spec
  check on two cores first, so it was stopped): itest_decade2_ten_units,
  trim bench at tt: nodone 42 (row trim_done, at most 0), no part read;
  bias_itest_wl_swapped, bias bench at tt: err_pct 69.0 (row bias_accuracy,
  at most 2). The two logic patches: the logic's bench as before (1021
  checks).
- **c_k refitted.** `make trim-ck` on bc83bef (the wider R0 and the 11-cycle
  frame): R0h 0.0205 -> 0.0206 /V, the other nine the same; the trim at tt on
  that tree: err_pct 0.771%, fine_err_pct 0.241%, trim points at most 12.8 mV
  at iin and 0.508 V at VOUT, nodone 0.

- **The first clean-clone CI of fine mode.** `bash .ci/run` on a041db6 (an
  empty HOME, 8 vCPUs): exit 0, `make test took 5827.349 s of wall time;
  CPU 42369.894 s user + 226.218 s sys` (710 CPU-minutes, 97 minutes of
  wall time, against the 120 minutes that CI has and the issues' 180
  CPU-minutes); SIGNOFF PASS for bank and scamp, SIGNOFF OPEN for
  sukdecade: spec 114 of 115 items (the one failure bank_half_curvature,
  1.892% at ss_hot, on the pending list), faults 4 of 4. The spec check took
  5406 s; signoff started the runs in the order in which a row first named
  their bench: conv's 80 in the first 28 minutes, the rows of the locked
  file's other benches, the block benches, conv_fine from minute 34 to 62,
  then loadstep, loadstep_fine, loadstep_frc, the flow, drift, refresh, and
  testmode last (its four runs of 100 us started at minute 84, with half the
  machine idle for the last minutes).
- **Two cuts for the wall time, no figure moved.** (1) conv_fine's rows move
  to the end of signoff/sukdecade.toml, so that its 56 runs start after the
  long testmode, refresh and loadstep_frc runs and fill the machine to the
  end. (2) loadstep and loadstep_frc hold en low for one cycle instead of
  three, as conv and the fine benches do: cycle 1 at 12 us instead of 20, 8
  us less in each of their 32 runs (about 10% of each). On the tree of the
  commit that adds this line, tt: loadstep at stepcyc 6 ovr_restarts 1,
  kept_wrong 0, final_ok 1; loadstep_frc at stepcyc 8, tm 01 premise_ok 1,
  vout_before_v 0.7203 V (0.720247 in the CI on a041db6), trip_cycles 1,
  dones_after_trip 0, kept 0, dropped 1: the same as that CI's.
- **The CI on d941b71** (those two cuts; clean clone, empty HOME, 8 vCPUs):
  exit 0, the same verdicts (bank and scamp SIGNOFF PASS; sukdecade OPEN,
  spec 114 of 115 with bank_half_curvature the one failure, faults 4 of 4),
  `make test took 6704.731 s of wall time; CPU 49954.343 s user + 255.698 s
  sys` (837 CPU-minutes, 112 minutes), the spec check 6335 s. Its runs were
  slower one for one (wall time of a run from its deck to its log: conv 164
  s against 162 s, loadstep_frc 288 s against 275 s although each ran 8 us
  less), so the cuts are lost in the machine's own spread of about 15%, and
  the CI has 8 of its 120 minutes left. Not mended: pending ci_cpu_time.

## Run time of the chip benches on this tree

The project's CI of the fine-mode tree stopped at its 7200 s during the
sukdecade sign-off. Runs on 78fbbb3's circuits, on a machine with 8 vCPUs
(AMD EPYC, 2.25 GHz), scratch copies of signoff's conv deck at tt unless
named (ngspice's rusage; iterations are the machine-free measure, seconds
varied by up to 25% for the same work with other runs beside it).

- **Where a run's time goes.** conv at 196 nA: 40 843 iterations over 6 135
  accepted and 2 438 rejected points, 5 112 equations, 215 s of analysis of
  which 170 s load (the devices' model evaluation), 17 s factor and 5 s
  solve: 190 to 270 iterations a second here, against 486 on the Intel
  machine of the earlier notes. The idle test source alone (its 230 devices,
  1 313 of the equations; scratch only, not a bench) is about a quarter of
  the load: the same deck with itest emptied 133 s, VOUT 0.1 mV and the
  sample 0.03 mV off (its off switches on iin).
- **What each setting costs and moves** (VOUT, vin_max_mv and iterations;
  the reference is reltol 1e-4, 79 631 and 79 306 iterations):

  | setting | 196 nA | 630 nA | 20 nA |
  |---|---|---|---|
  | reltol 1e-4 (reference) | 0.708318 V, 22.278 mV | 0.388547 V, 8.5366 mV | |
  | trtol 1, reltol 1e-3 (was) | 0.708401 V, 22.269 mV, 40 843 | 0.388567 V, 8.5364 mV, 39 741 | 0.252091 V, 5.7254 mV, 41 055 |
  | trtol 2 (taken) | 0.708468 V, 22.268 mV, 30 921 | 0.388582 V, 8.5369 mV, 30 922 | 0.252200 V, 5.7331 mV, 30 637 |
  | trtol 3 | 0.709119 V, 22.252 mV, 26 837 | 0.388532 V, 8.5212 mV, 26 384 | 0.252155 V, 5.7314 mV, 26 041 |
  | trtol 4 | 0.700688 V, 22.262 mV, 23 859 | 0.389196 V, 8.9876 mV, 23 394 | 0.256032 V, 5.7264 mV, 23 312 |
  | reltol 2e-3 | 0.708945 V, 22.266 mV, 29 734 | 0.388575 V, 8.5355 mV, 29 820 | 0.252197 V, 5.7323 mV, 30 476 |
  | reltol 3e-3 | 0.707058 V, 22.248 mV, 25 686 | 0.388602 V, 8.5240 mV, 25 995 | 0.252186 V, 5.7310 mV, 26 184 |
  | reltol 5e-3 | 0.711416 V, 22.273 mV, 20 460 | 0.389177 V, 9.1344 mV, 20 231 | 0.247546 V, 5.7337 mV, 20 097 |
  | trtol 2 and reltol 2e-3 | 0.716777 V, 22.278 mV, 24 007 | 0.389195 V, 8.5964 mV, 23 461 | 0.252695 V, 5.7181 mV, 23 805 |
  | device bypass | froze on R3, 0.260872 V, 39 724 (load 90 s) | | |

  At 2 mA, trtol 2 against 1: VOUT 0.722786 against 0.722764 V, 28 186
  iterations against 38 893. ngspice sets trtol to 1 for any deck with
  XSPICE devices; `set xtrtol=2` in the control section gives 2
  (`.options trtol=2` and `option trtol=2` leave it at 1: the same
  iterations to the last).
  The entry "Simulation settings" above found trtol 2 1 mV off at 196 nA
  on 17581e8's circuit, before the core was drawn and before fine mode;
  on this tree it is 0.07 mV.
- **Taken: trtol 2 in conv, conv_fine, loadstep, loadstep_fine,
  loadstep_frc and power.** At the other corners (`signoff sim`, trtol 2
  against 1): ss_hot 196 nA VOUT 0.28785 V both, vin_max 4.2775 against
  4.2591 mV; ff_hot 196 nA 0.26202 against 0.26193 V, 5.5366 against 5.528
  mV; ss_cold 20 nA 0.24811 against 0.2482 V, 5.1901 against 5.1804 mV, the
  same ranges and decisions; CPU 20 to 30% less a run. conv_fine at tt: 112
  nA VOUT 0.48997 against 0.48975 V, settle_pct ~0 both; 20 nA 0.32413
  against 0.32381 V, settle_pct 0.0011 against 0.0008% (row 0.1%).
  loadstep_frc (stepcyc 8, tm 01), loadstep (6), loadstep_fine (6) at tt:
  the same events; power 0.2808 mW both. vin_sample_mv (no row) moves most,
  0.05 to 0.14 mV (up to 7% at 20 nA): it reads v(iin) at the point where
  p1 falls, on the edge itself, so it follows the time grid at any setting
  (2.095, 2.197 and 2.018 mV at reltol 1e-3, 2e-3 and 5e-3 at 20 nA).
- **Not taken.** testmode keeps trtol 1: its iin_off_r4_uv, a few uV on
  iin, moved from -4.89 to -5.32 uV (iin_off_r4_pct -0.045 to -0.049%,
  limit 0.1) at trtol 2, and its four runs are a small part. reltol above
  1e-3 and trtol 3 or more move VOUT by 0.6 to 8 mV; device bypass, as
  before, moves VOUT and the decision at 196 nA. The itest emptied is not a
  bench: conv simulates the whole chip.
- **The clean-clone CI on 905a157** (trtol 2 in those six benches; empty
  HOME, 8 vCPUs, AMD EPYC 2.25 GHz): exit 0, SIGNOFF PASS for bank and
  scamp, SIGNOFF OPEN for sukdecade (spec 114 of 115 items, the one failure
  bank_half_curvature at 1.892%, ss_hot, on the pending list; faults 4 of 4),
  `make test took 5055.970 s of wall time; CPU 37552.109 s user + 232.824 s
  sys` (630 CPU-minutes, 84 minutes; spec check 4746 s). The figures that
  moved against the CI on a041db6 (trtol 1): input_node 32.344 against
  32.382 mV, mismatch_window 0.35068 against 0.35005 V, fine_window 0.31795
  against 0.31801 V, power 0.2808 against 0.28078 mW, and fine_settle 0.048%
  (ss_cold, 35.6 nA) against 0.010% (ss_hot, 63 nA). Not mended: the 180
  CPU-minutes (pending: ci_cpu_time).
- **fine_settle at trtol 2 reads the solver.** conv_fine at ss_cold, 35.6 nA
  (`signoff sim`): trtol 1 (78fbbb3) settle_pct 5.6e-5% with r = 0.11, VOUT
  0.40871 V; trtol 2 (905a157) 0.0482% with r = 0.41, VOUT 0.40907 V. The
  estimate extrapolates from the differences of three cycles' VOUT, ~0.1 mV
  on R4h once settled, where trtol 2's error is of the same size, so it reads
  the step control rather than the node. The row (0.1%) is met either way,
  with half its margin at trtol 2. Fix (34e0edc): conv_fine keeps trtol 1
  for the currents that end on decade 4 (under 200 nA: 20, 35.6, 63 and 112
  nA, 16 of its 56 runs), trtol 2 for the rest. Shown by: `signoff sim` at
  ss_cold, 35.6 nA, settle_pct 5.573e-5% and VOUT 0.40871 V, as trtol 1
  gave; 1.12 uA VOUT 0.50192 V, as in the CI on 905a157.
- **The clean-clone CI on 34e0edc** (conv_fine at trtol 1 under 200 nA;
  empty HOME, 8 vCPUs, AMD EPYC): exit 0, the same verdicts (bank and scamp
  SIGNOFF PASS; sukdecade OPEN, spec 114 of 115 with bank_half_curvature the
  one failure, faults 4 of 4), `make test took 5408.392 s of wall time; CPU
  40431.396 s user + 238.935 s sys` (678 CPU-minutes, 90 minutes; spec
  check 5073 s); fine_settle 0.0103% at worst (ss_hot, 63 nA), as in the CI
  on a041db6. Not mended: the 180 CPU-minutes (pending: ci_cpu_time).

## The test source's idle view in the chip benches

The project's CI of 214e436 (documents only on top of 34e0edc) stopped at its
7200 s. The clean-clone CI of the same tree on this session's machine (8
vCPUs, Intel Xeon at 2.0 GHz) printed `make test took 8264.084 s of wall
time; CPU 60032.162 s user + 399.627 s sys` (1007 CPU-minutes, 138
minutes), where the AMD EPYC machine of 34e0edc's CI took 678 and 90. Runs
below are scratch copies of that CI's run folders (its circuits, ngspice's
rusage; iterations are the machine-free measure, seconds are from runs with
up to eight beside them) unless named.

- **Where the time goes.** CPU per bench in that CI (the run folders' file
  times): conv_fine 295 minutes (56 runs), conv 256 (80), loadstep_frc 116
  (24), model 74 (4), loadstep_fine 62 (12), testmode 39, loadstep 37,
  refresh 17, trim 17, scamp 15, the rest under 10 each; the flow bench 16
  (four single-threaded OpenROAD runs); the planted faults 592 s of wall at
  the end (the trim bench at four corners, two at a time). A conv run is
  ~78% device evaluation (ngspice's load), ~10% factoring; ~5 Newton
  iterations a time point at every setting tried, and the points sit at the
  clock's edges: TSTEP 400 ns instead of 100 ns saved 1.4% of the iterations
  (tt, 196 nA). A run's cost is its devices times its iterations.
- **The idle test source is a quarter of every chip run.** The test source
  is 230 of the chip's ~1 000 devices (its 100 nA and 1 uA decades are
  stacks of 45 and 9 segments, each segment a device: section itest above).
  In normal mode (tm = 00) the logic holds it off: no decade carries
  current, every switch is off, the sum node sits on vss. conv at tt for 12
  us with the source emptied: 7 707 iterations against 7 728, 31 s against
  43 s (the two side by side).
- **Fix: an idle view of the test source for the benches of normal mode.**
  benches/itest_idle.spice keeps what the rest of the chip sees of the
  source, on transistors as spice/itest.spice draws them: the off switches
  on iin and itest (XSIN, XSIN5, XSPN, XSPN5), io and nd5 held on vss (XSOF,
  XSOF5, XSK5), the decade selects (XSD0..XSD4) with their drain nodes, the
  reference stack that sinks the bias block's 10 uA, and of each decade the
  top and cascode over its drain; the switches' gates sit on the rails the
  logic holds them at. 25 devices in place of 230. conv, conv_fine,
  loadstep, loadstep_fine and power run benches/sukdecade_idle.spice
  (generated from spice/sukdecade.spice by scripts/idle_top.py, committed,
  checked by `make idle-top` in `make test`), and each fails its run if
  any of the source's selects (dsel0..dsel5, toin, topin) rises; the model
  bench's held runs, whose selects are tied low, use the view too. The
  benches that drive the source (itest, testmode, loadstep_frc, trim,
  refresh, drift) run all of it, and the itest bench's row itest_leakage
  reads the off source's leakage into iin (at most 10 pA, iin at 25 mV) on
  the whole of it. This takes back "the itest emptied is not a bench" of
  "Run time of the chip benches on this tree": emptied, the source's off
  switches left iin (VOUT 0.1 mV off); the idle view keeps them. Against
  the whole source, both at trtol 2 (the CI's run, the idle view's scratch
  copy):

  | run | whole source | idle view |
  |---|---|---|
  | conv tt 196 nA | VOUT 0.708468 V, vin_max 22.2683 mV | 0.708654 V, 22.2478 mV |
  | conv ss_cold 20 nA | 0.248108 V, 5.19009 mV | 0.248243 V, 5.18898 mV |
  | conv ss_hot 63 nA | 0.434422 V, 10.7471 mV | 0.434461 V, 10.7514 mV |
  | conv ff_hot 2 mA | 0.804604 V, 25.2398 mV | 0.804604 V, 25.24 mV |
  | conv_fine ss_hot 2 mA | 0.974909 V, 32.3436 mV | 0.974906 V, 32.3433 mV |
  | power tt | 0.280797 mW | 0.280794 mW |
  | loadstep ff_hot, step in cycle 6 | 1 restart, 0 kept wrong, final ok | the same |

  The same ranges, decisions and codes; VOUT within 0.19 mV, the step
  control's own size on R4. conv at tt, 196 nA: 31 130 iterations in 157 s
  (seven runs beside it) against 30 921 in 205 s (up to four beside it).
  The model bench at tt with the view in its held runs (`signoff sim`, the
  extracted core): dev_pct 0.609% against the CI's 0.6072%, model_ends
  1.541% both, model_fine 1.04% against 1.042%. The guard: a scratch copy of
  conv's deck with tm = 01 and frc = 4 (the logic steers the source into
  iin on forced R4) stopped with "conv: the logic selected the test source,
  which this bench's idle view does not simulate", exit 1, no figure.
- **The truncation tolerance matched to what each bench reads.** trtol 3
  takes 13 to 14% of the iterations off trtol 2. On R0 it moved VOUT by 0.05
  mV (conv and conv_fine, ss_hot 2 mA: 0.974862 against 0.974909 V), on R2
  by 0.04 mV (conv tt 2.4 uA, with the idle view), on R2h by 0.52 mV
  (conv_fine ss_cold 3.56 uA, with the idle view: 0.480065 against 0.479545
  V), on decade 3 by 0.54 mV (conv_fine ss_cold 356 nA, with the idle
  view), on R4 by 0.65 mV (conv tt 196 nA: 0.709119 V; a reltol 1e-4 run reads 0.708318)
  and 3.0 mV (conv ss_hot 63 nA with the idle view: 0.431412 against
  0.434422 V). Taken: trtol 3 for conv and conv_fine from 2 uA up (R0 to
  R2, R0h to R2h) and for power; trtol 2 kept for conv on R3 and R4 and for
  conv_fine on decade 3, trtol 1 for conv_fine under 200 nA (fine_settle)
  and for testmode (iin_off_r4_uv). trtol 4 for loadstep, loadstep_fine and
  loadstep_frc, whose figures are events and bounds with margins of tens of
  mV: in conv it took 23 to 29% fewer iterations than 2 and moved VOUT on R4
  by 7.3 to 7.8 mV (tt 196 nA, ss_hot 63 nA: 0.427086 against 0.434422 V),
  0.05 to 2.2 mV at ff_hot 196 nA, ss_cold 20 nA and ss_hot 2 mA; in
  loadstep (ss_cold, stepcyc 8), loadstep_fine (ss_hot, stepcyc 3; tt,
  stepcyc 8) and loadstep_frc (ss_cold, stepcyc 8, and ff_hot, stepcyc 3,
  both tm 01) the same events, iin at the end of the R0 cycle within 0.001 mV, VOUT before
  the step 0.24 mV and 12 mV off (ff_hot, forced R4 with the test current:
  0.766 against 0.778 V; no row reads it).
- **Tried, no gain.** xmu 0.1 to 0.4 (the same or more iterations); Gear
  with maxord 2 (45% more); itl4 (5, 20, 40) and newtrunc (the same
  iterations to the last); rshunt 1e12 and 1e10 (-1% and +4%, VOUT 2.5 mV
  off at 1e10); the logic's bridges with 1 ps delays or 0.1 ns edges (the
  same) (conv at tt for 12 us). The kit's device subcircuits each hold all
  their model bins, copied for every instance (ngspice's 655 MB for a conv
  run); a scratch copy of the model file cut to the bins the chip uses took
  it to 391 MB and the 12 us run's load from 43 to 34 s (not side by side),
  but the corner's model files are signoff's and the kit's, not the
  project's.
- **The clean-clone CI on cbd4fc5** (empty HOME, this machine: 8 vCPUs,
  Intel Xeon 2.0 GHz): exit 0, `make test took 6000.168 s of wall time; CPU
  43562.761 s user + 347.760 s sys` (732 CPU-minutes, 100 minutes; spec
  check 5493 s, faults 398 s), against 1007 and 138 for 214e436 on the same
  machine. The same verdicts: SIGNOFF PASS for bank and scamp; sukdecade
  SIGNOFF OPEN, spec 114 of 115 (bank_half_curvature 1.892% at ss_hot, on
  signoff/pending), faults 4 of 4. CPU per bench (file times): conv 196
  minutes (256 before), conv_fine 181 (295), loadstep_frc 85 (116), model 61
  (74), testmode 40 (39), loadstep_fine 33 (62), loadstep 22 (37), refresh
  16, trim 14, cmp 13, scamp 10. Against the CI on 214e436 the figures
  moved by at most: mid_window 2.1 mV (ff_hot 63 nA, 0.367332 against
  0.36522 V), mismatch_window 4.3 mV (ss_cold 63 nA sample 3; the
  samples' draws fall on other devices now that the source has fewer),
  input_node 0.05 mV, fine_input_node 0.15 mV (ff_hot 35.6 uA), fine_window
  0.56 mV, fine_settle 0.0146% against 0.0084% (ss_hot 35.6 nA; row 0.1%),
  model 0.036 percentage points, power 1 nW; every code, decision and event
  the same.
- **ff_hot, 63 nA: VOUT 2.1 mV apart, the step control's.** That run
  against the same deck with the whole source (scratch copies of the CI's
  folder): at trtol 2, as the bench runs, VOUT 0.367332 (idle view) against
  0.36522 V (whole source), the last sample 7.016 against 6.929 mV; at trtol
  1, 0.367982 against 0.367975 V and 6.8995 against 6.89925 mV. The two
  circuits agree; trtol 2 on R4 at this corner errs by 0.65 mV (idle view)
  and 2.8 mV (whole source) against trtol 1, on a different time grid each.
  The bias agrees too (ib_it 37 uV and ib_ota 3 uV apart at the end of the
  trtol 2 runs).
