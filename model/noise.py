"""Writes the model's noise densities, one group of devices each, at the corner in force."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

GROUPS = ["n_source", "n_odac", "n_r1", "n_r2", "n_ota1", "n_int1", "n_int2", "n_legs", "n_bias"]

# Instances at the bench's top level, by group
TOP = {
    "rmixp": "n_source", "rmixn": "n_source",
    "xdac": "n_odac",
    "xbias": "n_bias", "rvref": "n_bias",
    "xint1": "n_int1",
    "xint2": "n_int2",
    "xmoddac": "n_legs", "xrsp": "n_legs", "xrsn": "n_legs",
}

# R1 and R2 units of the core (w, l in um), found by size because the
# extracted core is flat and its instance names change with each extraction
R1_UNIT = (1.0, 38.65)
R2_UNIT = (1.0, 150.55)

SUM_TOLERANCE = 0.02

# The operating point draws this warning at some corners and then converges
# by gmin stepping. A point that does not converge still fails on its error.
SINGULAR_WARNING = r"^Warning: singular matrix:"


class NoiseError(Exception):
    pass


def length_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(m|u)?", text.lower())
    if not match:
        raise NoiseError(f"unreadable size {text}")
    scale = {"m": 1e3, "u": 1.0, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def core_resistors(netlist):
    """Instance names of R1 and R2 units in the core, lower case, from the netlist in force."""
    units = {"n_r1": set(), "n_r2": set()}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or "rppd" not in map(str.lower, words):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        size = (length_um(sizes["w"]), length_um(sizes["l"]))
        for group, unit in (("n_r1", R1_UNIT), ("n_r2", R2_UNIT)):
            if np.allclose(size, unit, rtol=1e-4):
                units[group].add(words[0].lower())
    if len(units["n_r1"]) != 2 or len(units["n_r2"]) < 2:
        raise NoiseError(f"core resistors not found in {netlist}: {units}")
    return units


def read_raw(path):
    """Names and values (points by vectors) of a binary ngspice raw file with one real plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path} holds a complex plot")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    first = header.index("Variables:") + 1
    names = [line.split("\t")[2] for line in header[first:first + count]]
    start = marker + len("Binary:\n")
    if len(data) - start != 8 * count * points:
        raise NoiseError(f"{path} holds {len(data) - start} bytes of values, not {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8", offset=start)
    return names, values.reshape(points, count)


def trapezoid(values, frequency):
    return 0.5 * np.sum((values[1:] + values[:-1]) * np.diff(frequency))


def group_of(device, units):
    """Group of a device named as in ngspice's noise plot, such as n.xcore.x37.nr1."""
    path = device.split(".")
    if len(path) == 1:
        top = path[0]
    else:
        top = path[1]
        if top == "xcore":
            for group in ("n_r1", "n_r2"):
                if path[2] in units[group]:
                    return group
            return "n_ota1"
    if top not in TOP:
        raise NoiseError(f"no group for the noise of {device}")
    return TOP[top]


def densities(names, values, units):
    """Group densities (A/rtHz) and the total (A rms) from the spectra of the noise plot."""
    columns = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise NoiseError(f"{needed} is missing from the noise plot")
    frequency = values[:, columns["frequency"]]
    output = values[:, columns["onoise_spectrum"]]
    # iin drives c1p and c1n in opposite directions, so the differential input is twice iin
    gain = 2 * values[:, columns["inoise_spectrum"]] / output

    # DEVICE TOTALS
    # Each device has one spectrum of its own, and one more for each of its
    # sources under the same name with a suffix (_thermal, _flicker, _idid).
    spectra = {name[len("onoise_"):]: index for name, index in columns.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = [name for name in spectra if "_" not in name or name.rsplit("_", 1)[0] not in spectra]
    if not devices:
        raise NoiseError("the noise plot has no device spectra")

    power = {group: np.zeros_like(frequency) for group in GROUPS}
    for device in devices:
        power[group_of(device, units)] += (values[:, spectra[device]] * gain) ** 2

    band = frequency[-1] - frequency[0]
    total = np.sqrt(trapezoid((values[:, columns["inoise_spectrum"]] * 2) ** 2, frequency))
    groups = {group: np.sqrt(trapezoid(power[group], frequency) / band) for group in GROUPS}
    return groups, total, band


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outfile", help="parameter file to write, NAME VALUE a line")
    parser.add_argument("--work", help="work folder, by default noise under SIGNOFF_DIR")
    args = parser.parse_args()
    workdir = Path(args.work or Path(os.environ.get("SIGNOFF_DIR", "build/model")) / "noise")
    raw = workdir / "noise_spectra.raw"
    raw.unlink(missing_ok=True)

    try:
        figures = spice.run("noise.sp", workdir, tolerate=[SINGULAR_WARNING])
        units = core_resistors(spice.corner_files()[1])
        groups, total, band = densities(*read_raw(raw), units)
    except (spice.SpiceError, NoiseError, OSError, KeyError, ValueError) as error:
        sys.exit(f"noise: {error}")

    summed = np.sqrt(sum(value**2 for value in groups.values()) * band)
    error_pct = 100 * (summed / total - 1)
    if "noise_na" not in figures or abs(figures["noise_na"] * 1e-9 / total - 1) > 1e-3:
        sys.exit(f"noise: the deck's total {figures.get('noise_na')} nA differs from {total * 1e9:.4g} nA")

    print(f"noise_na = {total * 1e9:.6g}")
    print(f"noise_groups_na = {summed * 1e9:.6g}")
    print(f"noise_groups_error_pct = {error_pct:.3f}")
    for group in GROUPS:
        print(f"{group}_pa = {groups[group] * 1e12:.6g}")
    if abs(error_pct) > 100 * SUM_TOLERANCE:
        sys.exit(f"noise: the groups add up to {summed * 1e9:.4g} nA against {total * 1e9:.4g} nA")

    Path(args.outfile).write_text("".join(f"{group} {groups[group]:.6g}\n" for group in GROUPS))


if __name__ == "__main__":
    main()
