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
regulator pole and the divider delay). R, C1, C2 and the unit current were chosen with
``python -m orcdqs.design``, the behavioural loop design, from the ring gain that the
loop bench measured at tt: Kvco = 15.7 GHz/V at band 1 near 3.5 GHz and Icp = 6.45 uA at
N = 14 from the bias. For fc = 4.5 MHz, the zero at fc/8 and the third pole at 5 fc it
gives R = 4.05 kOhm, C1 = 69.8 pF and C2 = 1.79 pF, a phase margin of 71 degrees,
0.81 dB of peaking and a closed-loop bandwidth of 6.3 MHz (model, N = 14, tt). The first
values, 3.3 kOhm, 86 pF and 2 pF, had been chosen for the planned 15 GHz/V at 8 uA.

The blocks were then swapped in as transistors. The loop bench keeps the PFD, pump,
bias, filter and regulator as transistors and replaces the ring and divider by
behavioural sources fitted at the same corner (the ring's tuning and its supply current,
which loads the regulator, and the divider's delay). A second run has every block as
transistors, started in lock with a small phase offset.

Figures
-------

Block figures, each from ``signoff sim signoff/orcdqs.toml BENCH --corner C`` on the
schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - PFD reset overlap, worst (ps)
     - 105.4
     - 148.1
     - 79.0
   * - Pump mismatch, worst of 0.30, 0.42, 0.55 V (%)
     - 0.014
     - 0.033
     - 0.018
   * - Pump leakage with en low (nA)
     - 0.090
     - 1.084
     - 0.061
   * - I0 of the bias (uA)
     - 0.397
     - 0.423
     - 0.499
   * - Icp at N = 14, band 3 (uA)
     - 7.64
     - 8.15
     - 9.61
   * - Band factor error, worst (%)
     - 0.063
     - 0.376
     - 0.062
   * - Taps vlow / vmid / vhigh (V)
     - 0.300 / 0.420 / 0.550
     - 0.286 / 0.400 / 0.523
     - 0.315 / 0.441 / 0.578
   * - Hold switch leakage into C1 (pA)
     - 396
     - 1348
     - 550

The ring bench at tt and 105 C gives 1.22 GHz for the slowest band at 0.30 V, 5.67 GHz
for the fastest at 0.55 V, 80% least overlap between adjacent bands, and a start from a
gated supply in 3.5 ns; with wire loads doubled, 1.21 GHz, 5.47 GHz and 79.7%. Kvco/f at
vmid is 3.1 to 3.7 per volt over bands 0 to 6.

The loop bench at tt (R = 3.3 kOhm, C1 = 86 pF, C2 = 2 pF, before the filter was
re-chosen) chose band 1, preset C1 and C2 to 0.4114 V, settled for 361 reference cycles
(six of the model's slowest closed-loop time constants of 233 ns, plus ten) from an
86 ps start error, and held lock: locked = 1 and -7.7 ps of phase error, the mean of the
last ten cycles. Its transistor run, every block as transistors from the same preset,
counted 14 clk0 edges in each of 10 divider periods. With the re-chosen filter
(R = 4.05 kOhm, C1 = 69.8 pF, C2 = 1.79 pF) the same bench at tt settled for 376 cycles
from the same 86 ps start and held lock with -6.6 ps of phase error. The same run started 0.7% slow,
so its phase error grew by 27 ps a cycle; the bench now measures the ring's frequency in
its first run and moves the preset by the error over Kvco before the second.

Run time
--------

The whole transistor loop (orcdqs_analog with every block) simulated 60.6 ns, a 14 ns
first run and a 46.6 ns second run, in 28.1 minutes of wall time, single-threaded
ngspice on a machine loaded with eight to fifteen other ngspice runs on eight cores.
The settling run with the ring and divider behavioural took about 24 minutes for
1.43 us at tt on the same loaded machine. The loop bench therefore uses the
specification's two-run form. The whole transistor loop at typical, locking from preset
codes, is ``make lock-transient``; it was not run to its end in this landing, so no
lock transient from it is recorded and doc/lock_transient.png is not yet made.

Open at this landing
--------------------

- At ff and 0 C the ring bench's sweep deck stops with "timestep too small", so the
  ring rows are unmet there and stand in the pending list.
- At ff the loop bench's settling run finds no operating point (the pump's replica
  mirror reads NaN with the kit buffers in the deck), so every loop row but
  lock_typical is unmet and listed.
- model_agreement reads 24% at tt against its 20% limit: the run settles to a -7.7 ps
  offset that the model has no term for, and its response is faster than the model's.
- The loop bench at ss and the divider bench at every corner were started on the
  committed circuits but had not finished when this datasheet was written; their
  figures come from CI.

Not built yet
-------------

The lock window, the logic, the phases (mismatch) bench, the model bench (bandwidth,
peaking and relock over N and bands), the power bench and the jitter estimate are not
built, and their rows stand in the pending list. Three of the four planted faults wait
for their parts.
