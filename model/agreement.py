"""Model against transistors on ota1's output attenuation at 3.3 MHz, at the corner in force."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import attenuation  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 7.8125e-9

# STIMULUS
# Half full scale. The loop is released at clock 40, so the DC response has
# 96 clocks to settle before its 32-clock window, and the tone 101 clocks
# before its last three periods.
IDC = 9.85e-6
T_TONE = 168 * CLOCK
F_TONE = 3.3e6
T_END = T_TONE + 1.7e-6
DC_CLOCKS = 32


class AgreementError(Exception):
    pass


def transistor(work):
    spice.run("agreement.sp", work, replace={
        "$IDC": repr(IDC), "$TTONE": repr(T_TONE), "$FTONE": repr(F_TONE), "$TEND": repr(T_END)})
    return work / "trace.txt"


def model(work):
    work.mkdir(parents=True, exist_ok=True)
    parameters, trace = work / "params.txt", work / "trace.txt"
    commands = [
        ["model/params.py", str(parameters), "--quiet"],
        ["model/run.py", "agreement", "--params", str(parameters), "--idc", repr(IDC), "--t-tone", repr(T_TONE),
         "--f-tone", repr(F_TONE), "--t-end", repr(T_END), "--trace", str(trace)],
    ]
    for command in commands:
        name = Path(command[0]).stem
        with open(work / f"{name}.log", "w") as log:
            done = subprocess.run([sys.executable, *command], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise AgreementError(f"{command[0]} failed ({done.returncode}), see {work / f'{name}.log'}")
    return trace


def measure(trace):
    time, v2 = attenuation.read_trace(trace)
    return attenuation.measure(time, v2, IDC, T_TONE, F_TONE, T_END, DC_CLOCKS, CLOCK)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder, by default agreement under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        work = Path(args.work or Path(os.environ["SIGNOFF_DIR"]) / "agreement")
    except KeyError:
        print("agreement: give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        dc, _, transistor_db = measure(transistor(work / "transistor"))
        print(f"transistor_dc_kohm = {dc / 1e3:.6g}")
        print(f"transistor_db = {transistor_db:.4f}", flush=True)

        dc, _, model_db = measure(model(work / "model"))
        print(f"model_dc_kohm = {dc / 1e3:.6g}")
        print(f"model_db = {model_db:.4f}")
    except (spice.SpiceError, attenuation.TraceError, AgreementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"error_db = {abs(model_db - transistor_db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
