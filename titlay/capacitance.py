"""Extracted capacitance of each mirrored pair of nets of a cell, side by side."""

import argparse
import os
import re
import subprocess
import sys

from titlay import groups, kits, reference
from titlay.description import DescriptionError

# largest difference of a pair, against the larger of the two
TOLERANCE = 0.05

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CapacitanceError(ValueError):
    """The check can't run on this input."""


def mirrored_nets(block):
    """(A net, B net) of every pin of every side-A device and its side-B partner.

    A net that is also on a pin of both sides (the diode of a mirror, whose
    drain is the gate of both devices) has no mirror image, so its pair is
    left out.
    """
    pairs = []
    shared = set()
    for group in block.matches:
        sides = group.sides()
        if sides is None:
            continue
        for a, b in zip(*sides):
            for pin in ("d", "g", "s"):
                pair = (block.devices[a].nets[pin], block.devices[b].nets[pin])
                if pair[0] == pair[1]:
                    shared.add(pair[0])
                elif pair not in pairs:
                    pairs.append(pair)
    return [pair for pair in pairs if not shared & set(pair)]


def net_totals(path):
    """{net: farads} over every capacitor of an extracted netlist, with NET__* pieces summed into NET."""
    if not os.path.isfile(path):
        raise CapacitanceError(f"extracted netlist {path} is missing")
    totals = {}
    found = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not fields[0][0] in "cC":
                continue
            if len(fields) < 4 or not NUMBER.match(fields[3]):
                raise CapacitanceError(f"{path}:{number}: capacitor line not understood: {line.strip()}")
            found = True
            for node in fields[1:3]:
                net = node.split("__")[0]
                totals[net] = totals.get(net, 0.0) + float(fields[3])
    if not found:
        raise CapacitanceError(f"{path} holds no capacitor")
    return totals


def compare(totals, pairs, tolerance=TOLERANCE):
    """Rows (A net, B net, C of A, C of B, difference) and the misses, a missing net being one."""
    rows = []
    misses = []
    for a, b in pairs:
        absent = [net for net in (a, b) if net not in totals]
        if absent:
            misses.append(f"net {absent[0]} has no capacitance in the extracted netlist")
            continue
        larger = max(totals[a], totals[b])
        difference = abs(totals[a] - totals[b]) / larger if larger else 0.0
        rows.append((a, b, totals[a], totals[b], difference))
        if difference > tolerance:
            misses.append(f"{a} and {b} differ by {100 * difference:.1f} %, over {100 * tolerance:g} %")
    return rows, misses


def worst(rows):
    """The row of the largest difference, the first on a tie."""
    return max(rows, key=lambda row: row[4]) if rows else None


def extract(config, cells):
    """Run signoff's extraction of the cells; returns {cell: netlist path}.

    Each cell's earlier netlist is removed first, so a run that writes none
    can't be judged on a stale one.
    """
    netlists = {cell: os.path.join("build", "extracted", f"{cell}.spice") for cell in cells}
    for path in netlists.values():
        if os.path.exists(path):
            os.remove(path)
    try:
        result = subprocess.run(["signoff", "extract", config, *cells], capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError:
        raise CapacitanceError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CapacitanceError(f"signoff extract {config} ran out of time") from None
    if result.returncode:
        raise CapacitanceError(f"signoff extract {config} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return netlists


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--config", required=True, help="the signoff configuration that lists the cells")
    parser.add_argument("--block", help="a block's description script, whose group cells are judged")
    parser.add_argument("--sizes", help="the sizes file of the block's description")
    parser.add_argument("--patterns", action="store_true", help="judge the reference set's pattern cells")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if bool(args.block) != bool(args.sizes) or bool(args.block) == args.patterns:
        parser.error("give --block with --sizes, or --patterns")

    try:
        kit = kits.load(args.kit)
        whole = reference.patterns(kit)[0] if args.patterns else groups.load(args.block, args.sizes, kit)[0]
        described = groups.cells(whole)
        unknown = [cell for cell in args.cells if cell not in described]
        if unknown:
            raise CapacitanceError(f"{unknown[0]} is no group cell of {args.block or 'the patterns'}")
        netlists = extract(args.config, args.cells)
        status = 0
        for cell in args.cells:
            pairs = mirrored_nets(described[cell])
            if not pairs:
                print(f"{cell}: no mirrored nets")
                continue
            rows, misses = compare(net_totals(netlists[cell]), pairs)
            for a, b, ca, cb, difference in rows:
                print(f"{cell}: {a} {ca * 1e15:.2f} fF, {b} {cb * 1e15:.2f} fF, {100 * difference:.1f} %")
            for miss in misses:
                print(f"{cell}: miss: {miss}")
            if misses:
                status = 1
        return status
    except (CapacitanceError, DescriptionError, kits.KitError) as error:
        print(f"titlay.capacitance: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
