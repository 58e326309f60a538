import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402

FREQUENCY = np.logspace(2, 9, 141)
S = 2j * np.pi * FREQUENCY


def poles(a0, *frequencies):
    gain = a0 + 0j
    for pole in frequencies:
        gain = gain / (1 + S / (2 * np.pi * pole))
    return gain


# TABLES

def write_table(path, scale, vectors, complex_values=True):
    names = ["frequency" if complex_values else "v-sweep"]
    columns = [scale]
    for name, values in vectors.items():
        if complex_values:
            names += [name, name]
            columns += [np.real(values), np.imag(values)]
        else:
            names.append(name)
            columns.append(values)
    rows = np.stack(columns, axis=1)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_reads_complex_pairs(tmp_path):
    values = {"v(a)": 1 + 2j * FREQUENCY, "i(vb)": -3j * np.ones_like(FREQUENCY)}
    scale, table = blocks.read_table(write_table(tmp_path / "t.txt", FREQUENCY, values))
    assert np.allclose(scale, FREQUENCY)
    assert np.allclose(table["v(a)"], values["v(a)"])
    assert np.allclose(table["i(vb)"], values["i(vb)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.MeasureError, match="missing"):
        blocks.read_table(tmp_path / "none.txt")


def test_truncated_row_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", FREQUENCY, {"v(a)": np.ones_like(FREQUENCY)})
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.MeasureError):
        blocks.read_table(path)


def test_garbled_value_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", FREQUENCY, {"v(a)": np.ones_like(FREQUENCY)})
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(blocks.MeasureError, match="unreadable"):
        blocks.read_table(path)


def test_nan_fails(tmp_path):
    values = np.ones_like(FREQUENCY)
    values[7] = np.nan
    path = write_table(tmp_path / "t.txt", FREQUENCY, {"v(a)": values})
    with pytest.raises(blocks.MeasureError, match="finite"):
        blocks.read_table(path)


def test_complex_table_read_as_real_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", FREQUENCY, {"v(a)": np.ones_like(FREQUENCY)})
    with pytest.raises(blocks.MeasureError, match="repeated"):
        blocks.read_table(path, complex_values=False)


def test_absent_vector_fails():
    with pytest.raises(blocks.MeasureError, match="v\\(nope\\)"):
        blocks.vector({"v(a)": 1}, "v(nope)")


# GAIN FITS

def test_two_pole_fit_recovers_poles():
    gain = poles(2600, 19e3, 20e6)
    inside = (FREQUENCY >= 1e4) & (FREQUENCY <= 3e7)
    a0, (p1, p2) = blocks.fit_poles(FREQUENCY[inside], gain[inside], 2)
    assert a0 == pytest.approx(2600, rel=1e-4)
    assert p1 == pytest.approx(19e3, rel=1e-4)
    assert p2 == pytest.approx(20e6, rel=1e-4)


def test_one_pole_fit_gives_gain_bandwidth():
    gain = poles(380, 75e3)
    a0, (pole,) = blocks.fit_poles(FREQUENCY[:120], gain[:120], 1)
    assert a0 == pytest.approx(380, rel=1e-4)
    assert a0 * pole == pytest.approx(380 * 75e3, rel=1e-4)


def test_inverted_gain_fails():
    gain = -poles(2600, 19e3, 20e6)
    inside = (FREQUENCY >= 1e4) & (FREQUENCY <= 3e7)
    with pytest.raises(blocks.MeasureError):
        blocks.fit_poles(FREQUENCY[inside], gain[inside], 2)


def test_gain_that_is_no_pole_pair_fails():
    gain = poles(2600, 19e3, 20e6) * (1 + 1j * FREQUENCY / 1e5) ** 3
    inside = (FREQUENCY >= 1e4) & (FREQUENCY <= 3e7)
    with pytest.raises(blocks.MeasureError):
        blocks.fit_poles(FREQUENCY[inside], gain[inside], 2)


# BALANCES

def test_solve_real_separates_conductance_and_capacitance():
    omega = 2j * np.pi * FREQUENCY
    voltage = np.exp(-1j * FREQUENCY / 1e6)
    other = voltage * (1 - 0.01 / (1 + omega / 1e6))
    current = 20e-12 * omega * voltage + 1e-4 * other
    capacitance, conductance = blocks.solve_real([omega * voltage, other], current)
    assert capacitance == pytest.approx(20e-12, rel=1e-9)
    assert 1 / conductance == pytest.approx(10e3, rel=1e-9)


def test_solve_real_fails_on_repeated_unknown():
    column = np.exp(1j * FREQUENCY / 1e6)
    with pytest.raises(blocks.MeasureError):
        blocks.solve_real([column, 2 * column], column)


def test_band_needs_points():
    with pytest.raises(blocks.MeasureError, match="fewer than 3"):
        blocks.band(FREQUENCY, (1.5e4, 1.6e4), FREQUENCY)


def core_table(c1, r1, r2, c2, a0, p1, p2):
    """Half-circuit of the core with 1 A into C1, through the same balances as the deck."""
    omega = S
    gain = poles(a0, p1, p2)
    feedback = 1 / r2 + omega * c2
    # vg = v1 g1 / (g1 + Y2 (1 + A)), v2 = -A vg
    source = 1 / 20e3 + omega * c1 + 1 / r1
    loop = (1 / r1) / (1 / r1 + feedback * (1 + gain))
    v1 = 1 / (source - loop / r1)
    vg = v1 * loop
    v2 = -gain * vg
    return {"v(c1p)": v1, "v(c1n)": -v1, "v(xcore.vgp)": vg, "v(xcore.vgn)": -vg,
            "v(op)": v2, "v(on)": -v2}


def test_core_recovers_its_elements():
    table = core_table(20.2e-12, 9.99e3, 155e3, 1.09e-12, 2600, 19e3, 20e6)
    values = blocks.core(FREQUENCY, table)
    assert values["c1"] == pytest.approx(20.2e-12, rel=1e-6)
    assert values["r1"] == pytest.approx(9.99e3, rel=1e-6)
    assert values["r2"] == pytest.approx(155e3, rel=1e-6)
    assert values["c2"] == pytest.approx(1.09e-12, rel=1e-6)
    assert values["ota1_a0"] == pytest.approx(2600, rel=1e-4)
    assert values["ota1_p1"] == pytest.approx(19e3, rel=1e-4)
    assert values["ota1_p2"] == pytest.approx(20e6, rel=1e-4)


def test_core_sees_half_of_c1():
    full = blocks.core(FREQUENCY, core_table(20e-12, 10e3, 155e3, 1.1e-12, 2600, 19e3, 20e6))
    halved = blocks.core(FREQUENCY, core_table(10e-12, 10e3, 155e3, 1.1e-12, 2600, 19e3, 20e6))
    assert halved["c1"] == pytest.approx(full["c1"] / 2, rel=1e-6)


def integrator_tables(rin, rleg, ci, cv, a0, pole):
    """Half-circuit of an integrator driven through Rin, the leg grounded, and a leg drive run."""
    gain = poles(a0, pole)
    vin = np.ones_like(S)
    # (vin - vg)/rin - vg/rleg = s ci (vg - x) + s cv vg, x = -A vg
    vg = (vin / rin) / (1 / rin + 1 / rleg + S * ci * (1 + gain) + S * cv)
    out = -gain * vg
    iin = (vin - vg) / rin
    ileg = -vg / rleg
    table = {"v(i1p)": vin, "v(i1n)": -vin, "v(vg1p)": vg, "v(vg1n)": -vg,
             "v(x1p)": out, "v(x1n)": -out, "i(vpi1p)": iin, "i(vpi1n)": -iin,
             "i(vpl1n)": ileg, "i(vpl1p)": -ileg}
    leg_ground = 0.01 * np.ones_like(S)
    legs = {"v(xmoddac.a1p)": np.ones_like(S), "v(vg1n)": leg_ground,
            "i(vpl1p)": (1 - leg_ground) / rleg}
    return table, legs


def test_integrator_recovers_its_elements():
    table, legs = integrator_tables(100e3, 99.7e3, 0.4e-12, 1.07e-12, 2500, 73e3)
    values = blocks.integrator(FREQUENCY, table, legs, blocks.INT1_NAMES)
    assert values["rin"] == pytest.approx(100e3, rel=1e-6)
    assert values["rleg"] == pytest.approx(99.7e3, rel=1e-6)
    assert values["c"] == pytest.approx(0.4e-12, rel=1e-6)
    assert values["cv"] == pytest.approx(1.07e-12, rel=1e-6)
    assert values["a0"] == pytest.approx(2500, rel=1e-4)
    assert values["gbw"] == pytest.approx(2500 * 73e3, rel=1e-4)


def test_integrator_with_swapped_output_fails():
    table, legs = integrator_tables(100e3, 99.7e3, 0.4e-12, 1.07e-12, 2500, 73e3)
    table["v(x1p)"], table["v(x1n)"] = table["v(x1n)"], table["v(x1p)"]
    with pytest.raises(blocks.MeasureError):
        blocks.integrator(FREQUENCY, table, legs, blocks.INT1_NAMES)


def test_divider_separates_the_shares():
    kx2, kleg3 = 0.957, 0.0432
    x2n_1, a3p_1 = 1e3 * np.exp(-1j * FREQUENCY / 1e7), -3.0 * np.ones_like(S)
    x2n_2, a3p_2 = 50 / (1 + S / 1e5), np.ones_like(S)
    table = {"v(x2n)": x2n_1, "v(xmoddac.a3p)": a3p_1, "v(cn)": kx2 * x2n_1 + kleg3 * a3p_1}
    legs = {"v(x2n)": x2n_2, "v(xmoddac.a3p)": a3p_2, "v(cn)": kx2 * x2n_2 + kleg3 * a3p_2}
    values = blocks.divider(FREQUENCY, table, legs)
    assert values["kx2"] == pytest.approx(kx2, rel=1e-9)
    assert values["kleg3"] == pytest.approx(kleg3, rel=1e-9)


def test_divider_fails_when_the_runs_agree():
    x2n = 1e3 * np.ones_like(S)
    table = {"v(x2n)": x2n, "v(xmoddac.a3p)": x2n / 100, "v(cn)": 0.96 * x2n}
    with pytest.raises(blocks.MeasureError, match="separate"):
        blocks.divider(FREQUENCY, table, dict(table))


# INPUT-STAGE RANGE

def test_tanh_fit_recovers_linear_range():
    voltage = np.linspace(-0.3, 0.3, 121)
    current = 15e-6 * np.tanh((voltage - 0.004) / 0.1)
    imax, vlin, offset = blocks.fit_tanh(voltage, current)
    assert imax == pytest.approx(15e-6, rel=1e-6)
    assert vlin == pytest.approx(0.1, rel=1e-6)
    assert offset == pytest.approx(0.004, abs=1e-7)


def test_tanh_fit_needs_a_rising_current():
    voltage = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(blocks.MeasureError, match="falls"):
        blocks.fit_tanh(voltage, -15e-6 * np.tanh(voltage / 0.1))


def test_tanh_fit_needs_saturation():
    voltage = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(blocks.MeasureError):
        blocks.fit_tanh(voltage, 15e-6 * np.tanh(voltage / 1.0))


def test_tanh_fit_rejects_a_current_that_is_not_tanh():
    voltage = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(blocks.MeasureError):
        blocks.fit_tanh(voltage, 15e-6 * np.sign(voltage) * np.abs(voltage / 0.3) ** 0.2)


def test_input_stage_reads_its_sweep(tmp_path):
    voltage = np.linspace(-0.3, 0.3, 121)
    current = 3e-6 * np.tanh(voltage / 0.156)
    path = write_table(tmp_path / "stage.txt", voltage,
                       {"v(vg2p)": 0.5 + voltage / 2, "v(vg2n)": 0.5 - voltage / 2,
                        "i(vfd2p)": current, "i(vfd2n)": -current}, complex_values=False)
    _, vlin, _ = blocks.input_stage(path, "v(vg2p)", "v(vg2n)", "i(vfd2p)", "i(vfd2n)")
    assert vlin == pytest.approx(0.156, rel=1e-6)


# PARAMETER FILE

def test_parameter_file_lists_every_name(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(blocks.PARAMETERS)}
    path = tmp_path / "params.txt"
    blocks.write_parameters(path, values, "tt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [line.split()[0] for line in lines] == blocks.PARAMETERS
    assert float(lines[1].split()[1]) == 2.0


def test_measure_fails_without_tables(tmp_path):
    with pytest.raises(blocks.MeasureError, match="missing"):
        blocks.measure(tmp_path)
