import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import attenuation  # noqa: E402
from bench_trace import figures, run_tool  # noqa: E402

CLOCK = 7.8125e-9
IDC = 9.85e-6
T_TONE = 168 * CLOCK
F_TONE = 3.3e6
T_END = T_TONE + 1.7e-6
DC = -0.5
STIMULUS = ["--idc", IDC, "--t-tone", T_TONE, "--f-tone", F_TONE, "--t-end", T_END]


def trace(tone_amplitude, phase=0.4, offset=0.01, end=T_END):
    """v2 at DC before the tone and a settled tone after, with clock ripple, on uneven steps."""
    steps = numpy.random.default_rng(3).uniform(0.02e-9, 0.3e-9, 40000)
    time = numpy.cumsum(steps)
    time = numpy.append(time[time < end], end)
    ripple = 0.004 * numpy.sin(2 * numpy.pi * time / CLOCK + 0.7)
    tone = offset + tone_amplitude * numpy.cos(2 * numpy.pi * F_TONE * (time - T_TONE) + phase)
    return time, numpy.where(time < T_TONE, DC, tone) + ripple


def write(path, time, v2, header="time v2"):
    lines = [header] if header else []
    lines += [f"{instant:.9e} {value:.9e}" for instant, value in zip(time, v2)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("expected_db", [13.0, 3.0])
def test_known_attenuation(expected_db):
    time, v2 = trace(abs(DC) * 10 ** (-expected_db / 20))
    dc, tone, result = attenuation.measure(time, v2, IDC, T_TONE, F_TONE, T_END)
    assert result == pytest.approx(expected_db, abs=0.01)
    assert dc == pytest.approx(DC / IDC, rel=1e-3)
    assert tone == pytest.approx(abs(DC) * 10 ** (-expected_db / 20) / IDC, rel=1e-3)


def test_gain_reads_negative():
    time, v2 = trace(2 * abs(DC))
    _, _, result = attenuation.measure(time, v2, IDC, T_TONE, F_TONE, T_END)
    assert result == pytest.approx(-6.02, abs=0.01)


def test_phase_of_the_tone_does_not_matter():
    readings = [attenuation.measure(*trace(0.1, phase=phase), IDC, T_TONE, F_TONE, T_END)[2]
                for phase in (0.0, 1.3, -2.5)]
    assert max(readings) - min(readings) < 0.005


def test_only_the_last_three_periods_are_fitted():
    time, v2 = trace(0.1)
    early = time < T_END - 3 / F_TONE - 1e-9
    v2 = numpy.where(early & (time >= T_TONE), v2 + 0.3, v2)
    _, _, result = attenuation.measure(time, v2, IDC, T_TONE, F_TONE, T_END)
    assert result == pytest.approx(20 * numpy.log10(0.5 / 0.1), abs=0.01)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "trace.txt", *trace(0.1))
    result = run_tool("attenuation", path, *STIMULUS, "--prefix", "transistor_")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["transistor_attenuation_db"] == pytest.approx(13.98, abs=0.01)
    assert values["transistor_dc_kohm"] == pytest.approx(DC / IDC / 1e3, rel=1e-3)


def test_trace_without_header_is_read(tmp_path):
    path = write(tmp_path / "trace.txt", *trace(0.1), header="")
    assert run_tool("attenuation", path, *STIMULUS).returncode == 0


def test_truncated_trace_fails(tmp_path):
    path = write(tmp_path / "trace.txt", *trace(0.1, end=T_END - 0.2e-6))
    result = run_tool("attenuation", path, *STIMULUS)
    assert result.returncode != 0
    assert "attenuation_db" not in result.stdout


@pytest.mark.parametrize("damage", ["text", "nan", "short_line", "time_back"])
def test_garbled_trace_fails(tmp_path, damage):
    path = write(tmp_path / "trace.txt", *trace(0.1))
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "text":
        lines[middle] = lines[middle].replace("e", "x", 1)
    elif damage == "nan":
        lines[middle] = lines[middle].split()[0] + " nan"
    elif damage == "short_line":
        lines[middle] = lines[middle].split()[0]
    else:
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    path.write_text("\n".join(lines) + "\n")
    result = run_tool("attenuation", path, *STIMULUS)
    assert result.returncode != 0
    assert "attenuation_db" not in result.stdout


def test_missing_trace_fails(tmp_path):
    result = run_tool("attenuation", tmp_path / "absent.txt", *STIMULUS)
    assert result.returncode != 0


def test_tone_window_before_the_tone_is_refused():
    time, v2 = trace(0.1)
    with pytest.raises(attenuation.TraceError):
        attenuation.measure(time, v2, IDC, T_TONE, F_TONE, T_TONE + 0.5e-6)
