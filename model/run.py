"""Builds the loop model in Verilator and runs it on one stimulus."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "fadc_model.sv", ROOT / "model" / "loop_tb.sv"]


class ModelError(Exception):
    pass


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected NAME VALUE, read {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return params


def write_params(params, path, heading=None):
    lines = [f"# {heading}"] if heading else []
    lines += [f"{name} {value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def build(workdir):
    """Compiles the model with its testbench once into workdir and returns the binary."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = workdir / "obj" / "loop"
    if binary.exists():
        return binary
    command = ["verilator", "--binary", "-O3", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "loop_tb", "-Mdir", str(workdir / "obj"), "-o", "loop",
               *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (workdir / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator failed, see {workdir / 'verilator.log'}")
    return binary


def simulate(binary, params, clocks, **stimulus):
    """Runs the model; stimulus keys are loop_tb's plusargs. Returns its printed output."""
    args = [f"+{name}={value:.9g}" for name, value in params.items()]
    args += [f"+{name}={value}" for name, value in stimulus.items()]
    args.append(f"+clocks={clocks}")
    result = subprocess.run([str(binary), *args], capture_output=True, text=True)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise ModelError(f"model run failed ({result.returncode}): {result.stderr.strip()[:400]}")
    return result.stdout


def bits(binary, params, clocks, path, **stimulus):
    """Bitstream of the clocks after release, as a list of 0 and 1."""
    Path(path).unlink(missing_ok=True)
    simulate(binary, params, clocks, bits=path, **stimulus)
    if not Path(path).exists():
        raise ModelError(f"the model wrote no bits to {path}")
    text = Path(path).read_text().strip()
    if len(text) != clocks or set(text) - {"0", "1"}:
        raise ModelError(f"{path}: expected {clocks} bits, read {len(text)}")
    return [int(bit) for bit in text]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", choices=["agreement"])
    parser.add_argument("--params", required=True, help="file of NAME VALUE lines")
    parser.add_argument("--idc", type=float, required=True, help="A, differential")
    parser.add_argument("--t-tone", type=float, required=True, help="s, when the DC becomes a tone")
    parser.add_argument("--f-tone", type=float, required=True, help="Hz")
    parser.add_argument("--t-end", type=float, required=True, help="s")
    parser.add_argument("--trel", type=float, default=8 * 7.8125e-9, help="s, pd falls")
    parser.add_argument("--trace", required=True, help="output: time v2 bs per falling edge")
    parser.add_argument("--work", default=None, help="build folder (default: beside the trace)")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        params.update(noise=0, seed=1)
        binary = build(args.work or Path(args.trace).resolve().parent)
        clocks = math.ceil((args.t_end - args.trel) / 7.8125e-9) + 1
        trace = Path(args.trace)
        trace.parent.mkdir(parents=True, exist_ok=True)
        trace.unlink(missing_ok=True)
        simulate(binary, params, clocks, stimulus="step_tone", idc=args.idc,
                 t_tone=args.t_tone, frequency=args.f_tone, trel=args.trel, trace=trace)
        if not trace.exists() or trace.stat().st_size == 0:
            raise ModelError(f"the model wrote no trace to {trace}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
