"""Model bench: measures the blocks at the corner, runs the loop model and prints its figures."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import params as measured  # noqa: E402
import run  # noqa: E402
import sndr  # noqa: E402
from density import StreamError  # noqa: E402

RATE = 128e6
BAND = 1e6
AMPLITUDE = 9.85e-6  # -6 dBFS, differential peak
SETTLING = 256       # clocks after release left out of every record
SEED = 1

# TRANSFER
# Tones on bins of a 16384-clock record
TRANSFER_RECORD = 16384
REFERENCE_BIN = 13   # 101.6 kHz
BAND_BINS = [32, 64, 96, 128]
STOPBAND_BIN = 422   # 3.297 MHz

# SPECTRUM
# 195.3 kHz sits on bin 100 of 65536 clocks and bin 400 of 262144, so the
# longer record shows how far the figure has settled.
RECORD = 65536
CHECK_RECORD = 262144
SNDR_TONE = 100 * RATE / RECORD

# Same tone, record and settling as the transistor spectrum
TRANSISTOR_TONE = 187.5e3
TRANSISTOR_RECORD = 2048


def record(binary, params, length, workdir, name, **stimulus):
    bits = run.bits(binary, params, SETTLING + length, workdir / f"{name}.bits", **stimulus)
    return [2.0 * bit - 1.0 for bit in bits[SETTLING:]]


def sndr_db(binary, params, length, workdir, name, tone=SNDR_TONE, amplitude=AMPLITUDE):
    stream = record(binary, params, length, workdir, name, amplitude=amplitude, frequency=tone)
    ratio, _ = sndr.measure(stream, RATE, tone, BAND)
    return ratio


def transfer(binary, params, tone_bin, workdir):
    tone = tone_bin * RATE / TRANSFER_RECORD
    stream = record(binary, params, TRANSFER_RECORD, workdir, f"tone{tone_bin}",
                    amplitude=AMPLITUDE, frequency=tone)
    return sndr.tone_amplitude(stream, RATE, tone)


def figures(params, workdir):
    workdir = Path(workdir)
    binary = run.build(workdir)
    quiet = dict(params, noise=0, seed=SEED)
    noisy = dict(params, noise=1, seed=SEED)
    ideal = dict(quiet, ideal=1)
    result = {}

    # TRANSFER FROM THE INPUT TO THE BITSTREAM
    reference = transfer(binary, quiet, REFERENCE_BIN, workdir)
    stopband = transfer(binary, quiet, STOPBAND_BIN, workdir)
    result["stf_3m3_db"] = 20 * math.log10(reference / stopband)
    result["droop_db"] = max(abs(20 * math.log10(transfer(binary, quiet, tone_bin, workdir) / reference))
                             for tone_bin in BAND_BINS)

    # SNDR WITH NOISE, SQNDR WITHOUT
    result["sndr_db"] = sndr_db(binary, noisy, RECORD, workdir, "sndr")
    result["sndr_record_clocks"] = RECORD
    result["sndr_check_db"] = sndr_db(binary, noisy, CHECK_RECORD, workdir, "sndr_check")
    result["sqndr_db"] = sndr_db(binary, quiet, RECORD, workdir, "sqndr")

    # IDEAL BLOCKS WITH THE NETLIST'S COEFFICIENTS
    result["sqndr_ideal_db"] = sndr_db(binary, ideal, RECORD, workdir, "sqndr_ideal")
    # Alone, the modulator takes its input as a current into Rin1, so -6 dBFS
    # is half of vleg/Rdac1.
    result["sqndr_modulator_ideal_db"] = sndr_db(
        binary, dict(ideal, modulator_only=1), RECORD, workdir, "sqndr_modulator_ideal",
        amplitude=0.5 * params["vleg"] / params["rdac1"])

    # AS THE TRANSISTOR SPECTRUM
    result["sqndr_2048_db"] = sndr_db(binary, quiet, TRANSISTOR_RECORD, workdir, "sqndr_2048",
                                      tone=TRANSISTOR_TONE)
    return result


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    try:
        params = measured.collect(workdir / "params")
        run.write_params(params, workdir / "model.params",
                         heading=f"measured at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
        for name, value in figures(params, workdir).items():
            print(f"{name} = {value:.3f}")
    except (run.ModelError, StreamError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
