Second review of the plan: cases and their outcome
===================================================

Cases found by reading the plan and the specification, each checked by the
shortest run that shows it. The project's first review (DR-1 to DR-10) is in
``doc/review.md``; design failures met on the way are in
``doc/design-notes.md``.

1. R0's turn-on edge was outside the input-node window
------------------------------------------------------

*Case.* From en release to frame end R0 only turns off, so the measured window
closed before the edge that turns R0 on again from the final range, at every
later frame's cycle 1. R0 is hundreds of micrometres wide; on R4 near a decade
top (196 nA, iin about 22 mV behind R4 || 1 Mohm and about 6 pF) a fraction of
its channel and overlap charge pushed into iin would pass 50 mV.

*Held.* Yes: with a 1 ns gate edge, iin rose from 22 mV to 231 mV on that
edge (bank bench, tt, first version).

*Fix.* ``benches/conv.sp`` measures ``vin_max_mv`` from en release through
cycle 2 of the second frame, so the locked ``input_node`` row judges that
edge. The bank shapes R0's gate (fast to threshold, slow through it) and
cancels the charge with a MIM from iin to R0's buffered command; the own row
``bank_kick`` holds the 5 mV edge budget on the R4 -> R0 edge at 196 nA.
That cancellation held only from R4 (the first cut's review, FC-1): R0 is now
five segments turned on in sequence, with no cancel capacitor, and
``bank_kick`` judges R0's turn-on from each of R1 to R4 with iin at the top of
that range and from R4 by en (``doc/review.md``, FC-1).

2. A PMOS-input overrange comparator cannot decide at 1.15 V and 1.62 V
------------------------------------------------------------------------

*Case.* At VOVR = 1.15 V and vdd = 1.62 V a PMOS pair has at most 0.47 V of
source-gate voltage before any tail drop, against a threshold near 1 V; in an
overrange VOUT is higher still. The latch would keep OVR = 0, and no locked row
exercises OVR.

*Held.* Yes, by the device figures; not simulated with a PMOS pair.

*Fix.* The overrange comparator is ``cmpn``, an NMOS-input StrongARM with a
NAND hold latch; ``cmp`` (PMOS input) stays on VTHR. ``benches/cmp.sp`` runs
cmpn at 1.15 V +/- 1 mV and with VOUT at the rail; ``benches/loadstep.sp``
steps 20 nA to 2 mA in cycle 6 and the own rows ``loadstep_overrange_restart``
and ``loadstep_no_wrong_result`` judge it at every corner.

3. A load step in cycle 8 gives a wrong result with DONE
---------------------------------------------------------

*Case.* Frozen on R4 at 20 nA, a step to 2 mA during cycle 8's phase 1 is
amplified while DONE is high; the clk edge that ends DONE is the first to
strobe OVR on that VOUT, so the host reads code R4 with VOUT near the rail.

*Held.* Yes, in the logic's bench (``cycle8_step_marked_by_rule``: code R4,
VOUT above VOVR at DONE falling), and on transistors: ``benches/loadstep.sp``
with the step in cycle 8 gives one result with DONE, code above R0 and VOUT
above VOVR, at every corner (``discarded = 1``; make test on 08acfe4).

*Fix.* The pin table (README) states the host's rule: a result with CODE
above R0 and VOUT above VOVR is an overrange and is discarded; the next frame
restarts from R0. ``benches/loadstep.sp`` steps in cycle 8 as well and applies
that rule (``kept_wrong`` must be 0, ``final_ok`` 1).
