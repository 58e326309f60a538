#!/usr/bin/env python3
"""Attenuation of a tone at ota1's output relative to its DC response."""

import argparse
import math
import sys

import numpy

CLOCK = 7.8125e-9
SAMPLES_PER_CLOCK = 16


class TraceError(Exception):
    pass


def read_trace(path):
    """Time and v2, the first two columns. A leading header line is skipped."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from error
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise TraceError(f"{path}: no samples")

    width = len(lines[0])
    if width < 2:
        raise TraceError(f"{path}: needs the columns time and v2")
    time, v2 = [], []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise TraceError(f"{path}: sample {number} has {len(fields)} fields, not {width}")
        try:
            instant, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise TraceError(f"{path}: sample {number}: {error}") from error
        time.append(instant)
        v2.append(value)

    time, v2 = numpy.array(time), numpy.array(v2)
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(v2))):
        raise TraceError(f"{path}: value not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise TraceError(f"{path}: time is not increasing")
    return time, v2


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def resample(time, v2, start, stop, step):
    """Uniform samples over [start, stop), linear between the simulator's points."""
    count = int(round((stop - start) / step))
    grid = start + step * numpy.arange(count)
    return grid, numpy.interp(grid, time, v2)


def measure(time, v2, idc, t_tone, f_tone, t_end, dc_clocks=32, clock=CLOCK):
    """DC response and tone response (V/A), and the attenuation in dB of the tone."""
    if idc <= 0 or f_tone <= 0 or dc_clocks < 1:
        raise TraceError("idc, the tone frequency and the DC window must be positive")
    period = 1 / f_tone
    fit_start = t_end - 3 * period
    dc_start = t_tone - dc_clocks * clock
    if fit_start < t_tone:
        raise TraceError(f"three tone periods before {t_end:g} s start before the tone at {t_tone:g} s")
    if time[0] > dc_start:
        raise TraceError(f"trace starts at {time[0]:g} s, after the DC window at {dc_start:g} s")
    # A trace that stops short of t_end has lost its last samples.
    if time[-1] < t_end - 1e-3 * clock:
        raise TraceError(f"trace ends at {time[-1]:g} s, before {t_end:g} s")

    step = clock / SAMPLES_PER_CLOCK
    _, held = resample(time, v2, dc_start, t_tone, step)
    dc = held.mean() / idc

    grid, tone = resample(time, v2, fit_start, t_end, period / round(period / step))
    phase = 2 * math.pi * f_tone * (grid - t_tone)
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(phase)])
    (cosine, sine, _), *_ = numpy.linalg.lstsq(basis, tone, rcond=None)
    amplitude = math.hypot(cosine, sine) / idc

    if dc == 0 or amplitude == 0:
        raise TraceError("DC or tone response is zero")
    return dc, amplitude, 20 * math.log10(abs(dc) / amplitude)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="text trace, columns time and v2 first")
    parser.add_argument("--idc", type=float, required=True, help="DC input and tone amplitude, A differential")
    parser.add_argument("--t-tone", type=float, required=True, help="start of the tone, s")
    parser.add_argument("--f-tone", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--t-end", type=float, required=True, help="end of the run, s")
    parser.add_argument("--dc-clocks", type=int, default=32, help="clocks of the DC window before the tone")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)

    try:
        time, v2 = read_trace(args.trace)
        dc, tone, attenuation = measure(time, v2, args.idc, args.t_tone, args.f_tone, args.t_end, args.dc_clocks)
    except TraceError as error:
        print(f"attenuation: {error}", file=sys.stderr)
        return 2

    print(f"{args.prefix}dc_kohm = {dc / 1e3:.6g}")
    print(f"{args.prefix}tone_kohm = {tone / 1e3:.6g}")
    print(f"{args.prefix}attenuation_db = {attenuation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
