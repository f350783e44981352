import numpy as np
import pytest

from orcdqs import waves


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 3.5e9 * time)
    assert waves.frequency(time, value, 0.0) == pytest.approx(3.5e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time = np.array([0, 1, 2, 3, 4], float)
    value = np.array([0, 1, 1, 0, 0], float)
    assert waves.crossings(time, value, 0.5) == pytest.approx([0.5])
    assert waves.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def test_phase_error_sign():
    reference = np.arange(10) * 4e-9
    assert waves.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert waves.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(waves.WaveError):
        waves.frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


def test_garbled_input_fails():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1, 2], 0.5)


def test_edge_at_frequency_known_answer():
    # 70 cycles of 3.5 GHz from 1 ns come at 21 ns; at 3.5 GHz x 1.01 they come 0.2 ns sooner
    assert waves.edge_at_frequency(21e-9, 1e-9, 3.5e9, 3.5e9 * 1.01) == pytest.approx(1e-9 + 20e-9 / 1.01, rel=1e-12)
    assert waves.edge_at_frequency(21e-9, 1e-9, 3.5e9 * 1.01, 3.5e9) == pytest.approx(1e-9 + 20e-9 * 1.01, rel=1e-12)
    assert waves.edge_at_frequency(5e-9, 1e-9, 3e9, 3e9) == pytest.approx(5e-9)


@pytest.mark.parametrize("edge, start, frequency, new", [(1e-9, 2e-9, 3e9, 3e9), (5e-9, 1e-9, 0.0, 3e9),
                                                          (5e-9, 1e-9, 3e9, -3e9), (float("nan"), 1e-9, 3e9, 3e9)])
def test_edge_at_frequency_rejects_garbled_input(edge, start, frequency, new):
    with pytest.raises(waves.WaveError):
        waves.edge_at_frequency(edge, start, frequency, new)
