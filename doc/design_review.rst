Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it. Ten faults came out
of that review (R1 to R10), and a second reading of the plan added four cases (S1 to
S4). The first loop, once built, was read again with its CI run, and ten more findings
(L1 to L10) changed the plan. Each row below gives the failing case, how much it mattered, the fix, and the test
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
       (tests/test_linear.py), and the model bench rows bandwidth_low,
       bandwidth_high and peaking over N at every corner.
   * - R2
     - Icp = N Iu with Kvco proportional to N fref makes the crossover grow as N.
     - Blocks bandwidth rows
     - First fixed with a binary band factor in the unit current. L10 replaced that
       fix: Icp = icode x Iu, and the crossover goes as N/(mu R).
     - Model bench rows bandwidth_low, bandwidth_high and peaking at every corner and
       N (see L10).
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
     - divider bench at every corner. Logic cases power_up (every N at tt, ss and ff),
       recount_at_vhigh and outside_every_band.
   * - R6
     - The lock window's replica had no band input, so its delay followed the corner.
     - Blocks the lock definition at ss
     - lock_window takes band[2:0] and uses a ring_stage replica with the ring's load.
     - lock_window bench: threshold_max_ps at 3.0 and 4.0 GHz in every band that
       reaches them, at every corner (row lock_window) and with wire loads doubled
       (project row lock_window_wire2x); tests/test_window_figures.py and
       tests/test_lock_window.py. The model's relock counts lock against the leaf's
       threshold measured at ff and 105 C.
   * - R7
     - A band that no finished search chose survives standby or a write of n.
     - Blocks relock and the error flag
     - band_valid, cleared by reset, writes and standby during a search.
     - Logic cases standby_mid_search and n_change_locked.
   * - R8
     - Standby holds the divider, so the sticky lost_lock set on every standby.
     - Blocks loss-of-lock
     - Standby clears lock and freezes the counters; lost_lock is armed only after
       lock is declared.
     - Logic cases standby_10us (lost_lock stays clear) and forced_band_locked
       (lost_lock sets after LOST_CYCLES misses, 16 since U2).
   * - R9
     - The leakage rule was 50 times looser than the droop it claimed, and wake
       released the divider before C2 had settled.
     - Costs margin; the model fault may not be caught
     - Droop at or under 1 mV in 10 us (100 pA per pF), the model bench reports the
       largest droop that relocks, wake closes hold with the pump off.
     - The model bench's relock at ff and 105 C from the measured standby currents,
       with the largest droop that still relocks; the planted model fault moved to
       the icode order (L3).
   * - R10
     - The worst of eight statistics from 30 seeds reads about 25% above the true
       3 sigma.
     - Blocks phase spacing and duty cycle
     - Random sigma budgets of 0.7 ps and 0.36%, ring and buffer devices from 16
       fins. At 16 fins the spacing read 3.57 ps at tt and 3.69 ps at ff, so both
       cells were doubled (see the failure notes).
     - tests/test_phase_figures.py (30 x 8 unit-sigma samples read a median of
       3.69 over 200 seeds) and tests/test_phases.py; the phases bench at tt, ss
       and ff with wire_scale 1 and 2 (rows phase_spacing, duty_cycle and their
       wire2x rows).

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
     - Logic cases long_standby_below, long_standby_at and long_standby_above: the
       wake presets to vmid only past the count.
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
       (4.7 GHz at ss and 105 C). Logic case recount_at_vhigh, and a check on every
       case that C1 is within 1 mV of its tap and of vctrl when pump_on rises.
   * - S4
     - Standby froze the lock counters at 16, so one good cycle after wake declared
       lock, and lost_lock stayed armed through a normal relock.
     - False lock and false loss of lock
     - Standby and every search start clear lock and both counters and disarm
       lost_lock; counting starts at the first PFD comparison with the pump enabled.
     - Logic cases wake_within_window (lock exactly 19 cycles after the release, two of
       them the in_window synchroniser's) and
       standby_10us; every case checks that lock follows exactly 16 comparisons.

Review of the first loop
------------------------

The netlists, benches, datasheet and clean-clone CI run of the first loop were read
against the plan, with single operating points of the off switches at ff and 105 C and
the project's own sampled reader recomputed from the landed parameters.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The clean-clone CI took 107 of its 120 minutes, and a rerun went past 120.
       Twelve ring runs of 9 to 24 minutes held every core before the loop bench
       started, and the planted fault reran a divider bench of 30 to 50 minutes a
       corner.
     - Blocks every landing
     - Loop rows first in the limits file. The ring bench measures the ring on a
       driven vreg mapped from the regulator's DC transfer and starts the ring only
       at the drawn wire load; with wire loads doubled it sweeps vlow and vhigh
       alone. The divider bench counts fewer, shorter runs, one segment a worker,
       with gear at 3 ps where trap stops at ff. The PFD and the overlap runs take
       2 ps steps. Transients held to 2 ps no longer set the tight charge tolerance,
       which had halved their step. Every ngspice run outside the loop bench runs at
       lower priority. Budgets per phase in the datasheet.
     - The clean-clone CI's wall time and each bench's minutes, in the datasheet.
   * - L2
     - The bias takes 20 to 50 ns to start and the pump's amplifier slews for some
       200 ns after its enable, so a standby that drops either cannot relock in
       300 ns.
     - Blocks relock
     - pump_on drives the PFD's enable, so the pump tri-states through its dummy
       branch with its amplifier biased. cp_en falls only when the PLL is disabled,
       and the regulator has its own enable (reg_en).
     - The model bench's wake run at ff and 105 C (relock row). The logic cases
       check that pump_on never rises before the bias and amplifier have started.
   * - L3
     - The hold switch's gate sits 0.42 V below its source in standby, so 176 off
       fins leak 1.2 to 1.7 nA at ff and 105 C whatever their flavour. A planted
       low-threshold switch cannot move relock.
     - A planted fault that cannot fail
     - The planted model fault wires the bias's icode bits in reverse order.
     - The icode fault, caught by bandwidth_low at every corner. The model bench
       measures the standby leakage all the same.
   * - L4
     - The ten-cycle transistor run at ss started 325 ps from lock, because the
       reference's placement did not count the divider's restart in ring periods.
     - Weakens lock_count and lock_correction
     - The reference is placed from the divider's restart counted in ring periods.
     - Project row loop_start (at most 60 ps) at every corner.
   * - L5
     - Noise on vreg and vctrl above the loop bandwidth reaches the output at the
       ring's full gain of 11 to 16 GHz/V.
     - Sets the split of the jitter budget
     - The jitter estimate carries the regulator, the filter resistor, the pump and
       the bias as sources beside the ring.
     - jitter bench at tt (row jitter) with each source's share printed and
       doc/phase_noise.png; tests/test_jitter_figures.py.
   * - L6
     - The divider's first edge after reset came 6 input cycles late at every N, so
       a wake started about 2 ns from lock and needed about 400 ns.
     - Blocks relock; the model's relock read short
     - The first div edge after reset comes N input cycles later. The model starts
       relock from the measured restart error.
     - Project row divider_restart at every corner. The model bench's relock starts
       from the restart error it measures.
   * - L7
     - Software that writes the whole register to enter or leave standby searched at
       every wake, and a search left running in standby raised error.
     - Breaks relock without a search; false error
     - Enable and standby in CTRL, n and band in CONFIG. A field counts as written
       only when its value changes. Standby aborts a search and wake restarts it.
     - Logic cases standby_whole_register, standby_mid_search and the power-up cases
       over every target in range.
   * - L8
     - The long-standby preset sat at 10 us, so one cycle more preset the filter 10
       to 13 mV from lock and relock took about 1.5 us.
     - Relock hangs on an off-by-one
     - The long-standby count is a SEARCH field in units of 16 cycles, whose default
       (3.67 ms) is the model bench's figure at ff and 105 C (see U5).
     - Logic cases long_standby_below, _at and _above. The model bench prints the
       largest droop that relocks and the count.
   * - L9
     - The rows needed 44 runs at up to 40 minutes, and the icode fault would rerun a
       model bench of 15 to 20 minutes at three corners.
     - Blocks every landing
     - The model bench measures only what each point's rows need, and no bench
       limits itself in seconds.
     - The clean-clone CI's wall time and each bench's minutes, in the datasheet.
   * - L10
     - The band factor in the unit current multiplied the process spread, since a
       fast corner picks a higher band. At ff and N = 14 the first loop read 11.0 MHz
       against the 12 MHz limit.
     - Leaves 8% of margin on bandwidth_high
     - Icp = icode x Iu with the unit current about 20% higher.
     - Model bench rows bandwidth_low, bandwidth_high and peaking at every corner and
       N.

Review of the ring, the window and the logic
--------------------------------------------

The tree at 7728ec3 was read with a clean-clone CI run of it (every built row met at
every corner), and the logic was driven through further scenarios on the project's own
cocotb harness and plant. Ten findings came out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The lock window's input loaded up and dn alone, so each true output lagged its
       complement by 3 to 8 ps, and the pfd, loop and model benches measured a PFD
       without that load.
     - Figures not of the top
     - A copy of the window's input (window_load) on upb and dnb in the top, and the
       window's load in every deck that holds the PFD.
     - pfd bench at every corner (pfd_overlap, and the skew of up against upb and of
       dn against dnb); loop bench (static_phase_error, model_agreement) and the
       model's overlap run with the loads; tests/test_pump_figures.py for the skew.
   * - T2
     - The lock_window bench drove up and dn from kit buffers with a fixed 150 ps
       reset pulse, twice the PFD's own at ff.
     - The window rows measured a condition the top never has
     - The bench drives the window from refbuf and the PFD, loaded as in the top,
       with ref and div at the skews of the sweep.
     - lock_window and lock_window_wire2x at every corner.
   * - T3
     - The narrowest in-lock window, 24 ps at tt and 20 ps at ss, let the loop's own
       jitter set lost_lock about every 0.5 s.
     - lost_lock false in service
     - The window widened (see the lock window's failure notes); the jitter bench
       measures the window at its own band and vreg and the interval between false
       lost_lock events from its own phase-error spectrum.
     - Project row false_lost_lock (at least 10 years at tt); tests/test_alarm_figures.py
       (uncorrelated samples give p^4, fully correlated give p, an intermediate case
       against direct integration); lock_window rows at every corner.
   * - T4
     - The phases bench ran band 5 at ff, where the search picks band 6 or 7.
     - A row figure not of the loop
     - One search rule (orcdqs/band_search.py) serves the phases and model benches.
     - phase_spacing and duty_cycle and their wire2x rows at every corner;
       tests/test_band_search.py and tests/test_phases.py.
   * - T5
     - Disable, then enable written with standby, then wake, started the pump with C1
       22.5 mV from vmid and relocked in 1144 ns.
     - Relock four times over its limit on a legal write sequence
     - A disable keeps the band and the held control; one count of held cycles decides
       the wake's preset, so every path to pump_on passes a settle of C1.
     - Logic cases disable_enable_standby_wake at tt (C1 within 1 mV of its held value
       when pump_on rises, relock within 300 ns), disable_enable and disable_long at
       tt. At ff and 105 C the same sequence after a disable of 16,000 cycles relocks
       in 796 ns from the wake, a datasheet figure that relock_ff asserts (see U1).
   * - T6
     - SEARCH.window = 0 ended in FAILED, and a window write during a search moved the
       band.
     - A legal write corrupts calibration
     - A search holds the length it started with; 0 is refused and window_refused
       sets.
     - Logic cases window_zero and window_write_mid_search.
   * - T7
     - STATUS band read 7 after reset where the table gave 0.
     - Register map wrong
     - The table gives 7, the slowest band, which the ring runs in after reset; the
       table's values live in orcdqs/rtl.py.
     - The reset test prints every field after reset beside the table's value and
       fails on a mismatch (row logic_bench).
   * - T8
     - in_window, clocked by up and dn, entered the reference domain with no
       synchroniser.
     - Metastability in lock and lost_lock
     - Two reference flops, their two cycles counted in the plant and in the model's
       relock; the SDC cuts the path into the first flop.
     - Every logic case with its outcome unchanged; model bench relock at ff and
       105 C; the flow's timing report (``make flow``) shows no path into the first
       flop.
   * - T9
     - The area estimate took C1, C2 and the regulator's capacitor as thin-oxide MOS.
     - Area understated
     - Each capacitor's kind from the kit's gate leakage at ff and 105 C against its
       node's budget; C1 and C2 are metal fingers.
     - ``make area`` (tools/moscap_leakage.py, then tools/area.py); tests/test_area.py.
   * - T10
     - Nothing read the regulator's margin, and the ring's incremental conductance is
       a heavier load than the resistor that stood in for it.
     - Regulator margin unknown
     - The ldo bench breaks the loop at the feedback gate and loads it with the ring's
       dI/dV at the lock vreg for 3 and 4 GHz.
     - Project row regulator_phase_margin (at least 45 degrees) at every corner, 0 and
       105 C; tests/test_regulator_figures.py.


Review of the DQS line, the noise budget and the CPU budget
-----------------------------------------------------------

The plan's run-time budget was read against the CPU time of the clean-clone CI run of
bd15d90 (603 core-minutes). Of that review's findings, the CPU budget (D2) and the
regulator's part of D1 are worked here; the DQS line itself is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - dqs_quarter_3sigma at 4 GHz, tap 2: each regulator's random offset was 5.3 to
       6.5 mV sigma (16-fin input pair, 32-fin mirror at 15 mV/sqrt(nfin)), so vreg_dqs
       against vreg alone would take 2.1 to 2.6 ps, and a bench that seeds only the
       line's devices would pass.
     - Row unmeetable, and a bench blind to it
     - The regulator's input pair and mirror are 256 fins each (sixteen times the
       pair), with the tail at sixteen times the bias to keep the pair's gm and the
       margin; the same change cut the regulator's jitter from 3.02 to 0.87 ps.
     - Project row regulator_offset (the ldo bench's 30 seeds on every transistor of
       the regulator, at every corner, 0 and 105 C: 1.77 to 1.84 mV in the clean-clone
       CI run of 3ba0214) and regulator_phase_margin after the resize. dqs_quarter_3sigma with both regulators seeded waits for the line.
   * - D2
     - The benches as listed needed far more than 180 core-minutes (loop about 75,
       ring, phases, model, power and jitter about 164 together at measured CPU), so CI
       would take three to five hours on a two-core machine.
     - CI cannot land on two cores
     - A share in core-minutes for every bench (architecture, Run time), the prescaler
       fault on a divider_switch bench of its own, pools bounded by the cores that
       signoff leaves a bench (orcdqs.spice.workers), and per-bench levers: the step
       each job needs, fewer kicks and measured periods, fewer bisection points. The
       phase buffer still holds every deck that carries it to about 2 ps (see the
       failure note on its middle node), so the ring, divider, lock_window and loop
       benches stay over their shares.
     - The CPU time that .ci/run prints (``/usr/bin/time`` around ``make check``), the
       datasheet's Run time with each bench's core-minutes from the final CI run, and
       bench_time on the pending list while any bench is over its share. The
       clean-clone CI run of 417f96b took 425.6 core-minutes on eight cores (603 in
       the run of bd15d90), of which the planted faults took 32.5 (about 100 before),
       so it would still take about 213 minutes on two cores.

Review of the repairs, the flow and the crossings
-------------------------------------------------

The tree at bd15d90 was read against the repairs T1 to T10 with a clean-clone CI run
beside it. Of its five findings, U1, U2 and U5 were worked first, and U3 (the
regulator's output capacitor) and U4 (the least bandwidth at ss and 0 C) with the
redesign of the control path for the random-jitter budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ff and 105 C C1 rises about 0.33 mV/us while the PLL is disabled. Lock,
       disable for 16,000 cycles, enable with standby, wait 2,500 cycles and wake
       started the pump with C1 21 mV high and relocked in 784 ns. The T5 case ran at
       tt with no rise while off, and the ff case only logged relock.
     - Relock over 300 ns on a legal sequence; review table claimed more than its
       tests
     - Relock after a disable and after standbys longer than 10 us is stated in the
       datasheet at ff and 105 C. Each cycle off counts 42 cycles of standby, the
       measured ratio of the rise while off to the held droop, in place of 64, so the
       wake presets only once the rise passes the preset's own error.
     - Logic case relock_ff (relock set at ff and 105 C, the plant's rise while
       disabled checked within 2% against the standby bench's 0.33 mV/us). For
       standbys of 10 us, 40 us, 100 us, 1 ms and one cycle past the long-standby
       count, for disables of 1, 4, 16, 64 and 100 us followed by an enable, and for a
       16,000-cycle disable followed by enable with standby and a wake after 2,500
       cycles, it asserts the preset or its absence, C1 at the release within 0.5 mV
       of the stated figure, and relock from the write and from the release no longer
       than the stated figures. The 10 us standby also asserts 300 ns, and the standby
       rows the wake's order (hold closed with the pump off, regulator, release, a
       preset only where stated). disable_below_limit and disable_above_limit assert
       no preset and C1 within 1 mV of its held value plus the rise at 21,863 cycles
       off, a preset to vmid at 21,864, and their stated relock. At tt, standby_10us,
       disable_enable (after the bias count) and disable_enable_standby_wake assert
       relock within 300 ns.
   * - U2
     - The jitter bench read 1.85e-6 years (about a minute) between false lost_lock
       events. The phase error's correlation falls about 0.1 a comparison (0.949,
       0.852, 0.757, 0.656), so four misses in a row are one excursion.
     - lost_lock false in service
     - LOST_CYCLES = 16, sized from the jitter bench's spectrum (correlation 0.034 at
       16 comparisons; 14 is the least count over ten years). The alarm estimator
       takes minimax exponential tilting so that runs of 16 resolve. A real loss is
       flagged 18 reference cycles after the first miss.
     - Project row false_lost_lock at tt; tests/test_alarm_figures.py (independent
       samples give p^16, correlation 1 gives p, runs of 16 against quadrature); logic
       case reference_step_lost (a reference 10% fast while locked sets lost_lock
       within 18 cycles of the first miss); tests/test_plant.py (a slipping loop reads
       a miss every cycle, as the window's flops hold it).
   * - U3
     - The ldo bench simulated CO as an ideal 40 pF, while the area counted a
       thin-oxide MOS capacitor sized from its capacitance at 0.463 V. At lock vreg
       sits at 0.376 to 0.41 V, where an NMOS capacitor with its gate on vreg loses
       much of its capacitance, and about 0.3 degrees of margin go with each picofarad.
     - A row figure not of the product
     - CO is drawn as 640,000 fins of pmos_slvt with drain, source and body on vreg
       and the gate on vss, inverted over the whole window (0.063 fF a fin at 0.40 V
       and tt, within 10% from 0.30 to 0.50 V), so every bench simulates the capacitor
       that the area counts. The area estimate counts such a transistor as MOS
       capacitance from its fins and its measured capacitance a fin.
     - Row regulator_phase_margin at every corner, 0 and 105 C, with the redesigned
       OTA (59.52 to 79.26 degrees in the clean-clone CI run of 3ba0214, least at ss
       and 0 C); once with wires doubled at ff and 0 C (``signoff sim ldo``, 68.81
       degrees before the mirror became pmos_lvt); tests/test_area.py for the count.
   * - U4
     - ss at 0 C read 3.987 MHz of least bandwidth at N = 16 in band 1, a band that a
       search at faster conditions within the rating can leave the loop in.
     - bandwidth_low missed at a legal condition
     - The loop gain raised with the noise redesign (pump mirror 11:6, R 2.40 kOhm) and
       centred between the least bandwidth, at ff and 0 C with R and C at 1.2, and the
       greatest, at ss with R and C at 0.8. The least sits 2.90 times under the
       greatest (4.06 and 11.76 MHz in ``make crossings``), so the ends keep 1.5% and
       2% rather than the 5% planned.
     - Project row bandwidth_low_cold at ss and 0 C over every N and every band the
       search can hold there (4.506 MHz in the clean-clone CI run of 3ba0214); the
       model bench reads bandwidth and peaking at its relock point too; ``make
       crossings`` at every crossing, every row met.
   * - U5
     - The lock window leaf carried four caps beside the generated wire caps on the
       same nets. LONG_STANDBY_DEFAULT (1,048,576 cycles) was older than the model
       bench's 986,000 cycles at 31.45 mV. The plant counted lock against T/8 (31 ps
       at N = 16) where the leaf measures 27 to 28 ps, under a comment that the leaf
       was not built.
     - Figures slightly off, stale values
     - The four caps removed. LONG_STANDBY_DEFAULT was then 985,888 cycles (3.94 ms),
       the model bench's 985,902 cycles at ff and 105 C with the caps removed, rounded
       down to a whole unit of 16, and is 918,304 cycles (3.67 ms) from the model
       bench's 918,313 with the redesigned control path. The plant takes the lock_window bench's thresholds
       by band, frequency and leading side, and the model bench's threshold at the
       relock point.
     - lock_window rows at every corner. tests/test_rtl.py holds the default within
       one unit of the model bench's figure and the register table's reset value to
       it. tests/test_logic_harness.py checks the plant's window against known answers
       and the project sets against the bench's figures. Every logic case counts lock
       against the measured window, and the long-standby cases (long_standby_below,
       _at and _above, and relock_ff's row past the count) against the new default.
