import numpy as np
import pytest

from gotif.prescaler import chirp_division_hz
from gotif.waveform import MeasureError

VDD = 1.2
START = 50e-9
LOW = 200e6
RATE = 14e15
STOP = 250e-9
TIME = np.arange(0.0, STOP, 2e-12)


def chirp(time=TIME):
    """Clock and phase in cycles of a chirp that starts at START, rising linearly in frequency."""
    running = np.clip(time - START, 0.0, None)
    cycles = LOW * running + 0.5 * RATE * running**2
    return VDD / 2 * (1 - np.cos(2 * np.pi * cycles)), cycles


def divided_by(cycles, ratio, miss_at=None):
    """Square wave at the clock's cycles over RATIO, swallowing one clock cycle in each period past MISS_AT."""
    count = cycles.copy()
    if miss_at is not None:
        late = cycles > miss_at
        count[late] = miss_at + (cycles[late] - miss_at) * ratio / (ratio + 1)
    return np.where((count / ratio) % 1.0 < 0.5, VDD, 0.0)


def frequency_at_cycle(cycle):
    return np.sqrt(LOW**2 + 2 * RATE * cycle)


def test_divides_to_the_end_of_the_chirp():
    clock, cycles = chirp()
    highest = chirp_division_hz(TIME, clock, divided_by(cycles, 8), VDD / 2, START)
    assert highest == pytest.approx(frequency_at_cycle(cycles[-1]), rel=0.03)


def test_first_miss_sets_the_highest_frequency():
    clock, cycles = chirp()
    highest = chirp_division_hz(TIME, clock, divided_by(cycles, 8, miss_at=160.0), VDD / 2, START)
    assert highest == pytest.approx(frequency_at_cycle(160.0), rel=0.03)
    assert highest < 0.8 * chirp_division_hz(TIME, clock, divided_by(cycles, 8), VDD / 2, START)


@pytest.mark.parametrize("ratio", [4, 16])
def test_another_ratio_fails(ratio):
    clock, cycles = chirp()
    with pytest.raises(MeasureError):
        chirp_division_hz(TIME, clock, divided_by(cycles, ratio), VDD / 2, START)


def test_swapped_clock_and_divided_fail():
    clock, cycles = chirp()
    with pytest.raises(MeasureError):
        chirp_division_hz(TIME, divided_by(cycles, 8), clock, VDD / 2, START)


def test_missing_or_garbled_input_fails():
    clock, cycles = chirp()
    divided = divided_by(cycles, 8)
    with pytest.raises(MeasureError):
        chirp_division_hz(TIME, clock, None, VDD / 2, START)
    with pytest.raises(MeasureError):
        chirp_division_hz(TIME, clock, divided[:-5], VDD / 2, START)
    with pytest.raises(MeasureError):
        chirp_division_hz(TIME, clock, np.zeros_like(clock), VDD / 2, START)
    with pytest.raises(MeasureError):
        chirp_division_hz(TIME, clock, divided, VDD / 2, STOP + 1e-9)
