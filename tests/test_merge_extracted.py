import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_extracted.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def run_merge(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nets, params)
    return found


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    result = run_merge(CASE, target)
    assert result.returncode == 0, result.stderr
    return target


def test_parallel_and_swapped_fingers_become_one_device(merged):
    nets, params = devices(merged)["X0"]
    assert nets == ["outp", "inp", "tail", "vss", "sg13_lv_nmos"]
    assert params["w"] == "5u" and params["l"] == "2u"
    assert params["m"] == "3"
    # X1 has drain and source swapped, so its as counts on the drain side
    assert float(params["ad"]) == pytest.approx(1.7e-12)
    assert float(params["as"]) == pytest.approx(1.2e-12)
    assert float(params["pd"]) == pytest.approx(10.68e-6)
    assert float(params["ps"]) == pytest.approx(8.68e-6)
    assert "X1" not in devices(merged) and "X2" not in devices(merged)


def test_unequal_end_fingers_keep_their_total_area(merged):
    nets, params = devices(merged)["X12"]
    assert params["m"] == "2"
    assert float(params["as"]) * 2 == pytest.approx(0.9e-12 + 1.2e-12)


def test_other_size_is_kept_apart(merged):
    found = devices(merged)
    assert found["X3"][1]["l"] == "2u" and found["X4"][1]["l"] == "1u"
    assert found["X11"][1]["w"] == "4u"
    assert "m" not in found["X3"][1] and "m" not in found["X11"][1]


def test_shorted_dummies_are_dropped(merged):
    found = devices(merged)
    assert "X5" not in found and "X7" not in found
    assert "X6" in found


def test_everything_else_is_kept(merged):
    text = merged.read_text()
    for line in ("X8 outp outn vss rppd l=7.7u w=1u", "X9 outp outn vss rppd l=7.7u w=1u",
                 "X10 outp vss cap_cmim l=10u w=10u", "C0 outp outn 1.5e-15",
                 "C1 outp vss 2.5e-16", "Rfloat0 net_1 0 1e15",
                 ".subckt pair inp inn outp outn tail vdd vss", ".ends pair"):
        assert line in text.splitlines()


def test_missing_input_fails(tmp_path):
    result = run_merge(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


@pytest.mark.parametrize("text", [
    "X0 a b c d sg13_lv_nmos w=1u l=1u\n",
    ".subckt pair a b\nX0 a b sg13_lv_nmos w=1u l=1u\n.ends pair\n",
    ".subckt pair a b c d\nX0 a b c d sg13_lv_nmos w=1u l=1u\nX1 a b c d sg13_lv_nmos w=wide l=1u\n.ends pair\n",
    ".subckt pair a b c d\nX0 a b c d sg13_lv_nmos w=1u l=1u\n",
])
def test_garbled_input_fails(tmp_path, text):
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    result = run_merge(source, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()
