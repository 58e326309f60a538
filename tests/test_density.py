import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import density  # noqa: E402
from bench_trace import figures, run_tool, write_trace  # noqa: E402


def test_known_density_is_exact(tmp_path):
    bits = [1, 1, 1, 0] * 48
    trace = write_trace(tmp_path / "run.txt", bits)
    result = run_tool("density", trace, "--window", "129:192:0.75")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["density"] == 0.75
    assert values["density_error"] == 0.0


def test_window_counts_from_first_clock_after_release(tmp_path):
    # ones up to clock 150 only, so a window shifted by one clock reads 21 or 23 of 64
    bits = [1] * 150 + [0] * 42
    trace = write_trace(tmp_path / "run.txt", bits)
    values = figures(run_tool("density", trace, "--window", "129:192:0.5").stdout)
    assert values["density"] == pytest.approx(22 / 64, abs=1e-9)


def test_error_is_absolute_in_both_directions(tmp_path):
    bits = [1, 0] * 96
    trace = write_trace(tmp_path / "run.txt", bits)
    above = figures(run_tool("density", trace, "--window", "129:192:0.6").stdout)
    below = figures(run_tool("density", trace, "--window", "129:192:0.4").stdout)
    assert above["density_error"] == pytest.approx(0.1)
    assert below["density_error"] == pytest.approx(0.1)


def test_worst_window_wins_in_either_order(tmp_path):
    bits = [1, 0] * 96 + [1, 1, 1, 0] * 48
    trace = write_trace(tmp_path / "run.txt", bits)
    first = figures(run_tool("density", trace, "--window", "1:64:0.5", "--window", "257:320:0.70").stdout)
    second = figures(run_tool("density", trace, "--window", "257:320:0.70", "--window", "1:64:0.5").stdout)
    assert first["density_error"] == pytest.approx(0.05)
    assert second["density_error"] == pytest.approx(0.05)


def test_inverted_stream_is_not_mistaken(tmp_path):
    bits = [1, 1, 1, 0] * 48
    trace = write_trace(tmp_path / "run.txt", [1 - bit for bit in bits])
    values = figures(run_tool("density", trace, "--window", "129:192:0.75").stdout)
    assert values["density"] == 0.25


def test_short_stream_is_refused(tmp_path):
    trace = write_trace(tmp_path / "run.txt", [1, 0] * 80)
    result = run_tool("density", trace, "--window", "129:192:0.5")
    assert result.returncode != 0
    assert "density_error" not in result.stdout
    assert "window needs 192" in result.stderr


def test_garbled_file_fails(tmp_path):
    trace = write_trace(tmp_path / "run.txt", [1, 0] * 96)
    lines = trace.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    trace.write_text("\n".join(lines) + "\n")
    result = run_tool("density", trace, "--window", "129:192:0.5")
    assert result.returncode != 0
    assert "density_error" not in result.stdout


def test_truncated_line_fails(tmp_path):
    trace = write_trace(tmp_path / "run.txt", [1, 0] * 96)
    text = trace.read_text()
    trace.write_text(text[: len(text) - 12])
    result = run_tool("density", trace, "--window", "129:192:0.5")
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    trace = tmp_path / "run.txt"
    trace.write_text("time clk bs\n0 0 0\n1e-9 1.2 0\n")
    result = run_tool("density", trace, "--window", "1:1:0.5")
    assert result.returncode != 0
    assert "pd" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_tool("density", tmp_path / "absent.txt", "--window", "1:2:0.5")
    assert result.returncode != 0


def test_no_release_fails(tmp_path):
    trace = tmp_path / "run.txt"
    trace.write_text("time clk pd bs\n0 0 1.2 0\n1e-9 1.2 1.2 0\n2e-9 0 1.2 0\n")
    result = run_tool("density", trace, "--window", "1:1:0.5")
    assert result.returncode != 0
    assert "pd never falls" in result.stderr
