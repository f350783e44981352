"""The logic's band search, on band frequencies that a bench measures or models."""

import math
import numbers

TAPS = ("vlow", "vmid", "vhigh")


class SearchError(ValueError):
    pass


def _frequency(value, band, tap):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise SearchError(f"band {band} at {tap} gave {value!r}, not a positive finite frequency")
    return float(value)


def search_band(frequency, target, order):
    """The band that the logic's search picks for target (Hz).

    frequency(band, tap) is the band's frequency (Hz) with vctrl held at the bias tap "vlow", "vmid" or "vhigh". order
    holds the band codes from the slowest band to the fastest. The search counts each band at vmid in that order and
    stops at the first whose frequency reaches target, then keeps the nearer of it and the band before it, the slower
    one on a tie. An end band is counted again at a tap: the slowest band, when it already reaches target at vmid, at
    vlow, and the fastest band, when even it falls short, at vhigh. If that count still misses, the target lies
    outside every band and this raises. frequency is asked only for what the search counts."""
    if isinstance(target, bool) or not isinstance(target, numbers.Real) or not math.isfinite(target) or target <= 0:
        raise SearchError(f"the target must be a positive finite frequency, not {target!r}")
    order = list(order)
    if not order or any(isinstance(band, bool) or not isinstance(band, numbers.Integral) for band in order) \
            or sorted(order) != list(range(len(order))):
        raise SearchError(f"the search order {order} must name every band from 0 up once")

    at_vmid = {}
    for band in order:
        at_vmid[band] = _frequency(frequency(band, "vmid"), band, "vmid")
        if at_vmid[band] >= target:
            break
    slowest, fastest = order[0], order[-1]
    if at_vmid[slowest] >= target:
        if _frequency(frequency(slowest, "vlow"), slowest, "vlow") > target:
            raise SearchError(f"{target / 1e9:.4f} GHz lies below the slowest band at vlow")
        return slowest
    band = list(at_vmid)[-1]
    if at_vmid[band] >= target:
        previous = order[order.index(band) - 1]
        return band if at_vmid[band] - target < target - at_vmid[previous] else previous
    if _frequency(frequency(fastest, "vhigh"), fastest, "vhigh") < target:
        raise SearchError(f"{target / 1e9:.4f} GHz lies above the fastest band at vhigh")
    return fastest
