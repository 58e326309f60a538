import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402

FREQUENCY = np.logspace(4, 6, 81)
BAND = FREQUENCY[-1] - FREQUENCY[0]

CORE = """\
.subckt core c1p c1n outp outn fbp fbn vcm ib pd pdb vdd vss
X37 c1p vgp vss rppd l=38.65u w=1u
X104 c1n vgn vss rppd l=38.65u w=1u
X17 vgp net_46 vss rppd l=0.15055m w=1u
X158 vgn net_49 vss rppd l=0.15055m w=1u
X89 d1n zn vss rppd l=7.7u w=1u
X5 outp vgp vss vss sg13_lv_nmos w=2u l=0.5u
.ends core
"""


def write_raw(path, spectra):
    names = list(spectra)
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.column_stack([spectra[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())
    return path


def flat(value):
    return np.full_like(FREQUENCY, value)


def units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    return noise.core_resistors(netlist)


def test_flat_spectra_split_by_group(tmp_path):
    # gain 1 pA per uV; iin is half the differential input, so densities are twice inoise
    raw = write_raw(tmp_path / "noise.raw", {
        "frequency": FREQUENCY,
        "inoise_spectrum": flat(1e-12),
        "onoise_spectrum": flat(1e-6),
        "onoise_rmixp": flat(0.6e-6),
        "onoise_rmixp_thermal": flat(0.6e-6),
        "onoise_n.xdac.xm1.nsg13_lv_nmos": flat(0.8e-6),
        "onoise_n.xdac.xm1.nsg13_lv_nmos_idid": flat(0.8e-6),
    })
    groups, total, band = noise.densities(*noise.read_raw(raw), units(tmp_path))
    assert groups["n_source"] == pytest.approx(1.2e-12)
    assert groups["n_odac"] == pytest.approx(1.6e-12)
    assert groups["n_ota1"] == 0
    assert band == pytest.approx(990e3)
    assert total == pytest.approx(2e-12 * np.sqrt(990e3))


def test_gain_is_taken_at_each_frequency(tmp_path):
    # inoise = a sqrt(f) integrates exactly: n^2 = 4 a^2 (f1 + f2) / 2
    a = 1e-15
    output = 1e-6 * (1 + FREQUENCY / 1e5)
    raw = write_raw(tmp_path / "noise.raw", {
        "frequency": FREQUENCY,
        "inoise_spectrum": a * np.sqrt(FREQUENCY),
        "onoise_spectrum": output,
        "onoise_n.xint2.xota.xm1.nsg13_lv_nmos": output,
    })
    groups, total, _ = noise.densities(*noise.read_raw(raw), units(tmp_path))
    assert groups["n_int2"] == pytest.approx(2 * a * np.sqrt((1e4 + 1e6) / 2), rel=1e-9)
    assert total == pytest.approx(groups["n_int2"] * np.sqrt(BAND), rel=1e-9)


def test_core_resistors_by_size(tmp_path):
    found = units(tmp_path)
    assert found == {"n_r1": {"x37", "x104"}, "n_r2": {"x17", "x158"}}
    assert noise.group_of("n.xcore.x37.nr1", found) == "n_r1"
    assert noise.group_of("n.xcore.x158.nr1", found) == "n_r2"
    assert noise.group_of("n.xcore.x89.nr1", found) == "n_ota1"
    assert noise.group_of("n.xcore.x5.nsg13_lv_nmos", found) == "n_ota1"


def test_core_without_r1_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("l=38.65u", "l=40u"))
    with pytest.raises(noise.NoiseError):
        noise.core_resistors(netlist)


def test_device_outside_every_group_is_refused(tmp_path):
    raw = write_raw(tmp_path / "noise.raw", {
        "frequency": FREQUENCY,
        "inoise_spectrum": flat(1e-12),
        "onoise_spectrum": flat(1e-6),
        "onoise_r.xspare.r1": flat(1e-7),
    })
    with pytest.raises(noise.NoiseError):
        noise.densities(*noise.read_raw(raw), units(tmp_path))


def test_truncated_raw_is_refused(tmp_path):
    raw = write_raw(tmp_path / "noise.raw", {
        "frequency": FREQUENCY,
        "inoise_spectrum": flat(1e-12),
        "onoise_spectrum": flat(1e-6),
    })
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw)


def test_text_raw_is_refused(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text("Title: test\nValues:\n0 1e4\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw)
