from gotif.calibration import highest_division_hz
from gotif.waveform import MeasureError, rising_crossings, trace


def chirp_division_hz(t, clock, divided, level, start):
    """Highest clock frequency divided by exactly PRESCALE under a rising chirp that starts at START.

    Edges before START are dropped, so the power-up edge of the divider does not count.
    """
    time, (clock, divided) = trace(t, clock, divided)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"chirp start {start:g} s lies outside the data")
    clock_edges = rising_crossings(time, clock, level)
    divided_edges = rising_crossings(time, divided, level)
    return highest_division_hz(clock_edges[clock_edges > start], divided_edges[divided_edges > start])
