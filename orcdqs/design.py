"""Loop filter and pump current from the measured ring gain."""

import math
import numbers
from dataclasses import dataclass

from orcdqs.linear import LinearLoop

CROSSOVER = 4.5e6
ZERO_RATIO = 8.0
POLE_RATIO = 5.0
REGULATOR_POLE = 2 * math.pi * 100e6


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    r: float  # ohm
    c1: float  # F
    c2: float  # F
    icp: float  # A
    unit_current: float  # A, Icp / N
    kvco: float  # Hz/V
    n: int
    fref: float
    w_reg: float
    fc: float  # Hz, crossover of the linear loop
    fz: float  # Hz
    fp3: float  # Hz
    r_textbook: float  # ohm, from fc = Icp R Kvco C1 / (2 pi N (C1 + C2))

    def loop(self, tau=0.0):
        """The linear loop of this design with a loop delay tau (s)."""
        return LinearLoop(icp=self.icp, r=self.r, c1=self.c1, c2=self.c2, kvco=self.kvco, n=self.n, fref=self.fref,
                          tau=tau, w_reg=self.w_reg)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def design(kvco=None, *, gain_per_volt=None, frequency=None, icp=None, r=None, n=14, fref=250e6, fc=CROSSOVER,
           zero_ratio=ZERO_RATIO, pole_ratio=POLE_RATIO, w_reg=REGULATOR_POLE):
    """R, C1, C2 and Icp for crossover fc, zero at fc / zero_ratio and third pole at pole_ratio fc.

    Give the ring gain as kvco (Hz/V) or as gain_per_volt = Kvco / f (1/V) with f = frequency (default N fref),
    and fix either icp (A) or r (ohm)."""
    if (kvco is None) == (gain_per_volt is None):
        raise DesignError("give either kvco or gain_per_volt")
    if (icp is None) == (r is None):
        raise DesignError("fix either icp or r")
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 1:
        raise DesignError(f"n must be a positive integer, not {n!r}")
    fref, fc = _positive("fref", fref), _positive("fc", fc)
    zero_ratio, pole_ratio = _positive("zero_ratio", zero_ratio), _positive("pole_ratio", pole_ratio)
    if not isinstance(w_reg, numbers.Real) or math.isnan(w_reg) or w_reg <= 0:
        raise DesignError(f"w_reg must be positive (inf for none), not {w_reg!r}")
    if kvco is None:
        frequency = n * fref if frequency is None else _positive("frequency", frequency)
        kvco = _positive("gain_per_volt", gain_per_volt) * frequency
    kvco = _positive("kvco", kvco)

    # TIME CONSTANTS
    fz, fp3 = fc / zero_ratio, fc * pole_ratio
    if fp3 <= fz:
        raise DesignError("the third pole must lie above the zero")
    c1_over_c2 = fp3 / fz - 1

    # TEXTBOOK START
    fixed = _positive("icp", icp) if icp is not None else _positive("r", r)
    share = c1_over_c2 / (1 + c1_over_c2)
    product = 2 * math.pi * n * fc / (kvco * share)
    trial_icp, trial_r = (fixed, product / fixed) if icp is not None else (product / fixed, fixed)
    r_textbook = trial_r

    # EXACT CROSSOVER
    # With the time constants held, |G| at fc goes exactly as Icp R, so one scaling of the free value lands on fc.
    def build(icp_value, r_value):
        c1 = 1 / (2 * math.pi * fz * r_value)
        return LinearLoop(icp=icp_value, r=r_value, c1=c1, c2=c1 / c1_over_c2, kvco=kvco, n=n, fref=fref, w_reg=w_reg)

    excess = abs(build(trial_icp, trial_r).gain(fc)[0])
    if icp is not None:
        trial_r /= excess
    else:
        trial_icp /= excess
    final = build(trial_icp, trial_r)
    return Design(r=final.r, c1=final.c1, c2=final.c2, icp=final.icp, unit_current=final.icp / n, kvco=kvco, n=n,
                  fref=fref, w_reg=w_reg, fc=final.crossover(), fz=final.w_zero / (2 * math.pi),
                  fp3=final.w_pole / (2 * math.pi), r_textbook=r_textbook)


def figures(chosen, tau=0.0):
    """Filter values and linear readings of a design, as name and value pairs in customary units."""
    loop = chosen.loop(tau)
    return [("unit_current_na", chosen.unit_current * 1e9), ("r_kohm", chosen.r / 1e3),
            ("r_textbook_kohm", chosen.r_textbook / 1e3), ("c1_pf", chosen.c1 * 1e12), ("c2_pf", chosen.c2 * 1e12),
            ("fc_mhz", loop.crossover() / 1e6), ("fz_khz", chosen.fz / 1e3), ("fp3_mhz", chosen.fp3 / 1e6),
            ("phase_margin_deg", loop.phase_margin()), ("peaking_db", loop.peaking()),
            ("bandwidth_mhz", loop.bandwidth() / 1e6), ("peaking_sampled_db", loop.peaking(sampled=True)),
            ("bandwidth_sampled_mhz", loop.bandwidth(sampled=True) / 1e6)]


def main():
    print(f"n = 14\nfref_mhz = 250\nw_reg_mhz = {REGULATOR_POLE / (2 * math.pi) / 1e6:g}\ntau_div_ns = 0")

    # Every design below has the same fc, fz and fp3, so the loop's shape is read once, at the nominal one.
    for name, value in figures(design(15e9, icp=8e-6))[6:]:
        print(f"{name} = {value:.4g}")

    # FILTER FOR EACH RING GAIN AND PUMP CURRENT
    cases = [(kvco, 8e-6) for kvco in (10e9, 15e9, 20e9)] + [(15e9, icp) for icp in (4e-6, 12e-6)]
    for kvco, icp in cases:
        prefix = f"kvco{kvco / 1e9:g}_icp{icp * 1e6:g}"
        for name, value in figures(design(kvco, icp=icp))[:6]:
            print(f"{prefix}_{name} = {value:.4g}")


if __name__ == "__main__":
    main()
