import math

import numpy as np
import pytest

from gotif.agreement import staircase, step_error_db
from gotif.waveform import MeasureError

SPAN = 62.5e-9
TAU = 0.55e-6
IDLE_END = 1.0e-6
THRESHOLD = 48e-3


def stairs(dwell, steps, tau=TAU, stop=None):
    """det and ref of a chain that settles from power-up and then through each step with one time constant."""
    ends = [IDLE_END + (index + 1) * dwell for index in range(len(steps))]
    time = np.linspace(0.0, stop or ends[-1], 200001)
    difference = -THRESHOLD - 5e-3 * np.exp(-time / 0.1e-6)
    before = 0.0
    for start, step in zip([IDLE_END, *ends[:-1]], steps):
        rise = np.where(time > start, 1.0 - np.exp(-(time - start) / tau), 0.0)
        difference += (step - before) * rise
        before = step
    ref = np.full_like(time, 0.567)
    return time, ref + difference, ref, ends


def test_equal_steps_agree():
    assert step_error_db(0.15, 0.15) == 0.0


def test_twice_the_step_is_six_db_either_way():
    assert step_error_db(0.1, 0.2) == pytest.approx(20 * math.log10(2))
    assert step_error_db(0.2, 0.1) == pytest.approx(20 * math.log10(2))


def test_a_quarter_low_is_two_and_a_half_db():
    assert step_error_db(0.02, 0.015) == pytest.approx(2.499, abs=1e-3)


@pytest.mark.parametrize("transistor, model", [(0.0, 0.1), (0.1, 0.0), (-0.1, 0.1), (0.1, -0.1),
                                               (math.nan, 0.1), (0.1, math.inf), (0.1, None)])
def test_a_step_that_is_not_positive_fails(transistor, model):
    with pytest.raises(MeasureError):
        step_error_db(transistor, model)


def test_settled_staircase_reads_its_levels():
    time, det, ref, ends = stairs(2.5e-6, [15e-3, 150e-3])
    threshold, settled, steps, step_settled = staircase(time, det, ref, IDLE_END, ends, SPAN, 1e-3, 0.01, 0.2e-3)
    assert threshold == pytest.approx(THRESHOLD, abs=0.01e-3)
    assert 0.1e-6 < settled < 0.3e-6
    # the last four periods of a 2.5 us tone sit about 1.4% short of the final level
    assert steps == pytest.approx([15e-3, 150e-3], rel=0.02)
    # within 1% of the rise from the level read at the end, so before that level's own window
    assert np.all((step_settled > 3 * TAU) & (step_settled < 2.5e-6 - 4 * SPAN))


def test_a_dwell_too_short_to_settle_fails():
    time, det, ref, ends = stairs(1.5e-6, [15e-3, 150e-3])
    with pytest.raises(MeasureError):
        staircase(time, det, ref, IDLE_END, ends, SPAN, 1e-3, 0.01, 0.2e-3)


def test_an_idle_still_moving_fails():
    time, det, ref, ends = stairs(2.5e-6, [15e-3, 150e-3])
    det = det - 40e-3 * np.exp(-time / 0.5e-6)
    with pytest.raises(MeasureError):
        staircase(time, det, ref, IDLE_END, ends, SPAN, 1e-3, 0.01, 0.2e-3)


def test_a_run_cut_short_fails():
    time, det, ref, ends = stairs(2.5e-6, [15e-3, 150e-3], stop=5.0e-6)
    with pytest.raises(MeasureError):
        staircase(time, det, ref, IDLE_END, ends, SPAN, 1e-3, 0.01, 0.2e-3)


def test_tones_out_of_order_fail():
    time, det, ref, ends = stairs(2.5e-6, [15e-3, 150e-3])
    with pytest.raises(MeasureError):
        staircase(time, det, ref, IDLE_END, [ends[1], ends[0]], SPAN, 1e-3, 0.01, 0.2e-3)
