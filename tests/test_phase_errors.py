import numpy as np
import pytest

from moorclock.measure import phase_errors


def test_feedback_late_is_positive():
    ref = np.arange(10) * 4e-9
    fb = ref + 5e-12
    assert np.allclose(phase_errors(ref, fb), 5e-12, atol=1e-18)


def test_feedback_early_is_negative():
    ref = np.arange(10) * 4e-9 + 1e-9
    fb = ref - 7e-12
    assert np.allclose(phase_errors(ref, fb), -7e-12, atol=1e-18)


def test_nearest_edge_is_paired_either_side():
    ref = np.array([10e-9, 14e-9])
    fb = np.array([9.9e-9, 13.0e-9, 14.2e-9])
    assert np.allclose(phase_errors(ref, fb), [-0.1e-9, 0.2e-9])
    assert np.allclose(phase_errors(ref, fb[::-1][::-1]), [-0.1e-9, 0.2e-9])


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9, 2e-9]),
    ([1e-9], [1e-9]),
    ([1e-9, np.nan], [1e-9, 2e-9]),
    ([1e-9], [2e-9, 1e-9]),
])
def test_bad_edges_fail(ref, fb):
    with pytest.raises(ValueError):
        phase_errors(ref, fb)


def test_reference_edge_without_its_feedback_edge_pairs_the_previous_one():
    ref = np.arange(5) * 4e-9
    fb = ref[:-1] + 2e-12
    assert phase_errors(ref, fb)[-1] == pytest.approx(-4e-9 + 2e-12, abs=1e-18)


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_a_reference_edge_a_step_after_feedback_reads_minus_the_step(step):
    fb = 8.4e-9 + np.arange(5) * 4e-9
    ref = fb + step
    assert np.allclose(phase_errors(ref, fb), -step, atol=1e-18)


def test_a_step_past_half_a_cycle_pairs_the_other_edge():
    fb = 8.4e-9 + np.arange(5) * 4e-9
    assert np.allclose(phase_errors(fb[1:4] + 2.5e-9, fb), 1.5e-9, rtol=0, atol=1e-18)
