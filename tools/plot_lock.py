#!/usr/bin/env python3
"""Plot u against time from the closed-loop run at typical."""
import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    paths = sorted(glob.glob(os.path.join(args.run_folder, "closed_side*.txt")))
    if not paths:
        raise SystemExit(f"no closed_side*.txt in {args.run_folder}")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for path in paths:
        trace = measure.read_trace(path, ["u"])
        side = "lower" if "side-1" in path else "upper"
        axis.plot(1e3 * (trace["time"] - 10e-6), trace["u"], linewidth=0.6, label=f"{side} start")
    axis.set_xlabel("time after supply ramp (ms)")
    axis.set_ylabel("u (V)")
    axis.set_title("drawtune lock at tt, schematic, 50 mV start harmonic")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
