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

From one whole `signoff run signoff/orcdqs.toml` on a clean clone (`bash .ci/run`, 2026-12-21,
before two changes of run time that the datasheet names), on the schematics; worst over the corners tt, ss (105 °C) and ff (0 °C), and for the
ring over 0 and 105 °C at each. Nothing is drawn, so no figure comes from an extracted
layout.

| Row | Limit | Worst figure | Where | Run | From |
| --- | --- | --- | --- | --- | --- |
| range_low | ≤ 3.0 GHz | 2.119 GHz | ff, 105 °C | ring bench | schematic |
| range_high | ≥ 4.0 GHz | 4.660 GHz | ss, 105 °C | ring bench | schematic |
| band_overlap | ≥ 3% | 111.6% | ff, 105 °C | ring bench | schematic |
| range_low / range_high / band_overlap, wire loads doubled | as above | 2.099 GHz / 4.494 GHz / 113.7% | ff 105 °C / ss 105 °C / ff 105 °C | ring bench | schematic |
| ring_start (project row) | ≤ 40 ns | 2.33 ns | tt | ring bench, from a gated supply | schematic |
| divider_ratio / divider_switch | 0 / 0 | 0 / 0 | every corner | divider bench | schematic |
| divider_periods | ≥ 100 | 113 | every corner | divider bench | schematic |
| pfd_overlap (project row) | ≤ 160 ps | 148.1 ps | ss | pfd bench | schematic |
| cp_mismatch (project row) | ≤ 1.5% | 0.033% | ss | cp bench, bias as the source | schematic |
| lock_typical, lock | locked | 1 | every corner | loop bench, settling run | schematic; ring and divider behavioural |
| static_phase_error | ≤ 10 ps | -0.96 ps | ss | loop bench, settling run | schematic; ring and divider behavioural |
| model_agreement | ≤ 20% | 4.06% | ss | loop bench, settling run against the model | schematic and model |
| lock_count | 0 | 0 in 10 cycles | every corner | loop bench, transistor run | schematic, every block |
| lock_correction | 1 | 1 | every corner | loop bench, transistor run | schematic, every block |
| all other rows | | not built yet | | see signoff/pending | |

The whole loop on transistors at tt (`make lock-transient`, 40 reference cycles from an
88 ps phase error, run beside the CI run) locked within 6 cycles and settled to +0.65 ps
with no count error; doc/lock_transient.png shows it.

The filter's design point, 0.81 dB of peaking and 6.3 MHz of bandwidth at N = 14, comes
from the model (`python -m orcdqs.design`); the rows over N and bands wait for the model
bench. doc/datasheet.rst gives every figure per corner, the run times and what is open.

Only `SIGNOFF PASS` from `signoff run` is signed off. That run ended in `SIGNOFF FAIL`
only because two pending rows, for the stretch rows phase_spacing_stretch and
relock_stretch, covered nothing (a stretch row gates nothing, so it never fails). They
were taken off the list, and every other failing item of the run is on it, which makes
the verdict `SIGNOFF OPEN`: the rows and parts in `signoff/pending` are not built yet.

## Using it

The project needs `signoff` (the sign-off command installed on the machine; its last
line is the verdict), ngspice 45 with the ASAP7 OSDI model, xschem, GNU make and
Python 3.11. Python packages are installed into `build/venv` by the Makefile.

```
make lock-transient    # the whole transistor loop at typical, from preset codes, with doc/lock_transient.png
make check             # netlists, unit tests, then signoff run on signoff/orcdqs.toml
```

`make time-segment` times 60 ns of the whole transistor loop at typical, and
`signoff sim signoff/orcdqs.toml BENCH --corner tt` runs one bench at one corner.
`bash .ci/run` is what CI runs.

## Layout

| Folder | Contents |
| --- | --- |
| cells | leaf xschem schematics (refbuf, pfd, cp, bias, filter, ldo, ring_stage, phase_buffer, prescaler, load_flop) |
| rtl | the control logic in SystemVerilog (orcdqs_logic and its Gray-coded divider edge counter) |
| spice | hand-written SPICE levels: ring, oscillator, divider, orcdqs_analog |
| benches | command benches run by signoff (ring, divider, pfd, cp, bias, loop, model, logic, lock_long); the logic's cocotb cases in benches/logic_tb |
| orcdqs | the loop model, its linear reader, the per-cycle plant of the logic's bench, the filter design and the bench measurements |
| tests | unit tests, planted faults (tests/faults) and the logic bench's parameter sets (tests/cases, written by tools/model_cases.py) |
| xschem | symbols for the kit's devices and cells, and the xschemrc |
| tools | netlist post-processing, kit symbol generator, plots |
| doc | datasheet, design review, failure notes, plots (made by `make plots` and `make lock-transient` from tools/plots.py) |
| signoff | configuration, the locked limits and the pending list |

The leaf netlists in `build/` are made from the schematics by `tools/leafnet.py`, which
also hangs 0.15 fF x wire_scale on every local net. The kit symbols in
`xschem/symbols` are generated by `tools/kitsym.py` from the kit's netlist.
