import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import agreement  # noqa: E402

PARAMS = """import sys
from pathlib import Path
Path(sys.argv[1]).write_text("rs 20e3\\n")
"""

# A model run whose tone is 12 dB below its DC response
RUN = """import argparse, math
parser = argparse.ArgumentParser()
parser.add_argument("bench")
for name in ("--params", "--idc", "--t-tone", "--f-tone", "--t-end", "--trace"):
    parser.add_argument(name)
args = parser.parse_args()
assert open(args.params).read().startswith("rs ")
t_tone, f_tone, t_end = float(args.t_tone), float(args.f_tone), float(args.t_end)
rows, step = [], 0.05e-9
for index in range(int(round(t_end / step)) + 1):
    time = index * step
    v2 = -0.5 if time < t_tone else 0.5 * 10 ** (-12 / 20) * math.cos(2 * math.pi * f_tone * (time - t_tone) + 1)
    rows.append(f"{time:.6e} {v2:.6e} {index % 2}")
open(args.trace, "w").write("\\n".join(rows) + "\\n")
"""


def stubs(folder, params=PARAMS, run=RUN):
    (folder / "model").mkdir()
    (folder / "model" / "params.py").write_text(params)
    (folder / "model" / "run.py").write_text(run)


def test_model_side_reads_the_runner_trace(tmp_path, monkeypatch):
    stubs(tmp_path)
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    trace = agreement.model(tmp_path / "work")
    dc, _, result = agreement.measure(trace)
    assert result == pytest.approx(12.0, abs=0.01)
    assert dc == pytest.approx(-0.5 / agreement.IDC, rel=1e-3)


@pytest.mark.parametrize("broken", ["params", "run"])
def test_failing_model_step_fails(tmp_path, monkeypatch, broken):
    failing = "raise SystemExit(3)\n"
    stubs(tmp_path, **{broken: failing})
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    with pytest.raises(agreement.AgreementError):
        agreement.model(tmp_path / "work")


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    with pytest.raises(agreement.AgreementError):
        agreement.model(tmp_path / "work")


def test_runner_without_trace_fails(tmp_path, monkeypatch):
    stubs(tmp_path, run="pass\n")
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    with pytest.raises(agreement.attenuation.TraceError):
        agreement.measure(agreement.model(tmp_path / "work"))


def test_command_fails_without_a_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert agreement.main(["--work", str(tmp_path)]) != 0
