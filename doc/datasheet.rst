orcdqs datasheet
================

orcdqs is a type-II charge-pump PLL with a supply-regulated ring. A 250 MHz reference
is multiplied by N = 12 to 16 to give 3.0 to 4.0 GHz on eight phases. Every figure
below names the run that made it and says whether it came from the schematic
(transistors, ASAP7 BSIM-CMG through OSDI in ngspice 45), from the model or from the
flow's layout. The analog blocks are not drawn, so no analog figure comes from an
extracted layout; the logic's routing, timing and power come from its routed layout in
the stock OpenROAD flow (Logic layout, below). The kit's model cards carry no
junction or fringe capacitance, so junction areas have nothing to set; the 0.15 fF wire
load on every local net is the only drain load beyond the devices' own overlap.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Kind
     - Ports
     - Design
   * - refbuf
     - xschem
     - ref_in ref vdd vss
     - two inverters, 2 and 4 fins
   * - pfd
     - xschem
     - ref div en up upb dn dnb vdd vss
     - two kit DFFASRHQNx1 with D high, reset through a NOR with en; complementary
       outputs aligned by a pass gate on the true side
   * - cp
     - xschem
     - up upb dn dnb en iref vctrl vdd vss
     - current steering at 11/6 of iref, unity-gain dummy buffer on the idle branch,
       replica branch and op-amp that match sink to source at vctrl; en tri-states
   * - bias
     - xschem
     - en icode0..4 iref vlow vmid vhigh vdd vss
     - constant-gm core with start-up; icode x Iu into iref; taps
   * - filter
     - xschem
     - vctrl hold preset0 preset1 vlow vmid vhigh vdd vss
     - R in series with C1, C2 shunt, hold switch in series with C1, preset to a tap
   * - ldo
     - xschem
     - vctrl en vreg vdd vss
     - five-transistor OTA with a 256-fin NMOS input pair and PMOS mirror, PMOS pass
       device, output capacitor of 640,000 fins of pmos_slvt with its gate on vss
   * - ring_stage
     - xschem
     - inp inn outp outn band0..2 start vreg vss
     - pseudo-differential inverters of 32 fins, cross-coupled keepers, binary band
       capacitors, start input; sized for phase-spacing mismatch
   * - phase_buffer
     - xschem
     - in inb out vdd vss
     - restores the vreg swing to vdd; sized with the ring for mismatch
   * - lock_window
     - xschem
     - up dn band0..2 vreg in_window vdd vss
     - up and dn each through three ring_stage replicas on vreg and the band code;
       two kit flops take each side's early tap, through two INVx2, on the other's
       tap one stage later, through two INVx1, so in_window holds whether up and dn
       rose within one stage delay (T/8 at lock) and about 2 ps, less the flop's
       setup
   * - prescaler
     - xschem
     - clk mc rst out vdd vss
     - TSPC 4/5, NOR merged into the first flop, mc retimed, output from the first flop
   * - load_flop
     - xschem
     - clk d load value rst q qb vdd vss
     - TSPC flop with synchronous load, and a reset device that pulls its second stage
       low while rst is high
   * - window_load
     - SPICE
     - in band0..2 vreg vdd vss
     - a copy of the lock window's input on one PFD output; the top hangs it on upb
       and dnb, so each complement carries its true output's load
   * - ring, oscillator, divider
     - SPICE
     - see spice/
     - four stages with the wrap crossed; regulator, ring, buffers and clock loads;
       N = 4P + S with S <= P, first div edge N input cycles after reset falls
   * - orcdqs_analog
     - SPICE
     - ref_in clk0..7 en reg_en cp_en pump_on hold preset0..1 band0..2 icode0..4
       p0..2 s0..1 div_rst div in_window vctrl vreg vdd vss
     - every analog block; pump_on enables the PFD, cp_en the pump, reg_en the
       regulator and ring, en the bias; div and in_window go to the logic
   * - orcdqs_logic
     - SystemVerilog
     - see Logic below
     - registers, start-up, band search, lock and loss of lock, standby and wake

Loop design
-----------

The loop was first closed on the model (``orcdqs/loop.py``, a sampled model that steps
once a reference cycle with the exact discrete filter, the fitted tuning curve, the
regulator pole, the divider delay, the reset overlap and the pump's switching charge).
R, C1, C2 and the unit current were chosen with ``python -m orcdqs.design``, the
behavioural loop design, from the ring gain that an earlier loop bench measured at tt:
Kvco = 15.7 GHz/V at band 1 near 3.5 GHz and Icp = 6.45 uA at N = 14 from the bias. For
fc = 4.5 MHz, the zero at fc/8 and the third pole at 5 fc it gives R = 4.05 kOhm,
C1 = 69.8 pF and C2 = 1.79 pF, a phase margin of 71 degrees, 0.81 dB of peaking and a
closed-loop bandwidth of 6.3 MHz (model, N = 14, tt). The first values, 3.3 kOhm, 86 pF
and 2 pF, had been chosen for the planned 15 GHz/V at 8 uA. The first loop's unit
current carried a band factor (1 + band/8), which multiplied the process spread because
a fast corner picks a higher band for the same frequency. The factor is gone: the pump
current became icode x Iu, and the bias's output mirror was raised from 16 to 19 fins so
that Iu is 0.471 uA at tt (bias bench, ``signoff sim ... bias --corner tt``), 17% above
the old unit. At tt and N = 14 the pump then gave 6.685 uA with the ring at 16.1 GHz/V
in band 2 (loop bench), so their product was 6% above the design point of the filter.

The control path was later redesigned for the random-jitter budget of 3.3 ps (project
row jitter_budget). At f6c833c the jitter bench read 4.65 ps at tt, the regulator and
the filter resistor giving about 3.1 ps each, both reaching the ring at 17.6 GHz/V. The
regulator's input pair and mirror grew from 16 and 32 fins to 256 each and its tail
from four to sixteen times its bias, which quiets it and brings its random offset under
the 2 mV that a second regulator for the DQS line needs. The resistor's noise goes as
Kvco sqrt(R) at a fixed bandwidth, and the ring's gain is set by its range, so R fell to
2.40 kOhm with C1 at 117.8 pF and C2 at 3.03 pF (the same R C1 and R C2), and the pump's
output mirror went from 1:1 to 11:6 of iref so that Icp R, and with it the bandwidth,
holds. The last step of R was chosen to centre the least bandwidth (ff at 0 C with R
and C at 1.2) and the greatest (ss at 105 C with R and C at 0.8) within 4 to 12 MHz; see
the crossings below. The regulator's output capacitor is drawn as kit transistors (see
the area estimate). In the CI run the loop bench reads 12.26 uA up and down from the
pump at tt and N = 14, with the ring at 16.0 GHz/V in band 2 (schematic). The CI run's
jitter bench reads 2.91 ps at tt, with 0.87 ps from the regulator and 2.29 ps from the
filter resistor (schematic, an estimate).

The blocks were then swapped in as transistors. The loop bench (``benches/loop.py``) uses
the specification's two-run form at every corner:

- It measures the blocks that N = 14 uses at the corner: the band nearest 3.5 GHz at
  vmid (by bisection over the eight bands), the ring with its phase buffers and clock
  loads on a forced vreg at five points (frequency and supply current), the regulator's
  DC transfer and its pole, the pump's DC currents from the bias, the divider's delay,
  the PFD's reset overlap and the charge that one comparison puts on vctrl at zero
  phase error. The model takes all of these.
- The settling run keeps the reference buffer, PFD, pump, bias, filter and regulator as
  transistors; the ring is a behavioural phase integrator with the fitted tuning and
  supply current (which loads the regulator), and the divider a behavioural edge at the
  measured delay, reaching the PFD through a kit buffer. It starts with C1, C2 and vreg
  where the deck's own ring model runs at N fref and a 100 ps phase error, and lasts
  until the model, started the same way, has settled to within 1 ps, plus 26 cycles.
  It gives locked, phase_error_ps and model_error_pct.
- The transistor run has every block as transistors (``orcdqs_analog``). The TSPC
  divider has no operating point, so it starts from initial conditions: the filter
  preset, and the bias, pump and regulator at the operating point of a DC run of those
  blocks at the preset; the ring, divider and PFD start from zero, and the divider is
  released at 3 ns with pump_on rising on the same edge, as on a wake. A first 7.6 ns
  probe run measures the ring's frequency, counts the ring periods from the release to
  the first divider edge (14 at N = 14, from the divider's restart) and, with one
  reference pulse while pump_on still holds the PFD, the reference path's delay. The
  preset is then moved by the frequency error over Kvco, the release moves with the
  ring's edges, and the reference is aimed 30 ps ahead of the first divider edge for ten
  reference cycles. It gives count_errors, correction_ok (the mean of vctrl over 0.4 to
  1.3 ns after the first reference edge against 1 to 0.1 ns before it) and
  start_error_ps, the distance from lock at the first comparison (row loop_start).
  en is a static level in this run and comes from a source, like the code bits; the run
  takes a 2 ps step at chgtol 1e-16, and a run whose step collapses (now and then on a
  kit driver's node while its input holds still) is run again at a 1.8 ps step and then
  at the settling run's 1e-17 (see the failure notes). Run alone, 1e-16 put clk0 within
  0.43 ps and div within 0.62 ps of 1e-17 over the whole run.

Logic
-----

The logic (``rtl/orcdqs_logic.sv``) is clocked at the reference and has one
asynchronous active-low reset. After enable it turns on the bias and the regulator and
waits 100 cycles, since the bias takes up to 50 ns to start and the pump's amplifier
about 200 ns. The band search then holds preset at vmid and counts divider edges over
the window in the divider's own clock domain; the count crosses into the reference
domain as Gray code through two flops. The search starts at band 7, the slowest, steps
toward band 0 and stops at the first band whose count reaches the window, then keeps
whichever of that band and the one before is nearer. An end band that misses is counted
again at vlow (band 7) or vhigh (band 0), with hold open so that C1 stays at vmid, and
error is raised only if it still misses. Every search ends with preset at vmid for 400
cycles before pump_on rises. A search takes its window length when it starts and keeps
it to the end, so a write of SEARCH during a search applies to the next one. in_window
comes from the lock window's flops, which are clocked by up and dn, so it enters the
reference domain through two flops, and the counters see each comparison two cycles
late. Lock is 16 consecutive cycles with in_window high, and the sticky lost_lock, armed
by lock, sets after 16 consecutive misses. A real loss of lock is flagged 18 reference
cycles (72 ns) after the first comparison outside the window: the 16 misses and the two
synchroniser cycles (logic bench, case reference_step_lost, a reference 10% fast while
locked at N = 14, model).

Standby holds the PFD through pump_on, opens hold, turns off the regulator and holds
the divider in reset, while the bias, the pump's amplifier, the band and the registers
stay as they are. Wake closes hold for 2 cycles with the pump still off, presets vctrl
to vmid first only if the standby outlasted the long-standby count, turns the regulator
on for 6 cycles, and then releases the divider and raises pump_on on the same reference
edge. A wake searches again only if band_valid is clear.

A disable keeps the band and the held control voltage, so a later enable, alone or
written together with standby, brings the bias up and then wakes as from standby. It
relocks without a new search. While the PLL is off the bias's taps float up to vdd and
C1 rises 0.331 mV/us at ff and 105 C (standby bench, ``signoff sim standby``,
schematic), 41.5 times the held droop in standby that sets the long-standby count
(30.59 mV in 918,313 cycles at the redesigned control path; the ratio 41.5 was read before it). Each cycle off therefore counts 42 cycles toward the
long-standby count, and the count stops at its top. At the default count an enable
after more than 21,863 cycles (87.5 us) off, or a wake after a standby longer than
the count, presets C1 to vmid for the settling count. Shorter ones keep C1 at its
held value, which rises at most 28.3 mV while off (logic bench, relock set). Every path to pump_on therefore passes a settle of C1, at vmid or at its held value.

.. list-table:: Ports of orcdqs_logic
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ref_clk
     - 1
     - in
     - reference clock, 250 MHz
   * - rst_n
     - 1
     - in
     - asynchronous reset, active low, released in step with ref_clk
   * - psel, penable, pwrite
     - 1 each
     - in
     - APB controls
   * - paddr
     - 8
     - in
     - APB address
   * - pwdata
     - 32
     - in
     - APB write data
   * - prdata
     - 32
     - out
     - APB read data
   * - pready
     - 1
     - out
     - always high
   * - pslverr
     - 1
     - out
     - high for an address that does not exist
   * - div
     - 1
     - in
     - divider output, in the divider's clock domain
   * - in_window
     - 1
     - in
     - lock window
   * - en, reg_en, cp_en, pump_on, hold
     - 1 each
     - out
     - bias, regulator and ring, pump, PFD, hold switch
   * - preset
     - 2
     - out
     - filter preset: 0 none, 1 vlow, 2 vmid, 3 vhigh
   * - band
     - 3
     - out
     - band in use
   * - icode, p, s
     - 5, 3, 2
     - out
     - pump code (n) and divider code, N = 4P + S
   * - div_rst
     - 1
     - out
     - holds the divider in reset
   * - lock
     - 1
     - out
     - copy of STATUS.lock

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0x00
     - CTRL
     - 0, 1
     - enable, standby
     - 0, 0
     - read and write
   * - 0x04
     - CONFIG
     - 4:0
     - n; a value outside 12 to 16 is refused, n is kept and n_refused sets
     - 14
     - read and write
   * -
     -
     - 8
     - auto_band
     - 1
     - read and write
   * -
     -
     - 18:16
     - band, used when auto_band is 0
     - 0
     - read and write
   * - 0x08
     - STATUS
     - 0
     - lock
     - 0
     - read only
   * -
     -
     - 1
     - lost_lock, sticky
     - 0
     - write one to clear
   * -
     -
     - 2
     - error; clears when a search starts or the failed state is left
     - 0
     - read only
   * -
     -
     - 3
     - band_valid
     - 0
     - read only
   * -
     -
     - 6:4
     - band in use; after reset the slowest band, which the ring runs in
     - 7
     - read only
   * -
     -
     - 11:8
     - state: 0 off, 1 bias, 2 search, 3 settle, 4 run, 5 standby, 6 close, 7 wake
       preset, 8 start, 9 failed
     - 0
     - read only
   * -
     -
     - 12
     - n_refused
     - 0
     - write one to clear
   * -
     -
     - 13
     - window_refused
     - 0
     - write one to clear
   * - 0x0C
     - SEARCH
     - 9:0
     - window length in reference cycles; 0 is refused, the length is kept and
       window_refused sets; a search keeps the length it started with
     - 64
     - read and write
   * -
     -
     - 31:12
     - long-standby count in units of 16 reference cycles (up to 67 ms)
     - 57394 (918304 cycles, 3.67 ms)
     - read and write

A CONFIG field counts as written only when its value changes. A change of n, band or
auto_band clears band_valid, and with auto_band set it starts a new search. Any other
address, a misaligned one included, returns pslverr; its reads give 0 and its writes are
ignored. The counts that the model bench's relock uses are read from the RTL's
parameters by ``orcdqs/rtl.py``.

Model bench
-----------

The model bench (``benches/model.py``) judges bandwidth and peaking at tt, ss and ff,
the least bandwidth at ss and 0 C as well, and relock at ff and 105 C, each from block
measurements made at that point in the same
run. At the bandwidth points it measures the pump's up and down currents at every N
from the transistor bias and pump (the band no longer enters the pump current), the
tuning curve of all eight bands on the ring bench's decks (the oscillator level less
its regulator, with its wire loads, on a driven vreg) at vreg from the regulator's DC
transfer at five control points, the regulator's pole, the
divider delay and the PFD's reset overlap. The search rule of the logic is applied to
the measured curves for each N, and every band it may choose (the chosen band and each
neighbour whose lock vctrl lies in the control window) is carried into the sampled
linear reader (``orcdqs/linear.py``) with the filter values of the netlist at the
corner's scale. The rows take the least and greatest closed-loop bandwidth and the
greatest peaking over all of them. The reader builds the loop gain as a python-control
transfer function, in s without the divider delay and in z at the 250 MHz reference
with it: each comparison lands one charge and nothing holds it, so the sampled loop is
the impulse-invariant form of G(s), with the delay folded in as a modified z-transform.
python-control gives the open- and closed-loop responses, the sampled phase step and
the continuous loop's crossover and phase margin. The -3 dB bandwidth, the peaking and
the sampled loop's crossover and phase margin are read by hand from its responses,
because its bandwidth routine evaluates a sampled system off the unit circle, its
H-infinity norm needs Slycot for the pole at z = 0 that the delay gives, and its
polynomial margin of a sampled loop was 0.6% off at low loop gain. The relock point
reads bandwidth and peaking as well, with the restart run's divider delay.

At the relock point the bench also runs the regulator and ring waking from their
standby state (reg_en rising, vctrl held at the lock vctrl), then a short restart run
that releases the divider on a reference edge after the logic's start count, and an
operating point of the blocks in standby (hold open, pump tri-stated, regulator off,
bias on) for the currents that leave C1 and the vctrl node. Relock after 10 us of
standby then adds the logic's counts (read from the RTL), the droop of both nodes and
C2's charge shared with C1 when hold closes, and the sampled loop model from the
measured restart error to 16 consecutive cycles within the lock threshold, and the
in_window synchroniser's two cycles. The threshold is the lock_window leaf's, measured
by the lock_window bench's own search at the relock point's band and vreg. The bench also prints the largest droop that still relocks within 300 ns and the
standby after which the droop exceeds the preset's own error, which sets the
long-standby count.

Rows
----

Every row of the specification and the project's own, with its limit, the worst figure
that signoff judged over the row's corners, the margin to the limit (positive where it
is met), the corner of that figure, its bench and whether it comes from the schematic,
the model or the flow's layout. The table is written by ``tools/rows_table.py`` from the
report of the clean-clone CI run named in its first line. A stretch row gates nothing.

.. include:: rows.rst

Figures
-------

Every figure below is on the schematics: each block as its transistor netlist, nothing
extracted. "The CI run" is the clean-clone ``bash .ci/run`` of commit 3ba0214 (see Run
time), and its figures below were read from that run's folder and report. Figures from
``signoff sim`` runs and other runs are named as such.

Ring with its phase buffers and clock loads (ring bench), each band at vlow (0.30 V) and
vhigh (0.55 V) through the regulator's DC transfer:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Lowest (GHz), limit 3.0
     - Highest (GHz), limit 4.0
     - Least band overlap (%), limit 3
     - Start (ns), limit 40
     - Kvco/f at vmid (1/V), band 0 and band 7
   * - tt, 0 C
     - 1.053
     - 7.005
     - 203.1
     - 1.180
     - 4.463, 4.640
   * - tt, 105 C
     - 1.393
     - 6.493
     - 115.3
     - 1.244
     - 3.366, 3.518
   * - ss, 0 C
     - 0.6954
     - 5.087
     - 213.1
     - 1.288
     - 4.633, 4.801
   * - ss, 105 C
     - 0.9283
     - 4.678
     - 118.6
     - 1.671
     - 3.492, 3.636
   * - ff, 0 C
     - 1.59
     - 9.549
     - 196.3
     - 1.046
     - 4.339, 4.523
   * - ff, 105 C
     - 2.081
     - 8.867
     - 112.6
     - 0.942
     - 3.272, 3.435

These are from the CI run. The ring with its buffers draws 2.253 mA
from vdd at tt and 0 C near 3.908 GHz, with the regulator.

With wire loads doubled the worst figures are 2.071 GHz lowest (ff, 105 C), 4.588 GHz
highest (ss, 105 C), 113.9% overlap (ff, 105 C) and a start of 1.38 ns (ss, 105 C), from
the CI run. The start is
measured at both wire loads, on the whole oscillator from a gated supply with no
initial conditions, to ten periods within 2% of the start run's own last ten. The runs
with wire loads doubled sweep every band at vlow and vhigh alone, which is what their
rows read; Kvco/f, the regulator's pole and the supply current come from the drawn wire
load. doc/tuning_curves.png draws every band at vlow, vmid and vhigh at 0 and 105 C for
tt, ss and ff from the CI run's ring bench runs at the drawn wire load.

Phase spacing and duty cycle with mismatch (phases bench). Each of 30 fixed seeds draws
a threshold offset for every device of the four ring stages and eight phase buffers,
sigma 15 mV over the root of the device's fins, into that sample's own netlist. The
ring runs on a driven vreg at 4.0 GHz (within 0.2%) in the band that the search picks
for N = 16. The band comes from the logic's search rule (orcdqs/band_search.py, the
model bench's own) on each band's frequency at the regulator's output for the bias's
vmid tap. Each sample starts from the nominal ring's node voltages, taken so that clk0
rises 1.05 periods in, with a 1.25 ps step, one period to settle and one measured.
Each figure is the worst over the eight phases of the magnitude of the mean plus 3 sigma
over the samples.

.. list-table::
   :header-rows: 1

   * - Corner, wire load
     - Band, vreg (V)
     - Spacing (ps), limit 3.0, stretch 1.5
     - Duty (%), limit 2.5
     - Largest random spacing sigma (ps)
     - Run
   * - tt, 1
     - 1, 0.4175
     - 2.532
     - 1.218
     - 0.78
     - CI run
   * - tt, 2
     - 1, 0.4208
     - 2.546
     - 1.227
     - 0.78
     - CI run
   * - ss, 1
     - 0, 0.4800
     - 1.872
     - 1.065
     - 0.57
     - CI run
   * - ss, 2
     - 0, 0.4870
     - 1.878
     - 1.073
     - 0.57
     - CI run
   * - ff, 1
     - 7, 0.4515
     - 2.309
     - 1.153
     - 0.71
     - CI run
   * - ff, 2
     - 6, 0.4373
     - 2.408
     - 1.178
     - 0.75
     - CI run

Every row is from the CI run. At ff bands 6 and 7 lie 0.140 and 0.119 GHz from 4 GHz at
vmid with the drawn wire load, and 0.107 and 0.138 GHz with wire loads doubled. That is
closer than the search's count resolution, so the loop may lock in either. The bench
ran band 7 at the drawn wire load and band 6 with wire loads doubled, and an earlier run
of band 7 by hand (``--band 7``, ff) read 2.272 ps and 1.131%. The systematic spacing
error of the nominal ring is within 0.02 ps, and the doubled buffer brought the
systematic duty error from +0.18 to +0.30% down to 0.073% or less. At 16 fins the
spacing row read 3.57 ps at tt and 3.69 ps at ff, so every device and capacitor of the
ring stage and phase buffer was doubled (see the failure notes); the stretch figure of
1.5 ps is not met and would take about eight times the area.

Lock window (lock_window bench): ref through a kit buffer and refbuf, div and pump_on
through kit buffers into the PFD, which is loaded as in the top (the pump, the window on
up and dn, a copy of the window's input on upb and dnb, and the wire loads), so the
reset pulse is the corner's own. A short run measures the skew of ref against div at
the PFD's inputs, and div is placed so that each comparison's error at those inputs is
within 0.5 ps of its setting. Phase errors of either sign are resolved to 1 ps in every
band at vreg for 3.0 and 4.0 GHz where the band reaches them, the ring's vreg for each
from runs of the ring on a driven vreg near each target, guessed from a probe of band 0
and interpolated (each band checked within 0.1% of its target at tt and ff). Each
band's search starts from the threshold of the band before, so most points resolve in
one round of seven comparisons, and the 4 GHz walk starts from the first 3 GHz result
moved along the fit's slope. in_window is read 0.6 ns after each comparison's start, past
a flop that resolves late on its setup edge (see the failure notes). The threshold is the
widest error still counted in lock. The window is one replica stage delay, with two kit INVx2 on the early
tap and two INVx1 on the late one, less the flop's setup.

.. list-table::
   :header-rows: 1

   * - Corner, wire load
     - Widest threshold (ps), limit 50
     - Narrowest threshold (ps)
     - Skew of div against ref at the PFD's inputs (ps)
     - Run
   * - tt, 1
     - 38
     - 25
     - -9.78
     - CI run
   * - tt, 2
     - 39
     - 25
     - -11.27
     - CI run
   * - ss, 1
     - 35
     - 22
     - -13.13
     - CI run
   * - ss, 2
     - 37
     - 23
     - -15.36
     - CI run
   * - ff, 1
     - 40
     - 27
     - -7.62
     - CI run
   * - ff, 2
     - 40
     - 27
     - -8.75
     - CI run

The narrowest threshold is at 4 GHz and the widest at 3 GHz in every corner. The CI run's
jitter bench reads the window at its own point (tt, band 1, 4 GHz) as 27 ps on the up side
and 26 ps on the down side, and with lost_lock after 16 misses that gives 2.26e26 years
between false lost_lock events, against 10 years needed. Three designs are recorded in
the failure notes. Driven by the PFD rather than
by kit buffers with a fixed reset, the window reads 2 to 3 ps wider. Read at vreg set
from a fit that ran the bands below 3 GHz, the CI run of 11e1fdd gave 41, 43 and 44 ps at tt, ff and ff with wires doubled
(see the failure notes).

Loop model over N (model bench in the CI run). Bands are chosen by the logic's search rule on the
measured curves; the bandwidth and peaking columns take every band that the search may
choose for that N. The point at ss and 0 C feeds the row bandwidth_low_cold, and the
relock point at ff and 105 C reads bandwidth and peaking as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ss, 105 C
     - ff, 0 C
     - ss, 0 C
     - ff, 105 C
   * - Bands chosen, N = 12 to 16
     - 4, 3, 2, 2, 1
     - 0, 0, 0, 0, 0
     - 7, 7, 7, 7, 7
     - 0, 0, 0, 0, 0
     - 7, 7, 7, 7, 7
   * - Pump current up, N = 12 to 16 (uA)
     - 10.55 to 13.95
     - 11.19 to 14.79
     - 13.28 to 17.68
     - 7.35 to 9.74
     - 19.92 to 26.47
   * - Least closed-loop bandwidth (MHz), limit 4
     - 5.34 (N = 12, band 5)
     - 4.61 (N = 16, band 1)
     - 7.04 (N = 16, band 7)
     - 4.51 (N = 16, band 1)
     - 8.20 (N = 16, band 7)
   * - Greatest closed-loop bandwidth (MHz), limit 12
     - 9.23 (N = 16, band 0)
     - 7.31 (N = 12, band 0)
     - 7.92 (N = 12, band 6)
     - 6.05 (N = 12, band 0)
     - 9.39 (N = 12, band 6)
   * - Greatest peaking (dB), limit 1.5
     - 0.91 (N = 12, band 5)
     - 0.78 (N = 16, band 1)
     - 1.03 (N = 16, band 7)
     - 0.79 (N = 16, band 1)
     - 0.93 (N = 16, band 7)
   * - Regulator pole (MHz)
     - 1583
     - 886
     - 1785
     - 1737
     - 853
   * - Divider delay (ps)
     - 75.0
     - 99.0
     - 60.4
     - 92.1
     - 65.3
   * - Bias taps vlow / vmid / vhigh (V)
     - 0.300 / 0.420 / 0.550
     - 0.286 / 0.400 / 0.523
     - 0.315 / 0.441 / 0.578
     - 0.285 / 0.399 / 0.523
     - 0.317 / 0.442 / 0.578

The least bandwidth at tt, 5.34 MHz, is the band at the slow end of what the search may
choose for N = 12 (band 5); the band the search keeps there is band 4 at 5.90 MHz. With
the ring doubled the regulator carries twice the ring's current. Before the redesign, the
doubling moved its pole from 658 to 874 MHz at tt and from 206 to 390 MHz at ss, and the
least bandwidth at ss fell from 4.67 to 4.31 MHz (band 1 at N = 16). With the redesigned
regulator the pole is 1583 MHz at tt and 886 MHz at ss. The least bandwidth of the five
points is 4.51 MHz at ss and 0 C (band 1 at N = 16), against the 4 MHz limit of the row
bandwidth_low_cold.

Relock after 10 us of standby (model bench at ff and 105 C, N = 14), from the CI run:

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
   * - Hold closes, pump off (2 cycles of the logic)
     - 8 ns
   * - Regulator and ring start (6 cycles of the logic)
     - 24 ns; the measured wake takes 1.352 ns
   * - Release to the first comparison
     - 4 ns
   * - Settling into the lock threshold (30 ps, measured on the
       lock_window leaf, 0.8395 of T/8)
     - 16 ns: the first comparison is 57.3 ps from lock
   * - Lock count (16 cycles)
     - 64 ns
   * - in_window synchroniser (2 cycles of the logic)
     - 8 ns
   * - Relock, limit 300 ns (stretch 150 ns)
     - 124 ns
   * - Standby currents out of C1 / out of the vctrl node
     - 344.3 pA / 460.7 pA
   * - Droop over 10 us of C1 / of the vctrl node / after C2 shares with C1
     - 0.03653 mV / 1.901 mV / 0.08328 mV
   * - Divider restart error at the first comparison
     - -58.54 ps
   * - Largest droop that still relocks in 300 ns
     - 0.5 mV
   * - Standby after which the droop exceeds the preset's own error (30.59 mV)
     - 9.18e+05 cycles, a straight-line estimate

The restart error depends on the ring's phase when the divider is released, which a
transistor run sets once; in this run the first comparison came 57 ps from lock and took
16 ns to settle (against 0.75 ps and none in the CI run of 11e1fdd, before the model's
tuning deck carried the top's wire loads). The same model with the restart error moved over the whole
range that a ring period and the divider delay allow (an offline use of the model
functions on the relock point's model.json from the model bench's run in the CI run of
b15ea0c, pump charge
at zero error left out) gives 116 to 148 ns for a divider that lags and 132 ns at half a
ring period early, but 264 ns at 350 ps early, where the loop slips a cycle before it
settles. Relock stays within its 300 ns limit over that range, and within the 150 ns
stretch figure only for a divider that lags or is less than about half a ring period
early. That offline use predates the doubled ring and the lock window's measured
threshold and was not run again. The largest droop that still relocks, 0.5 mV, is below
the 1 mV of held control budgeted for 10 us; the measured droop after C2 shares with C1
is six times smaller.

Logic (logic bench, Icarus with cocotb around the per-cycle plant, parameter sets from
the model bench's runs at tt, ss, ff and the relock point, written by
``tools/model_cases.py`` into tests/cases): 48 cases, 0 failures, and 0 outputs unknown
after reset, in the CI run. The reset test prints
every register field after reset beside the register table's value, and a mismatch fails
the bench; all 15 fields match. The cases are lock from power-up at every N at tt, ss and ff (the search
counts and keeps the band that the rule gives), a target outside every band (a tt set
with the ring 43% slow, which ends in error after a recount of band 0 at vhigh), a
search that ends on a recount at vhigh, standby of 10 us and wake (no search, no early
lock, lost_lock clear, 144 ns in the plant), standby in the middle of a search,
standby entered and left by whole-register writes with n unchanged, a wake that starts
within the window (lock exactly 19 cycles after the release, two of them the in_window
synchroniser's), a disable followed by enable written with standby and then wake (C1
0.01 mV from its held value when pump_on rises, relock 144 ns), an enable after a short
disable (no preset) and after one longer than the long-standby count (C1 preset to
within 1 mV of vmid), relock at ff and 105 C after standbys of 10 us to one cycle past
the long-standby count and after disables of 1 us to 100 us, each against its figure in
the relock table below, a disable of 21,863 cycles and one of 21,864 at ff and 105 C with
C1 rising 0.331 mV/us while off (no preset, C1 28.3 mV up and relock 804 ns after the
release; preset to vmid and relock 840 ns), the held count stepping 42 a cycle off and
stopping at its top, a reference 10% fast while locked (lost_lock 18 cycles after the
first miss), a write of SEARCH.window = 0 (refused, window_refused set), a
window write from 64 to 128 in the middle of a search (the search keeps 64 and ends in
the band of either length), standbys of the
long-standby count and one cycle either side, a change of n while locked, a forced band
change while locked (lost_lock sets), writes of n = 11 and 17 while locked, and writes
to addresses that do not exist. The plant counts a comparison in the window against the
lock window leaf's threshold for the side that leads, by band and frequency as a
fraction of T/8 between 3 and 4 GHz. At tt and at ss these are the lock_window bench's
figures by band with the leaf's four extra caps removed (``signoff sim`` runs of the
bench), at ff and 0 C its widest (3 GHz) and narrowest (4 GHz) figures from the CI run of
f6c833c, before those caps were removed, and at ff and 105 C the model bench's 31.0 ps at
N = 14 on the same leaf. It carries the synchroniser's two cycles.

Relock after a disable and after a standby longer than 10 us. The specification's relock
row covers 10 us of standby. A longer standby lets the held control droop, and a disable
lets it rise (0.331 mV/us at ff and 105 C), so the loop starts further from lock and
relock takes longer. Past the long-standby count the wake presets C1 to vmid, which adds
the 1.6 us settling count before the release. The table gives relock at ff and 105 C,
N = 14, against the time off, from the logic bench's relock set with the model bench's
standby currents, the standby bench's rise while disabled and the lock window's 31 ps at
that point (model, not schematic; ``signoff sim logic``). The plant keeps the parameter
sets recorded in tests/cases, which were measured before the redesign, while the model
bench's own relock at ff and 105 C from the redesigned blocks, 124 ns in the CI run, is
in the relock table above. Relock is counted from the
write that ends the time off, so an enable after a disable includes the bias's 400 ns
start. The logic case relock_ff and the two off-limit cases assert each row against
these figures.

.. list-table::
   :header-rows: 1

   * - Time off
     - Preset to vmid
     - C1 at the release, from lock (mV)
     - Write to lock (ns)
     - Release to lock (ns)
   * - Standby 10 us (2,500 cycles), row relock
     - no
     - -0.08
     - 140
     - 100
   * - Standby 40 us
     - no
     - -0.30
     - 164
     - 124
   * - Standby 100 us
     - no
     - -0.75
     - 288
     - 248
   * - Standby 1 ms
     - no
     - -7.53
     - 648
     - 608
   * - Standby 918,305 cycles (one past the long-standby count)
     - yes
     - +36.25
     - 2480
     - 840
   * - Disable 1 us, then enable
     - no
     - +0.32
     - 528
     - 88
   * - Disable 4 us, then enable
     - no
     - +1.29
     - 796
     - 356
   * - Disable 16 us, then enable
     - no
     - +5.17
     - 992
     - 552
   * - Disable 64 us (16,000 cycles), then enable
     - no
     - +20.69
     - 1196
     - 756
   * - Disable 21,863 cycles (87.5 us), then enable
     - no
     - +28.28
     - 1244
     - 804
   * - Disable 21,864 cycles, then enable
     - yes
     - +36.26
     - 2880
     - 840
   * - Disable 100 us, then enable
     - yes
     - +36.26
     - 2880
     - 840
   * - Disable 16,000 cycles, enable with standby, 2,500 cycles, wake
     - no
     - +20.62
     - 796 (from the wake)
     - 756

Relock stays within 300 ns after a standby of up to 100 us (288 ns). After a disable of
1 us the loop locks 88 ns after the release, but the enable first waits out the bias's
400 ns start. A preset costs its 1.6 us settling count, so past the long-standby count
relock is about 2.5 us from the wake and 2.9 us from an enable. In the relock set vmid
lies 36.3 mV above the lock vctrl, where the model bench's later runs give 31.45 mV
and, with the redesigned control path, 30.59 mV, because the set predates those runs.

Divider (divider and divider_switch benches in the CI run, on the doubled phase buffer
that drives its clock, with the PFD's div flop as its load). The divider bench restarts
the divider at every N at 4.8 GHz and counts 19 periods after each restart, then runs a
ladder through every N at 1.5 GHz, where the dynamic nodes hold longest, with each change
five input cycles clear of its reload. The loop sees 3.0 to 4.0 GHz in lock and at most
one band step above 4 GHz in the search, the recount at vhigh happens only at ss (about
4.7 GHz) and the recount at vlow only at ff (about 1.6 GHz), so 4.8 GHz is the fastest
input run. The clock comes through kit buffers and the code bits through 1 kOhm. The
4.8 GHz runs take a 3 ps step with trapezoidal integration, and a run that stops there
is run again at 2 ps (see the failure notes).

The divider_switch bench holds one run at 4.8 GHz: a restart at N = 12, then six changes
of P and S two reloads apart (12 to 14, 14 to 13, 13 to 12, 12 to 16, 16 to 15, 15 to
16). They reach every N, move S between zero and nonzero both ways with P held and with
P moving, and move every bit at once (15 and 16 both ways). Each change comes at its own
offset from the counter edge at which the divider takes P and S: half a cycle either
side, on it, a tenth of a cycle either side, and four cycles late. A change within 55 ps
of that edge may be taken at either reload, so the number of periods in the run differs
by corner (14 at tt and ff, 13 at ss, in the CI run as in ``signoff sim`` runs, where
the change on the edge was taken one reload earlier). Every period of the run lies within reach of a
change, so any period that is not N input cycles counts as a switch error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ratio_errors (limit 0)
     - 0
     - 0
     - 0
   * - periods_checked (at least 100)
     - 102
     - 102
     - 102
   * - restart_errors (limit 0)
     - 0
     - 0
     - 0
   * - switch_errors (limit 0)
     - 0 (14 periods)
     - 0 (13 periods)
     - 0 (14 periods)

With the planted prescaler fault (the modulus retiming bypassed) divider_switch reads
4 switch errors at tt, ss and ff, in the CI run's fault check as in ``signoff sim`` runs
on a patched copy, the four
changes that move S between zero and nonzero.

Phase detector and pump (pfd and cp benches in the CI run). The PFD's four outputs
carry the pump's switches and the lock window's input, as in the top. A skew is the
true output's edge less its complement's opposite edge, positive when the true output
lags. The pump's output mirror is 11:6 of iref, so at tt the cp bench reads 12.26 uA up
from 6.59 uA of iref, 1.86 times. The cp bench integrates with gear, because with the
larger pump its trapezoidal run stopped in the supply ramp at ff (see the failure notes,
"The larger pump stopped two decks at ff").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PFD reset overlap, worst (ps), limit 160
     - 104.7
     - 146.3
     - 78.91
   * - Input skew, ref against div (ps)
     - -9.621
     - -13.06
     - -7.506
   * - Skew of up against upb, rise / fall (ps)
     - 1.581 / 1.717
     - 2.686 / 1.558
     - 1.047 / 1.448
   * - Skew of dn against dnb, rise / fall (ps)
     - 0.923 / 2.406
     - 1.986 / 2.581
     - 0.335 / 2.054
   * - Pump mismatch, worst of 0.30, 0.42, 0.55 V (%), limit 1.5
     - 0.0172
     - 0.0440
     - 0.0212

Before the complements carried the window's input, up lagged upb by 3.2 to 6.3 ps and
dn lagged dnb by 2.8 to 7.6 ps (pfd bench on a copy with the old loads, at tt, ss and
ff).

Closed loop at N = 14 (loop bench, two-run form), from the CI run, with the lock
window's input on all four PFD outputs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band chosen
     - 2
     - 0
     - 7
   * - Lock preset vctrl (V)
     - 0.4092
     - 0.4320
     - 0.4169
   * - Pump up / down from the bias (uA)
     - 12.26 / 12.26
     - 12.99 / 12.99
     - 15.50 / 15.49
   * - Kvco at the preset (GHz/V)
     - 16.02
     - 11.76
     - 16.28
   * - Regulator pole (MHz)
     - 1596
     - 857.9
     - 1773
   * - Divider delay (ps)
     - 74.96
     - 98.95
     - 60.36
   * - Reset overlap (ps)
     - 99.73
     - 138.6
     - 75.16
   * - Switching charge of one comparison at zero error (aC)
     - -18.90
     - -16.70
     - -30.14
   * - Settling run length (reference cycles)
     - 196
     - 241
     - 151
   * - locked, settling run (limit 1)
     - 1
     - 1
     - 1
   * - Static phase error, settling run (ps), limit 10
     - -0.7028
     - -2.200
     - -0.3550
   * - Model against the settling run (%), limit 20
     - 3.122
     - 4.246
     - 2.666
   * - Transistor run: distance from lock at the first comparison (ps), limit 60
     - 29.74
     - 33.27
     - 28.79
   * - Transistor run: ring periods from the release to the first div edge
     - 14
     - 14
     - 14
   * - Transistor run: count_errors in 10 cycles (limit 0)
     - 0
     - 0
     - 0
   * - Transistor run: vctrl kick of the first comparison (mV), correction_ok
     - 0.01974, 1
     - 0.04400, 1
     - 0.03404, 1

The settling run carries only the window's two input inverters on each PFD output,
since the copy's ring stages give that deck no operating point; the transistor run
carries the whole window and its copies, as the top does.

The settling run and the model are plotted in doc/settling.png, made by ``make plots``
from the loop folders of the CI run.

Power at 4 GHz (power bench, tt, N = 16): every analog block on transistors, started in
lock by the loop bench's own lock preset and transistor run, from the ring's band and
points measured on a driven vreg as in the jitter bench, the divider released at
1.25 ns, and the mean supply current of each branch over two reference
cycles once the start has settled, each block's vdd sensed through 1 mOhm. The bench
fails if the two measured cycles differ by more than 1%.

.. list-table::
   :header-rows: 1

   * - Branch
     - Power (mW)
     - Budget (mW)
   * - regulator and ring
     - 1.118
     - 3
   * - phase buffers, into the PHY's inputs too
     - 0.2870
     - 3
   * - divider with its clock buffer
     - 0.02375
     - 1
   * - bias
     - 0.1386
     - 1 with the PFD, pump and logic
   * - pump
     - 0.04921
     - 
   * - PFD
     - 0.003529
     - 
   * - reference buffer
     - 0.0001790
     - 
   * - filter
     - 4.864e-07
     - 
   * - lock window and its copies on upb and dnb
     - 0.02875
     - 
   * - dummy clock loads
     - 0.1217
     - 
   * - total_mw, limit 13
     - 1.771
     - 13 (margin 5)
   * - PHY's input buffers, not counted
     - 0.1390
     - 

The bench locked at 3.991 GHz with no count error, a phase error of
44.80 ps at the last comparison, and the two measured cycles
0.00987% apart (CI run). The ring and buffers were doubled for
mismatch, which is why the buffers' share is about twice that of the 16-fin cells
(0.162 mW). The regulator and ring draw 1.118 mW against 0.501 mW with the 16-fin
ring, since the ring is doubled and the redesigned regulator's OTA draws about 0.5 mA
more at tt.

total_mw counts the IP's own cells, the dummy loads included. The PHY's input buffers on
clk0 to clk7 are the PHY's cells and are left out; the phase buffers' current into
them is in the phase buffers' share. The logic's power is not in the figure: the flow's
power report on the routed logic (Logic layout, below) gives 0.255 mW at the fast
Liberty and 0.161 mW at the slow, at its default switching activity with the reference
at 250 MHz and div at 400 MHz. With it the IP draws 1.771 + 0.255 = 2.026 mW against the
13 mW of the power row, and the bias, pump, PFD and logic 0.446 mW against their 1 mW
budget. The logic's figure is from the flow's layout and the rest from the schematic;
they were not run together. The regulator and ring are one branch, since the ring draws
through the regulator's pass device.

Random jitter (jitter bench, tt, N = 16, 4.0 GHz). This is an estimate: ngspice has no
periodic noise analysis and its devices are silent in a transient, so the ring's
impulse sensitivity comes from 16 charge kicks of 0.1 fC into one ring node over one
cycle in one transient, 1 1/16 periods apart, each read over 0.4 of a period against an
unkicked run, and each ring device's drain
noise (white and flicker) from .noise with the device held at its terminal voltages at
each kick point. The regulator's output noise (its amplifier and pass device) from
.noise at its lock point, the filter resistor's 4kTR, the pump's output noise (on for
the reset overlap of each comparison) and the bias's noise through the pump are each
taken through their own transfer in the loop's linear model at the same corner: ring
and regulator noise by 1 - H, the resistor through the filter to vctrl in the closed
loop, the pump and bias by H with N/Icp. The phase buffers' own noise is not in the
estimate. Each source is integrated from 10 kHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter (ps)
   * - ring devices (white and flicker), shaped by 1 - H
     - 1.49
   * - regulator, shaped by 1 - H
     - 0.87
   * - filter resistor (2.40 kOhm)
     - 2.29
   * - pump
     - 0.53
   * - bias, through the pump
     - 0.09
   * - all, root sum of squares, limit 5, project row jitter_budget at most 3.3
     - 2.91

The free-running ring reads -86.3 dBc/Hz at 1 MHz (-87.2 from its white noise alone),
and the loop's sampled closed-loop bandwidth at this point is 8.12 MHz with 17.6 GHz/V
and 13.95 uA (band 1, vctrl 0.415 V). The kicks moved each node by 0.54% of its swing, the two
kicks of twice the charge landed within 2.4% of the sensitivity's peak, and the
sensitivity peaks at 1400 fs/fC. The figures are from the CI run, on the schematic.
At 16 fins the ring's share was 2.16 ps and the whole 4.87 ps (``signoff sim`` at tt),
and doubling the ring took the ring's share down and left the others where they were.
Before the regulator, filter and pump were redesigned, the jitter bench read 4.65 ps at
f6c833c, with the regulator at 3.02 ps, the resistor at 3.10 ps, the ring at 1.54 ps
and the pump at 0.69 ps.

doc/phase_noise.png plots each source's phase noise and their sum. The regulator now
puts 2.24 nV/sqrt(Hz) on vreg at 1 MHz, and its share is well under the 1.5 ps that the
budget gave it. The filter resistor, now 2.40 kOhm, is the largest source at about 1.5
times its 1.5 ps. The project row jitter_budget holds the estimate to 3.3 ps at tt, a
third under the specification's 5 ps, and the CI run's 2.91 ps meets it.

False lost_lock in service (jitter bench, tt, the same run). lost_lock sets after 16
comparisons in a row outside the window. The bench measures the lock window's threshold
of each sign at its own band and vreg with the lock_window bench's own search, and takes
the phase error at the PFD from its own spectrum. The reference is clean, so that error
is the divided output's timing, with each source already through its own transfer. From
the spectrum it takes the correlation of the phase error at 1 to 16 comparisons, and
from a 17-variable normal distribution the rate at which a run of misses reaches 16 on
either side (orcdqs/alarm_figures.py, sequential sampling with minimax exponential
tilting and a fixed seed, standard error under 0.5%). The figure is an estimate and
assumes a zero mean error. It covers tt, one band and one vreg, and leaves out the
spectrum above 100 MHz and any jitter of the reference and the divider.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Window at the loop's band, up / dn leading (ps)
     - 27.06 / 26.00
   * - Correlation of the phase error at 1, 4 and 16 comparisons
     - 0.950, 0.636 and -0.009
   * - Mean interval between false lost_lock events (years), project row, at least 10
     - 2.26e+26

The count of 16 keeps the interval above ten years with the window 1 ps narrower
(64 years) or the jitter 5% higher (30 years), in ``signoff sim`` runs of the jitter
bench made before the change and before the regulator and filter were redesigned. At
14, the least count that reads ten years, those cases give 2.3 and 1.1 years (see the failure notes, "A false lost_lock from one excursion of the
phase error").

Regulator loop (ldo bench at every corner, 0 and 105 C). The regulator is loaded by the
ring's incremental conductance at the lock vreg for 3.0 and 4.0 GHz in the band that
the search picks, from the ring with its phase buffers and clock loads at vreg 10 mV
either side, and its output capacitor, drawn as kit transistors, at the corner's own
capacitance. The loop is broken at the
feedback transistor's gate by 1 MH, with 1 F to the AC source. A closed copy beside it
gives the closed-loop pole and its peaking. The lock window's load on vreg is left out,
since the window and its complement loads give the AC deck no operating point. Measured
by transients at ff and 0 C, that load is 505 fF behind 18 ohm, and carried so in the
loop deck it raises the margin by about 0.2 degrees, so the bench errs low (see the
failure notes, "The regulator's loop gain has no operating point with the lock window on
vreg").

The same bench reads the regulator's random offset. Each of its 14 transistors takes a
threshold offset of 15 mV over the root of its fins, drawn from each of 30 seeds, and
the offset is the sigma of vreg about its nominal value at the lock vctrl and ring load,
for 3.0 and 4.0 GHz, the larger of the two. The project row regulator_offset holds it to
2 mV at every corner, 0 and 105 C. Each figure below is at the frequency that reads worst
for its row, and the unity gain and load are at that of the margin.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Phase margin (degrees), project row, at least 45
     - Unity gain (MHz)
     - Ring load dI/dV (mS)
     - Random offset, sigma over 30 seeds (mV), project row, at most 2
     - Mean offset over 30 seeds (mV)
   * - tt, 0 C
     - 63.74
     - 1133
     - 4.402
     - 1.819
     - -0.234
   * - tt, 105 C
     - 78.06
     - 653.3
     - 3.983
     - 1.770
     - -0.196
   * - ss, 0 C
     - 59.52
     - 1024
     - 3.195
     - 1.841
     - -0.221
   * - ss, 105 C
     - 76.79
     - 571.2
     - 2.835
     - 1.807
     - -0.174
   * - ff, 0 C
     - 68.14
     - 1213
     - 6.079
     - 1.833
     - -0.231
   * - ff, 105 C
     - 79.26
     - 733.6
     - 5.562
     - 1.790
     - -0.197

The figures are from the CI run, on the schematic. The ring's dI/dV is 2.4 to 3.3 times
its I/V. The regulator's OTA has a 256-fin nmos_slvt input pair and a 256-fin pmos_lvt
mirror on a 128-fin tail. Its output capacitor CO is drawn as 640,000 fins of pmos_slvt
with the gate on vss, which give 0.054 fF a fin at ss, 0.063 at tt and 0.077 at ff at
0.40 V (AC operating points of 1000 fins, see the area estimate), so each corner's
margin is read with that corner's capacitance. The least margin is 59.52 degrees at ss
and 0 C, at 3.0 GHz, with 0.39 dB of closed-loop peaking and the closed loop 3 dB down
at 1.67 GHz. At ff and 0 C the CI run reads 68.14 degrees with the final pmos_lvt
mirror. One run with the wires doubled at ff and 0 C read 68.81 degrees
(``signoff sim ldo --corner ff --at temp=0 --at wire_scale=2.0``), but it was made with
a 256-fin pmos_slvt mirror, before the mirror became pmos_lvt.

Area estimate (``make area``). Every device is taken as its fins at the kit's 27 nm fin
pitch by two 54 nm gate pitches (its gate and one shared contact), three times over for
wells, spacing, guard rings and routing, and kit cells at their library size. A
capacitor element of 1 pF or more is a MOS capacitor at 10 fF/um2 only where the gate
current of the least leaking kit device, at its node's standby voltage at ff and 105 C,
fits its node's budget. A held node gets 100 pA per pF (the held-control budget), and a
driven node 1% of its driver's current. Every other capacitor element is metal fingers
at 2 fF/um2. Every flavour of the kit's cards has the same 0.75 nm oxide, and even
nmos_sram leaks 1.13 nA per pF at vmid, so C1 and C2 of the filter are metal. The
regulator's output capacitor is drawn as kit transistors (NMCO, 640,000 fins of
pmos_slvt with drain, source and body on vreg and the gate on vss). The estimate counts
such a transistor as MOS capacitance at 10 fF/um2, of its fins times its capacitance a
fin at the typical corner and its node's standby voltage (0.0641 fF a fin at 0.426 V,
41.04 pF), not as devices. Its gate current is read at ff and 105 C like the others and
must fit its node's budget. The figures come from ``tools/moscap_leakage.py`` (ngspice
operating points on the kit's ff cards at 0.735 V and 105 C and its tt cards at 0.70 V
and 25 C, run by ``make area``). The kit has no capacitor device and nothing here is
drawn, so this is an estimate only.

=======================  =====  =============  ===============  ===============  ==========
Block                     Fins  MOS caps (pF)  Metal caps (pF)  Kit cells (um2)  Area (um2)
=======================  =====  =============  ===============  ===============  ==========
reference buffer            12           0.00             0.00             0.00         0.1
PFD                         36           0.00             0.00             0.98         1.3
pump                       501           3.80             0.00             0.00       384.4
bias                       418           0.00             0.52             0.00       263.7
filter                    1245           0.00           120.83             0.00     60425.9
regulator                 1695          41.04             0.00             0.00      4119.2
ring                      1120           0.00             0.42             0.00       218.6
phase buffers             1632           0.00             0.00             0.00        14.3
divider and dummy loads      0           0.00             0.00             0.82         0.8
divider                    793           0.00             0.00             0.00         6.9
lock window               3376           0.00             0.63             1.25       344.0
window complement loads   2000           0.00             0.42             0.00       226.3
total                    12828          44.84           122.81             3.05     66005.4
=======================  =====  =============  ===============  ===============  ==========

=================  ======  =====  ================  ========  =========  =========  ===========  ==================================
Capacitor              pF  Kind   Device            Node (V)  Gate (nA)  nA per pF  Budget (nA)  Budget from
=================  ======  =====  ================  ========  =========  =========  ===========  ==================================
cp C1 (vbp)          2.00  MOS    pmos_slvt            0.628     11.577      5.788       30.899  driven, 1% of its driver's 3.09 uA
cp C2 (vdum)         1.80  MOS    nmos_sram            0.449      2.248      1.249      349.252  driven, 1% of its driver's 34.9 uA
filter C1 (vc1)    117.80  metal  nmos_sram            0.442    133.585      1.134       11.780  held in standby, 100 pA per pF
filter C2 (vctrl)    3.03  metal  nmos_sram            0.442      3.436      1.134        0.303  held in standby, 100 pA per pF
ldo NMCO (vreg)     41.04  MOS    pmos_slvt, drawn     0.454    941.216     22.932     2848.520  driven, 1% of its driver's 285 uA
=================  ======  =====  ================  ========  =========  =========  ===========  ==================================

The Device column names the least leaking kit device for a capacitor element and the
drawn device for NMCO, whose node voltage is vreg in the ff standby operating point.

CO is drawn rather than counted as metal (about 16,000 um2 more) because a MOS capacitor
of the right kind holds its capacitance at the lock. vreg sits at 0.376 to 0.41 V there,
near the threshold of the thin-oxide flavours, where an NMOS capacitor with its gate on
vreg loses much of it: at tt nmos_sram falls from 0.044 fF a fin at 0.44 V to 0.036 at
0.40 V and 0.030 at 0.376 V, while pmos_slvt with its gate on vss stays in inversion at
0.063 fF a fin at 0.40 V and 0.062 at 0.376 V (AC operating points of 1000 fins).
Drawn as transistors, CO is simulated by every bench as the capacitor that the area
counts, with its process spread: 0.054 fF a fin at ss and 0.077 at ff at 0.40 V.

Of the 0.0660 mm2 in all, the filter's metal capacitors take 0.0604 mm2, since C1 grew
with the lower R, and the regulator's MOS capacitor 0.0041 mm2; the devices take
112.2 um2. The regulator's output capacitor is grounded in standby, and while it runs
its 941 nA of gate current at ff and 105 C is supply current, 0.33% of the pass
device's 285 uA. The pump's two capacitors are held by its amplifier and dummy buffer.

Planted faults (each a patch applied to a copy by ``signoff run``, in the CI run):

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
     - Figure with the fault
   * - the prescaler's modulus retiming bypassed
     - divider_switch at every corner
     - caught at tt, ss and ff (4 switch errors at each)
   * - the bias's icode bits in reverse order
     - bandwidth_low at every corner
     - 0.76 / 0.54 / 0.92 MHz least bandwidth at tt / ss / ff (N = 16 gets one unit)
   * - the lock counter ending at 15
     - logic_bench
     - 46 failed cases of 48
   * - placement at 80% and density 0.95 with routing held to M2 and M3
     - flow_routing
     - global routing stopped on congestion, with an overflow of 1 on M2 (route_violations 1)

Logic layout
------------

The flow bench (``benches/flow.py`` on ``flow/config.mk``, ``make flow``) takes the RTL
through the kit's stock OpenROAD flow for asap7: synthesis at the slow corner, slow and
fast Liberty (CORNERS = slow fast) in every later repair, a 5% derate, hold repaired to
a 20 ps margin, and the reference clock at 250 MHz with div at 400 MHz in the project's
SDC (``flow/constraint.sdc``). The ports' budgets count from the mean arrival of ref_clk
at the registers, so the flow's own repair after the clock tree is skipped and a hook
(``flow/post_cts.tcl``) reads the SDC again with the tree built and repairs against it.
The timing report cuts the crossings that the logic synchronises (the Gray count into
the reference domain, in_window into its first flop, and the reset's removal), each
with a maximum delay where it applies. The bench reads the routing violations (the
detailed router's and the antenna checker's) and each corner's worst setup and hold
slack from the flow's own reports, and fails if a report or a line of one is missing.
The flow's ``make lvs`` fails as installed, so the bench does not call it, and the
logic's layout has no LVS.

From the flow's layout, in the flow bench's run in the clean-clone CI run of 3ba0214
(5.7 minutes with the other benches beside it):

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - Slow Liberty
     - Fast Liberty
   * - Routing violations (detailed router and antenna)
     - flow_routing, at most 0
     - 0 (one routed layout)
     -
   * - Worst setup slack (ns)
     - flow_setup, at least 0
     - 1.3748
     - 1.5402
   * - Worst hold slack (ns)
     - flow_hold, at least 0
     - 0.0498
     - 0.0221
   * - Power, the flow's default activity with div at 400 MHz (uW)
     - logic's share of power
     - 161.0
     - 255.0

The block has 1916 cells in 218.7 um2 on a core of 625.1 um2 (35.0% utilisation, die
853.8 um2), and the detailed router cleared its 303 first-pass violations in three
iterations. The logic's 0.255 mW at the fast Liberty is its share of the power row,
beside the analog's figure from the power bench.

.. image:: logic_layout.png
   :width: 60%

``doc/logic_layout.png`` is the routed block, M1 to M7, drawn by KLayout from the
flow's GDS (``make flow``, ``tools/layout_png.py``).

Standby
-------

The standby bench (``benches/standby.py``, ``make standby``) holds every block as
orcdqs_analog holds it in standby (bias and the pump's amplifier on, the PFD held
through pump_on, hold open, regulator and ring off, divider held) and while disabled
(bias off, cp_en low), at the lock point that the model bench's tuning and search give
(band 2 and vctrl 0.4100 V at tt, band 7 and vctrl 0.4115 V at ff). The droop is a 10 us
transient of the blocks on the held control, with the held nodes pinned at that point
through 1 S that fades to nothing over the first nanosecond. With initial conditions in
its place the disabled deck at tt found no operating point (see the failure notes, "The
held decks stopped at their first step at tt"). The droop is checked against the
currents that leave the held nodes at their operating point (within 2.7%). The supply
current is the mean over the last two of 30 reference cycles of the whole top
from initial conditions, since the top has no operating point in standby (see the
failure notes), with the PHY's clock buffers left out as in the power bench. The wake
is the model bench's run of the regulator and ring from their standby state. All from
the schematic, ``signoff sim standby`` at each point:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ff, 105 C
   * - Supply in standby (uA)
     - 262.6 (bias 196.7, pump 63.0)
     - 432.9 (bias 273.5, pump 119.2, regulator and ring 18.6, lock window 11.7,
       phase buffers 7.7)
   * - Supply while disabled (uA)
     - 3.05 (regulator and ring 0.89, PFD 0.72, lock window 0.58)
     - 43.6 (regulator and ring 18.6, lock window 11.6, phase buffers 7.7)
   * - C1 / vctrl over 10 us of standby, falling (mV)
     - 0.0184 / 1.145
     - 0.0366 / 1.863
   * - Held control once hold closes and C2 shares with C1, falling (mV)
     - 0.047
     - 0.082
   * - C1 / vctrl over 10 us disabled, rising (mV)
     - 0.0126 / 0.0130
     - 3.525 / 3.589
   * - Currents out of C1 / vctrl in standby (pA)
     - 216.7 / 350.7
     - 344.3 / 460.7
   * - Current into the joined C1 and vctrl while disabled
     - 152 pA
     - 34.2 nA
   * - Wake of the regulator and ring, reg_en to every period within 0.5% (ns)
     - 1.418
     - 1.352

In standby the held control meets its budget of 1 mV in 10 us at ff and 105 C with
0.082 mV (8 pA per pF), and the model bench's relock from it in the CI run is 124 ns
(Relock, above). While disabled the taps float up to vdd and the off preset switches
leak into C1, so the control rises 3.5 mV in 10 us at ff and 105 C. The logic counts each
cycle off as 42 (Logic, above), so that a disable longer than 21,863 cycles (87.5 us)
presets C1 to vmid on the next enable. Both supplies settle, since the divider now holds
a static state in reset. While rst is high the prescaler's q1 and q2b are pulled low and
a tristate inverter drives mcrb, and each counter flop's second stage is pulled low (see
the failure notes, "The divider drew crowbar current while the ring was stopped"). The
divider draws 1.0 uA at ff and 105 C in both states, and at both points each state's
supply over the last two reference cycles is within 0.01% of the two before.

Crossings
---------

Each block's shortest bench ran once, outside CI, at the four crossings that the
specification's ranges allow (``make crossings``, ``tools/crossings.py``): ss at 0 C,
ff at 105 C and 0.665 V, ss with resistors and capacitors at 0.8, and ff with them at
1.2, each at single wire loads (doubled wires stand in for layout, not for a range of
the specification). The benches are divider, lock_window, ring, ldo, bias, pfd, cp and
the model bench for the loop's bandwidth, peaking and relock. Every figure of every run
is judged against the limit of each row that names it, whatever the row's own corners;
the generated Crossings page (``doc/crossings.rst``) lists them all. All 32 runs were
made after the redesign. At the two crossings of the passives the ring, ldo and model
benches also ran at the other end of the temperature range, and the table gives the worse
of the two. From the schematic, with the loop's bandwidth, peaking and relock from the
model, worst value at ss 0 C / ff 105 C 0.665 V / ss R and C 0.8 / ff R and C 1.2:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, 0 C, 0.665 V
     - ff, 105 C, 0.665 V
     - ss, 105 C, 0.665 V, R and C 0.8
     - ff, 0 C, 0.735 V, R and C 1.2
   * - divider_ratio, divider_restart (0 errors)
     - 0
     - 0
     - 0
     - 0
   * - divider_periods (at least 100)
     - 102
     - 102
     - 102
     - 102
   * - lock_window (at most 50 ps)
     - 37.1
     - 38
     - 37
     - 39
   * - range_low (at most 3 GHz)
     - 0.6954
     - 2.0821
     - 1.2966
     - 1.5065
   * - range_high (at least 4 GHz)
     - 5.0869
     - 8.8007
     - 6.0291
     - 7.0348
   * - band_overlap (at least 3%)
     - 213.07
     - 110.93
     - 120.80
     - 112.23
   * - ring_start (at most 40 ns)
     - 1.288
     - 1.201
     - 1.442
     - 1.037
   * - regulator_phase_margin (at least 45 degrees)
     - 59.52
     - 80.04
     - 63.04
     - 63.82
   * - regulator_offset (at most 2 mV)
     - 1.841
     - 1.799
     - 1.808
     - 1.836
   * - pfd_overlap (at most 160 ps)
     - 138.3
     - 98.89
     - 146.3
     - 78.92
   * - cp_mismatch (at most 1.5%)
     - 0.0116
     - 0.0724
     - 0.0893
     - 0.0367
   * - bandwidth_low (at least 4 MHz)
     - 4.506
     - 7.885
     - 7.309
     - 4.059
   * - bandwidth_low_cold (at least 4 MHz, 0 C)
     - 4.506
     - not run there
     - 8.290
     - 4.059
   * - bandwidth_high (at most 12 MHz)
     - 6.051
     - 9.995
     - 11.76
     - 7.853
   * - peaking (at most 1.5 dB)
     - 0.787
     - 0.958
     - 1.011
     - 0.845
   * - relock (at most 300 ns)
     - not run there
     - 120
     - not run there
     - 108
   * - bias, no row: unit current Iu (uA), start-up
     - 0.332, starts
     - 0.808, starts
     - 0.937, starts
     - 0.305, starts

The bias at ss, 105 C and R x 0.8, which ran short of headroom in the first landing
(I0 of 0.79 uA), now gives a unit current of 0.937 uA, starts, and holds its code error
to 0.62%. Every crossing is now read, and every row is met at every crossing. The least
bandwidth over the crossings is 4.06 MHz at ff and 0 C with R and C at 1.2 (N = 12 in
band 7, a neighbour of the searched band 6), and ss at 0 C reads 4.51 MHz. The greatest
is 11.76 MHz at ss and 0 C with R and C at 0.8 (N = 14 in band 0), and 11.37 MHz at
105 C there, the point that the bandwidth_high row reads. The two ends sit at opposite
crossings, since fast devices with large passives give the least bandwidth and slow
devices with small passives the greatest. They are 2.90 apart against the 3.0 between
4 and 12 MHz, so R was set between them, and at 2.40 kOhm it leaves 1.5% at the low end
and 2% at the high end (see the failure notes, "The least and greatest bandwidths sit
at opposite crossings"). At ff, 105 C and 0.665 V, where the model bench also runs its
relock, it now reads the bandwidth and peaking as well, 7.89 to 10.00 MHz with at most
0.96 dB, and relocks in 120 ns. At ff with R and C at 1.2 the PFD overlap deck now finds
its operating point, since it starts with pump_on low and a nodeset of the PFD's outputs
(see the failure notes, "The PFD overlap deck's start"), so the loop's figures are read
there too, with relock in 108 ns at 105 C.

Run time
--------

The CI run, a clean-clone ``bash .ci/run`` of 3ba0214 on this kind of machine (8 cores,
empty HOME), started at 01:36 UTC on 2026-12-24, while other simulations (the
crossings and standby runs) ran beside it on the same machine. Its spec check passed
all 44 rows in 3899 s (65.0 minutes), and the four planted faults were caught in 413 s
(6.9 minutes). The run exited 0 with SIGNOFF PASS after 72.8 minutes of wall time and
423.8 core-minutes of CPU (``/usr/bin/time`` around ``make check``, as .ci/run prints
it: 25,322 s user and 107 s system). The simulations beside it stretched its wall time
but not its CPU time. The clean-clone run of 417f96b had taken 58.5 minutes and 425.6
core-minutes, and that of bd15d90 98.5 minutes and 603 core-minutes, with 31 minutes
of faults.

The run was made on all eight cores rather than under ``taskset -c 0,1``, because the
benches' measured shares add up to more than 210 core-minutes. On two cores the same
work would take about 212 minutes, over CI's 120, so CI does not yet land on a
two-core machine, and bench_time stays on the pending list.

A second clean-clone run, of 1c10f62, whose only change to a bench regroups the ldo bench's deck lines, printed every figure of its 54 bench runs to the same digits as the run of 3ba0214 and ended in SIGNOFF PASS (spec 3640 s, faults 513 s) after 70.1 minutes of wall time and 504.8 core-minutes (30,174 s user, 116 s system) on an otherwise idle machine, more CPU than the 423.8 core-minutes of the loaded run for the same work.

Each bench's core-minutes below are the user and system time of the bench and every
process under it (ngspice, Yosys, OpenROAD), read from /proc every 2 s during the run
for each process that carried the run folder's SIGNOFF_DIR, so each figure may be low by
up to 2 s a process. With every core busy a run costs more CPU than the same run on a
lightly loaded machine (the divider bench took 15.5 to 18 core-minutes a corner in
``signoff sim`` runs and 25 to 28 here).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes a run
     - In all
     - Target a run
     - Target in all
   * - loop
     - 3
     - 31.7 (tt), 28.7 (ss), 33.4 (ff)
     - 93.8
     - 18
     - 54
   * - divider
     - 3
     - 27.1 (tt), 25.2 (ss), 28.3 (ff)
     - 80.6
     - 3
     - 9
   * - lock_window
     - 6
     - 12.3, 7.2 and 15.2 at tt, ss and ff; 12.5, 7.7 and 15.9 with wires doubled
     - 70.8
     - 2.5
     - 15
   * - ring
     - 12
     - 2.2 to 4.4
     - 38.6
     - 1.2
     - 15
   * - model
     - 5
     - 5.0 to 7.0
     - 29.7
     - 3.5
     - 14
   * - phases
     - 6
     - 3.7 to 4.6
     - 24.8
     - 2.5
     - 15
   * - divider_switch
     - 3
     - 3.5 (tt), 3.5 (ss), 3.5 (ff)
     - 10.5
     - 2.5
     - 7.5
   * - power
     - 1
     - 8.1
     - 8.1
     - 5
     - 5
   * - jitter
     - 1
     - 5.7
     - 5.7
     - 5
     - 5
   * - ldo
     - 6
     - 1.3 to 2.2
     - 9.9
     -
     -
   * - flow
     - 1
     - 5.9
     - 5.9
     -
     -
   * - pfd
     - 3
     - 1.2 to 1.5
     - 4.1
     -
     -
   * - logic
     - 1
     - 3.7
     - 3.7
     -
     -
   * - cp
     - 3
     - 0.2 to 0.3
     - 0.8
     -
     -
   * - pfd, cp, ldo, logic and flow together
     - 14
     -
     - 24.4
     -
     - 15
   * - planted faults (prescaler on divider_switch at three corners, bias code order on
       model at three, lock counter on logic, layout density on flow)
     - 8
     - 2.9 to 3.7, 3.8 to 5.0, 3.6 and 1.9
     - 28.1
     -
     - 15
   * - install, netlists, unit tests and signoff itself (the rest of the run)
     -
     -
     - 8.6
     -
     - 4
   * - the whole run
     -
     -
     - 423.8
     -
     - 180

The loop bench holds over a fifth of the run, most of it the ten transistor cycles that
the specification asks for, and the divider bench its 102 periods at 4.8 GHz, which the
phase buffer's floating pull-up node holds near a 2 ps step (see the failure notes).
Signoff starts
the runs eight at a time in the order of the rows, so the three loop runs and the power
run started first and the divider runs were the last rows to finish. New in this run
are the model bench's fifth point, ss at 0 C for the project row bandwidth_low_cold
(6.7 core-minutes), and the ldo bench's 30-seed offset run, which takes about 0.35 CPU
seconds at each temperature. The standby bench (``make standby``) is not in CI.

Open
----

- Run time: the CI run took 423.8 core-minutes against the 180 of its budget, so on a
  two-core machine it would take about 212 minutes, over CI's 120. The loop bench
  (29 to 33 core-minutes a corner), the divider bench (25 to 28) and the lock_window
  bench (7.2 to 16) are the largest. Every deck that carries the ring is held near a 2 ps
  step by the phase buffer's floating pull-up node, and three attempts at a cure are in
  the failure notes. bench_time is on the pending list with each bench's figure.
- The logic's layout has no LVS, since the flow's ``make lvs`` fails as installed.
- The regulator's margin is least at ss and 0 C, 59.5 degrees against its 45-degree row,
  with at most 0.39 dB of closed-loop peaking (ldo bench in the CI run). Its AC deck
  leaves out the lock window on vreg, and the margin is not run with wire loads doubled.
- At ff the search sits on a near-tie between bands 6 and 7, and the model bench now
  picks band 7 at every N. The phases bench runs band 7 and does not run both.
- Each true PFD output still lags its complement by up to 2.7 ps, on the rising edge
  of up at ss. A 2-fin pass gate over-corrects by 4.7 ps.
- The jitter estimate leaves out the phase buffers' own noise. The filter resistor
  (2.3 ps) is about 1.5 times its 1.5 ps share of the budget.
- The random spacing sigma is 0.71 to 0.78 ps at tt and ff against the 0.7 ps of the
  budget, and the stretch figure of 1.5 ps is not met.
- The bias taps follow the corner: vlow is 0.286 V at ss and vhigh 0.578 V at ff, just
  outside the 0.30 to 0.55 V control window.
- The logic counts 42 held cycles for each cycle off (OFF_RATE), set before the redesign
  from the ratio of C1's rise while disabled to the held droop in standby (41.5). After
  it, C1 rises 3.52 mV in 10 us while disabled at ff and 105 C (standby bench,
  ``make standby``, schematic), and the held droop is 30.59 mV in 918,313 cycles (model
  bench in the CI run), a ratio of 42.3. A cycle off therefore counts 0.8% short, and C1
  may rise about 0.2 mV past the preset's own error before an enable presets.
- The logic bench's parameter sets (``tests/cases/model_*.json``) are still those of the
  model bench before the redesign (C1 of 69.8 pF among them), so its cases do not yet
  run on the redesigned control path.

