import argparse
import sys
from collections import defaultdict
from itertools import combinations
from pathlib import Path

from merge_fingers import value

# Extracted names of each block's matched nets, p first, and of the nets that both halves share
BLOCKS = {
    "bouts_ota": {
        "pairs": {
            "in": ("inp", "inn"),
            "gate": ("xopamp_gatep", "xopamp_gaten"),
            "out": ("outp", "outn"),
            "miller": ("xopamp_millerp", "xopamp_millern"),
            "sense": ("sensp", "sensn"),
            "sense_switch": ("xcmfb_sensrp", "xcmfb_sensrn"),
        },
        "shared": (),
    },
    "bouts_driver": {
        "pairs": {
            "out": ("dp", "dn"),
            "gate": ("cp", "cn"),
            "stack": ("gmp", "gmn"),
            "header": ("hp", "hn"),
            "footer": ("fp", "fn"),
            "in": ("bs", "bsb"),
        },
        "shared": ("vdd", "vss", "pd", "pdb"),
    },
}
FEMTO = 1e-15


def read_capacitors(path):
    """Every capacitor of a SPICE netlist as {frozenset of its two nets: farads}."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    found = defaultdict(float)
    for number, line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4 or words[1] == words[2]:
            raise ValueError(f"{path}:{number}: cannot read the capacitor {line!r}")
        try:
            farads = value(words[3])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if farads < 0:
            raise ValueError(f"{path}:{number}: negative capacitance {line!r}")
        found[frozenset(words[1:3])] += farads
    if not found:
        raise ValueError(f"{path} holds no capacitor")
    return found


def totals(capacitors):
    """Capacitance of each net with every other net held at AC ground."""
    found = defaultdict(float)
    for nets, farads in capacitors.items():
        for net in nets:
            found[net] += farads
    return found


def difference(p, n):
    mean = (p + n) / 2
    return 0.0 if mean == 0 else 100 * (p - n) / mean


def rows(capacitors, block, pairs):
    """Total of each matched net, then each coupling between two pairs against its mirror image, then
    each coupling of a matched net to a shared net against its partner's."""
    named = BLOCKS[block]["pairs"]
    total = totals(capacitors)
    missing = [net for pair in pairs for net in named[pair] if net not in total]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    result = []
    for pair in pairs:
        p, n = named[pair]
        result.append((p, n, total[p], total[n]))
    couplings = [(((a_p, b_p), (a_n, b_n)), ((a_p, b_n), (a_n, b_p)))
                 for (a_p, a_n), (b_p, b_n) in combinations([named[pair] for pair in pairs], 2)]
    for pair in pairs:
        p, n = named[pair]
        couplings += [(((p, net), (n, net)),) for net in BLOCKS[block]["shared"]]
    for group in couplings:
        for p, n in group:
            p_farads = capacitors.get(frozenset(p), 0.0)
            n_farads = capacitors.get(frozenset(n), 0.0)
            if p_farads or n_farads:
                result.append((" to ".join(p), " to ".join(n), p_farads, n_farads))
    return result


def main(arguments):
    parser = argparse.ArgumentParser(prog="matched_caps.py",
                                     description="Matched nets of a block's extraction, in fF")
    parser.add_argument("--block", choices=BLOCKS, default="bouts_ota")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="*", metavar="pair")
    options = parser.parse_args(arguments)
    known = BLOCKS[options.block]["pairs"]
    if any(pair not in known for pair in options.pairs):
        parser.error(f"the pairs of {options.block} are {', '.join(known)}")
    path = options.netlist
    pairs = options.pairs or list(known)
    try:
        table = rows(read_capacitors(path), options.block, pairs)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")

    print(f"Matched nets of {path} in fF, against the mean of each pair (couplings of 0 fF on both sides left out)")
    width = max(len(name) for row in table for name in row[:2])
    print(f"{'p net':<{width}}  {'n net':<{width}}  {'p':>9}  {'n':>9}  {'diff %':>8}")
    for p, n, p_farads, n_farads in table:
        print(f"{p:<{width}}  {n:<{width}}  {p_farads / FEMTO:9.3f}  {n_farads / FEMTO:9.3f}  "
              f"{difference(p_farads, n_farads):+8.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
