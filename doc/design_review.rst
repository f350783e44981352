Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it. Ten faults came out
of that review (R1 to R10), and a second reading of the plan added four cases (S1 to
S4). Each row below gives the failing case, how much it mattered, the fix, and the test
or run that covers it now. Rows whose covering part is not built yet say so, and the
part is on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Zero at fc/4 and third pole at 4 fc peak at 1.57 dB, and the closed-loop
       bandwidth is about 1.5 fc, so the planned crossover read 11 to 12 MHz.
     - Blocks peaking and bandwidth rows
     - Crossover near 4.5 MHz at N = 14, zero at fc/8, third pole at 5 fc, regulator
       pole above 100 MHz and carried by the model.
     - Known-answer test of the bandwidth and peaking reader
       (tests/test_linear.py). The bandwidth and peaking rows over N at every corner
       wait for the model bench (open).
   * - R2
     - Icp = N Iu with Kvco proportional to N fref makes the crossover grow as N.
     - Blocks bandwidth rows
     - The unit current carries a binary band factor in the ratio of the ring's band
       capacitors.
     - Ring bench prints Kvco/f at vmid for each band. Bias bench measures the band
       factor and the N scaling. The model bench over N and bands is open.
   * - R3
     - The kit flop's reset arc makes the PFD overlap 60 to 160 ps, so 5% pump
       mismatch fails the static phase error at ss.
     - Blocks static phase error at ss
     - Overlap held at or under 160 ps, pump mismatch at or under 1.5% over the
       control window.
     - pfd bench (row pfd_overlap) and cp bench at 0.30, 0.42 and 0.55 V (row
       cp_mismatch) at every corner; loop.phase_error_ps at every corner.
   * - R4
     - A preset to vmid leaves up to 6% frequency error, and a whole transistor
       settling run takes 40 to 120 minutes a corner.
     - Blocks the loop rows and the CI time
     - C1 and C2 preset to the lock vctrl of the ring and regulator fitted in the same
       run, the model started from the run's own start error, a settling run that lasts
       until the model has settled to 1 ps, and the two-run form.
     - loop bench at every corner; the timed 60 ns transistor segment and the whole
       transistor loop at tt (make lock-transient), both in the datasheet.
   * - R5
     - The search counted every band at vmid, so the divider saw up to 6.3 GHz;
       error was raised for targets an end band still reaches.
     - Blocks range and the divider
     - Upward search stopping at the first band that reaches the count; error only
       after an end band recounted at vlow or vhigh still misses.
     - divider bench at 1.8, 4.8, 6.6 and 7.2 GHz at every corner. The logic's search
       cases are open.
   * - R6
     - The lock window's replica had no band input, so its delay followed the corner.
     - Blocks the lock definition at ss
     - lock_window takes band[2:0] and uses a ring_stage replica with the ring's load.
     - Open: lock_window is not built.
   * - R7
     - A band that no finished search chose survives standby or a write of n.
     - Blocks relock and the error flag
     - band_valid, cleared by reset, writes and standby during a search.
     - Open: the logic is not built.
   * - R8
     - Standby holds the divider, so the sticky lost_lock set on every standby.
     - Blocks loss-of-lock
     - Standby clears lock and freezes the counters; lost_lock is armed only after
       lock is declared.
     - Open: the logic is not built.
   * - R9
     - The leakage rule was 50 times looser than the droop it claimed, and wake
       released the divider before C2 had settled.
     - Costs margin; the model fault may not be caught
     - Droop at or under 1 mV in 10 us (100 pA per pF), the model bench reports the
       largest droop that relocks, wake closes hold with the pump off.
     - The bias bench measures the hold switch's leakage. The model bench and its
       fault are open.
   * - R10
     - The worst of eight statistics from 30 seeds reads about 25% above the true
       3 sigma.
     - Blocks phase spacing and duty cycle
     - Random sigma budgets of 0.7 ps and 0.36%, ring and buffer devices from 16
       fins.
     - Open: the phases bench and its unit test are not built.

Second reading
--------------

A second reading of the plan, also by hand, gave four more cases. Each was checked
against what is built here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a standby much longer than 10 us at ff and 105 C, the held control can
       drift to a rail, so the ring wakes several GHz fast, the divider drops edges and
       the loop never relocks, while band_valid keeps any search from rescuing it.
     - Blocks relock after a long standby
     - The logic counts reference cycles in standby, and past the time that the droop
       budget covers it presets vctrl to vmid on wake, keeping the band, before the
       divider is released.
     - Open: the logic is not built. The case is on the pending list.
   * - S2
     - Standby grounds vreg, so all eight ring nodes rise together on wake and the
       ring can latch with outp equal to outn in every stage; no row required a start
       from vreg = 0.
     - Blocks every row after wake at a weak corner
     - The first stage has a start input that holds its outputs apart until vreg is
       up (tied to en in the oscillator); the other stages carry the same devices,
       held off, so the load stays equal.
     - ring bench, start from a gated supply with no initial conditions at every
       corner (row ring_start).
   * - S3
     - The end-band recount at vhigh runs the ring near 5.9 GHz at ss, above the
       divider bench's 4.8 GHz, and the search released preset without returning to
       vmid.
     - Can reject a reachable target
     - Run the divider up to the fastest band at vhigh, and return preset to vmid
       before the pump is enabled.
     - divider bench up to 7.2 GHz at every corner (ratio_errors_fast, fmax_ghz),
       above the fastest band at vhigh whenever that band is still below 4 GHz at vmid
       (4.7 GHz at ss and 105 C). The search's return to vmid is open with the logic.
   * - S4
     - Standby froze the lock counters at 16, so one good cycle after wake declared
       lock, and lost_lock stayed armed through a normal relock.
     - False lock and false loss of lock
     - Standby and every search start clear lock and both counters and disarm
       lost_lock; counting starts at the first PFD comparison with the pump enabled.
     - Open: the logic is not built. The case is on the pending list.
