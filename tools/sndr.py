#!/usr/bin/env python3
"""Signal to noise and distortion ratio of the retimed bitstream in a band."""

import argparse
import math
import sys

import numpy

from density import StreamError, bits_after_release, read_trace

LOBE = 2  # Hann main lobe, bins each side of the tone
LOW_BINS = 1  # DC, removed with the mean before the window


def spectrum(samples):
    samples = numpy.asarray(samples, dtype=float)
    window = numpy.hanning(len(samples) + 1)[:-1]
    power = numpy.abs(numpy.fft.rfft(samples * window)) ** 2
    return power, numpy.sum(window ** 2)


def tone_bin(tone_hz, rate_hz, length):
    cycles = tone_hz * length / rate_hz
    nearest = round(cycles)
    if abs(cycles - nearest) > 1e-6:
        raise StreamError(f"tone of {tone_hz:g} Hz is not on a bin of a {length}-sample record")
    if nearest - LOBE < LOW_BINS:
        raise StreamError(f"tone of {tone_hz:g} Hz is too close to DC for a {length}-sample record")
    return nearest


def measure(samples, rate_hz, tone_hz, band_hz):
    """SNDR in dB and tone amplitude in dB of a full-scale sine of amplitude 1."""
    length = len(samples)
    center = tone_bin(tone_hz, rate_hz, length)
    edge = int(math.floor(band_hz * length / rate_hz))
    if center + LOBE > edge:
        raise StreamError(f"tone of {tone_hz:g} Hz lies outside the {band_hz:g} Hz band")

    power, window_power = spectrum(numpy.asarray(samples) - numpy.mean(samples))
    in_band = numpy.arange(LOW_BINS, edge + 1)
    peak = in_band[numpy.argmax(power[in_band])]
    if abs(peak - center) > 1:
        raise StreamError(f"largest in-band bin is {peak}, the tone's is {center}")

    lobe = numpy.arange(center - LOBE, center + LOBE + 1)
    signal = numpy.sum(power[lobe])
    noise = numpy.sum(power[in_band]) - signal
    if noise <= 0:
        raise StreamError("no noise in band, so the ratio is undefined")
    amplitude_db = 10 * math.log10(4 * signal / (length * window_power))
    return 10 * math.log10(signal / noise), amplitude_db


def tone_amplitude(samples, rate_hz, tone_hz):
    """Amplitude of a tone on a bin, in band or out of it, from a Hann-windowed DFT."""
    samples = numpy.asarray(samples, dtype=float)
    center = tone_bin(tone_hz, rate_hz, len(samples))
    power, window_power = spectrum(samples - numpy.mean(samples))
    lobe = power[center - LOBE:center + LOBE + 1]
    return math.sqrt(4 * numpy.sum(lobe) / (len(samples) * window_power))


def harmonics(samples, rate_hz, tone_hz, band_hz, orders=(2, 3)):
    """Each in-band harmonic's power relative to the tone in dBc, and the mean bin at the band edge."""
    samples = numpy.asarray(samples, dtype=float)
    length = len(samples)
    center = tone_bin(tone_hz, rate_hz, length)
    edge = int(math.floor(band_hz * length / rate_hz))
    power, _ = spectrum(samples - numpy.mean(samples))
    signal = numpy.sum(power[center - LOBE:center + LOBE + 1])
    levels = {}
    for order in orders:
        bin_ = order * center
        if bin_ + LOBE > edge:
            continue
        # On a short record the harmonic's lobe reaches into the tone's, and
        # those bins are left to the tone.
        lobe = [index for index in range(bin_ - LOBE, bin_ + LOBE + 1) if index - center > LOBE]
        levels[f"h{order}_dbc"] = 10 * math.log10(numpy.sum(power[lobe]) / signal)
    levels["edge_dbc"] = 10 * math.log10(numpy.mean(power[edge - 1:edge + 1]) / signal)
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="wrdata file with columns time clk pd bs")
    parser.add_argument("--skip", type=int, required=True, help="clocks after release left out")
    parser.add_argument("--record", type=int, required=True, help="clocks in the record")
    parser.add_argument("--rate", type=float, default=128e6, help="clock rate in Hz")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--band", type=float, default=1e6, help="band edge in Hz")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)

    try:
        bits = bits_after_release(read_trace(args.trace))
        if len(bits) < args.skip + args.record:
            raise StreamError(f"stream has {len(bits)} clocks after release, "
                              f"record needs {args.skip + args.record}")
        record = 2.0 * numpy.array(bits[args.skip:args.skip + args.record]) - 1.0
        ratio, amplitude = measure(record, args.rate, args.tone, args.band)
        levels = harmonics(record, args.rate, args.tone, args.band)
    except StreamError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 2

    print(f"{args.prefix}tone_dbfs = {amplitude:.3f}")
    print(f"{args.prefix}sndr_db = {ratio:.3f}")
    for name, level in levels.items():
        print(f"{args.prefix}{name} = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
