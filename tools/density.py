#!/usr/bin/env python3
"""Bitstream density of the retimed bit over windows of clocks after power-down release."""

import argparse
import math
import sys

REQUIRED = ("time", "clk", "pd", "bs")


class StreamError(Exception):
    pass


def read_trace(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StreamError(f"{path}: {error.strerror}") from error
    if not lines:
        raise StreamError(f"{path}: empty file")

    names = lines[0]
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise StreamError(f"{path}: header lacks {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise StreamError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise StreamError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise StreamError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise StreamError(f"{path}: time column is not increasing")
    return columns


def crossings(time, signal, level, rising):
    """Interpolated times where signal crosses level in one direction."""
    found = []
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, instant):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return signal[low] + share * (signal[high] - signal[low])


def bits_after_release(columns):
    """The bit of clock k is bs at the k-th rising clk edge after pd falls."""
    time = columns["time"]
    clk, pd, bs = columns["clk"], columns["pd"], columns["bs"]
    swing = max(clk) - min(clk)
    if swing <= 0:
        raise StreamError("clk never moves")
    level = min(clk) + swing / 2

    releases = crossings(time, pd, level, rising=False)
    if not releases:
        raise StreamError("pd never falls")
    release = releases[0]

    edges = [edge for edge in crossings(time, clk, level, rising=True) if edge > release]
    return [1 if value_at(time, bs, edge) > level else 0 for edge in edges]


def density(bits, first, last):
    if not 1 <= first <= last:
        raise StreamError(f"window {first} to {last} is empty")
    if len(bits) < last:
        raise StreamError(f"stream has {len(bits)} clocks after release, window needs {last}")
    window = bits[first - 1:last]
    return sum(window) / len(window)


def parse_window(text):
    try:
        first, last, ideal = text.split(":")
        return int(first), int(last), float(ideal)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"window '{text}' is not FIRST:LAST:IDEAL") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="wrdata file with columns time clk pd bs")
    parser.add_argument("--window", type=parse_window, action="append", required=True,
                        help="FIRST:LAST:IDEAL, clocks counted from 1 after pd falls")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)

    try:
        bits = bits_after_release(read_trace(args.trace))
        errors = []
        for index, (first, last, ideal) in enumerate(args.window, start=1):
            measured = density(bits, first, last)
            errors.append(abs(measured - ideal))
            suffix = "" if len(args.window) == 1 else f"_{index}"
            print(f"{args.prefix}density{suffix} = {measured:.6f}")
    except StreamError as error:
        print(f"density: {error}", file=sys.stderr)
        return 2

    print(f"{args.prefix}density_error = {max(errors):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
