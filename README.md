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
                     |            bias (constant gm, Icp = N x Iu, vlow, vmid, vhigh)                                    | clk[0]
                     +---- div <-- P and S counters <-- 4/5 prescaler <-------------------------------------------------+
                     div, in_window --> logic (reference domain): registers, sequencer, band search, lock, standby
```

The pump current is N unit currents from a constant-gm bias whose resistor is of the
same kind as the filter resistor. The band search puts vctrl near vmid at every corner,
so the ring's gain at lock goes as N fref, the crossover goes as N/(mu R), and the
matched resistor cancels R in the damping. The logic, clocked at the reference, brings
the loop up, searches the band, reports lock and loss of lock, and sleeps and wakes
without a new search.

## Results

The last clean-clone `bash .ci/run` that finished was of commit b6cd141 (2026-12-21, 70
minutes, `SIGNOFF OPEN` with every built row met). Since then the ring stage and the
phase buffer were doubled for phase-spacing mismatch, the lock window joined the analog
top, and the phases, lock_window, power and jitter benches came in (commit e45e4f8). A
clean-clone run of e45e4f8 was started on 2026-12-22 at 04:20 UTC and stopped at 06:04
UTC, after 104 minutes, before it finished, because it could not end within CI's 120 minutes (see the
datasheet's Run time). So no run of this design has reached a verdict, and nothing below
is signed off. Each figure is the worst over the corners tt, ss (105 °C) and ff (0 °C)
(the ring over 0 and 105 °C at each, relock at ff and 105 °C), on the schematics; nothing
is drawn, so no figure comes from an extracted layout. "CI" is that stopped run;
"sim" is a `signoff sim` run of the same cells; b6cd141 marks a figure not yet measured
on the doubled cells.

| Row | Limit | Worst figure | Where | Run | From |
| --- | --- | --- | --- | --- | --- |
| range_low | ≤ 3.0 GHz | 2.084 GHz | ff, 105 °C | CI, ring bench | schematic |
| range_high | ≥ 4.0 GHz | 4.667 GHz | ss, 105 °C | CI, ring bench | schematic |
| band_overlap | ≥ 3% | 111.7% | ff, 105 °C | CI, ring bench | schematic |
| the same, wire loads doubled | as above | 2.074 GHz / 4.580 GHz / 112.9% | ff 105 °C / ss 105 °C / ff 105 °C | CI (ff 0 °C: sim) | schematic |
| ring_start, ring_start_wire2x (project rows) | ≤ 40 ns | 2.80 ns / 2.84 ns | ss, 0 °C | CI (wire2x at ff: sim) | schematic |
| phase_spacing (stretch 1.5 ps) | ≤ 3.0 ps | 2.626 ps | ff | CI, phases bench | schematic, 30 seeds |
| duty_cycle | ≤ 2.5% | 1.217% | ff | CI, phases bench | schematic, 30 seeds |
| phase_spacing_wire2x, duty_cycle_wire2x | ≤ 3.0 ps, ≤ 2.5% | 2.611 ps, 1.219% | ff | CI, phases bench | schematic, 30 seeds |
| lock_window, lock_window_wire2x (project row) | ≤ 50 ps | 41 ps, 41 ps | ff, ff | sim at tt (40 ps; doubled wires 39 ps), ss (both, 33 ps) and ff (both, 41 ps) | schematic |
| divider_ratio / divider_switch / divider_restart | 0 / 0 / 0 | 0 / 0 / 0 | every corner | b6cd141, divider bench | schematic |
| divider_periods | ≥ 100 | 105 | every corner | b6cd141, divider bench | schematic |
| pfd_overlap (project row) | ≤ 160 ps | 148.2 ps | ss | b6cd141, pfd bench | schematic |
| cp_mismatch (project row) | ≤ 1.5% | 0.042% | ss | b6cd141, cp bench | schematic |
| lock_typical, lock | locked | 1 | every corner | CI, loop bench, settling run | schematic; ring and divider behavioural |
| static_phase_error | ≤ 10 ps | -1.14 ps | ss | CI, loop bench, settling run | schematic; ring and divider behavioural |
| model_agreement | ≤ 20% | 3.97% | ss | CI, loop bench | schematic and model |
| lock_count / lock_correction | 0 / 1 | 0 / 1 | every corner | CI, loop bench, transistor run | schematic, every block |
| loop_start (project row) | ≤ 60 ps | 30.7 ps | ss | CI, loop bench, transistor run | schematic, every block |
| bandwidth_low | ≥ 4 MHz | 4.31 MHz | ss, N = 16 | CI, model bench | model from the schematic |
| bandwidth_high | ≤ 12 MHz | 8.48 MHz | tt, N = 16 | CI, model bench | model from the schematic |
| peaking | ≤ 1.5 dB | 1.10 dB | ff, N = 16 | CI, model bench | model from the schematic |
| relock (stretch 150 ns) | ≤ 300 ns | 100 ns | ff, 105 °C | CI, model bench | model from the schematic |
| jitter | ≤ 5 ps rms | 4.65 ps | tt | CI, jitter bench | an estimate from the schematic's sensitivities and device noise, through the model |
| power | ≤ 13 mW | 0.98 mW on the 16-fin cells | tt | sim, power bench, before the doubling | schematic, every block |
| logic_bench / logic_cases / logic_reset | 0 / ≥ 6 / 0 | 0 / 28 / 0 | RTL | CI, logic bench, Icarus | RTL and model |
| flow_routing, flow_setup, flow_hold | | not in signoff yet | | see signoff/pending | |

The three planted faults were caught in the run of b6cd141 and did not run in the
stopped run. The flow bench (`make flow`) is not yet run by signoff.

The whole loop on transistors at tt (`make lock-transient`, 40 reference cycles from an
88 ps phase error, in the first loop's landing) locked within 6 cycles and settled to
+0.65 ps with no count error; doc/lock_transient.png shows it.

Only `SIGNOFF PASS` from `signoff run` is signed off. The rows and parts in
`signoff/pending` are not built yet, so a run with every built row met ends in
`SIGNOFF OPEN`.

## Using it

The project needs `signoff` (the sign-off command installed on the machine; its last
line is the verdict), ngspice 45 with the ASAP7 OSDI model, xschem, GNU make and
Python 3.11. Python packages are installed into `build/venv` by the Makefile.

```
make lock-transient    # the whole transistor loop at typical, from preset codes, with doc/lock_transient.png
make check             # netlists, unit tests, then signoff run on signoff/orcdqs.toml
```

`make time-segment` times 60 ns of the whole transistor loop at typical, and
`signoff sim signoff/orcdqs.toml BENCH --corner tt` runs one bench at one corner. On the
doubled ring with the tight charge tolerance the loop bench took 59 to 97 minutes a
corner in the stopped CI run, with every core busy; the phases bench takes 5 to 9
minutes a wire load, the jitter bench 7, the lock_window bench 6 to 9 and the power
bench 12 to 16 (the last two measured before the ring bench's runs took the tight
tolerance), the divider bench 13 alone. `bash .ci/run` is what CI runs: it took 70
minutes for b6cd141 and would take well over its 120-minute limit for e45e4f8 (see the
datasheet's Run time). `make lock-transient` took 105 minutes in the first landing,
`make flow` runs the logic's flow bench (about 9 minutes on two threads), and `make area`
prints the area estimate in a second.

## Layout

| Folder | Contents |
| --- | --- |
| cells | leaf xschem schematics (refbuf, pfd, cp, bias, filter, ldo, ring_stage, phase_buffer, prescaler, load_flop, lock_window) |
| rtl | the control logic in SystemVerilog (orcdqs_logic and its Gray-coded divider edge counter) |
| flow | the logic's configuration and constraints for the stock OpenROAD flow on asap7 |
| spice | hand-written SPICE levels: ring, oscillator, divider, orcdqs_analog |
| benches | command benches run by signoff (ring, phases, lock_window, divider, pfd, cp, bias, loop, power, model, jitter, logic, lock_long), the flow bench; the logic's cocotb cases in benches/logic_tb |
| orcdqs | the loop model, its linear reader, the per-cycle plant of the logic's bench, the filter design, the bench measurements and the area estimate |
| tests | unit tests, planted faults (tests/faults) and the logic bench's parameter sets (tests/cases, written by tools/model_cases.py) |
| xschem | symbols for the kit's devices and cells, and the xschemrc |
| tools | netlist post-processing, kit symbol generator, plots, area table |
| doc | datasheet, design review, failure notes, plots (made by `make plots` and `make lock-transient` from tools/plots.py: tuning curves, settling, phase noise by source, lock transient) |
| signoff | configuration, the locked limits and the pending list |

The leaf netlists in `build/` are made from the schematics by `tools/leafnet.py`, which
also hangs 0.15 fF x wire_scale on every local net. The kit symbols in
`xschem/symbols` are generated by `tools/kitsym.py` from the kit's netlist.
