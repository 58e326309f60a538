"""odac's edge charge against the differential voltage of the C1 nodes, at the corner in force."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import timing  # noqa: E402

DV1 = 0.04                        # the deck's dv1
LEVELS = {0.0: (8, 10), DV1: (16, 18), -DV1: (24, 26)}   # v1: falling edges of a rise and a fall


def charges(trace, edges):
    """Net charge of odac's rise and fall after the given falling edges, as timing.py takes it."""
    time, clk, bit, odac = trace["time"], trace["clk"], trace["bit"], trace["odac"]
    half = 0.5 * (clk.max() + clk.min())
    result = {}
    for number in edges:
        nominal = timing.CLOCK_ON + number * timing.CLOCK
        edge = timing.crossing(time, clk, half, nominal - 1e-9, nominal + 1e-9)
        bit_before = timing.level(time, bit, edge - 1e-9, edge)
        bit_after = timing.level(time, bit, edge + timing.SETTLED - 2e-9, edge + timing.SETTLED)
        if abs(bit_after - bit_before) < 0.5 * (clk.max() - clk.min()):
            raise timing.TimingError(f"the bit did not move at the edge at {edge:g} s")
        direction = "rise" if bit_after > bit_before else "fall"
        start = timing.crossing(time, bit, bit_before + 0.1 * (bit_after - bit_before), edge, edge + timing.SEARCH)
        before, after, delay, tau = timing.step(time, odac, edge, start, False)
        result[direction] = timing.spike(time, odac, edge, before, after, delay, tau)[2]
    if set(result) != {"rise", "fall"}:
        raise timing.TimingError(f"edges {edges} do not hold one rise and one fall of the bit")
    return result


def slopes(trace):
    measured = {v1: charges(trace, edges) for v1, edges in LEVELS.items()}
    return {f"q_odac_{direction}_slope": (measured[DV1][direction] - measured[-DV1][direction]) / (2 * DV1)
            for direction in ("rise", "fall")}, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outfile", help="parameter file to write, NAME VALUE a line")
    parser.add_argument("--work", help="work folder, by default charge under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        work = Path(args.work or Path(os.environ["SIGNOFF_DIR"]) / "charge")
    except KeyError:
        print("charge: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        spice.run("charge.sp", work)
        parameters, measured = slopes(timing.read_trace(work / "charge.txt"))
    except (spice.SpiceError, timing.TimingError) as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} {value:.6g}" for name, value in parameters.items()]
    lines += [f"# q_odac_{direction}_fc at {1e3 * v1:+.0f} mV: {1e15 * charge[direction]:.4g}"
              for v1, charge in measured.items() for direction in ("rise", "fall")]
    Path(args.outfile).write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
