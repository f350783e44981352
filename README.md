# orcdqs

orcdqs is a supply-regulated ring PLL for the write clock and DQS strobe of a DRAM
interface PHY, designed on the ASAP7 predictive FinFET kit. From a 250 MHz reference it
makes 3.0 to 4.0 GHz (N = 12 to 16) on eight phases 45 degrees apart, from 0.7 V ±5%
over 0 to 105 °C. It is a pre-layout design: every analog block is a transistor
schematic, and the loop is also carried by a sampled model whose parameters come from
those schematics at each corner.

```
ref_in -> refbuf -> pfd --up/dn--> cp --> filter (R, C1, C2) --vctrl--> ldo --vreg--> ring (band[2:0]) -> phase buffers -> clk[7:0]
                     ^ pump_on     ^ cp_en      ^ hold, preset            ^ reg_en                                     |
                     |            bias (constant gm, iref = N x Iu, vlow, vmid, vhigh)                                   | clk[0]
                     +---- div <-- P and S counters <-- 4/5 prescaler <-------------------------------------------------+
                     div, in_window --> logic (reference domain): registers, sequencer, band search, lock, standby
```

The pump current is 11/6 of N unit currents from a constant-gm bias whose resistor is
of the same kind as the filter resistor. The band search puts vctrl near vmid at every corner,
so the ring's gain at lock goes as N fref, the crossover goes as N/(mu R), and the
matched resistor cancels R in the damping. The logic, clocked at the reference, brings
the loop up, searches the band, reports lock and loss of lock, and sleeps and wakes
without a new search.

## Results

The figures below come from a clean-clone `bash .ci/run` of commit 3ba0214 (2026-12-24,
on all eight cores): its spec check met all 44 rows in 65 minutes, the four planted
faults were caught in 7 minutes, and the run ended in `SIGNOFF PASS` after 72.8 minutes
of wall time and 424 core-minutes of CPU, with other simulations beside it on the same
machine. Only `SIGNOFF PASS` from `signoff run` is signed off. One project item in
`signoff/pending` stays open beside it: the CI run's CPU time is over its 180
core-minutes, so it would take about 212 minutes on two cores. A second clean-clone run, of 1c10f62 (the ldo bench's decks regrouped, with no figure changed), printed every bench figure to the same digits and ended in `SIGNOFF PASS` after 70.1 minutes and 504.8 core-minutes on an otherwise idle machine. Each analog figure is the worst over the corners
tt, ss (105 °C) and ff (0 °C), with the ring and the regulator also at 0 and 105 °C at
each and relock at ff and 105 °C, on the schematics; the analog blocks are not drawn, so
no analog figure comes from an extracted layout. The flow rows come from the logic's
layout, routed by the stock OpenROAD flow and timed on its OpenRCX extraction at the slow
and fast Liberty corners. "Project" marks a row of the project's own beside the specification's.

| Row | Limit | Worst figure | Where | Bench | From |
| --- | --- | --- | --- | --- | --- |
| lock_typical | ≥ 1 | 1 | tt | loop | schematic, settling run (ring and divider behavioural) |
| lock | ≥ 1 | 1 | tt | loop | schematic, settling run (ring and divider behavioural) |
| static_phase_error | ≤ 10 ps | -0.355 | ff | loop | schematic, settling run (ring and divider behavioural) |
| model_agreement | ≤ 20 % | 4.246 | ss | loop | schematic, settling run (ring and divider behavioural) |
| lock_count | ≤ 0 | 0 | tt | loop | schematic, transistor run (every block) |
| lock_correction | ≥ 1 | 1 | tt | loop | schematic, transistor run (every block) |
| power | ≤ 13 mW | 1.771 | tt | power | schematic |
| lock_window | ≤ 50 ps | 40 | ff | lock_window | schematic |
| flow_routing | ≤ 0 | 0 | tt | flow | the logic's routed layout, OpenRCX extraction |
| flow_setup | ≥ 0 ns | 1.375 | tt | flow | the logic's routed layout, OpenRCX extraction |
| flow_hold | ≥ 0 ns | 0.0221 | tt | flow | the logic's routed layout, OpenRCX extraction |
| logic_bench | ≤ 0 | 0 | tt | logic | RTL and model |
| logic_cases | ≥ 6 | 48 | tt | logic | RTL and model |
| logic_reset | ≤ 0 | 0 | tt | logic | RTL and model |
| bandwidth_low | ≥ 4 MHz | 4.61 | ss | model | model from the schematic |
| bandwidth_high | ≤ 12 MHz | 9.234 | tt | model | model from the schematic |
| peaking | ≤ 1.5 dB | 1.034 | ff | model | model from the schematic |
| relock | ≤ 300 ns | 124 | ff 105 °C | model | model from the schematic |
| relock_stretch (stretch) | ≤ 150 ns | 124 | ff 105 °C | model | model from the schematic |
| jitter | ≤ 5 ps | 2.913 | tt | jitter | estimate from the schematic through the model |
| phase_spacing | ≤ 3 ps | 2.532 | tt | phases | schematic |
| phase_spacing_stretch (stretch) | ≤ 1.5 ps | 2.532 | tt | phases | schematic |
| duty_cycle | ≤ 2.5 % | 1.218 | tt | phases | schematic |
| range_low | ≤ 3 GHz | 2.081 | ff 105 °C | ring | schematic |
| range_high | ≥ 4 GHz | 4.678 | ss 105 °C | ring | schematic |
| band_overlap | ≥ 3 % | 112.6 | ff 105 °C | ring | schematic |
| phase_spacing_wire2x | ≤ 3 ps | 2.546 | tt, wires doubled | phases | schematic |
| duty_cycle_wire2x | ≤ 2.5 % | 1.227 | tt, wires doubled | phases | schematic |
| range_low_wire2x | ≤ 3 GHz | 2.071 | ff 105 °C, wires doubled | ring | schematic |
| range_high_wire2x | ≥ 4 GHz | 4.588 | ss 105 °C, wires doubled | ring | schematic |
| band_overlap_wire2x | ≥ 3 % | 113.9 | ff 105 °C, wires doubled | ring | schematic |
| divider_ratio | ≤ 0 | 0 | tt | divider | schematic |
| divider_switch | ≤ 0 | 0 | tt | divider_switch | schematic |
| divider_periods | ≥ 100 | 102 | tt | divider | schematic |
| pfd_overlap (project) | ≤ 160 ps | 146.3 | ss | pfd | schematic |
| ring_start (project) | ≤ 40 ns | 1.671 | ss 105 °C | ring | schematic |
| ring_start_wire2x (project) | ≤ 40 ns | 1.383 | ss 105 °C, wires doubled | ring | schematic |
| cp_mismatch (project) | ≤ 1.5 % | 0.044 | ss | cp | schematic |
| divider_restart (project) | ≤ 0 | 0 | tt | divider | schematic |
| loop_start (project) | ≤ 60 ps | 33.27 | ss | loop | schematic, transistor run (every block) |
| lock_window_wire2x (project) | ≤ 50 ps | 40 | ff, wires doubled | lock_window | schematic |
| regulator_phase_margin (project) | ≥ 45 deg | 59.52 | ss 0 °C | ldo | schematic |
| jitter_budget (project) | ≤ 3.3 ps | 2.913 | tt | jitter | estimate from the schematic through the model |
| bandwidth_low_cold (project) | ≥ 4 MHz | 4.506 | ss 0 °C | model | model from the schematic |
| regulator_offset (project) | ≤ 2 mV | 1.841 | ss 0 °C | ldo | schematic |
| false_lost_lock (project) | ≥ 10 years | 2.264e+26 | tt | jitter | estimate from the schematic through the model |

Outside CI, each block's shortest bench ran at the crossings of the specification's
ranges (`make crossings`; doc/crossings.rst and the datasheet's Crossings), after the
control path was redesigned: every row is read and met at every crossing. The least
bandwidth is 4.06 MHz at ff and 0 °C with R and C at 1.2, and the greatest 11.76 MHz at
ss and 0 °C with R and C at 0.8.

The whole loop on transistors at tt (`make lock-transient`, 40 reference cycles from an
88 ps phase error, in the first loop's landing) locked within 6 cycles and settled to
+0.65 ps with no count error; `make lock-transient` draws it in doc/lock_transient.png,
which `make lock` redraws from its shorter settling run.

## Using it

The project needs `signoff` (the sign-off command installed on the machine; its last
line is the verdict), ngspice 45 with the ASAP7 OSDI model, xschem, GNU make and
Python 3.11. Python packages are installed into `build/venv` by the Makefile.

The two main commands are `make lock` and `make check`:

```
make lock              # the loop's settling run at typical from a phase error, with doc/lock_transient.png
make check             # netlists, unit tests, then signoff run on signoff/orcdqs.toml (what CI runs)
```

`make lock` runs the loop bench at tt without its transistor run: the block
measurements, the fitted model and the settling run, in which the ring and divider
are behavioural and every other block is on transistors, started off lock. It prints
the loop bench's figures (locked, the static phase error, the model's agreement, the
band, the lock preset, the measured block values and the settling run's length in
cycles) and redraws doc/lock_transient.png with the phase error and vctrl at each
reference edge. The run folder is build/signoff/orcdqs.sim.lock_short. In a
`signoff sim` run of it at tt the loop started 116 ps from lock at the first
comparison, came inside the lock window after 7 cycles and settled to -0.65 ps, in
6.7 minutes of wall time and 8.2 CPU-minutes on a lightly loaded machine.

Longer runs:

```
make flow              # the logic through the stock OpenROAD flow, and doc/logic_layout.png
make standby           # the standby figures on transistors at tt and at ff, 105 C
make crossings         # each block's shortest bench at the crossings, doc/crossings.rst
make lock-transient    # the whole transistor loop at typical, from preset codes, with doc/lock_transient.png
```

Times on eight cores: `make check` took 58.5 minutes and 426 core-minutes in the
clean-clone CI run above (50 minutes for the rows, 7 for the planted faults); the
datasheet's Run time gives each bench's core-minutes. `make flow` took 5 minutes (4 min
49 s alone, 2 OpenROAD threads). `make standby` took 18 minutes (9.4 at tt and 8.7 at ff
and 105 C, in turn). `make crossings` took about 68 minutes, holding four ngspice
processes at once. `make lock-transient` took 105
minutes in the first loop's landing. `make time-segment` times 60 ns of the whole
transistor loop at typical; it has not been timed at this commit (the loop bench, whose
ten-cycle transistor run is most of its work, took 31 to 39 core-minutes a corner in
the CI run above). `make plots` redraws the datasheet's
plots and `make rows RUN="..."` its table of every row (doc/rows.rst) from the last
signoff run in seconds, and `make area` runs three ngspice operating
points for the capacitors' gate leakage and prints the area estimate in a few seconds.
`signoff sim signoff/orcdqs.toml BENCH --corner tt` runs one bench at one corner (the
datasheet's Run time gives each bench's core-minutes in CI).

## Layout

| Folder | Contents |
| --- | --- |
| cells | leaf xschem schematics (refbuf, pfd, cp, bias, filter, ldo, ring_stage, phase_buffer, prescaler, load_flop, lock_window) |
| rtl | the control logic in SystemVerilog (orcdqs_logic and its Gray-coded divider edge counter) |
| flow | the logic's configuration, constraints and post-tree repair hook for the stock OpenROAD flow on asap7 |
| spice | hand-written SPICE levels: ring, oscillator, divider, window_load (the lock window's input as a load), orcdqs_analog |
| benches | command benches run by signoff (ring, phases, lock_window, divider, divider_switch, pfd, cp, bias, ldo, loop, power, model, jitter, logic, flow, standby, lock_long); the logic's cocotb cases in benches/logic_tb |
| orcdqs | the loop model, its linear reader, the per-cycle plant of the logic's bench, the filter design, the bench measurements and the area estimate |
| tests | unit tests, planted faults (tests/faults) and the logic bench's parameter sets (tests/cases, written by tools/model_cases.py) |
| xschem | symbols for the kit's devices and cells, and the xschemrc |
| tools | netlist post-processing, kit symbol generator, plots, the logic's layout picture, the crossings runner, the rows table, the capacitors' gate leakage and the area table |
| doc | datasheet, design review, failure notes, the crossings table (written by `make crossings`), the table of every row (written by `make rows` from a signoff report), plots (made by `make plots`, `make lock` and `make lock-transient` from tools/plots.py: tuning curves, settling, phase noise by source, lock transient; the logic's layout by `make flow`) |
| signoff | configuration, the locked limits and the pending list |

The leaf netlists in `build/` are made from the schematics by `tools/leafnet.py`, which
also hangs 0.15 fF x wire_scale on every local net. The kit symbols in
`xschem/symbols` are generated by `tools/kitsym.py` from the kit's netlist.
