"""Measures every parameter of the loop model at the corner in force."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run import ModelError, read_params, write_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARTS = ["switches", "blocks", "timing", "charge", "noise"]
SOURCE_OHM = 20e3  # the mixer's Norton resistance a side, a bench value

NAMES = """rs ron rtest kinj c1 r1 r2 c2 ota1_a0 ota1_p1 ota1_p2
rin1 rdac1 ci1 cv1 int1_a0 int1_gbw int1_vlin
r21 rdac2 cz cv2 int2_a0 int2_gbw int2_vlin
kx2 kleg3 vleg ifs
t_odac_rise t_odac_fall tau_odac q_odac_rise q_odac_fall q_odac_rise_slope q_odac_fall_slope t_leg1 t_leg2 t_leg3 tau_leg
n_source n_odac n_r1 n_r2 n_ota1 n_int1 n_int2 n_legs n_bias""".split()


def collect(workdir, quiet=False):
    """Runs each part's benches and returns the parameters as a dict.

    quiet leaves out the noise bench and sets every noise density to zero.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = {"rs": SOURCE_OHM}
    if quiet:
        params.update({name: 0.0 for name in NAMES if name.startswith("n_")})
    for part in PARTS:
        if quiet and part == "noise":
            continue
        out = workdir / f"{part}.params"
        result = subprocess.run([sys.executable, str(ROOT / "model" / f"{part}.py"), str(out),
                                 "--work", str(workdir / part)],
                                capture_output=True, text=True, cwd=ROOT)
        (workdir / f"{part}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"{part}.py failed: {result.stderr.strip()[-400:]}")
        params.update(read_params(out))

    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError("no figure for " + ", ".join(missing))
    return {name: params[name] for name in NAMES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    quiet = "--quiet" in argv
    argv = [arg for arg in argv if arg != "--quiet"]
    if len(argv) != 1:
        print("usage: params.py OUTFILE [--quiet]", file=sys.stderr)
        return 2
    out = Path(argv[0])
    try:
        params = collect(out.resolve().parent / "params", quiet)
    except ModelError as error:
        print(f"params: {error}", file=sys.stderr)
        return 2
    write_params(params, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
