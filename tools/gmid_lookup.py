#!/usr/bin/env python3
"""Look up current density and VGS at a gm/ID target in the tables from tools/gmid.py."""
import argparse
import csv
import os
import sys


def load(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[1] != ["vgs", "id", "gm", "gds", "vth", "cgg"]:
        raise ValueError(f"not a gm/ID table: {path}")
    header_width = float(rows[0][1].split("=")[1])
    table = []
    for row in rows[2:]:
        vgs, current, gm, gds, vth, cgg = (float(x) for x in row)
        if current <= 0:
            continue
        table.append({"vgs": vgs, "id_per_um": current / header_width, "gm_id": gm / current,
                      "gm_gds": gm / gds if gds > 0 else float("inf"), "vth": vth,
                      "cgg_per_um": cgg / header_width})
    if not table:
        raise ValueError(f"empty table: {path}")
    return table


def at_gm_id(table, target):
    """Interpolate the strong-inversion side of the table to the gm/ID target (1/V)."""
    peak = max(range(len(table)), key=lambda index: table[index]["gm_id"])
    above = table[peak:]
    for lower, upper in zip(above, above[1:]):
        if lower["gm_id"] >= target >= upper["gm_id"]:
            span = lower["gm_id"] - upper["gm_id"]
            share = 0.0 if span == 0 else (lower["gm_id"] - target) / span
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
    raise ValueError(f"gm/ID {target} is outside the table")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--current", type=float, help="drain current in A, to give the width")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    path = os.path.join(args.tables, f"{args.device}_L{args.length:g}_{args.corner}.csv")
    point = at_gm_id(load(path), args.gm_id)
    print(f"vgs = {point['vgs']:.3f} V, id/W = {point['id_per_um']:.3e} A/um, "
          f"gm/gds = {point['gm_gds']:.1f}, cgg/W = {point['cgg_per_um']:.3e} F/um")
    if args.current:
        print(f"W = {args.current / point['id_per_um']:.2f} um for {args.current:.3e} A")
    return 0


if __name__ == "__main__":
    sys.exit(main())
