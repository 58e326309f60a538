import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import charge  # noqa: E402
import timing  # noqa: E402

VDD = 1.2
CLOCK = timing.CLOCK
SWING = 10e-6
DELAY = 0.5e-9
TAU = 30e-12
PULSE = 40e-12


def ramp(time, start, width):
    return numpy.clip((time - start) / width, 0, 1)


def trace(rise_slope, fall_slope, base=0.5e-15):
    """Bit rising at edges 8, 16, 24 and falling at 10, 18, 26, with an odac
    spike on each step whose charge follows the deck's v1 by the given slopes."""
    steps = numpy.random.default_rng(3).uniform(1e-12, 9e-12, 70000)
    time = 250e-9 + numpy.cumsum(steps)
    time = time[time <= 485e-9]

    phase = numpy.mod(time - timing.CLOCK_ON, CLOCK)
    clk = numpy.clip(VDD * (ramp(phase, CLOCK / 2, 60e-12) - ramp(phase, CLOCK - 60e-12, 60e-12)), 0, VDD)
    bit = numpy.zeros_like(time)
    odac = -SWING * numpy.ones_like(time)
    for v1, (up, down) in charge.LEVELS.items():
        rise = timing.CLOCK_ON + up * CLOCK - 30e-12
        fall = timing.CLOCK_ON + down * CLOCK - 30e-12
        bit += VDD * (ramp(time, rise + 0.4e-9, 60e-12) - ramp(time, fall + 0.4e-9, 60e-12))
        for edge, sense, slope in ((rise, 1, rise_slope), (fall, -1, fall_slope)):
            start = edge + DELAY - TAU * numpy.log(2)
            settled = numpy.where(time > start, 1 - numpy.exp(-numpy.clip(time - start, 0, None) / TAU), 0)
            odac += sense * 2 * SWING * settled
            after = numpy.clip(time - (edge + DELAY + 0.2e-9), 0, None)
            odac += sense * (base + slope * v1) / PULSE * numpy.where(after > 0, numpy.exp(-after / PULSE), 0)
    return {"time": time, "clk": clk, "bit": bit, "odac": odac}


@pytest.mark.parametrize("rise_slope, fall_slope", [(8e-15, -7e-15), (-3e-15, 5e-15)])
def test_slopes_read_in_either_sign(rise_slope, fall_slope):
    slopes, _ = charge.slopes(trace(rise_slope, fall_slope))
    assert slopes["q_odac_rise_slope"] == pytest.approx(rise_slope, abs=1.2e-15)
    assert slopes["q_odac_fall_slope"] == pytest.approx(fall_slope, abs=1.2e-15)


def test_no_slope_reads_none():
    slopes, measured = charge.slopes(trace(0.0, 0.0))
    assert abs(slopes["q_odac_rise_slope"]) < 1.2e-15
    assert abs(slopes["q_odac_fall_slope"]) < 1.2e-15
    assert measured[0.0]["rise"] == pytest.approx(0.5e-15, abs=0.1e-15)


def test_bit_that_stops_moving_fails():
    columns = trace(8e-15, -7e-15)
    late = columns["time"] > timing.CLOCK_ON + 20 * CLOCK
    columns["bit"][late] = 0.0
    with pytest.raises(timing.TimingError):
        charge.slopes(columns)
