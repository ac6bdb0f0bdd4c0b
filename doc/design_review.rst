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
       42 deg, with the third pole and delay. Either way the case fails the 55 deg row. Bench
       ``model`` gives 60.3, 62.1, 60.9 and 57.5 deg at tt, ss_hot, ss_cold and ff_cold at the
       calibration's lock point with the drawn array extracted (row ``phase_margin``, commit
       2d30713). The planted fault with R1 at half length took tt to 50.1 deg on the
       2 nH QVCO, and the linear model puts it at 37.6 to 49.3 deg on today's fitted values.
   * - DR-2
     - A pump mirrored from the beta multiplier moves Icp*R1 by x1.74 at ss_hot and x0.65 at
       ff_cold, taking the bandwidth out of 1.5 to 3 MHz.
     - High
     - Icp = vmid/R with R of the same ``res_xhigh_po`` as R1, so Icp*R1 follows only the
       supply. A 3-bit pump code.
     - Bench ``model``: Icp*R1/vdd is 2.30, 2.33, 2.29 and 2.28 at tt, ss_hot, ss_cold and
       ff_cold (within 1.2 %). Row ``bandwidth`` is met at every corner with the drawn array
       extracted, but Kvco at lock still spreads (R3-7).
   * - DR-3
     - MIM moves by about 13 % at the cap corners, so a narrow bank loses the range at ss_hot
       (top band 2.52 GHz) and ff_cold (bottom band 2.49 GHz).
     - High
     - The bank spans about 2.28 to 2.72 GHz at tt in steps of about 29 MHz, and the varactor
       covers at least 1.5 steps.
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` (bench ``vco``) at every corner
       and both temperature ends. With the drawn array extracted the bands first ran 2 to 4 %
       low and ``range_high`` missed at ss_hot (2.514 GHz), so the cores' fixed MIM was cut
       from 16.57 to 15.7 um a side: 2.161 to 2.600 GHz at ss_hot and 2.390 to 2.838 GHz at
       ff_cold on commit 2d30713 (``doc/notes/extracted-array-range.md``).
   * - DR-4
     - The band search leaves the oscillator up to one step above target while the varactor
       reaches only part of it, so some targets never lock. An unreset divider adds a random
       phase to every race.
     - High
     - Both dividers reset to the state just after the output edge. A fifth race at vend
       takes the next band when needed. Loss of lock restarts the search.
     - ``benches/div_tt.sp`` times the first edge after release. Bench ``logic`` slides the
       band table across one step in 1 MHz steps: all 31 points lock inside 0.4 to 1.3 V with
       vend at 0.45 V (R3-10). Bench ``model`` runs the logic in ``d_cosim`` around the model
       fitted at each corner: it locks from reset in 8.45 to 9.50 us (row ``cold_lock``).
   * - DR-5
     - In lock the reference samples fdiv exactly at its edge, so a reference-clocked count of
       fdiv is constant or metastable and the lock flag never holds.
     - High
     - An fdiv-clocked counter read half a period from the locked edge, an arbiter flop with a
       two-flop synchroniser, and ``win`` from the divide-by-16.
     - Bench ``logic``: lock held for over 1000 cycles with static offsets of −50 to +50 ps
       and 5 ps rms of seeded jitter, and no unknown output after reset with fdiv stopped.
       The case with fdiv at ±Tref/4 was not run.
   * - DR-6
     - Dividers that restart at a random phase make relock take 1.7 to 2.6 us.
     - High
     - Phase-aligned release of ``div_rst``. The pump amplifier holds the switch nodes in
       standby, so C1 droops by less than 10 mV in 100 us. R1 is shorted during preset.
     - ``benches/div_tt.sp`` (first edge), ``benches/cp_droop_tt.sp`` (droop at most
       8.7 mV/ms, at ff, 1.89 V and 125 C). Row ``relock`` is pending.
   * - DR-7
     - A sign-only trim search truncates by up to one LSB and settles too briefly, so the I/Q
       budget sums to 3.38 deg.
     - Medium
     - 16 reference cycles per bit and a last step that picks the nearer final code.
     - Bench ``logic``: crossings 0.2 LSB above codes 8 and 24 give codes 8 and 24, and 0.8 LSB
       above give 9 and 25. The planted fault that keeps the lower code is caught. Row
       ``iq_phase`` is pending.
   * - DR-8
     - The beta multiplier gives its least current at slow-cold, where swing and start-up are
       weakest, so ss_hot is not the worst corner for matching.
     - High
     - Corner ``ss_cold`` added. Tails sized for a start-up loop gain of at least 2 there.
     - Rows ``iq_order`` and the range rows at ``ss_cold`` (bench ``vco``). Row ``duty`` meets
       at both slow corners (0.76 and 0.62 % at 3 sigma, the CI run on fc7d1a5); row
       ``iq_phase`` is pending. Row ``jitter`` is estimated by bench ``model``: it missed at
       ss_cold (3.13 ps, the CI run on 8020790), where the pump's leg-gate pass devices were
       barely on and the bias's flicker on nb reached the QVCO; with lvt pass devices, a
       replica twice as large and the QVCO's own low-pass on nb it gives 0.68 ps at ss_hot
       and 0.77 ps at ss_cold (the CI run on 4b4d81a, the array extracted, an estimate from
       simulated sensitivities and device noise).
   * - DR-9
     - A control range of 0.3 to 1.5 V leaves 0.21 V of pump headroom at 1.71 V.
     - Medium
     - Control range 0.4 to 1.3 V in the range rows and the pump.
     - ``benches/cp_tt.sp`` with ``benches/cp_corner.py``: detector-driven mismatch 1.2 % at
       ss_hot and 2.4 % at ss_cold over 0.4 to 1.3 V, at icode 2.
   * - DR-10
     - A 200 uA steering pump burns 0.72 mW against a 0.5 mW share.
     - Low
     - Share raised to 1 mW. The pump now runs at 400 uA because of R2-2, which stays inside
       the 40 mW total.
     - ``benches/cp_tt.sp``: PFD and pump 0.95 mW at tt, icode 2, with the replica twice as
       large (0.88 mW before). Row ``power`` (bench ``loop``): 26.5 mW for the whole loop at
       tt (the CI run on 4b4d81a).
   * - R2-1
     - While ``div_rst`` holds the divider the reference keeps setting UP. A first divider edge
       0.2 ns early then reads as a lag of almost a full cycle, and relock exceeds 2 us.
     - High
     - The PFD has a reset input (``rst``). It is held with ``div_rst`` and released about
       half a reference period before the first aligned pair of edges.
     - ``benches/pfd_tt.sp`` (an edge 0.2 ns early after release). The logic releases pfd_rst
       and cp_en on the falling edge after ``div_rst`` (bench ``logic``, within 0.3 ns). Row
       ``relock`` is pending.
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
     - The logic wakes the loop for a short relock at a register-set interval of up to
       104 us. C1 droops by at most 8.7 mV/ms, so that interval leaves under 1 mV.
     - Bench ``logic``: relock after 103.9 us of standby in 1.71 us and refresh wakes each back
       in standby within 2 us, in the model with a replica of the release path. Row
       ``relock`` is pending.
   * - R2-4
     - A dead or too slow oscillator passes the band search at the fastest band, and standby
       during the search skips calibration on exit. The loop never locks and neither
       ``lock`` nor ``cal_err`` rises.
     - High
     - A lock timeout after the loop closes restarts the search once and then sets
       ``cal_err``. Standby exit runs the whole calibration if it had not finished.
     - Bench ``logic``: a dead and a too slow oscillator both end in ``cal_err`` at 26.8 us;
       standby during the search locks 8.4 us after exit.

Review of the first loop
------------------------

The first loop on transistors was reviewed in the same way. Each finding below names the run
that covers it and the figure that run gave. Runs are ``signoff sim`` on the schematic at the
named corner, and model figures come from the model fed by those block simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Band 8 at 2.5 GHz with Kvco 72 MHz/V and icode 3 gives a closed-loop bandwidth of
       3.15 MHz.
     - Medium
     - Default pump code 2 (300 uA) in the logic and in the loop bench.
     - Bench ``model`` at the calibration's lock point: 2.08 MHz at tt, 1.76 MHz at ss_hot and
       2.53 MHz at ss_cold (1.43 MHz at ff_cold, R3-7). The tt loop on transistors settles to
       3.5 ps at icode 2.
   * - R3-2
     - With real bias and loads the start-up loop gain is about 1.1 at ss, and band overlap
       is 3.6 % at ss and 125 C.
     - High
     - 4 nH coil at Q = 10 with the tank capacitors cut to suit, a 90 um switching pair, a
       96-unit tail and full-width bank switches.
     - Bench ``vco``: start-up gain at least 2.11 (goal 2), overlap at least 25.4 % (row
       ``band_overlap``), at every corner and both temperature ends.
   * - R3-3
     - Bench ``vco`` used ideal bias sources and MIM stand-in loads.
     - Medium
     - The bench feeds the cores from ``bias.spice`` and loads the tanks with the four
       ``cml2cmos`` into 100 fF, ``div2_cml`` with its dummy, and ``div16_tspc``.
     - Rows ``range_low``, ``range_high``, ``band_overlap`` and ``iq_order`` from bench
       ``vco``: lowest frequency at most 2.408 GHz, highest at least 2.606 GHz, Q lag 87.9 to
       89.3 deg.
   * - R3-4
     - The static phase error and the spur were not bounded, and the pump's mismatch reached
       10 % at ss_cold.
     - Medium
     - 10 pF on the pump's dummy node. The spur is measured on the transistor PFD, pump,
       filter and bias in lock at every corner.
     - Row ``ref_spur`` (bench ``model``): −110.8, −82.9 and −98.8 dBc at ss_hot, ss_cold and
       ff_cold. ``benches/cp_tt.sp``: 2.4 % at ss_cold. At ff_cold the pump still gives 21 to
       42 % more charge with fdiv early than late (``pump-fast-cold``, open).
   * - R3-5
     - vmid and vend sit behind about 10 kOhm, too soft to preset 37 pF in a few cycles.
     - High
     - A unity-gain preset amplifier inside ``cp``, off and not loading vcp while vpre is low.
     - ``benches/cp_preset_tt.sp``: 17 to 45 ns at every corner, except 62 ns from 1.3 V to
       vend at ss_hot (``bias-preset``, open). The preset is not fitted into the model yet.
   * - R3-6
     - The ``vco`` runs took the cores first, and CI took the sum of the benches (92 min).
     - Medium
     - The other corners use the two-run form, so no run but the tt loop passes 30 minutes.
       Listing ``loop`` first does not start it first, because signoff starts runs in the
       order of the specification's rows, and the ``vco`` rows come first. The Q-ahead start
       of bench ``vco`` now runs 20 ns instead of 29.5 ns, because the coupling turned the
       wrong mode round within 7.8 ns at every corner and the lag read at 20 ns was within
       0.1 deg of the reading at 29.5 ns (``doc/notes/vco-qahead-length.md``). CI stays over
       the 90 minutes planned (``ci-time``, open).
     - The README's measured CI time.
   * - R3-7
     - Kvco at lock spreads about 2.1 to 1 over the corners, so no fixed pump code holds the
       bandwidth.
     - High
     - Varactor taps moved to 0.85, 1.15 and 1.45 V with equal groups. Not enough: Kvco at
       lock still runs from 43.7 MHz/V (ff_cold) to 85.4 MHz/V (ss_cold) at the calibration's
       lock point.
     - Bench ``model``: bandwidth 1.40 MHz at ff_cold in the CI run on d26938c, missed. With
       the drawn array extracted and the fixed MIM cut, the calibration locks at ff_cold at
       0.650 V, where Kvco is 53.9 MHz/V, and the row is met at every corner (1.745, 1.911,
       2.426 and 2.482 MHz at ff_cold, ss_hot, tt and ss_cold, commit 2d30713); Kvco at lock
       still runs from 53.9 to 83.0 MHz/V (``kvco-calibration``, open). Bench
       ``vco`` prints the span and Kvco at lock. Three attempts are recorded in
       ``doc/notes/qvco-varactor-centre.md``.
   * - R3-8
     - The first divider edge comes 0.6 to 1 ns late after release, so relock at ss_cold
       misses 2 us.
     - High
     - The detector's up flop is clocked from ``ref_late``, the reference through a replica
       of the release path: a stand-in for the divide-by-2's latch and comparator (an lvt
       driver whose gate a pass device takes only to about one threshold above vss, so it
       slows most at ss and -40 C as the comparator does), four TSPC rising paths and the
       divide-by-16's output buffer. It sits within 15 ps of the middle of the latency's
       range over release phases at every corner. The range is one oscillator period wide,
       so the worst error is 204 to 214 ps, and at ss_cold a release within 3 ps of the
       latency step took one more period (+608 ps) (``pfd-replica``, open).
     - Bench ``div`` at every corner: middle of the release error +4.9, -7.6, +9.0 and
       +14.4 ps at tt, ss_hot, ss_cold and ff_cold, with the latency step found by bisection
       (``doc/notes/pfd-replica-centre.md``). Bench ``model`` with the logic in ``d_cosim``
       (row ``relock``), after the model's replica became a delayed copy of the reference
       (``doc/notes/model-replica-edge.md``).
   * - R3-9
     - Ten transistor cycles from a 100 ps start fail ``lock_ratio`` by themselves.
     - High
     - The ten cycles start from the settled vtune and from the whole transistor loop's own
       static error plus 30 ps. That error comes from the pump's charge in two one-edge
       transistor runs, the tuning fit is moved onto a free-running transistor run, the
       preset takes off the vtune that start-up leaves, and the start vtune is a mean over a
       reference cycle. Every error is read at ``ref_late``.
     - Bench ``loop``: ratio 31.9976, 31.9951 and 31.9928 at ss_hot, ss_cold and ff_cold,
       with 27.7, 54.1 and 56.7 % of the step removed and agreement 5.6, 9.2 and 14.3 %
       (``doc/notes/loop-corners-start-state.md``).
   * - R3-10
     - Counting the race from the release puts its threshold at 2.502 GHz, and a band kept at
       vend then needs vtune below 0.4 V.
     - Medium
     - Each race counts from the first divider edge. That alone leaves the threshold at
       2.502 GHz, because the reference count starts on a clock edge, so vend was raised to
       0.45 V.
     - Bench ``logic``: all 31 slide points lock inside 0.4 to 1.3 V. Before vend moved, two
       points locked at 0.382 and 0.365 V (``doc/notes/logic-race-latency-bias.md``).
   * - R3-11
     - The block fit and the loop bench took their lock point one band below the band that
       the logic's calibration picks (at tt band 8 at 1.00 V against band 9 at 0.61 V), so
       Kvco, the pump current, the spur and the linear loop were measured away from the lock
       that the rows define.
     - High
     - Bench ``model`` measures the band above at every table voltage, replays the logic's
       vend race on the table and takes every later measurement there. Bench ``loop`` measures
       the band above at the corner's vend, repeats the race on that reading and starts every
       run in the band that it picks (band 9 at tt, 13 at ss_hot and ss_cold, 4 at ff_cold).
     - ``tests/test_model_lock_runs.py`` and ``tests/test_loopsim_calibration.py`` (band
       choice). Bench ``model``: the logic in ``d_cosim`` ended in the predicted band at every
       corner. Bench ``loop`` at every corner (``doc/notes/loop-calibration-band.md``).
   * - R3-12
     - At ss and -40 C the divide-by-2's converter to CMOS levels used standard pfet mirrors
       that need about 1.2 V, so its input pair sat in triode and no edge reached the
       divide-by-16. The loop could not lock there.
     - High
     - The converter's four mirror devices are lvt, W = 4 um at L = 0.35 um.
     - Bench ``div`` at every corner: the dividers divide from 0.035 V peak at ss_cold,
       against the QVCO's smallest swing of 0.22 V. Bench ``model`` reads a latency of
       1069 ps at ss_cold and bench ``loop`` locks there (R3-9). Bench ``vco`` rows at ss,
       both temperature ends, are unchanged (``doc/notes/div-ss-cold-comparator.md``).
   * - R3-13
     - The pump pulls vtune down for about 70 ns after cp_en rises. Every transistor run had
       held cp_en high from the operating point, and the behavioural pump turns on at once,
       so only the transistor loop with the logic closing it showed the fault: at tt the first
       ten cycles grew a 794 ps step to 1243 ps. Relock from standby meets the same close.
     - High
     - Mended with R4-5. The logic raises ``cp_en`` 64 reference cycles before ``pfd_rst``
       falls, with up and dn held low meanwhile, at every close.
     - The settling run of bench ``loop`` at every corner, where the logic in ``d_cosim``
       releases, enables the pump and closes (``signoff sim`` on commit 8761c5f): from a step of
       813 to 818 ps the first three cycles after the close move the error by 140 ps at tt,
       90 ps at ss_hot, 124 ps at ss_cold and 132 ps at ff_cold, where the 16-cycle lead gave
       3.6 ps at ss_hot, and every corner settles to a spread of 3.2 ps or less
       (``doc/notes/pump-enable-lead.md``).
   * - R4-1
     - The replica in the detector starts at ``ref`` and copies only the dividers' release
       path. The logic's own flop, clock tree and route add about 0.5 to 0.65 ns to
       ``div_rst`` at tt and 0.9 to 1.25 ns at ss, against the 50 ps that ``d_cosim`` gives the
       model, so the release with the real logic lands near 2.2 to 2.6 us of relock at ss_hot.
     - High
     - A TSPC flop on ``ref`` in the detector retimes the logic's ``div_rst`` into ``rst_div``
       for both dividers, and a copy of its clock-to-output heads the replica. The logic
       launches ``div_rst`` on the falling reference edge, half a period ahead, and reads
       ``fdiv`` through a buffer of its own (``out_logic`` of the divide-by-16). The flop's
       clock-to-output is 126, 165, 151 and 100 ps at tt, ss_hot, ss_cold and ff_cold, and
       the release error over release phases and launches of 0, 0.75 and 1.5 ns after the
       falling edge is -198.0 to +198.8 ps at tt, -207.9 to +188.9 ps at ss_hot, -198.5 to
       +197.7 ps at ss_cold and -188.4 to +208.4 ps at ff_cold; the launch moves it by less
       than 0.2 ps. Relock with the flop's measured delay in the model is 1.71 us at every
       corner, 0.82 us of it the cores' restart, which holds the pump's 64-cycle lead (R4-5).
     - ``make release-error`` (bench ``div`` at each corner through the flop,
       ``doc/notes/pfd-release-retiming.md``), and row ``relock`` of bench ``model``, which
       measures the flop's delay (``retime_delay_ps``: 125.6, 164.2, 149.6 and 99.5 ps) and
       gives it to the relock run. The worst error over phases stays just over 200 ps at
       three corners (``pfd-replica``, open).
   * - R4-2
     - vend was a tap of the ladder on vdd, 0.4275 V at 1.71 V. At ss_hot the race's threshold
       reads 2.5031 GHz with the 1031 ps divider latency, so a band that reaches 2.5024 GHz at
       vend is kept and must lock at 0.388 V, below the pump's 0.4 V floor.
     - High
     - vend now comes from a PNP and one unit of the beta multiplier's current through a
       ``res_xhigh_po`` divider, so it no longer follows the supply: 0.442 to 0.472 V over
       tt, ss and ff, 1.71 to 1.89 V and -40 to 125 C. The race's reference end is a flop
       on ``ref_late``, the reference after the detector's replica, so the race compares the
       divider with the reference that the detector will see. With each corner's values, every
       point of the band table slid across one step locks inside 0.4 to 1.3 V: lowest vtune
       0.453 V at tt, 0.447 V at ss_hot, 0.456 V at ss_cold and 0.471 V at ff_cold, highest
       1.021 V (ss_hot).
     - ``benches/bias_tt.sp`` at nine process, supply and temperature points
       (``doc/notes/bias-vend-supply.md``), and the four slide cases of bench ``logic`` at
       each corner's latency, replica, retiming delay, vend and band table from bench
       ``model`` (``tests/cases/logic_slide_corners.toml``).
   * - R4-3
     - The plan called the bandwidth row out of reach at ff_cold on a count of ``fdiv`` edges,
       which needs 1190 cycles a point to read the vend-to-vmid chord to 10 %. A gated count of
       the divide-by-2's output needs 74 cycles a point, about 2.3 us for two points, and pump
       codes 4 to 5 at ff_cold, 2 to 3 at tt and ss_hot and 1 to 2 at ss_cold hold the row.
     - Medium
     - Not built yet. A gated counter on the divide-by-2's output, read by the logic after the
       band race, with the pump code set from the chord by a rule fitted to bench ``model``'s
       table of loop figures against pump code. It follows the specification's remaining
       parts.
     - Not built yet (``kvco-calibration``): rows ``bandwidth`` and ``phase_margin`` at the
       logic's code at every corner, a logic case a corner, ``cold_lock`` within 15 us and the fast, hot, 1.71 V
       crossing.
   * - R4-4
     - The trim search lasts 96 reference cycles, 29 to 53 minutes a sample on transistors,
       so twenty samples of bench ``iq`` would take 580 to 1070 core-minutes.
     - High
     - Bench ``iq`` reads the phase and the sensor's decision at each code that the search
       visits from short runs with the sensor's filter and the buffers' duty trim started
       settled, takes the search's end from the logic's rule over those decisions, and measures
       the phase error there. The limits file now lists the longest bench first.
     - Bench ``iq``, 1 to 4.5 minutes a sample in the CI run on fc7d1a5, and
       ``tests/test_trim_search.py`` for the rule against the RTL. Row ``iq_phase`` is pending,
       because 13 of its 20 samples stop. The README gives the measured CI time bench by
       bench.
   * - R4-5
     - The pump's source legs take about 130 ns to reach their bias after ``cp_en`` rises, and
       every close (cold start, rerun, wake) goes through it. With ``cp_en`` raised 16
       reference cycles before the detector's release, the first cycle still carries 55 %
       too little charge at tt, 24 % too much at ff_cold and the wrong sign at both slow
       corners: the sink legs pull the dummy node down while the source legs are still off,
       and the dummy node's buffer brings it back at about 20 uA into 10 pF.
     - High
     - The logic raises ``cp_en`` 64 reference cycles before the detector starts. The lead
       runs inside the trim search and the start sequence, so only the wake from standby
       waits for it (relock 1.71 us). Every one of the first ten cycles is within 10 % of the
       static charge: worst 4.8 % at tt, 7.1 % at ss_hot, 1.2 % at ss_cold and 4.7 % at
       ff_cold. Three changes to the pump itself (a boost of the source bias for 50 ns, larger
       dummy-buffer tails during the boost, kick capacitors on the leg gates) did not get
       there and are recorded. The behavioural pump carries the excess that is left (7.7 %
       decaying with 78 ns, the ss_hot figures) at every close of the logic's model.
     - ``benches/cp_enable.py --lead 64`` at every corner, with the detector and pump on
       transistors and fdiv 500 ps after ``ref_late`` (``doc/notes/pump-enable-lead.md``); the
       settling runs of bench ``loop`` (R3-13); rows ``cold_lock`` and ``relock`` of bench
       ``model`` with the transient in the model, and bench ``logic``, which checks the 64-cycle
       lead at every close (``tests/test_pump_model.py`` for the model's transient). Since the
       pump's pass devices became lvt (row ``jitter``), the bench gives 3.6, 6.2, 4.1 and 3.9 %
       at tt, ss_hot, ss_cold and ff_cold with a 5 ps ceiling on the time step, which the
       ss_hot run needs to pass the reference's fall at 482 ns.
   * - R4, noise
     - The fourth review held in-band pump noise near 0.08 ps. Bench ``model`` gave 2.67 ps
       from the pump at ss_cold (0.73 ps at tt): each leg's gate is passed from ipump by a
       minimum standard nfet that is barely on at ss, -40 C and 1.71 V, whose channel noise
       reaches the gate in full, since the gate draws no current, and the leg turns it into
       current. The beta multiplier's flicker on nb moved the QVCO's frequency by another
       1.58 ps there.
     - High
     - The legs' pass devices are lvt nfets of 4.2 um, the pump's replica is one fifth of
       400 uA instead of one tenth, and the QVCO's tails take nb through 200 kOhm and 10 pF,
       bypassed while ``vpre`` presets the loop (``doc/notes/noise-pump-leg-gate-switches.md``,
       ``doc/notes/noise-bias-nb.md``). The pump now gives 0.42 to 0.57 ps and the bias 0.23
       to 0.33 ps at tt, ss_hot and ss_cold.
     - Row ``jitter`` (bench ``model``, ss_hot and ss_cold): 0.68 and 0.77 ps in the CI run on
       4b4d81a; ``tests/test_noise.py`` for the filter's devices counted with the bias.
   * - R6-1
     - The mismatch benches found the output buffers at ss, -40 C and 1.71 V dropping edges:
       3 of 10 samples in bench ``duty`` and 6 of 10 in bench ``iq``, every sample whose nb
       fell about 1 mV below its nominal level. The chain's gain at 2.5 GHz had fallen to about
       one a stage behind its lvt first stages at 0.35 um, and the duty loop held the mean of
       the NAND's output at the first inverter's trip point (0.82 V cold, 0.885 V hot), with
       the driver outside it.
     - High
     - The first two stages' nfets are at 0.15 um, the chain's own loop has 150 kOhm, and an
       OTA compares the output's filtered mean with half the supply from two matched
       resistors and pulls x through a second 150 kOhm (``doc/notes/duty-slow-cold.md``, which
       records the eight changes that did not get there).
     - Row ``duty`` (bench ``duty``, ten samples at ss_hot and ss_cold); bench ``iq``; the
       planted fault ``tests/faults/buf_trim_divider_short.patch`` (the half-supply divider's
       lower resistor drawn short: 4.8 to 5.9 % in every sample on a patched copy). The fault
       with the OTA's inputs crossed stops the outputs and gives no figure, and stays in as a
       listed miss.
   * - R6-2
     - The review held the sensor comparator's kickback near 1 mV. Bench ``iq`` sees each
       strobe move both filter nodes by about 48 mV, with 0.5 to 2.8 mV between them at
       ss_cold, and the filter holds about three strobes' worth.
     - Medium
     - None yet. Bench ``iq`` strobes once a run and leaves the earlier kicks out.
     - ``iq-kickback`` in ``signoff/pending``.
   * - R6-3
     - The logic's ``div_rst`` leaves it 2.57 ns after the falling reference edge at the
       slow Liberty (bench ``flow``), against the 0.9 to 1.25 ns that R4-1 estimated and the
       0 to 1.5 ns launches that bench ``div`` simulates.
     - Low
     - None needed, because the retiming flop still has 3.8 ns before the next rising edge.
       The launch is not simulated yet.
     - ``div-rst-launch`` in ``signoff/pending``.
   * - R6-4
     - The corner crossings that CI leaves out (``make crossings``): the filter bench's preset
       misses vend by 7.4 mV at 1.71 V and 125 C, the buffer bench stops following 0.3 V a
       side at ss, 125 C with the passives low, the short QVCO bench misses ``range_low`` with
       the passives low (bench ``vco`` on the extracted array meets, 8 MHz inside), and bench
       ``model`` stops at three crossings.
     - Medium
     - Listed, not mended yet (``doc/crossings.md`` and ``doc/notes/crossings-*.md``). The
       buffer bench's case predates the duty trim.
     - The ``crossings-*`` rows of ``signoff/pending``.
   * - R6-5
     - Codes are not tracked in lock: cooling 125 to -40 C at ff can lose lock. Standby
       droop at ff, 125 C, 1.71 V is 11.1 mV/ms, not 8.7.
     - Low
     - Datasheet states both.
     - ``benches/cp_droop_tt.sp`` at 1.71 V; cooling not run.
