"""Traces of the form that the loop benches write, for the tools' tests."""

import subprocess
import sys
from pathlib import Path

PERIOD = 7.8125e-9
VDD = 1.2


def write_trace(path, bits, release=20e-9, clocks_before=3):
    """Clock, pd and a retimed bit that changes 0.3 ns after each falling edge."""
    start = release - clocks_before * PERIOD
    rows = []
    total = clocks_before + len(bits) + 1
    current = 0
    for cycle in range(total):
        base = start + cycle * PERIOD
        # rising edge at base + T/4, falling at base + 3T/4
        for offset, clk in ((0.0, 0.0), (0.24, 0.0), (0.26, VDD), (0.74, VDD), (0.76, 0.0)):
            instant = base + offset * PERIOD
            pd = VDD if instant < release else 0.0
            rows.append((instant, clk, pd))
    # bits[k-1] is valid at the k-th rising edge after release
    edges = [start + (cycle + 0.25) * PERIOD for cycle in range(total)]
    after = [edge for edge in edges if edge > release]
    changes = [(edge - 0.5 * PERIOD + 0.3e-9, bit) for edge, bit in zip(after, bits)]

    lines = ["time clk pd bs"]
    change_index = 0
    for instant, clk, pd in rows:
        while change_index < len(changes) and changes[change_index][0] <= instant:
            current = changes[change_index][1]
            change_index += 1
        lines.append(f"{instant:.6e} {clk:.4f} {pd:.4f} {current * VDD:.4f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_tool(name, *args):
    """Run tools/NAME.py as a command, the way the benches' post lines do."""
    tool = Path(__file__).resolve().parents[1] / "tools" / f"{name}.py"
    return subprocess.run([sys.executable, str(tool), *map(str, args)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}
