orcdqs datasheet
================

orcdqs is a type-II charge-pump PLL with a supply-regulated ring. A 250 MHz reference
is multiplied by N = 12 to 16 to give 3.0 to 4.0 GHz on eight phases. Every figure
below names the run that made it and says whether it came from the schematic
(transistors, ASAP7 BSIM-CMG through OSDI in ngspice 45) or from the model. Nothing is
drawn, so no figure comes from an extracted layout. The kit's model cards carry no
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
     - current steering, unity-gain dummy buffer on the idle branch, replica branch
       and op-amp that match sink to source at vctrl; en tri-states
   * - bias
     - xschem
     - en icode0..4 band0..2 iref vlow vmid vhigh vdd vss
     - constant-gm core with start-up; Icp = icode x I0 (1 + band/8) into iref; taps
   * - filter
     - xschem
     - vctrl hold preset0 preset1 vlow vmid vhigh vdd vss
     - R in series with C1, C2 shunt, hold switch in series with C1, preset to a tap
   * - ldo
     - xschem
     - vctrl en vreg vdd vss
     - five-transistor OTA with NMOS input, PMOS pass device, output capacitor
   * - ring_stage
     - xschem
     - inp inn outp outn band0..2 start vreg vss
     - pseudo-differential inverters, cross-coupled keepers, binary band capacitors,
       start input
   * - phase_buffer
     - xschem
     - in inb out vdd vss
     - restores the vreg swing to vdd
   * - prescaler
     - xschem
     - clk mc rst out vdd vss
     - TSPC 4/5, NOR merged into the first flop, mc retimed, output from the first flop
   * - load_flop
     - xschem
     - clk d load value q qb vdd vss
     - TSPC flop with synchronous load
   * - ring, oscillator, divider, orcdqs_analog
     - SPICE
     - see spice/
     - four stages with the wrap crossed; regulator, ring, buffers and clock loads;
       N = 4P + S with S <= P; the whole analog top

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
and 2 pF, had been chosen for the planned 15 GHz/V at 8 uA. In the CI run the ring
chooses band 2 at tt, where the bias gives 7.03 uA (the band factor 1 + 2/8) and the
ring 15.9 GHz/V, so Icp Kvco is 11% above the design point.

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
  blocks at the preset; the ring, divider and PFD start from zero. A first 9 ns run with
  the reference idle measures the ring's frequency and the first divider edge; the
  preset is moved by the frequency error over Kvco and the reference is placed 60 ps
  ahead of that edge for ten reference cycles. It gives count_errors and correction_ok
  (the mean of vctrl over 0.4 to 1.3 ns after the first reference edge against 1 to
  0.1 ns before it).

Figures
-------

Every figure below comes from one whole ``signoff run signoff/orcdqs.toml`` on a clean
clone (``bash .ci/run``, 2026-12-21, 00:36 to 02:23 UTC), on the schematics: each block as its transistor
netlist, nothing extracted.

Ring with its phase buffers and clock loads (ring bench), each band at vlow (0.30 V) and
vhigh (0.55 V) on the regulator:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Lowest (GHz), limit 3.0
     - Highest (GHz), limit 4.0
     - Least band overlap (%)
     - Start (ns)
     - Kvco/f at vmid (1/V)
   * - tt, 0 C
     - 1.044
     - 6.866
     - 206.6
     - 2.31
     - 4.44 to 4.64
   * - tt, 105 C
     - 1.416
     - 6.421
     - 114.9
     - 1.91
     - 3.26 to 3.41
   * - ss, 0 C
     - 0.688
     - 4.998
     - 217.1
     - 3.12
     - 4.59 to 4.78
   * - ss, 105 C
     - 0.940
     - 4.660
     - 121.2
     - 2.26
     - 3.39 to 3.55
   * - ff, 0 C
     - 1.576
     - 9.341
     - 199.3
     - 1.87
     - 4.33 to 4.53
   * - ff, 105 C
     - 2.119
     - 8.745
     - 111.6
     - 1.73
     - 3.19 to 3.42

With wire loads doubled the worst figures are 2.099 GHz lowest (ff, 105 C), 4.494 GHz
highest (ss, 105 C) and 113.7% overlap (ff, 105 C). The start is measured from a gated
supply with no initial conditions, to ten periods within 2% of the final one.

Divider (divider bench: every N at 1.8 GHz in a ladder, the chain of changes of P and S
at 4.8 and 6.6 GHz, every N up and down twice at 6.6 and 7.2 GHz):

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
   * - switch_errors (limit 0)
     - 0
     - 0
     - 0
   * - periods_checked (at least 100)
     - 113
     - 113
     - 113
   * - fastest input that counts right (GHz, highest step run)
     - 7.2
     - 7.2
     - 7.2
   * - input cycles from reset to the first output edge
     - 6
     - 6
     - 6

The planted fault (the prescaler's modulus retiming bypassed, tests/faults/) is run by
the same command. It was caught at every corner: 19 switch errors and 2 ratio errors at
each of tt, ss and ff (the faults check passed in 2209 s).

Phase detector and pump:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PFD reset overlap, worst (ps), limit 160
     - 105.5
     - 148.1
     - 79.0
   * - Input skew, ref against div (ps)
     - -9.4
     - -12.7
     - -7.4
   * - Pump mismatch, worst of 0.30, 0.42, 0.55 V (%), limit 1.5
     - 0.014
     - 0.033
     - 0.018
   * - Pump current, pump bench (uA)
     - 7.72
     - 8.18
     - 9.76
   * - Pump leakage with en low (nA)
     - 0.090
     - 1.084
     - 0.061

Closed loop at N = 14 (loop bench, two-run form):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band chosen (bands run in the search)
     - 2 (2, 3, 4)
     - 0 (0, 1, 2, 4)
     - 7 (4, 6, 7)
   * - Lock preset vctrl (V)
     - 0.4100
     - 0.4329
     - 0.4161
   * - Pump up / down from the bias (uA)
     - 7.029 / 7.028
     - 5.996 / 5.993
     - 13.218 / 13.216
   * - Kvco at the preset (GHz/V)
     - 15.93
     - 11.50
     - 16.32
   * - Regulator pole (MHz)
     - 669
     - 187
     - 1091
   * - Divider delay (ps)
     - 74.1
     - 98.0
     - 59.6
   * - Reset overlap (ps)
     - 100.4
     - 140.4
     - 75.3
   * - Switching charge of one comparison at zero error (aC)
     - -16.1
     - -10.1
     - -21.6
   * - Settling run length (reference cycles)
     - 198
     - 268
     - 137
   * - locked, settling run (limit 1)
     - 1
     - 1
     - 1
   * - Static phase error, settling run (ps), limit 10
     - -0.62
     - -0.96
     - -0.54
   * - Model against the settling run (%), limit 20
     - 3.64
     - 4.06
     - 2.70
   * - Transistor run: start error at the first comparison (ps)
     - 47.8
     - 325.2
     - 53.8
   * - Transistor run: count_errors in 10 cycles (limit 0)
     - 0
     - 0
     - 0
   * - Transistor run: vctrl kick of the first comparison (mV), correction_ok
     - +0.16, 1
     - +0.84, 1
     - +0.42, 1
   * - Transistor run: ring in the probe run (GHz), preset moved (mV)
     - 3.4782, 1.37
     - 3.4727, 2.38
     - 3.4851, 0.91

At ss the transistor run started 325 ps from lock, not the 60 ps it aims at: with the
preset moved, the divider's first edge after its reset came one ring period later than
in the probe run, which the bench's prediction (the probe's edge scaled by the frequency
ratio) does not foresee. The run still counted 14 edges in every period and the first
comparison moved vctrl the right way, but it did not start within the 50 ps that lock
means. The model's static error reads +0.8 to +1.5 ps against -0.5 to -1.0 ps in the
settling runs: the measured switching charge slightly overstates what the loop sees.
The settling run against the model is plotted in doc/settling.png, and the tuning at
each corner in doc/tuning_curves.png (both from this run, by ``make plots``).

Run time
--------

The whole transistor loop (orcdqs_analog with every block) costs about half a minute of
single-threaded ngspice per nanosecond: a 60.6 ns segment (a 14 ns and a 46.6 ns run)
took 28.1 minutes on a machine loaded with eight to fifteen other runs, and in the CI
run above the ten-cycle transistor runs took 30.0 minutes for 49.6 ns (tt), 21.5 minutes
for 49.4 ns (ss) and 28.3 minutes for 49.6 ns (ff). At that rate a settling run of 200 to 270
cycles on transistors would take 7 to 9 hours a corner, so the loop bench uses the two-run form;
its settling runs took 19.4 minutes for 796 ns (tt), 17.0 minutes for 1076 ns (ss) and
11.4 minutes for 552 ns (ff). The whole CI run (build, 163 unit tests, ``signoff run``
with the planted fault) took 107 minutes on eight cores; the spec check alone took
69 minutes and the planted fault 37. A ``make lock-transient`` run shared the machine
for the whole of it. After that run the divider bench stopped searching between 4.8 and
6.6 GHz when a fast run fails (only the planted fault reaches that search), and the
transistor run releases the divider at 4 ns instead of 6; the figures above come from
the run before those two changes. A loop bench at tt with the release at 4 ns
(``signoff sim signoff/orcdqs.toml loop --corner tt`` after the CI run, machine
otherwise idle) met every loop row with the same settling figures, a start error of
47.7 ps, a kick of +0.16 mV, and 47.6 ns of transistor run in 22.9 minutes; the bench
took 34 minutes in all.

``make lock-transient`` runs the whole transistor loop at tt for 40 reference cycles
from a 100 ps phase error, after the same probe run, and plots doc/lock_transient.png.
Its run in this landing (the code of the CI run, divider released at 6 ns; beside the CI
run, 105 minutes for 41 cycles) started with a phase error of 87.8 ps, came within the 50 ps lock
window after 6 cycles and within 10 ps after 16, and held lock: locked = 1, a phase
error of +0.65 ps (mean of the last ten cycles) and 14 clk0 edges in every divider
period (count_errors = 0). It settles without the -9 ps undershoot of the settling runs;
doc/lock_transient.png shows it.

Open at this landing
--------------------

- At ss the transistor run starts 325 ps from lock (see above); the placement of the
  reference needs to count the divider's restart in ring periods.
- In a run of the bias and pump alone at tt from a ramped supply, the bias took 20 to
  50 ns to start and the pump's replica amplifier then slewed its 2 pF for some 200 ns
  after enable. Relock after standby (300 ns at ff and 105 C) is judged
  by the model bench, which is not built; the wake sequence will have to keep the pump
  biased or allow for this.
- The divider is counted up to 7.2 GHz at every corner; the fastest band at vhigh runs
  up to 9.3 GHz at ff and 0 C. The search recounts at vhigh only an end band that misses
  at vmid, which at ff is never the fastest band, but the search is not built yet.

Not built yet
-------------

The lock window, the logic, the phases (mismatch) bench, the model bench (bandwidth,
peaking and relock over N and bands), the power bench and the jitter estimate are not
built, and their rows stand in the pending list. Three of the four planted faults wait
for their parts.
