import subprocess
import sys

import pytest

from orcdqs import spice


def test_cpu_minutes_counts_a_waited_child():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    after = spice.cpu_minutes()
    assert before >= 0 and 0.001 < after - before < 1


def test_workers_take_a_quarter_of_the_cores(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.workers(3) == 2
    assert spice.workers(1) == 1
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.workers(3) == 1
    with pytest.raises(ValueError):
        spice.workers(0)
