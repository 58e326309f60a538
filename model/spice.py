"""Runs one of the model's block decks through ngspice at the corner in force."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    pass


def corner_files():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set, so no corner is in force") from None


def run(deck, workdir, name=None, replace=None, tolerate=()):
    """Runs deck (a body under model/decks) and returns what it printed as name = number.

    tolerate holds patterns of log lines that are not failures for this deck.
    """
    header, netlist = corner_files()
    body = (ROOT / "model" / "decks" / deck).read_text()
    body = body.replace("$ROOT", str(ROOT))
    for key, value in (replace or {}).items():
        body = body.replace(key, value)

    title, _, rest = body.partition("\n")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or Path(deck).stem
    path = workdir / f"{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")

    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix|no convergence",
                           line, re.IGNORECASE)
              and not any(re.search(pattern, line) for pattern in tolerate)]
    if result.returncode != 0 or failed:
        raise SpiceError(f"{name}: ngspice failed ({result.returncode}): "
                         + (failed[0] if failed else "see its log"))

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


if __name__ == "__main__":
    for key, value in run(sys.argv[1], sys.argv[2]).items():
        print(f"{key} = {value:.6g}")
