Design failures
===============

Each note gives what failed, why, and what was changed.

Kit cells stop long transients
------------------------------
The settling run stopped with "timestep too small" at the first PFD reset, on a node
inside the kit buffer that drives the reference. The kit's cell netlists carry
attofarad parasitics behind few-ohm resistors, and ngspice's default charge tolerance
(10 fC) let the step grow far beyond those nodes' time constants, so trapezoidal
integration rang on them until Newton failed. The settling run, whose step grows to
20 ps, sets ``chgtol=1e-17``; a flop alone ran clean at 50 ps steps with it, and failed
without it. Transients held to a 2 ps step no longer set it (see "The tight charge
tolerance halved the transistor runs' step").

Behavioural divider edges outrun the step
-----------------------------------------
With a 200 ps maximum step the behavioural divider's output, a tanh of the
accumulated phase, jumped rail to rail inside one step and the PFD's flops failed to
converge. A time-dependent source gives ngspice no breakpoints, so the settling run
held its step to 20 ps, which resolves the 30 ps edge. The settling run now takes 80 ps,
50 steps a reference period: its step control follows the edges, and against 20 ps at
tt (``signoff sim loop``, schematic) no cycle's phase error moved by more than 0.27 ps,
the mean of the last ten cycles went from -0.692 to -0.650 ps, and the run took 40%
fewer time points. The settling run alone (``signoff sim lock_short``) locked at 80 ps at
ss (-1.25 ps) and ff (-0.20 ps) as well.

The TSPC divider has no operating point
---------------------------------------
Every deck that holds the divider failed its operating point, since the dynamic
nodes of the TSPC flops have no DC solution. Those decks now start from zero with the
supply ramped in 0.3 ns (``uic``), as at power-up, hold the divider in reset while the
bias, regulator and ring come up, and preset the filter with ``.ic``.

Stale fits gave the settling run a frequency error
--------------------------------------------------
A trial settling run started 0.8% off frequency and swung to -390 ps before it
recovered, because its ring fit came from an earlier regulator. The preset is now
taken from the same fitted curve that the deck's behavioural ring uses, measured in
the same run.

A transient read as a lasting frequency error
---------------------------------------------
The settling run preset vreg to the vctrl value, 4 mV below the regulator's own output,
so the ring ran 0.2% fast for the first nanoseconds. The model was started with that
frequency error and held it for the whole run, and read 46% against the run at tt.
The deck now presets vreg to the fitted curve's lock point and the model starts with
no frequency error, which is how both really start.

Pump switching charge left out of the model
-------------------------------------------
The settling runs settle to about -7 ps, which the model, with only the pump's DC
currents and the reset overlap, could not give. The loop bench now measures the charge
that one comparison puts on vctrl when ref and div arrive together (PFD, pump and bias
as transistors, vctrl held at vmid), takes the pump current times the residual phase
error off it, and gives the model the rest as a charge at each reset.

The transistor run started before the bias had
-----------------------------------------------
In the ten-cycle transistor run every comparison took about 0.3 mV off vctrl although
the divider lagged, so the phase error grew from 7 to 103 ps over the ten cycles and the
pump's first kick had the wrong sign (correction_ok = 0 at every corner). The run
powered everything up from zero 7.7 ns before the first comparison, but the bias's
start-up takes 20 to 50 ns and the pump's replica amplifier then slews its 2 pF
compensation for some 200 ns after enable (iref still at 0.07 V and vbp at vdd at the
first comparison, against 0.30 V and 0.55 V in lock). The transistor run now starts
the bias, pump and regulator at their operating point in lock, taken from a DC run of
those blocks at the preset, and only the ring, divider and PFD from zero. The same
settling times bear on relock after standby, which the model bench is to judge.

CI ran out of time
------------------
The whole sign-off run did not finish in CI's two hours. The divider bench simulated
seven runs of 50 to 75 ns each with every bit driven by a kit buffer, and the planted
fault runs that bench again after the rest; the loop bench ran its block measurements
one after another, timed its settling run by six of the model's slowest time constants
(376 cycles at tt) and ran the transistor probe and the transistor run after the
settling run. The divider bench now drives the code bits and reset through 1 kOhm,
changes N every second reload and counts every N at 1.8 GHz in one ladder; the loop
bench finds the band by bisection, runs its measurements three at a time, ends the
settling run when the model has settled to 1 ps (200 cycles at tt), and runs the
transistor runs beside the settling run.

Pump sources out of reach at ss
-------------------------------
The replica op-amp first drove 12-fin lvt sources, and at ss with vctrl at 0.55 V it
could not pull their gates low enough, which left 26% mismatch. The sources are now
large slvt devices in weak inversion, with the op-amp's loads at the same current
density, which gives 0.03%. A symmetrical OTA tried on the way had 12 to 20 mV of
offset (1 to 2% mismatch) and was dropped.

Pump charge at zero phase error
-------------------------------
Slow switch edges gave a net charge equal to about +5 ps at ss and 0.30 V. Switches of
12 PMOS and 8 NMOS fins bring it to +1.9 ps.

PFD output skew
---------------
A 2-fin pass gate on the true side made up lead upb by 4.7 ps. A 1-fin pass gate brings
each complementary pair within 2.4 ps. An inverter pair added to the reset path gave
169 ps of overlap at ss, over the 160 ps budget, so no delay was added: the two NOR
gates and the flop's reset arc give 105 ps at tt and 148 ps at ss.

Bias mirror and switches
------------------------
A plain PMOS output mirror gave 1.4 to 2.2% band-factor error as iref moved with the
current. Switches that double as cascodes at vcas, with a wide-swing reference, bring
it to 0.06 to 0.38%. Low-threshold icode and band switches leaked about 50 nA at ss and
105 C; rvt switches, two in series, replaced them. The lvt core ran out of headroom at
slow and hot with R x 0.8, so the core is slvt with 16 PMOS fins; it is still limited
there (I0 of 0.79 uA and 2.7% band error at ss, 105 C, R x 0.8). The start-up inverter's
output flipped within one step at ff, which a 20 fF capacitor on that node cured.

Hold switch resistance
----------------------
The hold switch reached 2.9% of R at ss and 0 C, and 4.1% with R x 0.8. At 176 slvt NMOS
and 280 sram PMOS fins it stays at or under 2.7%.

DC sweeps of stacked devices
----------------------------
DC sweeps through ASAP7 series stacks converged to nonsense (-8.7 kV on an internal
node). The benches take one operating point a value, or a transient, instead.

Ring bench supply read high
---------------------------
The ring bench averaged the supply current over a window that was not a whole number
of periods, so supply_ma read 1.4% high at tt. It is now averaged over whole periods.

Periods read too soon after a band change
-----------------------------------------
A period that starts within half a period of a change from band 3 to band 4 (all three
bits flip) is up to 0.4% off the settled one, and the old wait of 0.3 of a period could
fall there. The bench now waits 0.6 of a period.

Regulator operating points with alter
-------------------------------------
Changing vctrl and the load with ``alter`` and taking ``op`` again in one deck, at the
default reltol, left vreg 0.7 mV off at 0.55 V and 0.3 mA. The ring bench now gives each
point its own regulator and sets reltol=1e-6. The loop bench's regulator map
(``blocks.regulator_output``) still uses the old form.

Logic bench read outputs a cycle early
--------------------------------------
The logic's outputs follow its state by one flop, so the first search-order and
n-change checks read the old band. The checks now read the band a cycle later, and the
n-change case waits for lock to fall before it waits for the new lock.

lost_lock set again while unlocked
----------------------------------
After a written one cleared lost_lock during a lasting loss of lock, it set again,
because it was armed by a flag that only a new lock cleared. It is now armed by lock
itself, and lock falls on the same edge that sets it.

A wake fault the bench could not see
------------------------------------
A release cycle that has no comparison was counted toward lock, and no case caught it,
because every wake started outside the window. The case wake_within_window starts a
wake inside the window and checks that lock comes exactly 17 cycles after the release.

The plant lost the pump's charge before the first edge
------------------------------------------------------
Started from a negative phase error, the logic bench's plant dropped the down current
that flows before the cycle's first edge. It now integrates that span, and it matches
the sampled loop model to under 1 fs over 120 cycles.

Divider restart came six cycles late
------------------------------------
The first div edge after reset came 6 input cycles after reset fell at every N: the
prescaler parked with its output low, and the counters loaded P and S at the first
counter edge, two input cycles after the release. The prescaler's reset now goes
through a NOR in its second flop and parks it just after a counter edge with its output
high, and the first load after reset puts P - 2 and max(S - 2, 0) in the counters, so
the first div edge comes N input cycles after the release.

The divider's time step cannot grow
-----------------------------------
To shorten the divider bench we tried steps above 3 ps at 4.8 GHz. They ended in
"timestep too small" near a clock edge (4 ps in three of four trial runs, 5 to 10 ps in
all), with trap or gear, KLU or the default solver, at any tolerance, and with the kit
buffers removed. Sine clocks avoided the breakpoints but stopped at a change of the code
bits. The step stays at 3 ps, and the bench was shortened by counting fewer, better
chosen periods instead.

Pump operating point at ff
--------------------------
At ff the bias and pump found no operating point at N = 16 with the sink on at 0.30 V
(at 105 C), and at 0 C not even the first one. The pump decks now sweep vctrl in a DC
run and give every node 1 TOhm to ground.

Regulator transfer at ff and 0 C
--------------------------------
Eight regulators under clamped constant-current loads, solved one operating point at a
time, failed one by one at ff and 0 C. The model bench now takes the regulator's
transfer from a DC sweep of vctrl under a load that falls to zero with vreg.

A transient read as stopped short
---------------------------------
The model bench's tuning deck wrote its stop time to six digits, so the check that the
transient reached its end failed on a rounding. The stop time is now written to 1 fs.

The wake run was too slow
-------------------------
One wake run that released the divider after the RTL's 24 ns start count cost about
32 s a nanosecond, some 16 minutes. The model bench now runs 7 ns of the regulator and
ring waking, then a 4.6 ns restart run that drives the divider on the ring's edges
carried forward to the release. The restart error agreed with the long run within
3 ps (49.7 against 52.9 ps).

Transistor run started 325 ps from lock at ss
---------------------------------------------
The ten-cycle transistor run released the divider at a fixed time while the moved
preset shifted the ring's edges, so the divider started counting from another ring edge
than in the probe run. The release now moves with the ring's edges, the restart is
counted in ring periods in the probe run (14 at N = 14), and the reference path is
measured there with one reference pulse while pump_on holds the PFD. The start lands
30.7 ps from lock at tt and 31.3 ps at ss against a 30 ps aim.

Pump and settling operating points at ff
----------------------------------------
With the band branches gone from the bias, the pump's sinking state had no operating
point with KLU at ff, either fresh or from the sourcing state; a 1 TOhm shunt on every
node gives it one. The settling run's operating point also failed with KLU at ff while
the default solver finds it, so that run is retried once with the default solver.

Ring bench regulator point at ss and 0 C
----------------------------------------
In the clean-clone CI run the ring bench at ss and 0 C (wire loads as drawn) stopped in
its regulator check: the ring's load, a power law in vreg, was evaluated at a Newton
trial point of -4e138 V and the power overflowed. The load now holds vreg within 0 to
1 V inside the power. Rerun at ss and 0 C (``signoff sim ... ring --corner ss --at
temp=0``) it met every ring row at both wire scales, and the doubled-wire figures came
out the same as in the CI run.

The retried settling run was read under the wrong name
------------------------------------------------------
In the clean-clone CI run the loop bench at ff retried its settling run with the sparse
solver, and that run reached its end, but its deck still wrote settle.txt while the
bench read settle_sparse.txt, so the bench gave no figure at ff. The retried deck now
writes settle_sparse.txt, and the bench fails if it cannot rename it.

CI over its time
----------------
The clean-clone CI run took over 134 minutes against the 120-minute limit, with other
runs beside it for part of the time. The rows took 88 minutes: the loop bench took 76 to
82 minutes a corner with the load at 14 to 19 on eight cores, and the divider bench 38
to 47 minutes, most at ff, where its 4.8 GHz runs need a 1.5 ps step. The planted
prescaler fault reruns that bench at every corner after the rows. The divider bench and
the loop bench's block measurements must be cut before anything is added.

Gate tunnelling stops the step
------------------------------
The landing CI run was stopped at its 120 minutes, and the divider bench at ff, with
its 1.5 ps step, was the largest single part of it. A single nmos_slvt of 16 fins
driven through 1 kOhm from a pulse stopped with "timestep too small" at its gate at a
10 ps step, and ran at that step with the cards' gate tunnelling current turned off
(igcmod = 0, in a copy of the cards used for that test alone), with 1 fF on its gate,
with 12 fins or fewer, or with gear integration. A gate reached through a resistance
carries that current on a node of almost no charge, and in the divider bench at ff the
runs stopped at 3 ps on the gate behind the clock buffer's extracted input. Driving the
pins straight from the sources let ff run at 3 ps, but the benches must drive clocks
and data through a real source impedance, so the drivers stay, and a run that stops at
3 ps is repeated at 3 ps with gear integration before it falls back to 1.5 ps. Inside
the phase buffer and the ring the steps still stop above 3 ps (at 5 ps and at 4 ps),
with either method, so those steps stay.

Flow slack by corner
--------------------
The flow's OpenROAD has scenes in place of corners, so report_worst_slack -corner and
sta::corners do not exist there. The flow's final-report hook (flow/corner_slack.tcl)
takes each scene's worst setup and hold slack with sta::find_scene and
sta::worst_slack_scene.

Gray bit merged in synthesis
----------------------------
Synthesis merged the top bit of the divider-domain Gray count with the top bit of the
binary count, so a crossing constraint that named the Gray registers lost one bit. The
constraint now names the ref_clk synchroniser and the div clock.

Density does not starve the router
----------------------------------
The planted flow fault was to raise the placement density until the router ran short
of tracks. On this block the flow routed with no violation at 80% utilisation and 0.99
density, using 10 to 15% of the global routing tracks, and above about 83% global
placement refused the design (GPL-0301). A patch that fails placement tests another
path of the bench, so it was not kept. The planted fault now also holds signal and clock
routing to M2 and M3 at 80% utilisation and 0.95 density. In an earlier run of the
patched copy (signoff sim flow), the global router stopped on congestion (GRT-0116) and
the bench read 7 routing violations from its report.

The router's stop was not a figure
----------------------------------
In the clean-clone CI run of 03a1660, the global router fitted the wires and the detailed
router stopped on two nets it found no path for (DRT-0255; div, whose pin sits on M5
above the M3 cap), so the flow bench exited with an error and gave no routing figure,
and signoff counted the planted fault as not caught (clean-clone CI run of 03a1660). A
stop in routing is the routing figure: the bench now prints the global router's
congested places or the nets that the detailed router names in its log as
route_violations, and prints no slack or power, so those rows fail as unmeasured. Routing
held to M2 and M3 with the pins moved to M2 and M3 routed on with 40 violations after 8
minutes of detailed routing, too slow for a fault, so the pins stay where the kit puts
them.

CI still over its budget
------------------------
After the divider's gear retry at ff, its runs one segment a worker, 2 ps steps in the
PFD bench and the overlap runs, no start test at doubled wire loads, and ngspice at lower
priority outside the loop bench, the clean-clone CI took 111 minutes (rows 77, faults
33) against a 90-minute budget and the 120-minute limit. The ten-cycle transistor run at
ff took 45 minutes with a core of its own, and the prescaler fault at ff ran alone at
the end. Further cuts must come from the divider bench's work at every corner.

The tight charge tolerance halved the transistor runs' step
-----------------------------------------------------------
Every deck built by the shared deck head set ``chgtol=1e-17``, which the settling run
needs for its 20 ps steps. In the decks held to a 2 ps step it only made the step control
cut the step: over the first 8 ns of the ten-cycle transistor run (rusage, one ngspice
each) it took 6568 timepoints with 1268 rejected at tt and 7686 with 1712 at ff, against
4034 with 1 rejected at the default tolerance, for about 1.5 times the run time. The clk0
edges of the two runs lay within 0.34 ps of each other and the ring's period within
0.004% (tt and ff). The decks held to a 2 ps step now set only KLU. The first try
dropped the tolerance from every deck, and at ff the operating point of the bias, pump
and regulator then failed: it falls back on ngspice's transient op, whose steps need
the tight tolerance. The settling run and the operating-point, DC and AC decks keep it.
In a loop bench run alone at tt and ss after the change the transistor
run took 16.5 minutes for 47.2 ns, against 23 before on an idle machine, and every loop
row kept its figure within 0.3 percentage points of model error and 0.5 ps of phase
error. The band-0 frequency at vmid of the model bench moved by 0.025%, which moved the
relock run's restart error, a phase extrapolated over 24 ns of the wake, from 52 to 59 ps
at ff and 105 C.


The operating point at ff hung on a vctrl 2 uV off
--------------------------------------------------
The transistor run starts the bias, pump and regulator from an operating point with
the ring as a current load on vreg, the fitted current held at its value at the lowest
measured vreg below it. At ff, once the ring's points were measured with the new step
control, the lock vctrl moved by 2 uV and that operating point failed: gmin stepping,
source stepping and ngspice's transient op all gave up, the last on the bias's vbn, with
or without the tight charge tolerance. From its start at 0 V the held load draws a
third of a milliampere out of vreg. The operating point now takes the same current
scaled by vreg over the held vreg, equal inside the measured points and falling to zero
with vreg below them, and the deck that failed converges with it to the same vreg
(0.4203 V). The settling run keeps the held form, since it starts from its .ic.

Planted faults still over their budget
--------------------------------------
With the transistor runs at their natural step and the doubled-wire ring runs halved,
the clean-clone CI of 1545652 took 73 minutes (rows 50, faults 21) and that of b6cd141
70 minutes (rows 48, faults 22), inside the 90-minute budget, but the faults stayed over their 15 minutes and the divider bench over its 10
minutes a corner. The divider bench is 61 CPU-minutes of ngspice a corner (at tt alone),
its planted fault runs it at every corner two at a time, and its divider_periods row
asks for at least 100 periods at a step that cannot pass 3 ps. Larger steps were tried
once more on 10 ns of one divider run at tt. With 0.2 or 1 fF added on the clock
driver's input gate the run still stopped there at 6 ps; two hand-built inverters
between the source and the driver moved the stop to the first inverter's output at 4 and
6 ps, and an RC of 500 Ohm and 2 fF before them moved it to the driver's input at 6 ps.
The tight charge tolerance let 6 ps run, but its step control cut the step to 1.3 ps on
average, for more time than 3 ps without it.


Phase spacing at 16 fins
------------------------
The phases bench (30 seeds of threshold offsets, 15 mV over the root of the fin count)
read 3.57 ps of spacing error at tt and 3.69 ps at ff against the 3.0 ps limit, with
4.0 GHz in band 1 and band 5; ss met at 2.65 ps and the duty cycle met at every corner
(1.82 to 1.95%). The random spacing sigma was 0.74 to 1.14 ps a phase against the
0.7 ps that the budget allows. Runs with offsets on one cell alone split the variance
about two thirds to the ring stages (2.74 ps) and one third to the phase buffers
(2.26 ps), so neither cell alone could bring the row in. Every device and capacitor of
ring_stage and phase_buffer was doubled, which keeps each node's time constant and so
the band plan, and halves the offset variance. At tt the row then read 2.57 ps and the
duty 1.21%, and range_high at ss and 105 C moved from 4.663 to 4.667 GHz. The ring now
draws twice the current, which the power row can afford (0.98 mW in all at 16 fins).
The stretch figure of 1.5 ps would need about eight times the area and is left unmet.

Runs at ff stopped with the doubled ring
----------------------------------------
With the ring and phase buffers doubled and the lock window in the top, five kinds of
run stopped at ff that had run before, each with a timestep too small:

- the 4 ns runs of one band on a forced vreg that the band search uses, at ff and 0 C
  (band 6 at 1.38 ns and band 4 at 0.61 ns, at a ring node as the ring started);
- the ring bench's probe at ff and 0 C, at a kit buffer's node at 0.18 ns;
- the ring bench's start test at ff and 0 C, whose operating point of the gated ring
  failed through gmin and source stepping;
- the loop bench's ten-cycle transistor run at ff, at a kit buffer's node at 3.5 ns;
- the model bench's tuning run at ff, at a kit buffer's node at 1.95 ns.

1 TOhm from every node to ground cured the first band but not the second, and abstol
1e-10, gear integration and KLU cured neither. The settling run's charge tolerance
(chgtol 1e-17) cured each transient, and a 1.5 ps step cured the transistor run's first
6 ns. Every run that holds the ring (the band runs, the ring bench, the model's tuning
and wake runs and the transistor run) now takes the tight tolerance, at about 1.5 times
the time. The start test's operating point needed the
shunt at 1 GOhm, under 1 nA a node.

The lock window's flop nets carried their wire twice
----------------------------------------------------
xschem stops with "undriven node" on a net that reaches a drawn kit flop from the code
block alone, so up_early, up_late, dn_early and dn_late each carried their 0.15 fF wire
as a drawn capacitor. The leaf netlister adds its own 0.15 fF wire load to every
internal net, those four included, so each net carried 0.30 fF (0.60 fF with wires
doubled). The drawn capacitors are gone, and each net carries a noconn mark, which
satisfies xschem's check and puts only a comment in the netlist. Both taps lost the same
capacitance, but the late tap's INVx1 pair gains more from it than the early tap's INVx2
pair, so the window narrows by 0 to 1.1 ps (lock_window bench, ``signoff sim``,
schematic, wire load 1): widest and narrowest 38 and 26 ps before, 38 and 25 ps after at
tt, 36 and 23 ps before, 35 and 23 ps after at ss, 40 and 27 ps at ff after as in the CI
run of 909d1ea. At the relock point the window reads 31.0 ps and relock stays at 128 ns.

A late flop decision read mid-swing
-----------------------------------
With the capacitors gone, the lock_window bench stopped at ss on band 1 at 3 GHz: a
comparison at 35 ps left in_window at 0.085 V when it was read, 0.5 ns after the
comparison's start. The error sat on the flop's setup edge, and the flop resolved late,
so in_window fell 0.49 ns after the start against 0.38 to 0.42 ns elsewhere at ss. The
next comparison moves in_window no sooner than 0.26 ns after its own start (ff at
105 C), so the bench now reads in_window 0.6 ns after each comparison's start, and the
ss run resolves every point.

The lock window is the stage delay less the flop's setup
--------------------------------------------------------
The window came out at 0.64 to 0.94 of T/8, since a kit flop needs its setup before
the late tap clocks it. A kit BUFx2 on each late tap to cancel it carried the window
past T/8 + 4 ps at tt and too close to 50 ps at ss, so it was left out. The window then
reached 20 ps at ss and 4 GHz, the bottom of the 20 to 60 ps search, and the search now
starts at 10 ps so that a narrower window is read rather than refused. The kit flop's
decision also moves with the state it holds (at tt, 28 ps read in after an in-window
comparison and out after an outside one), so the bench alternates signs with a zero
error first, and the deciding flop is always set, as in lock.

A 0 V source in a block's supply held the transistor run
--------------------------------------------------------
The power bench first sensed each block's supply through a 0 V source. Under the
transistor run's uic start ngspice did not reach 20 ps in two minutes, against about
4 s without the sources, with or without initial conditions on the branch nodes. Each
branch is sensed through 1 mOhm instead, at the plain deck's speed.

CI ran out of time with the doubled ring
----------------------------------------
The clean-clone CI run of the doubled ring, with the phases, lock_window, power and
jitter benches added, could not end within 120 minutes and was stopped. After 104
minutes its rows had not finished: the loop bench took 59, 67 and 97 minutes at ss, tt
and ff (the ten-cycle transistor runs 46, 52 and 75, at the tight charge tolerance with every core
busy), the lock_window runs, which sweep the bands on ring.py's runs at the tight
tolerance, had not finished one corner, and the divider had only just started. The tight
tolerance is a cure for nodes inside the bench's own kit buffers at ff; a cheaper one,
and the lock_window bench's sweeps at the phases bench's 1 ps step without it, are the
next step.

The ring bench's runs slowed by their own control buffers
---------------------------------------------------------
The tight charge tolerance (chgtol 1e-17) that cured the ring's runs at ff costs about
twice the time of a looser one, and it was a cure for nodes that are not the ring's:
run alone at ff and 0 C without it, the ring bench's probe stopped at 1.07 ns at the
input node of the kit buffer that drives en (xen.n_m0_g), a buffer whose input is a
constant. The ring bench's decks (probe, band sweeps, start test; the lock window's
tuning uses the same decks) now drive en and the band bits from ideal sources, which
is what a static logic level or a band change between windows is at the ring's pins.
Without those buffers the runs on a driven vreg still stopped at ff and 0 C at the
default tolerance (1e-14, a ring node at 0.12 ns) and at 1e-15 (a band sweep at a ring
node, the start test at vctrl); at 1e-16 the probe ran in 27 s against 49 s at 1e-17
with its periods within 0.08%, and a band sweep in 44 s against 72 s (single runs of
the decks, machine partly loaded). The start test stopped at vctrl at 1e-16 too, so it
keeps 1e-17 with the ideal en source. The phases and jitter benches, the loop's
transistor run and the model's tuning runs keep their buffers and their tolerances as they were.

The lock window loaded the PFD's true outputs alone
---------------------------------------------------
The lock window's 8-fin input inverters, and the ring stages behind them, hung on up
and dn in the analog top, while upb and dnb kept the pump's switches alone. Each true
output then lagged its complement by 2.8 to 7.6 ps (pfd bench at tt, ss and ff, from a
copy of the bench with the top's loads), and the pfd, loop and model benches had
measured a PFD without that load. The top now hangs a copy of the window's input
(``window_load``) on upb and dnb, and every deck that holds the PFD carries the same
loads. Every pair then lies within 3.0 ps with the pass gate unchanged. The copy's ring
stages find no operating point on a standing vreg, so the overlap run ramps vreg, and
the settling run, which starts from an operating point, carries the input inverters
alone.

The phases bench ran a band the loop does not use
-------------------------------------------------
The phases bench chose the band nearest 4 GHz on a driven 0.42 V, but the search holds
vctrl at the bias's own vmid tap (0.441 V at ff), and the regulator puts vreg a few
millivolts above it. At ff the bench ran band 5 while the loop runs band 6 or 7. The
bench now reads the taps and the regulator's output at each tap and applies the
logic's search rule, through one function that it shares with the model bench.

A false lost_lock in normal operation
-------------------------------------
The in-lock window was one replica stage delay less the flop's setup, 24 ps at tt in
band 1 at 4 GHz. The loop's 4.65 ps rms of jitter at the PFD, with adjacent comparisons
correlated at 0.95, gave four misses in a row about every 0.56 s (jitter bench at tt),
so lost_lock would have set in service. At this jitter about 36.5 ps is needed on the
narrower side for ten years between false events. Four widened windows were tried (see
"Widening the lock window"), and the one kept reads 27 ps at that point, so the project
row false_lost_lock stays open.

A disable skipped the settle of C1
----------------------------------
A disable kept band_valid, but the bias state preset C1 toward vmid for only 100
cycles before an enable written together with standby parked it. A wake then started
the pump with C1 22.5 mV from vmid and relocked in 1144 ns (logic bench, plant at tt).
The bias state now presets only ahead of a search, a kept band keeps C1 at its held
value, and one count of held cycles, running while off, in bias and in standby, decides
whether the wake presets to vmid.

A window write during a search moved the band
---------------------------------------------
The search read SEARCH.window live, so a write from 64 to 128 in the middle of a window
compared a 64-cycle count against 128 and ended one band low. Each search now takes
its length when it starts, and a length of 0, which cannot calibrate, is refused with a
status bit, as a write of n outside 12 to 16 is.

The filter's capacitors leak too much to be MOS
-----------------------------------------------
The area estimate took every capacitor of 1 pF or more as a thin-oxide MOS capacitor.
Every flavour of the kit's cards has the same 0.75 nm oxide, and the least leaking
device (nmos_sram) leaks 1.13 nA per pF at vmid at ff and 105 C
(``tools/moscap_leakage.py``), eleven times the 100 pA per pF of the held-control
budget. C1 and C2 are therefore metal fingers, and the estimate went from 0.0123 to
0.041 mm2. The area tool reads each capacitor's measured gate current against its
node's budget.

The lock window on vreg in the regulator's AC deck
--------------------------------------------------
The regulator's loop-gain deck first carried the lock window on vreg, as the top does.
Its replica stages and kit flops at rest found no operating point (gmin and source
stepping failed, and the transient operating point stopped on a too-small step, with or
without a 1 GOhm shunt on every node). A transient of the window alone on a driven vreg
at ff and 105 C draws 12 uA and about 10 uS near 0.45 V, under 1% of the ring's 3 to
6 mS, so the deck leaves the window out and says so.

The power and divider benches over their ten minutes
----------------------------------------------------
The power bench took 39 minutes at tt in the clean-clone run of 7728ec3, with a band
search of its own and a 15 ns transistor run at the tight charge tolerance. It now
takes its lock state from the loop bench's own code, releases the divider at 2 ns and
runs at chgtol 1e-16 (the deck stopped at 0.10 ns on the en driver's input at the
default tolerance, and a 3 ps step stopped at 2.9 ns; at 1e-16 it ran in 8041
timepoints against 12203, with the supply within 0.07%). It took 12.6 minutes at tt
with the machine loaded (13.8 CPU-minutes), still over the budget: its search, probe
and 14.4 ns transistor run follow one another at about 0.45 CPU-minutes a nanosecond.
The divider bench spends 87% of its time loading the matrix at 3.5 iterations a
timepoint, and looser reltol and vntol left the iterations within 3%. On two workers
with exactly 100 periods it took 11.0, 10.0 and 16.6 minutes at tt, ss and ff (21, 19
and 30 CPU-minutes); at ff a 3 ps trapezoidal run stopped at 43 ns and its retry with
gear took 8 minutes. A cheaper fallback at ff is still to be found.

Widening the lock window
------------------------
The window must stay at most 50 ps at 3 GHz in every band and corner and reach about
37 ps at 4 GHz in the band that the loop uses at tt. Driven from refbuf and the PFD
rather than from kit buffers with a fixed 150 ps reset, the window reads about 2 ps more
at tt and ff and 3 ps more at ss. Four designs were run with the lock_window bench.

- A late tap interpolated between the shaping stage and the replica, plus a kit delay.
  The interpolation gives about 0.7 of the replica's delay, so the kit delay must make
  up the rest, and it grows 1.39 times at ss (HB2xp67: 28.5 ps at tt, 39.7 ps at ss).
  With HB2xp67 the window read 54 to 56 ps at 3 GHz at ss, over the limit.
- The replica as it was, with two INVxp33 on the late tap and two INVx2 on the early
  tap. Two INVxp33 measured 20.1 ps alone, but on a flop's clock they widened the window
  by about 14 ps at tt, since a weak clock edge adds setup as well as delay. At tt the
  window read 37 to 40 ps at 4 GHz (41 and 40 ps at band 1, for about 29,000 years
  between false lost_lock events in the jitter bench) and 53 ps at 3 GHz in band 0,
  over the limit.
- The replica with two INVx2 on the early tap and two INVx1 on the late one, 2.3 ps
  wider at tt. It reads 41 / 25 ps (widest / narrowest) at tt, 36 / 23 ps at ss and
  43 / 27 ps at ff, and 27 ps at the jitter bench's point. This is the cell kept.

With one replica stage the window spreads about 14 ps between 3 and 4 GHz at tt, so
with 1.5 ps of margin under 50 ps at 3 GHz no more than about 34.5 ps is reachable at
4 GHz, short of 36.5 ps. Ten years between false events then needs the loop's jitter
brought toward 3 ps rms, or a window whose delay does not scale with the ring period.
Those 3 GHz figures were read at a vreg set from a fit that ran the bands below 3 GHz
(see "The lock window read at the wrong frequency"). Read at 3 GHz, the cell kept
spreads about 10 ps at tt and reads at most 41 ps (ff, wires doubled), so a fourth
design widened by about 9 ps would meet 36.5 ps at the jitter bench's point with under
1 ps to spare at that corner.

That fourth design put three INVx2 and an INVx1 on each late tap, 12.3 ps behind the
early tap at tt and 17.4 ps at ss, with the INVx1 last so that the flop's clock edge
stays as sharp as before. It read 38 / 37 ps at the jitter bench's point, and the jitter
bench at tt gave 33.8 years between false lost_lock events. The widest threshold read 49
ps at tt, 50 at tt with wires doubled, 47 at ff, 49 at ff with wires doubled and 50 at
ss (signoff sim lock_window at each, in a copy of the project). At ss with wires doubled
the bench's band 0 run at 3 GHz stopped on its reference driver, and the same deck at a
1.8 ps step read 53 ps up and 52 ps dn, over the limit. The rate of false events falls
about e-fold for each 0.6 ps of threshold, so ten years needs about 36.3 ps at the
jitter bench's point, 0.7 ps less than this design, and a late tap that much shorter
still reads about 52 ps at ss with wires doubled. An inverter delay grows 1.4 times from
tt to ss while the threshold needed is set at tt, so no fixed delay on the late tap
fits both. The cell was not changed. The row needs a window whose added delay grows less
at ss than the ring period does, or the loop's jitter brought toward 3.5 ps rms.

CI over its budget with the repaired window and loads
-----------------------------------------------------
The clean-clone run of 11e1fdd passed its spec check in 79 minutes and its planted
faults in 32 more, 111 minutes in all against the 90 of the budget. The ff loop's ten-cycle transistor run took
68 minutes against 30 and 25 at tt and ss (38 at ff in the run of 7728ec3), for a cause
not yet found; the copies of the window's input on upb and dnb add ring stages to that
deck at every corner. The lock_window runs took 16 to 32 minutes each, since every
comparison now runs the reference buffer, the PFD and the pump, and a first run of this
tree stopped them at the bench's own 20-minute guard, now 60. The divider fault's rerun
at ff, started after every row, sets the end of the run.

The loop's transistor run crawled at ff
---------------------------------------
The ff loop's ten-cycle transistor run took 68 minutes in the clean-clone run of
11e1fdd against 30 and 25 at tt and ss. Rerun alone, it advanced about 10 ps in three
minutes near 4.8 ns. At looser charge tolerances (1e-14 to 1e-16) the same deck stopped
with a timestep too small at 0.6 to 14 ns, each time at a node inside the kit buffer
that drove en, whose input held still at vdd from the first picosecond. en is a static
level in that run, like the code bits, so it now comes from a source. The run then goes
through at chgtol 1e-16 in about half the time of 1e-17 (18 and 20 CPU-minutes at tt and
ff run alone, clk0 edges within 0.43 ps and div edges within 0.62 ps of the 1e-17 runs
of the CI run over the 47 ns). A stop at 1e-16 still comes now and then on the reference
driver while its input holds still (at 1.9 ns at ff in one bench run), so a stopped run
is tried again at a 1.8 ps step and then at 1e-17. That ff bench run fell back to 1e-17
and took 41 minutes with every loop row met.

The model's tuning deck left out the top's wire loads
-----------------------------------------------------
The model bench built its own ring, phase buffers and clock loads, without the
oscillator level's 0.15 fF wire loads on the phase and clock nets, and with a second
BUFx4 on each clock in place of the divider's buffer and the dummies. Its bands ran
0.2 to 0.5% fast, and at the relock point the wake run on the whole oscillator came out
0.25% slow of N fref. The tuning now runs on the ring bench's decks (the oscillator
level less its regulator, on a driven vreg), and the wake lands within 0.03%.

The lock window read at the wrong frequency
-------------------------------------------
The lock_window bench set each band's vreg for 3.0 and 4.0 GHz from a quadratic
through the ring at 0.30, 0.42 and 0.55 V. The ring is steep near 0.30 V, so the fit
put band 0 at 2.81 GHz and band 1 at 2.86 GHz for 3 GHz at tt, and band 2 at 2.77 GHz
for 3 GHz and band 0 at 3.68 GHz for 4 GHz at ff. The window scales with the ring's
period, so it read up to 4 ps wide. The bench now runs each band near each target,
guessed from the probe of band 0, and interpolates from those points; the bands
checked ran within 0.1% of the target at tt and ff. The widest threshold fell from 41
to 38 ps at tt, from 43 to 40 ps at ff and from 44 to 41 ps at ff with wires doubled
(signoff sim lock_window at each).

The jitter bench's kicks walked unevenly
----------------------------------------
Shortening the jitter bench, a run whose kicks came 1.71 periods apart stepped each
kick 17/24 of a cycle round the period. The ring runs about 0.1% off the target
period, so phase error built up between kicks that are neighbours in phase but far
apart in time, and the sensitivity was sampled unevenly (ring share 1.43 ps, linearity
12%). Consecutive kicks now walk by 1/24 of a cycle, 1 1/24 periods apart.

The divider's step limit is the phase buffer
--------------------------------------------
ngspice names the first node in its own order that failed to converge, so the divider
bench's stops read as the clock driver's input (see "Gate tunnelling stops the step").
With the driver lines moved after the phase buffer the same stop is named inside the
buffer. The two kit drivers alone run 12 ns at a 6 ps step; with the phase buffer they
stop at the first clock edge, and they run again without its cross-coupled pull-ups,
whose middle node floats while both are off and is held by the cards' gate tunnelling
and GIDL currents alone (a copy of the cards without those currents, for that test
only, ran at 6 ps; the whole deck still stopped with it, at a node not yet found). Once
a step fails no shorter step recovers, and gear took twice the iterations a step at ff
and stopped as well, so the retry after 3 ps is now 2 ps trapezoidal: ff fell from 29.6
to 25.3 CPU-minutes with every figure unchanged. The 100 periods at 4.8 GHz are about
290 ns of simulation, some 16 CPU-minutes at tt at 3 ps, so the bench stays over its
ten minutes.

The divider delay missed the wire on div
----------------------------------------
The model bench's divider-delay deck, which the jitter bench also uses, and the loop's
block measurement hung the PFD on div but left its outputs without the loads that the
top hangs there, and the model bench's deck also lacked div's wire. With the pump on
the bias, the lock window's input on all four outputs and the top's wires, the delay
rose by 0.92 ps at tt, 1.32 ps at ss and 0.64 ps at ff (signoff sim model at each).
Without the div wire the new deck gives the old figure within 0.1 fs, so the outputs'
loads do not reach the delay. All three decks now take the top's PFD loads from one
helper.

A disable let C1 float up unnoticed
-----------------------------------
The held-cycle count ran at one per reference cycle while off, as in standby. Off, the
bias's tap ladder floats up to vdd and the preset switches leak about 19 nA into C1 and
vctrl, 0.33 mV per us at ff and 105 C (signoff sim standby, 3.3 mV in 10 us), 42 times
the standby's droop. A disable of 0.1 to 4 ms then woke without a preset, with C1 far
from its held value, and a few ms left C1 near vdd. The count now advances while off and
stops at its top rather than wrapping (see "Relock after a disable at ff and 105 C" for
the rate).

The analog top has no operating point in standby
------------------------------------------------
ngspice found no operating point for the whole top in standby (gmin and source
stepping, a 1 TOhm shunt, either solver), so the standby bench's supply run starts from
the held deck's operating point with everything else from zero, at a 10 ps step; a 25 ps
or 1 ns maximum step stopped the run. At tt, KLU finds no operating point for the
standby run or the disabled deck, so they fall back to the sparse solver. With hold
closed and both nodes held neither solver converged, so only vctrl is held there. At ff
and 105 C the divider's supply is still moving at the end of the 121 ns run.

Relock after a disable at ff and 105 C
--------------------------------------
Only 10 us of standby had a relock row, so nothing stated or checked relock after a
disable, where C1 rises 0.331 mV/us at ff and 105 C. Lock, disable for 16,000 cycles,
enable with standby, 2,500 cycles and wake relocked 784 ns after the release with C1
21.6 mV high (logic bench at bd15d90, ff set with that rise, lock window at T/8). With
the long-standby count at the model bench's 986,000 cycles and 64 held cycles a cycle
off, the same sequence would preset to vmid and relock 2480 ns after the wake (logic
bench, relock set, on a copy with a cycle off counted as 64), because a preset costs
its 1.6 us settling count and vmid is further from lock than the risen C1. A cycle off
now counts 42, the measured ratio of the rise while off to the held droop in standby
(41.5), so the wake presets only once the rise passes the preset's own error. The
sequence then relocks 796 ns after the wake with C1 20.6 mV high (logic bench, relock
set at ff and 105 C with its standby currents and the leaf's 31 ps window). The figures
after a disable and after standbys longer than 10 us are in the datasheet's relock
table, and a logic case asserts each.

A false lost_lock from one excursion of the phase error
-------------------------------------------------------
lost_lock set after four comparisons in a row outside the window, and the jitter bench
read 1.85e-6 years (about a minute) between false lost_lock events at tt. The phase
error at the PFD carries 4.65 ps rms and its correlation falls only about 0.1 a
comparison (0.949, 0.852, 0.757 and 0.656 at lags 1 to 4), so four misses in a row are
one excursion beyond the 27 ps window, at about the rate of a single miss. A wider
window cannot be had at ss (see "Widening the lock window").

The miss count is now sized from the bench's own spectrum (jitter bench at tt,
schematic, before the change). The interval between false alarms rises about five
times a count as the correlation falls:

.. list-table::
   :header-rows: 1

   * - Misses that set lost_lock
     - Correlation at that lag
     - Years between false alarms
   * - 4
     - 0.656
     - 1.85e-6
   * - 12
     - 0.136
     - 0.79
   * - 13
     - 0.104
     - 4.5
   * - 14
     - 0.076
     - 26
   * - 15
     - 0.053
     - 150
   * - 16
     - 0.034
     - 892

The least count that reads ten years is 14, but it falls to 2.3 years with the window
1 ps narrower on each side and to 1.1 years at 5% more jitter. LOST_CYCLES is 16, which
keeps 64 years and 30 years in those two cases. A real loss of lock is then flagged 18
reference cycles after the first miss (the 16 misses and the synchroniser's two).

The estimator had to change with the count. Sequential conditional sampling drew each
miss from its normal given the ones before, and its weights spread over many decades
once a run outlasted the correlation: its standard error passed the 5% limit at seven
misses and read 11 to 97% from eight on. Each draw is now shifted by the minimax
exponential tilting of Botev (Journal of the Royal Statistical Society B 79, 2017).
At 16 misses the spread between seeds is 0.2 to 0.3%, and against a first-order
autoregression, whose probability follows from quadrature, the estimate is within 0.04%
for runs of 12 and 16.

Cycle slips read as comparisons in the window
---------------------------------------------
With 16 misses the logic case forced_band_locked no longer set lost_lock within its 100
cycles. The per-cycle plant read in_window high in the cycle in which a slipping
comparison ended, and also in a cycle whose reference edge fell during the PFD's reset,
which makes no comparison of its own, so every slip (one in six to ten cycles there)
restarted the count. The lock window's flops hold their last result until the next edge
of up or dn samples them again, so those cycles read the miss before them. The plant now
holds a miss until a new comparison starts or the pump is turned off, and
tests/test_plant.py checks that a slipping loop reads a miss every cycle.

The phase buffer's middle node holds its decks to 2 ps
------------------------------------------------------
Every deck that holds the phase buffer stops with "timestep too small" once its step
bound goes much above 2 ps. In the ring bench's own deck (band 0 at vlow, tt, 6 ns,
``chgtol=1e-16``) a 3 ps bound stops at 2.5 ns and a 4 ps bound at 0.26 ns, each on a
ring phase, the buffer's input. At 2 ps the deck runs in 3182 time points, and with the
buffer's four pull-up devices taken out it runs at 5 ps. The cause is the middle node of
each series pull-up (mx between MXK and MXS, mb between MBK and MBS): while the output is
low both devices of the stack are off, and the node is held only by gate tunnelling and
GIDL with its 0.15 fF of wire.

Swapping each stack, the input device at vdd and the cross-coupled one at the output,
drives the middle node whenever the input device conducts. That deck ran at 4 ps (2411
points) but still stopped at 5 ps, and the swap moves MXS's gate-drain overlap from x,
which swings rail to rail, to the middle node, which stays near vdd. Each ring phase then
sees less Miller charge and the ring runs faster. The ring bench at tt (schematic, as
drawn against swapped, 0 C): f_vlow_ghz_b0 2.0443 against 2.1000 GHz, kvco_over_f_b0
4.477 against 4.378, overlap_min_pct 204.37 against 197.66, start_ns 1.847 against 1.835;
at 105 C f_vlow_ghz_b0 2.7073 against 2.7806 and overlap_min_pct 114.20 against 109.80.
With doubled wires f_vlow_ghz_b0 moved +2.6% and overlap_min_pct -3.3% and -3.7%. The
bench's noise is about 0.02%, so a cure that moves the ring's load by 1% to 3% was not
kept, and the stacks stay as drawn.

Simulator aids in the same deck did not help: ``rshunt`` of 1e6 or 1e5 ohm stopped at
0.08 and 0.15 ns at 5 ps, ``xmu=0.4`` stopped at 5 and 9 ps, ``method=gear`` held its step
to 1.4 ps (4383 points) and stopped with ``trtol=30``, and ``chgtol=1e-17`` ran at 3 and
4 ps in 3813 and 3710 points, more than 2 ps takes. KLU took the same points. Every deck
that holds the buffer is therefore held near 2 ps, which keeps the ring, divider,
lock_window and loop benches over their CPU shares (bench_time on the pending list).

The PFD bench's step held at 2 ps
---------------------------------
The pfd bench held its step to 2 ps for the whole 48 ns, and any larger bound stopped at
once (timestep too small at the internal nodes of the kit buffer that drives ref: at
3 ps after 10 ns, at 4 or 5 ps after 29 ps). ngspice's default chgtol of 1e-14 C is
larger than the charge on those nodes, so the step control ran through their edges. At
chgtol = 1e-18 C, as the bias bench already uses, the step follows the edges and
lengthens between them, and the bench runs at a 20 ps bound. At tt (schematic)
overlap_max reads 104.977 ps at 2 ps with the default tolerance, 104.887 at 2 ps with
1e-18 and 104.878 at 20 ps with 1e-18, and the bench's CPU fell from 169 s to 78 s. The
row's figure moved 0.1 ps at tt, 0.03 ps at ff and not at ss, from the tolerance.

The transistor runs keep a 2 ps step
------------------------------------
The loop bench's transistor run took 19.5 of the bench's 36.0 CPU-minutes at tt (24,941
time points for 47.2 ns, every step at the 2 ps bound). At ``tran 5p``, 50 steps a cycle
of clk0 at 3.5 GHz, it stopped at 2.2 ns with a timestep too small on a node of the kit
buffer that drives the reference, and at ``chgtol=1e-17`` or with ``method=gear`` it had
already used 13.8 and 8.1 CPU-minutes when it was stopped, with no sign of ending ahead
of the 2 ps run. The phase buffer holds every deck that carries the ring near 2 ps (see
"The phase buffer's middle node holds its decks to 2 ps"), so the transistor runs keep
their step and their ten reference cycles, and the loop and power benches stay over
their CPU shares.

The divider bench's cost is its periods
---------------------------------------
The divider bench held every check of the divider, so the planted prescaler fault,
which only switch errors catch, reran the whole bench at every corner for 25 to 28
core-minutes each. The bench is now two: divider counts every N after its own restart
at 4.8 GHz and on the 1.5 GHz ladder, 102 periods in all, and divider_switch holds only
six changes of P and S two reloads apart in one 47 ns run. With the prescaler fault
applied, divider_switch reads 4 switch errors at tt, ss and ff (the four changes that
move S between zero and nonzero) and 0 without it, at 2 to 4 core-minutes a corner
(``signoff sim``, schematic, on a copy with the patch). The divider bench itself did not
get cheaper in work (149,177 time points against 147,251 at tt): the divider_periods row
needs at least 100 periods, and one period at 4.8 GHz and N = 14 is about 1,100 time
points at the 3 ps step that the phase buffer allows, so 100 periods cost 12 to 18
core-minutes whatever their order. On the buffer with its stacks swapped the divider
decks did not step longer either (the divider_switch deck at 4 ps stopped at 0.77 ns at
ff and 16.6 ns at tt).

The regulator set the random jitter and could not be copied
-----------------------------------------------------------
At f6c833c the jitter bench read 4.65 ps at tt, of which the regulator gave 3.02 ps and
the filter resistor 3.10 ps. The regulator's OTA ran a 16-fin input pair and a 32-fin
mirror from a tail of four times its bias, all in weak inversion, so the mirror was as
loud as the pair: 8.35 nV/sqrt(Hz) on vreg at 1 MHz and a floor of 6.65 nV/sqrt(Hz) at
10 MHz, where the loop weighs it most. The same small devices gave each regulator 5.3 to
6.5 mV of random offset, which a second copy for the DQS line cannot share with the
first. The pair and the mirror are now 256 fins each and the tail 128 fins, sixteen
times the bias, for 0.5 mA more at tt: 2.24 nV/sqrt(Hz) at 1 MHz and 0.87 ps at tt,
and 1.77 to 1.84 mV of offset sigma over 30 seeds at every corner (jitter and ldo
benches in the clean-clone CI run of 3ba0214, schematic), where the loop reads 2.91 ps. The resistor's share fell by the filter's scale:
R and C1 went from 4.05 kOhm and 69.8 pF to 2.40 kOhm and 117.8 pF with the same R C1,
and the pump's output mirror from 1:1 to 11:6 of iref so that Icp R holds the bandwidth.

A large slvt mirror lowered the regulator's gain at the top of the window
-------------------------------------------------------------------------
With the mirror at 256 fins of pmos_slvt, its diode node sat 60 mV above the pass
device's gate at full load, and vreg fell 9.6 mV under vctrl at 0.55 V at ss and 0 C
(5.1 mV with the old mirror). The error grows with vctrl, so dvreg/dvctrl fell under one
at the top of the window, and the ring's gain at lock with it: the model bench read
11.21 GHz/V at N = 16 in band 1 at ss and 0 C. The mirror is now pmos_lvt, whose diode
sits near the gate's voltage at full load: the error at 0.55 V is -1.9 to +1.3 mV over
the corners (operating points of the ldo cell alone), and the same point reads
11.99 GHz/V.

The least and greatest bandwidths sit at opposite crossings
-----------------------------------------------------------
The loop's gain goes as N (dlnF/dV)/(mu R), so fast devices with large passives give
the least bandwidth and slow devices with small passives the greatest. The first scale
of the filter (2.35 kOhm) read 4.10 MHz at ss and 0 C. At 2.41 kOhm the least at ss and
0 C was 4.52 MHz, but ss with R and C at 0.8 read 11.92 MHz against 12. At 2.28 kOhm
those were 4.26 and 11.20 MHz, and then ff at 0 C with R and C at 1.2, which no run had
read before, gave 3.84 MHz at N = 12 in band 7, a neighbour of the searched band 6. The
two ends were 2.92 apart against the 3.0 between 4 and 12 MHz, so R is 2.40 kOhm, which
reads 4.06 and 11.76 MHz, 1.5% and 2% inside the limits (``make crossings``); 5% at both
would need a smaller spread, for example a pump current that grows less than N.

The regulator's loop gain has no operating point with the lock window on vreg
-----------------------------------------------------------------------------
Hung on vreg as the top hangs it, the lock window and its two complement loads leave the
ldo bench's AC deck singular at internal nodes of the kit flops and phase buffers, with
gmin and source stepping, the transient operating point, rshunt and a nodeset from a
settled transient alike. The window's load on vreg was measured instead by transients
of the three cells on a driven vreg at ff and 0 C: 505 fF behind 18 ohm. Carried so in
the loop deck it raises the margin by 0.2 degrees (68.14 to 68.36 degrees), so the bench
leaves it out and errs low.

The PFD overlap deck's start
----------------------------
At ff and 0 C with R and C at 1.2 (``make crossings``), the overlap deck that feeds the
model, loop and jitter benches found no operating point with KLU (timestep too small
after gmin stepping), and its sparse-solver retry did not finish in 10 CPU-minutes. The
deck started with pump_on high, so the state of the PFD's flops and their reset loop was
left to the solver beside the bias and pump. Operating points alone at nine points of
the corners and crossings found that start fragile either way: with pump_on high KLU
failed at that crossing, and with pump_on low it failed at ss and 0 C and at ff and
0 C. The deck now starts as at power-up, with pump_on low and the flops held in reset
until 0.3 ns, and a nodeset of up, upb, dn and dnb at the levels of that state, and KLU
finds all nine. At tt the overlap is unchanged (99.7284 ps) and the charge of the last
comparison moves by 0.004 aC.

The larger pump stopped two decks at ff
---------------------------------------
With the pump's output mirror at 11:6, two decks that hold the bias and the pump failed
at ff. The loop bench's pump operating point (``blocks.pump_currents``) found none with
KLU even with its 1 TOhm shunts, with trouble at the bias's vbn, and the cp bench's
transient stopped in the supply ramp at 196 ns, its trapezoidal steps ringing on the
same node. The sparse solver finds the operating point, so the pump deck now retries
with it as the model bench's decks do, and the cp bench integrates with gear. At tt the
cp bench's figures are the same to their printed digits under gear, but for the 0.55 V
mismatch (0.0008 to 0.0009%) and the pump's leakage (0.1658 to 0.1642 nA).

The divider drew crowbar current while the ring was stopped
-----------------------------------------------------------
At ff and 105 C the standby bench's supply was still moving at the end of its 121 ns
run, 1.7% over the last 16 ns in standby and 12.4% while disabled. The divider's share
was 13.7 uA at the end and had peaked at 230 uA at 69 ns. In standby and while disabled
the stopped ring parks clk0, and with it the divider's clock, low. The prescaler's
reset was synchronous, so it did nothing once the clock had stopped, and the last stage
of each TSPC flop of the prescaler then floated. Those nodes decayed towards the point
where their off devices' leakage balances, and the gates they drive drew crowbar
current. The counters' flops, whose clock the prescaler parks high in reset, floated
their second stage in the same way. The reset now also holds the divider static. In the
prescaler, rst pulls q1 and q2b low, the state that the synchronous reset reaches, and a
tristate inverter from mc, enabled by rst, drives mcrb with the value that the retiming
flop holds in reset. q3 still floats, but it only meets q2 in flop 1, and q2 is high.
Each counter flop has an rst input that pulls its second stage low; what a counter flop
holds in reset is never read, since init loads every flop at the first counter edge
after the release. Every new device has one fin and is off while rst is low, and the
divider's load on clk0 is unchanged. At ff and 105 C the divider now draws 1.007 uA of
leakage in both states (``signoff sim standby``).

The held decks stopped at their first step at tt
------------------------------------------------
The standby bench's held runs at tt stopped at their first time point on the bias's
vbn, with KLU and with the sparse solver alike. The same decks with the previous pump,
filter and regulator stopped too, so no block was at fault. In standby the run went
through once the voltage tolerance was raised from the 1e-9 V that the held droop had
been given to 1e-7 V, and its droop after 10 us ends within 0.02 uV of a run at
ngspice's default tolerance. While disabled, where the pump's amplifier nodes float,
the operating point under the .ic that set C1 and vctrl to the lock vctrl could not be
found at any tolerance, with gear, shunts, uic or a nodeset. The held nodes are now
pinned at the lock vctrl through 1 S that fades to nothing over the first nanosecond,
and the sparse solver finds that operating point. In standby the pinned run ends within
0.13 uV of the run under .ic.
