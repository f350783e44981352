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

From one whole `signoff run signoff/orcdqs.toml` on a clean clone of commit b6cd141
(`bash .ci/run`, 2026-12-21, from 23:30 UTC), on the schematics; worst over the corners tt,
ss (105 °C) and ff (0 °C), for the ring over 0 and 105 °C at each, and for relock at ff and
105 °C. Nothing is drawn, so no figure comes from an extracted layout. The run ended in
`SIGNOFF OPEN`: every built row was met at every corner, and what failed is on the
pending list. doc/datasheet.rst gives every figure per corner and the run times.

| Row | Limit | Worst figure | Where | Run | From |
| --- | --- | --- | --- | --- | --- |
| range_low | ≤ 3.0 GHz | 2.119 GHz | ff, 105 °C | ring bench | schematic |
| range_high | ≥ 4.0 GHz | 4.663 GHz | ss, 105 °C | ring bench | schematic |
| band_overlap | ≥ 3% | 111.1% | ff, 105 °C | ring bench | schematic |
| the same, wire loads doubled | as above | 2.099 GHz / 4.496 GHz / 113.3% | ff 105 °C / ss 105 °C / ff 105 °C | ring bench | schematic |
| ring_start (project row) | ≤ 40 ns | 2.82 ns | ss, 0 °C | ring bench, from a gated supply | schematic |
| divider_ratio / divider_switch / divider_restart | 0 / 0 / 0 | 0 / 0 / 0 | every corner | divider bench | schematic |
| divider_periods | ≥ 100 | 105 | every corner | divider bench | schematic |
| pfd_overlap (project row) | ≤ 160 ps | 148.2 ps | ss | pfd bench | schematic |
| cp_mismatch (project row) | ≤ 1.5% | 0.042% | ss | cp bench, bias as the source | schematic |
| lock_typical, lock | locked | 1 | every corner | loop bench, settling run | schematic; ring and divider behavioural |
| static_phase_error | ≤ 10 ps | -1.16 ps (ss), +0.14 ps (ff) | ss, ff | loop bench, settling run | schematic; ring and divider behavioural |
| model_agreement | ≤ 20% | 3.90% | tt | loop bench, settling run against the model | schematic and model |
| lock_count / lock_correction | 0 / 1 | 0 / 1 | every corner | loop bench, transistor run | schematic, every block |
| loop_start (project row) | ≤ 60 ps | 31.4 ps | ss | loop bench, transistor run | schematic, every block |
| bandwidth_low | ≥ 4 MHz | 4.67 MHz | ss, N = 16 | model bench | model from the schematic |
| bandwidth_high | ≤ 12 MHz | 8.37 MHz | tt, N = 16 | model bench | model from the schematic |
| peaking | ≤ 1.5 dB | 1.10 dB | ff, N = 16 | model bench | model from the schematic |
| relock (stretch 150 ns) | ≤ 300 ns | 120 ns | ff, 105 °C | model bench | model from the schematic |
| logic_bench / logic_cases / logic_reset | 0 / ≥ 6 / 0 | 0 / 28 / 0 | RTL | logic bench, Icarus | RTL and model |
| all other rows | | not built yet | | see signoff/pending | |

The three planted faults were each caught in that run: 11 switch errors at every corner
with the prescaler's retiming bypassed, bandwidth_low at 0.54 to 0.88 MHz with the icode
bits reversed, and 26 failed logic cases with the lock counter ending at 15. The flow
bench (`make flow`) is not yet run by signoff.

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
`signoff sim signoff/orcdqs.toml BENCH --corner tt` runs one bench at one corner (the
loop bench about 22 minutes on an otherwise idle machine, the divider bench 13, the
others 1 to 8). `bash .ci/run` is what CI runs; on eight cores the run above took 70
minutes against a limit of 120 and a budget of 90, and `make lock-transient` took 105
minutes in the first landing, before the transistor runs' step was relaxed. `make flow` runs the logic's flow bench (about 9 minutes on two threads).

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
