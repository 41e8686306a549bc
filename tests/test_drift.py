import pytest

from gotif.drift import allowed, reference, slopes

CONDITIONS = {"cold_low": (0.0, 1.08), "hot_low": (85.0, 1.08), "cold_high": (0.0, 1.32), "hot_high": (85.0, 1.32)}


def linear_table(per_c, per_v, word=3):
    """Per-word frequencies that move PER_C MHz/C and PER_V MHz/V at WORD."""
    table = {}
    for name, (temp, vdd) in CONDITIONS.items():
        frequencies = [400e6] * 16
        frequencies[word] = 1e6 * (370 + per_c * (temp - 27) + per_v * (vdd - 1.2))
        table[name] = frequencies
    return table


@pytest.mark.parametrize("per_c, per_v", [(1.0, 40.0), (-0.5, 25.0), (0.8, -10.0)])
def test_known_slopes(per_c, per_v):
    assert slopes(linear_table(per_c, per_v), 3, CONDITIONS) == (pytest.approx(per_c), pytest.approx(per_v))


def test_slopes_need_a_grid():
    skewed = dict(CONDITIONS, hot_low=(80.0, 1.08))
    with pytest.raises(ValueError):
        slopes(linear_table(1.0, 40.0), 3, skewed)


def test_allowed_change_known_answer():
    # an lo of 370 MHz is 28 MHz from the 398 MHz edge and 12 MHz from the 358 MHz edge
    assert allowed(370e6, 1.0) == pytest.approx(12.0)
    assert allowed(370e6, -2.0) == pytest.approx(6.0)
    assert allowed(390e6, 0.5) == pytest.approx(16.0)


def test_allowed_change_of_zero_drift_fails():
    with pytest.raises(ValueError):
        allowed(370e6, 0.0)


def test_reference_is_proportional_to_absolute_temperature():
    assert reference(27.0, 27.0, 5e-6) == pytest.approx(5e-6)
    hot = reference(85.0, 27.0, 5e-6)
    cold = reference(0.0, 27.0, 5e-6)
    assert cold < 5e-6 < hot
    assert hot / cold == pytest.approx(358.15 / 273.15 * (1 - 1.8e-4 * 27) / (1 + 1.8e-4 * 58), rel=1e-9)
