import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+?)([fpnum]?)$")

# Couplings below this are moved to ground on both nets. Hundreds of sub-femtofarad couplings
# between the blocks' nets held ngspice's time step down at every bit edge and doubled the
# transients, while each net keeps its total capacitance (design notes, Extraction).
COUPLING_FLOOR = 1e-15
GROUND = "vss"


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parameters(text):
    found = {}
    for word in text.split():
        key, _, number = word.partition("=")
        found[key.lower()] = number
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in found:
            raise ValueError(f"a transistor has no {key}: {text}")
    return found


def schematic_names(path):
    """Name of each transistor of a flat schematic by (model, gate, channel nodes, l, total w); a
    key that two devices share names neither."""
    found = defaultdict(list)
    for line in Path(path).read_text().splitlines():
        match = MOS.match(line)
        if not match:
            continue
        name, drain, gate, source, _, model, rest = match.groups()
        words = dict(word.partition("=")[::2] for word in rest.split(";")[0].split())
        key = (model.lower(), gate, frozenset((drain, source)), round(value(words["l"]), 12),
               round(value(words["w"]), 12))
        found[key].append(name)
    return {key: names[0] for key, names in found.items() if len(names) == 1}


def merge(lines, names=None):
    """One multi-finger device for every group of fingers that share model, gate, bulk, channel nodes, w and l."""
    groups = defaultdict(list)
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        found = parameters(rest)
        key = (model.lower(), gate, bulk, frozenset((drain, source)), found["w"], found["l"])
        groups[key].append((drain, source, found))
        if len(groups[key]) == 1:
            kept.append(key)

    merged = []
    for index, item in enumerate(kept):
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk, _, width, length = item
        fingers = groups[item]
        drain, source = fingers[0][0], fingers[0][1]

        # Junctions are summed on each node, whichever way round a finger was drawn
        area = defaultdict(float)
        perimeter = defaultdict(float)
        for finger_drain, finger_source, found in fingers:
            area[finger_drain] += value(found["ad"])
            perimeter[finger_drain] += value(found["pd"])
            area[finger_source] += value(found["as"])
            perimeter[finger_source] += value(found["ps"])
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        total = value(width) * len(fingers)
        key = (model, gate, frozenset((drain, source)), round(value(length), 12), round(total, 12))
        name = (names or {}).get(key, f"XM{index}")
        extra = " ".join(f"{key}={number}" for key, number in fingers[0][2].items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={len(fingers)} "
                      f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} as={area[source]:.6g} ps={perimeter[source]:.6g}"
                      + (f" {extra}" if extra else ""))
    return merged


def ground_small_couplings(lines):
    """Every capacitor to ground and every coupling below COUPLING_FLOOR summed into one capacitor
    from each net to ground; larger couplings kept as they are."""
    ground = defaultdict(float)
    kept = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            kept.append(line)
            continue
        if len(words) != 4:
            raise ValueError(f"cannot read the capacitor {line!r}")
        first, second, farads = words[1], words[2], value(words[3])
        if GROUND in (first, second):
            ground[second if first == GROUND else first] += farads
        elif farads < COUPLING_FLOOR:
            ground[first] += farads
            ground[second] += farads
        else:
            kept.append(line)
    end = next(index for index in range(len(kept) - 1, -1, -1) if kept[index].lower().startswith(".ends"))
    grounded = [f"Cground{index} {net} {GROUND} {farads:.6g}"
                for index, (net, farads) in enumerate(sorted(ground.items())) if net != GROUND]
    return kept[:end] + grounded + kept[end:]


def main(source, schematic, target):
    lines = Path(source).read_text().splitlines()
    if not any(MOS.match(line) for line in lines):
        sys.exit(f"error: {source} holds no sg13_lv transistor")
    merged = ground_small_couplings(merge(lines, schematic_names(schematic)))
    Path(target).write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    named = sum(1 for line in merged if MOS.match(line) and not re.match(r"XM\d+ ", line))
    couplings = sum(1 for line in merged if line[:1] in "Cc" and GROUND not in line.split()[1:3])
    print(f"{target}: {before} transistor fingers merged into {after} devices, {named} named as in the schematic, "
          f"{couplings} couplings of {COUPLING_FLOOR * 1e15:g} fF or more kept")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED")
    main(*sys.argv[1:])
