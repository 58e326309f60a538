"""Input switch, test termination and tester injector of the model at the corner in force."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import SpiceError, run  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="file of NAME VALUE lines")
    parser.add_argument("--work", default="build/model/switches")
    args = parser.parse_args(argv)

    try:
        figures = run("switches.sp", args.work)
        values = {name: figures[name] for name in ("ron", "kinj", "rtest")}
    except (SpiceError, KeyError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        if not value > 0:
            print(f"switches: {name} = {value:g} is not positive", file=sys.stderr)
            return 2
    Path(args.out).write_text("".join(f"{name} {value:.6g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
