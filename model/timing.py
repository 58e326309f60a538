"""DAC timing parameters of the model at the corner in force."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CLOCK = 7.8125e-9
CLOCK_ON = 256e-9                # tclkon of the deck
EDGES = (8, 10)                  # falling edges after CLOCK_ON, bit rising then falling
SETTLED = 9e-9                   # after the edge, before the next input change
SEARCH = 5e-9
GRID = 2e-12
SMOOTH = 40e-12                  # two of the shortest trapezoidal steps at an edge
CURRENTS = ("odac", "leg1", "leg2", "leg3")
DRIVES = ("drive1", "drive2", "drive3")


class TimingError(Exception):
    pass


def read_trace(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise TimingError(f"{path}: {error}") from error
    if not names or rows.shape[1] != len(names) or rows.shape[0] < 100:
        raise TimingError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns under {len(names)} names")
    if not numpy.all(numpy.isfinite(rows)) or numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise TimingError(f"{path}: values not finite or time not increasing")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossing(time, signal, level, start, stop):
    """First time in [start, stop] where signal passes level, interpolated."""
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise TimingError(f"no samples between {start:g} and {stop:g} s")
    index = numpy.arange(max(inside[0] - 1, 0), inside[-1] + 1)
    above = signal[index] >= level
    turns = numpy.nonzero(above[1:] != above[:-1])[0]
    if len(turns) == 0:
        raise TimingError(f"no crossing of {level:g} between {start:g} and {stop:g} s")
    first, second = index[turns[0]], index[turns[0] + 1]
    share = (level - signal[first]) / (signal[second] - signal[first])
    return time[first] + share * (time[second] - time[first])


def level(time, signal, start, stop):
    """Time average, which also takes out the trapezoidal rule's ringing."""
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or inside.sum() < 2:
        raise TimingError(f"the trace does not cover {start:g} to {stop:g} s")
    return numpy.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def smooth(time, signal, start, stop):
    """Uniform samples with a moving average over SMOOTH, for the crossings."""
    grid = numpy.arange(start - SMOOTH, stop + SMOOTH, GRID)
    window = int(round(SMOOTH / GRID))
    averaged = numpy.convolve(numpy.interp(grid, time, signal), numpy.ones(window) / window, mode="same")
    keep = (grid >= start) & (grid <= stop)
    return grid[keep], averaged[keep]


def step(time, signal, edge, start, smoothed):
    """Start, end, 50% delay and time constant of one step after a clk edge. The crossings are
    searched from start, where the bit begins to move, because the comparator's kickback moves the
    leg currents earlier. The trapezoidal rule rings on the comparator input after that kickback,
    so the leg currents are smoothed first."""
    before = level(time, signal, edge - 1e-9, edge)
    after = level(time, signal, edge + SETTLED - 2e-9, edge + SETTLED)
    change = after - before
    if change == 0:
        raise TimingError(f"no step after the edge at {edge:g} s")
    grid, averaged = smooth(time, signal, start, edge + SEARCH) if smoothed else (time, signal)
    moments = [crossing(grid, averaged, before + share * change, start, edge + SEARCH) for share in (0.2, 0.5, 0.8)]
    return before, after, moments[1] - edge, (moments[2] - moments[0]) / math.log(4)


def spike(time, signal, edge, before, after, delay, tau):
    """Charge beyond the starting level before the 50% point and beyond the final level after it,
    each counted in the step's direction, and the net charge against the model's own step."""
    sense = 1 if after > before else -1
    middle = edge + delay
    early = (time >= edge) & (time <= middle)
    late = (time >= middle) & (time <= edge + SETTLED)
    whole = (time >= edge) & (time <= edge + SETTLED)
    elapsed = numpy.maximum(time[whole] - (middle - tau * math.log(2)), 0)
    model = before + (after - before) * (1 - numpy.exp(-elapsed / tau))
    dip = numpy.trapezoid(numpy.maximum(sense * (before - signal[early]), 0), time[early])
    overshoot = numpy.trapezoid(numpy.maximum(sense * (signal[late] - after), 0), time[late])
    net = numpy.trapezoid(sense * (signal[whole] - model), time[whole])
    return dip, overshoot, net


def measure(trace):
    time, clk = trace["time"], trace["clk"]
    half = 0.5 * (clk.max() + clk.min())
    found = {name: {"rise": [], "fall": []} for name in CURRENTS}
    swings, spikes = [], {"rise": [], "fall": []}

    for number in EDGES:
        nominal = CLOCK_ON + number * CLOCK
        edge = crossing(time, clk, half, nominal - 1e-9, nominal + 1e-9)
        bit = trace["bit"]
        bit_before = level(time, bit, edge - 1e-9, edge)
        bit_after = level(time, bit, edge + SETTLED - 2e-9, edge + SETTLED)
        if abs(bit_after - bit_before) < 0.5 * (clk.max() - clk.min()):
            raise TimingError(f"the bit did not move at the edge at {edge:g} s")
        direction = "rise" if bit_after > bit_before else "fall"
        start = crossing(time, bit, bit_before + 0.1 * (bit_after - bit_before), edge, edge + SEARCH)

        for name in CURRENTS:
            found[name][direction].append(step(time, trace[name], edge, start, name != "odac"))
        for name in DRIVES:
            drive = trace[name]
            swings.append(abs(level(time, drive, edge + SETTLED - 2e-9, edge + SETTLED) - level(time, drive, edge - 1e-9, edge)) / 2)
        before, after, delay, tau = found["odac"][direction][-1]
        spikes[direction].append(spike(time, trace["odac"], edge, before, after, delay, tau))

    for name in CURRENTS:
        for direction, steps in found[name].items():
            if not steps:
                raise TimingError(f"no {direction} of the bit among the edges measured")
            if any((after - before > 0) != (steps[0][1] - steps[0][0] > 0) for before, after, _, _ in steps):
                raise TimingError(f"{name} steps both ways on a {direction} of the bit")

    def mean(name, column, directions=("rise", "fall")):
        return float(numpy.mean([one[column] for direction in directions for one in found[name][direction]]))

    odac_steps = [abs(after - before) / 2 for steps in found["odac"].values() for before, after, _, _ in steps]
    parameters = {
        "ifs": float(numpy.mean(odac_steps)),
        "vleg": float(numpy.mean(swings)),
        "t_odac_rise": mean("odac", 2, ("rise",)),
        "t_odac_fall": mean("odac", 2, ("fall",)),
        "tau_odac": mean("odac", 3),
        "t_leg1": mean("leg1", 2),
        "t_leg2": mean("leg2", 2),
        "t_leg3": mean("leg3", 2),
        "tau_leg": float(numpy.mean([mean(name, 3) for name in ("leg1", "leg2", "leg3")])),
    }
    notes = {f"odac_{part}_{direction}_fc": 1e15 * float(numpy.mean([one[index] for one in charges]))
             for direction, charges in spikes.items() for index, part in enumerate(("dip", "overshoot", "net"))}
    for direction in ("rise", "fall"):
        parameters[f"q_odac_{direction}"] = 1e-15 * notes[f"odac_net_{direction}_fc"]
    return parameters, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outfile", help="parameter file to write, NAME VALUE a line")
    parser.add_argument("--work", help="work folder, by default timing under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        work = Path(args.work or Path(os.environ["SIGNOFF_DIR"]) / "timing")
    except KeyError:
        print("timing: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        spice.run("timing.sp", work)
        parameters, notes = measure(read_trace(work / "timing.txt"))
    except (spice.SpiceError, TimingError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} {value:.6g}" for name, value in parameters.items()]
    lines += [f"# {name} {value:.4g}" for name, value in notes.items()]
    Path(args.outfile).write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line.lstrip("# "))
    return 0


if __name__ == "__main__":
    sys.exit(main())
