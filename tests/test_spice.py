import subprocess
import sys

from orcdqs import spice


def test_cpu_minutes_counts_a_waited_child():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    after = spice.cpu_minutes()
    assert before >= 0 and 0.001 < after - before < 1
