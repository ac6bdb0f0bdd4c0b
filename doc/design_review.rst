Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. A second
reading of the plan and the specification added four cases (R2-1 to R2-4). Each finding is
listed with the case that fails, how bad it is, what was changed and which bench, row or test
shows that it is gone. "Pending" means the part that covers the case is not built yet, and the
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The first-cut filter (Icp 200 uA, R1 50 kOhm, C1 8.5 pF, C2 0.7 pF, Kvco 25 MHz/V)
       crosses over at 1.17 MHz with 42 deg of margin once the third pole and the PFD's
       half-period delay are counted.
     - High
     - The filter was recut with C1/C2 near 30, the zero near fc/4.5 and the delay counted.
       It was recut again for R2-2 (see below).
     - ``tests/test_loop.py`` (hand values of zero, pole and crossover, and this case). Our
       model reproduces 1.17 MHz and 58.9 deg before the third pole, but gives 50 deg, not
       42 deg, with the third pole and delay. Either way the case fails the 55 deg row. Rows
       ``bandwidth`` and ``phase_margin`` are pending until the model bench exists.
   * - DR-2
     - A pump mirrored from the beta multiplier moves Icp*R1 by x1.74 at ss_hot and x0.65 at
       ff_cold, taking the bandwidth out of 1.5 to 3 MHz.
     - High
     - Icp = vmid/R with R of the same ``res_xhigh_po`` as R1, so Icp*R1 follows only the
       supply. A 3-bit pump code.
     - ``benches/bias_tt.sp`` prints Icp*R1 over corners. Rows ``bandwidth`` and
       ``phase_margin`` are pending.
   * - DR-3
     - MIM moves by about 13 % at the cap corners, so a narrow bank loses the range at ss_hot
       (top band 2.52 GHz) and ff_cold (bottom band 2.49 GHz).
     - High
     - The bank spans about 2.28 to 2.72 GHz at tt in steps of about 29 MHz, and the varactor
       covers at least 1.5 steps.
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` (bench ``vco``) at every corner
       and both temperature ends.
   * - DR-4
     - The band search leaves the oscillator up to one step above target while the varactor
       reaches only part of it, so some targets never lock. An unreset divider adds a random
       phase to every race.
     - High
     - Both dividers reset to the state just after the output edge. A fifth race at vend
       takes the next band when needed. Loss of lock restarts the search.
     - ``benches/div_tt.sp`` times the first edge after release. The logic case and row
       ``cold_lock`` are pending.
   * - DR-5
     - In lock the reference samples fdiv exactly at its edge, so a reference-clocked count of
       fdiv is constant or metastable and the lock flag never holds.
     - High
     - An fdiv-clocked counter read half a period from the locked edge, an arbiter flop with a
       two-flop synchroniser, and ``win`` from the divide-by-16.
     - ``benches/div_tt.sp`` places ``win``. The logic cases with edge offsets and jitter are
       pending.
   * - DR-6
     - Dividers that restart at a random phase make relock take 1.7 to 2.6 us.
     - High
     - Phase-aligned release of ``div_rst``. The pump amplifier holds the switch nodes in
       standby, so C1 droops by less than 10 mV in 100 us. R1 is shorted during preset.
     - ``benches/div_tt.sp`` (first edge), ``benches/cp_tt.sp`` (droop). Row ``relock`` is
       pending.
   * - DR-7
     - A sign-only trim search truncates by up to one LSB and settles too briefly, so the I/Q
       budget sums to 3.38 deg.
     - Medium
     - 16 reference cycles per bit and a last step that picks the nearer final code.
     - Pending with the logic and row ``iq_phase``.
   * - DR-8
     - The beta multiplier gives its least current at slow-cold, where swing and start-up are
       weakest, so ss_hot is not the worst corner for matching.
     - High
     - Corner ``ss_cold`` added. Tails sized for a start-up loop gain of at least 2 there.
     - Rows ``iq_order`` and the range rows at ``ss_cold`` (bench ``vco``). Rows ``iq_phase``,
       ``duty`` and ``jitter`` are pending.
   * - DR-9
     - A control range of 0.3 to 1.5 V leaves 0.21 V of pump headroom at 1.71 V.
     - Medium
     - Control range 0.4 to 1.3 V in the range rows and the pump.
     - ``benches/cp_tt.sp`` (current against vcp at both slow corners).
   * - DR-10
     - A 200 uA steering pump burns 0.72 mW against a 0.5 mW share.
     - Low
     - Share raised to 1 mW. The pump now runs at 400 uA because of R2-2, which stays inside
       the 40 mW total.
     - Row ``power`` (bench ``loop``).
   * - R2-1
     - While ``div_rst`` holds the divider the reference keeps setting UP. A first divider edge
       0.2 ns early then reads as a lag of almost a full cycle, and relock exceeds 2 us.
     - High
     - The PFD has a reset input (``rst``). It is held with ``div_rst`` and released about
       half a reference period before the first aligned pair of edges.
     - ``benches/pfd_tt.sp`` (an edge 0.2 ns early after release). The loop bench releases the
       PFD's reset half a period after ``div_rst``. Row ``relock`` is pending.
   * - R2-2
     - The varactors load vtune with about 0.6 pF, four times the plan's C3 = 0.15 pF. With it
       the plan's loop has 39 deg of margin.
     - High
     - The filter is scaled to about a quarter of its impedance with four times the pump
       current (Icp 400 uA, R1 14 kOhm, C1 36 pF, C2 1.2 pF, R3 2 kOhm, C3 0.1 pF), and the
       varactor load counts as C3 in the model.
     - ``tests/test_loop.py`` (the plan's first cut with the varactor load). ``benches/vco_tt.sp``
       measures 0.96 pF on vtune, and the linear model with that load keeps 55 deg or more for
       Kvco up to 77 MHz/V at icode 3. The bandwidth then reaches 3.4 MHz, so the pump code must
       follow the band. Rows ``phase_margin`` and ``bandwidth`` are pending.
   * - R2-3
     - Standby has no time limit, but C1 only holds vtune for about 100 us. After 5 ms vtune is
       0.5 V off and relock takes at least 2.3 us.
     - High
     - Not built yet. The standby logic must refresh C1 (a short wake and relock about every
       100 us) or hold vcp from a stored code, and the relock case must start from the
       largest droop that remains.
     - Pending with the logic and row ``relock``.
   * - R2-4
     - A dead or too slow oscillator passes the band search at the fastest band, and standby
       during the search skips calibration on exit. The loop never locks and neither
       ``lock`` nor ``cal_err`` rises.
     - High
     - Not built yet. A lock timeout after the loop closes restarts the search once and then
       sets ``cal_err``. Standby exit runs the whole calibration if it had not finished.
     - Pending with the logic (cases with a dead oscillator and standby during the search).
