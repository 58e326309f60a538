import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import timing  # noqa: E402

VDD = 1.2
CLOCK = timing.CLOCK
RISE, FALL = timing.CLOCK_ON + 8 * CLOCK, timing.CLOCK_ON + 10 * CLOCK
BIT_DELAY = 0.45e-9
# name: (swing, start after the edge on a rise, on a fall, time constant)
STEPS = {
    "odac": (10e-6, 0.60e-9, 0.50e-9, 30e-12),
    "leg1": (9.8e-6, 0.55e-9, 0.55e-9, 0.6e-9),
    "leg2": (4.8e-6, 1.0e-9, 1.0e-9, 0.6e-9),
    "leg3": (3.8e-6, 1.1e-9, 1.1e-9, 0.6e-9),
}
VLEG = 0.995


def ramp(time, start, width):
    return numpy.clip((time - start) / width, 0, 1)


def exponential(time, start, tau):
    return numpy.where(time > start, 1 - numpy.exp(-numpy.clip(time - start, 0, None) / tau), 0)


def trace(first_rises=True, end=344e-9):
    """Clock, bit and DAC steps at the two measured edges, on uneven time steps."""
    steps = numpy.random.default_rng(5).uniform(1e-12, 9e-12, 40000)
    time = 250e-9 + numpy.cumsum(steps)
    time = time[time <= end]

    phase = numpy.mod(time - timing.CLOCK_ON, CLOCK)
    clk = VDD * (ramp(phase, CLOCK / 2, 60e-12) - ramp(phase, CLOCK - 60e-12, 60e-12) + (phase < 0))
    clk = numpy.clip(clk, 0, VDD)

    # the clock's falling ramp ends on the edge, so its 50% point is 30 ps earlier
    up, down = (RISE - 30e-12, FALL - 30e-12) if first_rises else (FALL - 30e-12, RISE - 30e-12)
    bit = VDD * (ramp(time, up + BIT_DELAY, 60e-12) - ramp(time, down + BIT_DELAY, 60e-12))
    columns = {"time": time, "clk": clk, "bit": bit}
    for name, (swing, on_rise, on_fall, tau) in STEPS.items():
        columns[name] = -swing + 2 * swing * (exponential(time, up + on_rise, tau) - exponential(time, down + on_fall, tau))
    for index in (1, 2, 3):
        columns[f"drive{index}"] = -VLEG + 2 * VLEG * (ramp(time, up + 0.5e-9, 50e-12) - ramp(time, down + 0.5e-9, 50e-12))
    return columns


def write(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    numpy.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.10e")
    return path


def test_known_delays_and_time_constants():
    parameters, _ = timing.measure(trace())
    odac_tau = STEPS["odac"][3]
    assert parameters["t_odac_rise"] == pytest.approx(STEPS["odac"][1] + odac_tau * math.log(2), abs=5e-12)
    assert parameters["t_odac_fall"] == pytest.approx(STEPS["odac"][2] + odac_tau * math.log(2), abs=5e-12)
    assert parameters["tau_odac"] == pytest.approx(odac_tau, rel=0.05)
    for index in (1, 2, 3):
        _, start, _, tau = STEPS[f"leg{index}"]
        assert parameters[f"t_leg{index}"] == pytest.approx(start + tau * math.log(2), abs=5e-12)
    assert parameters["tau_leg"] == pytest.approx(0.6e-9, rel=0.02)
    assert parameters["ifs"] == pytest.approx(10e-6, rel=1e-3)
    assert parameters["vleg"] == pytest.approx(VLEG, rel=1e-3)


def test_rise_and_fall_follow_the_bit_in_either_order():
    first, _ = timing.measure(trace(first_rises=True))
    second, _ = timing.measure(trace(first_rises=False))
    for parameters in (first, second):
        assert parameters["t_odac_rise"] - parameters["t_odac_fall"] == pytest.approx(0.1e-9, abs=5e-12)


def test_clean_steps_show_no_spike():
    _, notes = timing.measure(trace())
    assert all(abs(value) < 0.05 for value in notes.values())


def test_spike_charge_is_found():
    columns = trace()
    pulse = (columns["time"] > RISE + 0.9e-9) & (columns["time"] < RISE + 1.0e-9)
    columns["odac"] = numpy.where(pulse, columns["odac"] + 20e-6, columns["odac"])
    _, notes = timing.measure(columns)
    assert notes["odac_overshoot_rise_fc"] == pytest.approx(2.0, rel=0.1)
    assert notes["odac_net_rise_fc"] == pytest.approx(2.0, rel=0.1)
    assert abs(notes["odac_overshoot_fall_fc"]) < 0.05


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "timing.txt", trace())
    parameters, _ = timing.measure(timing.read_trace(path))
    assert parameters["ifs"] == pytest.approx(10e-6, rel=1e-3)


def test_truncated_trace_fails():
    with pytest.raises(timing.TimingError):
        timing.measure(trace(end=FALL + 2e-9))


def test_bit_that_never_moves_fails():
    columns = trace()
    columns["bit"] = numpy.zeros_like(columns["bit"])
    with pytest.raises(timing.TimingError):
        timing.measure(columns)


@pytest.mark.parametrize("damage", ["text", "nan", "missing_column"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "timing.txt", trace())
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "text":
        lines[middle] = lines[middle].replace("e", "x", 1)
    elif damage == "nan":
        lines[middle] = " ".join(["nan"] + lines[middle].split()[1:])
    else:
        lines[middle] = " ".join(lines[middle].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(timing.TimingError):
        timing.read_trace(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(timing.TimingError):
        timing.read_trace(tmp_path / "absent.txt")
