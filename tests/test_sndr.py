import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sndr  # noqa: E402
from bench_trace import figures, run_tool, write_trace  # noqa: E402
from density import StreamError  # noqa: E402

RATE = 128e6
LENGTH = 65536
TONE = 103 * RATE / LENGTH  # 201.2 kHz, on a bin
BAND = 1e6


def sine(amplitude, tone=TONE, length=LENGTH):
    return amplitude * numpy.sin(2 * numpy.pi * tone / RATE * numpy.arange(length) + 0.3)


def counted_noise_share():
    """Share of white noise power that falls in the bins counted as noise."""
    edge = int(BAND * LENGTH / RATE)
    counted = edge + 1 - sndr.LOW_BINS - (2 * sndr.LOBE + 1)
    return counted / (LENGTH / 2)


@pytest.mark.parametrize("expected_db", [50.0, 70.0])
def test_sine_in_white_noise_gives_its_snr(expected_db):
    amplitude = 0.5
    sigma = numpy.sqrt(amplitude ** 2 / 2 / counted_noise_share() / 10 ** (expected_db / 10))
    noise = numpy.random.default_rng(7).normal(0.0, sigma, LENGTH)
    ratio, _ = sndr.measure(sine(amplitude) + noise, RATE, TONE, BAND)
    assert ratio == pytest.approx(expected_db, abs=0.5)


def test_amplitude_reads_within_a_tenth_of_a_db():
    noise = numpy.random.default_rng(3).normal(0.0, 1e-4, LENGTH)
    _, full = sndr.measure(sine(0.5) + noise, RATE, TONE, BAND)
    _, half = sndr.measure(sine(0.25) + noise, RATE, TONE, BAND)
    assert full == pytest.approx(20 * numpy.log10(0.5), abs=0.1)
    assert half == pytest.approx(20 * numpy.log10(0.25), abs=0.1)


def test_harmonic_counts_as_distortion():
    noise = numpy.random.default_rng(5).normal(0.0, 1e-5, LENGTH)
    third = sine(0.5e-3, tone=3 * TONE)  # -60 dBc
    ratio, _ = sndr.measure(sine(0.5) + third + noise, RATE, TONE, BAND)
    assert ratio == pytest.approx(60.0, abs=0.5)


def test_tone_off_its_bin_is_refused():
    with pytest.raises(StreamError, match="not on a bin"):
        sndr.measure(sine(0.5), RATE, TONE * 1.001, BAND)


def test_tone_elsewhere_than_named_is_refused():
    other = 140 * RATE / LENGTH
    with pytest.raises(StreamError, match="largest in-band bin"):
        sndr.measure(sine(0.5, tone=other), RATE, TONE, BAND)


def first_order_bits(amplitude, cycles, length):
    """Bits of a first-order delta-sigma modulator driven by a sine."""
    state, bits = 0.0, []
    for index in range(length):
        value = amplitude * numpy.sin(2 * numpy.pi * cycles * index / length)
        bit = 1 if state >= 0 else 0
        state += value - (2 * bit - 1)
        bits.append(bit)
    return bits


def test_trace_gives_the_same_figures_as_its_bits(tmp_path):
    length, cycles, skip = 2048, 9, 64
    bits = first_order_bits(0.5, cycles, skip + length)
    trace = write_trace(tmp_path / "run.txt", bits)
    tone = cycles * RATE / length
    result = run_tool("sndr", trace, "--skip", skip, "--record", length, "--tone", tone)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    record = 2.0 * numpy.array(bits[skip:]) - 1.0
    ratio, amplitude = sndr.measure(record, RATE, tone, BAND)
    assert values["sndr_db"] == pytest.approx(ratio, abs=1e-3)
    assert values["tone_dbfs"] == pytest.approx(amplitude, abs=1e-3)
    assert values["tone_dbfs"] == pytest.approx(-6.02, abs=0.2)


def test_short_stream_is_refused(tmp_path):
    trace = write_trace(tmp_path / "run.txt", [1, 0] * 600)
    result = run_tool("sndr", trace, "--skip", 64, "--record", 2048, "--tone", 9 * RATE / 2048)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "record needs 2112" in result.stderr


def test_garbled_file_fails(tmp_path):
    trace = write_trace(tmp_path / "run.txt", [1, 0] * 1100)
    lines = trace.read_text().splitlines()
    lines[700] = lines[700].replace(" ", " nan", 1)
    trace.write_text("\n".join(lines) + "\n")
    result = run_tool("sndr", trace, "--skip", 64, "--record", 2048, "--tone", 9 * RATE / 2048)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_tool("sndr", tmp_path / "absent.txt", "--skip", 0, "--record", 2048,
                      "--tone", 9 * RATE / 2048)
    assert result.returncode != 0


def test_short_record_with_tone_on_third_bin():
    # the loop spectrum's own record: 2048 clocks, 187.5 kHz, three periods
    length, tone = 2048, 187.5e3
    index = numpy.arange(length)
    signal = 0.5 * numpy.sin(2 * numpy.pi * tone / RATE * index + 0.3)
    third = 0.5e-3 * numpy.sin(2 * numpy.pi * 3 * tone / RATE * index)
    ratio, amplitude = sndr.measure(signal + third, RATE, tone, BAND)
    assert ratio == pytest.approx(60.0, abs=0.5)
    assert amplitude == pytest.approx(20 * numpy.log10(0.5), abs=0.1)


@pytest.mark.parametrize("tone_bin", [13, 422])
def test_tone_amplitude_in_and_out_of_band(tone_bin):
    tone = tone_bin * RATE / LENGTH
    noise = numpy.random.default_rng(11).normal(0.0, 1e-3, LENGTH)
    strong = sndr.tone_amplitude(sine(0.4, tone=tone) + noise, RATE, tone)
    weak = sndr.tone_amplitude(sine(0.1, tone=tone) + noise, RATE, tone)
    assert strong == pytest.approx(0.4, rel=0.01)
    assert weak == pytest.approx(0.1, rel=0.01)


def test_tone_amplitude_ignores_a_neighbour_tone():
    tone = 422 * RATE / LENGTH
    other = 13 * RATE / LENGTH
    amplitude = sndr.tone_amplitude(sine(0.1, tone=tone) + sine(0.5, tone=other), RATE, tone)
    assert amplitude == pytest.approx(0.1, rel=0.01)


def test_tone_amplitude_refuses_a_tone_off_its_bin():
    with pytest.raises(StreamError, match="not on a bin"):
        sndr.tone_amplitude(sine(0.5), RATE, 422.5 * RATE / LENGTH)


def test_harmonics_read_their_levels_in_either_order():
    noise = numpy.random.default_rng(13).normal(0.0, 1e-6, LENGTH)
    second = sine(0.5e-3, tone=2 * TONE)   # -60 dBc
    third = sine(0.05e-3, tone=3 * TONE)   # -80 dBc
    levels = sndr.harmonics(sine(0.5) + second + third + noise, RATE, TONE, BAND)
    assert levels["h2_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert levels["h3_dbc"] == pytest.approx(-80.0, abs=0.3)
    swapped = sndr.harmonics(sine(0.5) + sine(0.05e-3, tone=2 * TONE) + sine(0.5e-3, tone=3 * TONE)
                             + noise, RATE, TONE, BAND)
    assert swapped["h2_dbc"] == pytest.approx(-80.0, abs=0.3)
    assert swapped["h3_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_second_harmonic_beside_a_low_tone_leaves_the_tone_out():
    length = 2048
    tone = 3 * RATE / length
    second = sine(0.5e-3, tone=2 * tone, length=length)   # -60 dBc
    levels = sndr.harmonics(sine(0.5, tone=tone, length=length) + second, RATE, tone, BAND)
    assert levels["h2_dbc"] == pytest.approx(-60.0, abs=1.5)
    clean = sndr.harmonics(sine(0.5, tone=tone, length=length), RATE, tone, BAND)
    assert clean["h2_dbc"] < -100
