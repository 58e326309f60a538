#!/usr/bin/env python3
"""Measures the model's block parameters from the netlist at the corner in force."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

RS = 20e3                      # bench Norton resistor, Ohm a side
RESISTOR_BAND = (1e4, 3e5)     # Hz
CAPACITOR_BAND = (1e4, 1e6)
VIRTUAL_GROUND_BAND = (3e5, 1e7)
OTA1_BAND = (1e4, 3e7)
INTEGRATOR_BAND = (1e4, 1e7)
DIVIDER_BAND = (1e4, 1e6)
OFFSET_LIMIT = 0.1             # V, integrator output at the operating point
BALANCE_PASSES = 2

PARAMETERS = ["c1", "r1", "r2", "c2", "ota1_a0", "ota1_p1", "ota1_p2",
              "rin1", "rdac1", "ci1", "cv1", "int1_a0", "int1_gbw", "int1_vlin",
              "r21", "rdac2", "cz", "cv2", "int2_a0", "int2_gbw", "int2_vlin",
              "kx2", "kleg3"]


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, complex_values=True):
    """Reads a wrdata table with vector names; returns the scale and a dict of vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as bad:
        raise MeasureError(f"{path.name}: unreadable line ({bad})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path.name}: {len(names)} names against rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: values that are not finite")

    step = 2 if complex_values else 1
    if not complex_values and len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: repeated columns in a table of real values")
    if (len(names) - 1) % step:
        raise MeasureError(f"{path.name}: an odd number of columns for complex vectors")
    vectors = {}
    for index in range(1, len(names), step):
        if complex_values:
            if names[index] != names[index + 1]:
                raise MeasureError(f"{path.name}: {names[index]} has no imaginary column")
            vectors[names[index]] = data[:, index] + 1j * data[:, index + 1]
        else:
            vectors[names[index]] = data[:, index]
    return data[:, 0], vectors


def vector(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"{name} was not written") from None


def half(table, positive, negative):
    return (vector(table, positive) - vector(table, negative)) / 2


def band(frequency, limits, *arrays):
    inside = (frequency >= limits[0]) & (frequency <= limits[1])
    if inside.sum() < 3:
        raise MeasureError(f"fewer than 3 points from {limits[0]:g} to {limits[1]:g} Hz")
    return [array[inside] for array in (frequency,) + arrays]


# FITS

def solve_real(columns, target):
    """Real coefficients x of target = sum x_k columns_k, least squares over complex rows."""
    matrix = np.stack(columns, axis=1)
    matrix = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if rank < len(columns):
        raise MeasureError("the balance does not separate its unknowns")
    return solution


def gauss_newton(residual, start, iterations=50):
    """Damped Gauss-Newton on a real residual vector, numerical Jacobian."""
    params = np.array(start, dtype=float)
    error = residual(params)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, params.size))
        for k in range(params.size):
            delta = 1e-6 * max(abs(params[k]), 1e-3)
            moved = params.copy()
            moved[k] += delta
            jacobian[:, k] = (residual(moved) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = params + step
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost <= cost:
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
            if damping > 1e9:
                return params, cost
        converged = cost - trial_cost <= 1e-12 * cost
        params, error, cost = trial, trial_error, trial_cost
        if converged:
            break
    return params, cost


def fit_poles(frequency, gain, poles):
    """Fits a0/((1+s/w1)...(1+s/wn)) to a complex gain; returns a0 and the poles in Hz, lowest first.

    A linear fit of 1/gain with relative weights starts a fit of log(gain)."""
    s = 2j * np.pi * frequency
    columns = [gain * s ** k for k in range(poles + 1)]
    coefficients = solve_real(columns, np.ones_like(gain))
    if coefficients[0] <= 0:
        raise MeasureError("the gain fit has no positive DC gain")
    roots = np.roots(coefficients[::-1])
    start_poles = np.abs(roots) / (2 * np.pi)
    if np.any(start_poles <= 0) or not np.all(np.isfinite(start_poles)):
        raise MeasureError("the gain fit found no real poles")

    def model(params):
        value = np.exp(params[0]) + 0j
        for log_pole in params[1:]:
            value = value / (1 + s / (2 * np.pi * np.exp(log_pole)))
        return value

    def residual(params):
        difference = np.log(model(params) / gain)
        return np.concatenate([difference.real, difference.imag])

    start = np.log(np.concatenate([[1 / coefficients[0]], np.sort(start_poles)]))
    params, cost = gauss_newton(residual, start)
    worst = np.max(np.abs(residual(params)))
    if worst > 0.5:
        raise MeasureError(f"the {poles}-pole fit misses the gain by {worst:.2f} in log")
    a0 = np.exp(params[0])
    return a0, np.sort(np.exp(params[1:]))


def fit_tanh(drive_voltage, current):
    """Fits current = imax tanh((v - v0)/vlin); returns imax, vlin and v0."""
    order = np.argsort(drive_voltage)
    voltage, current = drive_voltage[order], current[order]
    if voltage.size < 8 or np.ptp(voltage) <= 0:
        raise MeasureError("too few points in the input-stage sweep")
    positive = current > 0
    crossing = np.where(positive[1:] != positive[:-1])[0]
    if crossing.size != 1:
        raise MeasureError("the input-stage current does not cross zero exactly once")
    k = crossing[0]
    v0 = voltage[k] - current[k] * (voltage[k + 1] - voltage[k]) / (current[k + 1] - current[k])
    slope = (current[k + 1] - current[k]) / (voltage[k + 1] - voltage[k])
    imax = np.max(np.abs(current))
    if slope <= 0:
        raise MeasureError("the input-stage current falls with its input")

    def residual(params):
        return (params[0] * np.tanh((voltage - params[2]) / params[1]) - current) / imax

    params, _ = gauss_newton(residual, [imax, imax / slope, v0])
    fitted_imax, vlin, fitted_v0 = params
    if vlin <= 0 or fitted_imax <= 0:
        raise MeasureError("the tanh fit found no positive linear range")
    if np.max(np.abs(residual(params))) > 0.05:
        raise MeasureError("the input-stage current is not tanh-shaped within 5%")
    if np.max(np.abs(current)) < 0.8 * fitted_imax:
        raise MeasureError("the sweep stops before the input stage saturates")
    return fitted_imax, vlin, fitted_v0


# BLOCKS

def core(frequency, table):
    """C1 and R1 from the balance at C1, R2 and C2 from the balance at ota1's virtual ground."""
    omega = 2j * np.pi * frequency
    c1 = half(table, "v(c1p)", "v(c1n)")
    vg = half(table, "v(xcore.vgp)", "v(xcore.vgn)")
    v2 = half(table, "v(op)", "v(on)")

    # 1 A into c1p and out of c1n
    drive = 1.0 - c1 / RS
    f, w, c1_band, vg_band, drive_band = band(frequency, RESISTOR_BAND, omega, c1, vg, drive)
    r1 = 1 / solve_real([w * c1_band, c1_band - vg_band], drive_band)[1]

    f, w, c1_band, vg_band, drive_band = band(frequency, CAPACITOR_BAND, omega, c1, vg, drive)
    c1_value = solve_real([w * c1_band, c1_band - vg_band], drive_band)[0]

    feedback = (c1 - vg) / r1 / (vg - v2)
    f, feedback_band = band(frequency, RESISTOR_BAND, feedback)
    r2 = 1 / np.mean(feedback_band.real)
    f, w, feedback_band = band(frequency, CAPACITOR_BAND, omega, feedback)
    c2 = np.mean((feedback_band / w).real)

    gain = -v2 / vg
    f, gain_band = band(frequency, OTA1_BAND, gain)
    a0, (p1, p2) = fit_poles(f, gain_band, 2)
    return {"c1": c1_value, "r1": r1, "r2": r2, "c2": c2,
            "ota1_a0": a0, "ota1_p1": p1, "ota1_p2": p2}


def integrator(frequency, table, legs_table, names):
    """Input resistor and OTA gain from the core's drive, leg from the leg drive,
    integrating and virtual-ground capacitance from the balance at the virtual ground."""
    omega = 2j * np.pi * frequency
    vin = half(table, *names["input"])
    vg = half(table, *names["ground"])
    out = half(table, *names["output"])
    iin = half(table, *names["input_current"])
    ileg = half(table, *names["leg_current"])

    f, rin = band(frequency, RESISTOR_BAND, (vin - vg) / iin)
    rin = np.mean(rin.real)

    leg_drive, leg_ground, leg_current = names["leg"]
    rleg = (vector(legs_table, leg_drive) - vector(legs_table, leg_ground)) / vector(legs_table, leg_current)
    f, rleg = band(frequency, RESISTOR_BAND, rleg)
    rleg = np.mean(rleg.real)

    f, w, vg_band, out_band, total = band(frequency, VIRTUAL_GROUND_BAND, omega, vg, out, iin + ileg)
    ci, cv = solve_real([w * (vg_band - out_band), w * vg_band], total)

    gain = -out / vg
    f, gain_band = band(frequency, INTEGRATOR_BAND, gain)
    a0, (pole,) = fit_poles(f, gain_band, 1)
    return {"rin": rin, "rleg": rleg, "c": ci, "cv": cv, "a0": a0, "gbw": a0 * pole}


def divider(frequency, table, legs_table):
    """kx2 and kleg3 from cn = kx2 x2n + kleg3 a3p, solved on the two AC runs at each frequency."""
    runs = []
    for source in (table, legs_table):
        runs.append(band(frequency, DIVIDER_BAND, vector(source, "v(x2n)"),
                         vector(source, "v(xmoddac.a3p)"), vector(source, "v(cn)"))[1:])
    (x2n_1, a3p_1, cn_1), (x2n_2, a3p_2, cn_2) = runs
    matrix = np.stack([np.stack([x2n_1, a3p_1], -1), np.stack([x2n_2, a3p_2], -1)], -2)
    if np.any(np.abs(np.linalg.det(matrix)) <= 1e-9 * np.abs(x2n_1 * a3p_2)):
        raise MeasureError("the two AC runs do not separate int2's output from the leg")
    shares = np.linalg.solve(matrix, np.stack([cn_1, cn_2], -1)[..., None])[..., 0]
    return {"kx2": np.median(shares[:, 0].real), "kleg3": np.median(shares[:, 1].real)}


def input_stage(path, positive, negative, hold_positive, hold_negative):
    sweep, table = read_table(path, complex_values=False)
    drive = vector(table, positive) - vector(table, negative)
    # taken in the direction that rises with the input
    current = (vector(table, hold_positive) - vector(table, hold_negative)) / 2
    return fit_tanh(drive, current)


INT1_NAMES = {"input": ("v(i1p)", "v(i1n)"), "ground": ("v(vg1p)", "v(vg1n)"),
              "output": ("v(x1p)", "v(x1n)"), "input_current": ("i(vpi1p)", "i(vpi1n)"),
              "leg_current": ("i(vpl1n)", "i(vpl1p)"),
              "leg": ("v(xmoddac.a1p)", "v(vg1n)", "i(vpl1p)")}
INT2_NAMES = {"input": ("v(i2p)", "v(i2n)"), "ground": ("v(vg2p)", "v(vg2n)"),
              "output": ("v(x2p)", "v(x2n)"), "input_current": ("i(vpi2p)", "i(vpi2n)"),
              "leg_current": ("i(vpl2p)", "i(vpl2n)"),
              "leg": ("v(xmoddac.a2p)", "v(vg2p)", "i(vpl2p)")}


def measure(workdir):
    """Turns the chain deck's tables in workdir into the model's parameters."""
    workdir = Path(workdir)
    frequency, table = read_table(workdir / "input.txt")
    legs_frequency, legs_table = read_table(workdir / "legs.txt")
    if legs_frequency.shape != frequency.shape or not np.allclose(legs_frequency, frequency):
        raise MeasureError("the two AC runs are on different frequencies")

    values = core(frequency, table)
    int1 = integrator(frequency, table, legs_table, INT1_NAMES)
    int2 = integrator(frequency, table, legs_table, INT2_NAMES)
    _, int1_vlin, _ = input_stage(workdir / "stage1.txt", "v(vg1p)", "v(vg1n)", "i(vfd1p)", "i(vfd1n)")
    _, int2_vlin, _ = input_stage(workdir / "stage2.txt", "v(vg2p)", "v(vg2n)", "i(vfd2p)", "i(vfd2n)")
    values.update({"rin1": int1["rin"], "rdac1": int1["rleg"], "ci1": int1["c"], "cv1": int1["cv"],
                   "int1_a0": int1["a0"], "int1_gbw": int1["gbw"], "int1_vlin": int1_vlin,
                   "r21": int2["rin"], "rdac2": int2["rleg"], "cz": int2["c"], "cv2": int2["cv"],
                   "int2_a0": int2["a0"], "int2_gbw": int2["gbw"], "int2_vlin": int2_vlin})
    values.update(divider(frequency, table, legs_table))

    for name in PARAMETERS:
        if not np.isfinite(values[name]) or values[name] <= 0:
            raise MeasureError(f"{name} came out as {values[name]:g}, not a positive magnitude")
    return values


def run_chain(workdir):
    """Runs the chain deck with the integrators' static input currents taken out by their sources."""
    # The first balance pass starts from the written 5 uA and 2.5 uA. At ff_hot
    # int1 rails there, so its currents are read once more near balance.
    replace = {"IDG1P": "5u", "IDG1N": "-5u", "IDG2P": "2.5u", "IDG2N": "-2.5u"}
    for _ in range(BALANCE_PASSES):
        static = spice.run("balance.sp", workdir, replace=replace)
        for name in ("into1p", "into1n", "into2p", "into2n"):
            if name not in static:
                raise MeasureError(f"the balance deck printed no {name}")
            replace["IDG" + name[4:].upper()] = f"{-static[name]:.9g}"

    figures = spice.run("chain.sp", workdir, replace=replace)
    for name in ("x1_dc", "x2_dc"):
        if name not in figures:
            raise MeasureError(f"the chain deck printed no {name}")
        if abs(figures[name]) > OFFSET_LIMIT:
            raise MeasureError(f"{name} = {figures[name]:.3g} V, so the integrator rests off balance")
    return figures


def write_parameters(path, values, corner):
    lines = [f"# block parameters at {corner}, from model/blocks.py"]
    lines += [f"{name} {values[name]:.6g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outfile")
    parser.add_argument("--work", help="folder for the decks and tables")
    args = parser.parse_args()

    if args.work:
        workdir = Path(args.work)
    elif "SIGNOFF_DIR" in os.environ:
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "blocks"
    else:
        parser.error("no work folder: give --work or set SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    try:
        run_chain(workdir)
        values = measure(workdir)
    except (spice.SpiceError, MeasureError) as failure:
        print(f"blocks: {failure}", file=sys.stderr)
        return 1

    write_parameters(args.outfile, values, corner)
    for name in PARAMETERS:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
