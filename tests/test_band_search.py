import math

import pytest

from orcdqs.band_search import SearchError, search_band

ORDER = tuple(range(7, -1, -1))
LADDER = [4.6, 4.3, 4.0, 3.7, 3.45, 3.2, 3.0, 2.8]
SPAN = {"vlow": 0.6, "vmid": 1.0, "vhigh": 1.4}


def bands(f_mid_ghz, asked=None):
    """Eight bands, band 0 the fastest, each spanning 0.6 to 1.4 times its frequency at vmid; asked collects the
    (band, tap) pairs that the search counted."""
    def frequency(band, tap):
        if asked is not None:
            asked.append((band, tap))
        return f_mid_ghz[band] * 1e9 * SPAN[tap]
    return frequency


@pytest.mark.parametrize("target, band", [(3.5e9, 4), (3.3e9, 5), (3.6e9, 3), (3.95e9, 2), (4.5e9, 0)])
def test_search_keeps_the_nearer_of_two_bands(target, band):
    assert search_band(bands(LADDER), target, ORDER) == band


def test_search_tie_keeps_the_slower_band():
    assert search_band(bands(LADDER), 3.1e9, ORDER) == 6


def test_search_follows_the_given_order():
    assert search_band(bands(LADDER[::-1]), 3.5e9, tuple(range(8))) == 3


def test_search_counts_only_what_the_logic_counts():
    asked = []
    assert search_band(bands(LADDER, asked), 3.5e9, ORDER) == 4
    assert asked == [(7, "vmid"), (6, "vmid"), (5, "vmid"), (4, "vmid"), (3, "vmid")]


def test_search_end_bands():
    # the slowest band already reaches at vmid and not at vlow: it is kept, after a count at vlow
    asked = []
    assert search_band(bands(LADDER, asked), 2.5e9, ORDER) == 7
    assert asked == [(7, "vmid"), (7, "vlow")]
    # the fastest band falls short at vmid but reaches at vhigh
    asked = []
    assert search_band(bands(LADDER, asked), 5.0e9, ORDER) == 0
    assert asked == [(band, "vmid") for band in ORDER] + [(0, "vhigh")]


@pytest.mark.parametrize("target", [1.5e9, 7.0e9])
def test_search_outside_every_band_fails(target):
    with pytest.raises(SearchError):
        search_band(bands(LADDER), target, ORDER)


@pytest.mark.parametrize("value", [-1.0, 0.0, math.nan, math.inf, "x", None, True])
def test_search_garbled_frequency_fails(value):
    with pytest.raises(SearchError):
        search_band(lambda band, tap: value if band == 5 else LADDER[band] * 1e9, 3.5e9, ORDER)


@pytest.mark.parametrize("target", [0.0, -3.5e9, math.nan, "3.5e9", None])
def test_search_garbled_target_fails(target):
    with pytest.raises(SearchError):
        search_band(bands(LADDER), target, ORDER)


@pytest.mark.parametrize("order", [(7, 6, 5, 4, 3, 2, 1), (7, 6, 5, 4, 3, 2, 1, 1), (), (7.0, 6, 5, 4, 3, 2, 1, 0)])
def test_search_order_must_name_every_band(order):
    with pytest.raises(SearchError):
        search_band(bands(LADDER), 3.5e9, order)
