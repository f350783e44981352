"""P and S changed together mid-run at 4.8 GHz, at offsets around the instant at which the divider takes them."""

from benches import divider
from orcdqs import spice

# CHANGES OF P AND S
# One restart at N = 12, then a change every SPACING reloads. The sequence reaches every N, moves S between zero
# and nonzero both ways with P held (12 to 14, 13 to 12) and with P moving (16 to 15 and back, every bit at once),
# where the prescaler's modulus control must be retimed, and moves both S bits (14 to 13) and every P bit (12 to
# 16). Offsets are in input cycles from the counter edge at which the divider takes P and S for the reload that a
# change aims at: half a cycle either side, on it, a tenth of a cycle either side (within the window), and four
# cycles late, where the counters load.
CHANGES = ((14, -0.5), (13, 4.0), (12, 0.5), (16, 0.0), (15, -0.1), (16, 0.1))
START = 12
SPACING = 2               # reloads from one change to the next, so no two changes reach the same period


def plan():
    changes = tuple((n, divider.FIRST_CHANGE + k * SPACING, offset / divider.FAST)
                    for k, (n, offset) in enumerate(CHANGES))
    return [divider.Run("switch", divider.FAST, [divider.Segment(START, changes)])]


def main():
    results = divider.run_all(plan())

    # Every period of the run lies within reach of a change, so a period counted wrong anywhere is a switch error.
    print(f"switch_errors = {sum(result.ratio + result.switch for result in results.values())}")
    print(f"periods_checked = {sum(result.periods for result in results.values())}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
