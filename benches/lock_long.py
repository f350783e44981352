"""The whole loop on transistors at one corner: a timed 60 ns segment, or lock from preset codes with a phase error."""

import argparse
import time

import numpy as np

from benches import blocks, loop
from orcdqs import lock_figures, spice
from orcdqs import loop as model

SEGMENT = 60e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--segment", action="store_true", help="time a 60 ns segment and stop")
    parser.add_argument("--cycles", type=int, default=40)
    args = parser.parse_args()
    corner = spice.corner()
    measured = blocks.measure(corner, loop.N, log=loop.note)
    parameters = loop.model_parameters(measured, corner)
    vlock = model.lock_vctrl(parameters)

    if args.segment:
        start = time.time()
        state = blocks.operating_point(corner, loop.N, measured.band, vlock, loop.ring_load(measured, through_zero=True),
                                       "segment_op")
        deck = loop.transistor_deck(corner, measured.band, vlock, vlock, state, 5e-9, SEGMENT, "segment")
        blocks.table_run(corner, deck, "segment", SEGMENT)
        print(f"segment_ns = {SEGMENT * 1e9:.0f}")
        print(f"segment_minutes = {(time.time() - start) / 60:.2f}")
        return

    start = time.time()
    kvco = float(model.TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency).gain(vlock))
    # 40 cycles of every block on transistors: about an hour and a half
    table, _ = loop.transistor_run(corner, measured, vlock, vlock, kvco, loop.START_ERROR, args.cycles, "lock")
    errors, counts, vctrl, _ = loop.transistor_figures(table, corner["vdd"])
    np.savetxt(corner["dir"] / "lock_errors.txt", np.column_stack([errors[:len(vctrl)], vctrl[:len(errors)]]),
               header="phase_error_s vctrl_v")
    print(f"locked = {lock_figures.locked(errors)}")
    print(f"phase_error_ps = {lock_figures.phase_error_ps(errors):.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"count_errors = {lock_figures.count_errors(counts, loop.N)}")
    print(f"cycles = {errors.size}")
    print(f"run_minutes = {(time.time() - start) / 60:.2f}")
    print(f"vlock_v = {vlock:.4f}")


if __name__ == "__main__":
    main()
