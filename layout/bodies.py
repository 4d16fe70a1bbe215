"""Fold the floating resistor bodies of an extracted block onto their resistors' ends.

python3 layout/bodies.py BLOCK
reads build/extracted/BLOCK.spice (from `signoff extract signoff/drawn.toml BLOCK`) and
writes build/extracted/BLOCK.bodies.spice, the netlist that the monitor's configuration
simulates for BLOCK (its cell's `extracted` key).

Magic extracts the poly body of each rhigh unit as a conductor of its own, joined to no
device: a floating net, tied to ground by a 1e15 Ohm Rfloat, with its capacitance to the
substrate and its coupling to the neighbouring bodies and to its own two heads. In
rail_div that is 349 nets and 1,743 coupling capacitors, 82% of the block's capacitance,
and it made each whole-monitor run take 70% longer. The body is the resistor itself, and
the kit's r3_cmc model already carries its capacitance to the substrate, so here each body
is taken as what it is: a distributed part of its unit. Every capacitance of a body goes to
ground at the unit's two ends, half at each; a capacitance between two bodies is shared
half and half between them. The total capacitance stays as Magic found it, the string's
nodes carry the bodies' load (counted twice with the model's own, which overstates the
string's lag), and the floating nets and their Rfloat go.

A body couples to both heads of its own unit, and may couple to both ends of a neighbour
through the wires that pass it (349 of 349 bodies in rail_div couple to both ends of at
least one unit, 20 to more than one); each body takes the one unit left to it, until every
body has its own (match_units). Exits 1 when the file cannot be read
or a floating net has no such unit, or when the capacitance written differs from the
capacitance read.
"""

import collections
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extracted  # noqa: E402

FLOAT = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+1e15\s*$", re.IGNORECASE)
CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
RESISTOR = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+(rhigh|rppd|rsil)\b", re.IGNORECASE)


class BodyError(Exception):
    """A netlist that this script cannot fold."""


def match_units(bodies, ends, coupling, ground):
    """Each body's resistor. A body couples to both of its own unit's ends (the ground net
    counts as coupled, since every body couples to it), and sometimes to both ends of a
    neighbour through the wires that pass it: a body with one such resistor takes it, that
    resistor leaves every other body's list, and so on until each body has its own."""
    if len(bodies) != len(ends):
        raise BodyError(f"{len(bodies)} floating nets against {len(ends)} resistors")
    left = {body: {pair for pair in ends if all(end == ground or end in coupling[body] for end in pair)}
            for body in bodies}
    unit = {}
    while left:
        sure = [body for body, pairs in left.items() if len(pairs) == 1]
        if not sure:
            body = sorted(left)[0]
            raise BodyError(f"floating net {body} couples to both ends of "
                            f"{len(left[body])} resistors left, not one")
        for body in sure:
            (pair,) = left.pop(body)
            unit[body] = pair
            for pairs in left.values():
                pairs.discard(pair)
    return unit


def fold(lines, ground="VSS"):
    """The lines with every floating body folded onto its resistor's ends; and the total
    capacitance before and after, in F."""
    floating = {m.group(1) for m in map(FLOAT.match, lines) if m}
    ends = [m.group(1, 2) for m in map(RESISTOR.match, lines) if m]
    coupling = collections.defaultdict(lambda: collections.defaultdict(float))
    before = 0.0
    kept, body_caps = [], []
    for line in lines:
        match = CAP.match(line)
        if FLOAT.match(line):
            continue
        if not match:
            kept.append(line)
            continue
        value = float(match.group(4))
        before += value
        a, b = match.group(2), match.group(3)
        if a in floating or b in floating:
            body_caps.append((a, b, value))
            for x, y in ((a, b), (b, a)):
                if x in floating:
                    coupling[x][y] += value
        else:
            kept.append(line)
    unit = match_units(sorted(floating), ends, coupling, ground)
    # each body's share: all of a cap to a real net, half of a cap to another body
    load = collections.defaultdict(float)
    for a, b, value in body_caps:
        bodies = [x for x in (a, b) if x in floating]
        for body in bodies:
            for end in unit[body]:
                load[end] += value / len(bodies) / 2
    after = sum(float(CAP.match(line).group(4)) for line in kept if CAP.match(line)) + sum(load.values())
    if abs(after - before) > 1e-6 * before:
        raise BodyError(f"capacitance {after:.6g} F written against {before:.6g} F read")
    ends_at = kept.index(next(line for line in kept if line.lower().startswith(".ends")))
    added = [f"Cbody{index} {net} {ground} {value:.5g}" for index, (net, value) in enumerate(sorted(load.items()))]
    return kept[:ends_at] + added + kept[ends_at:], len(floating), before, after


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 layout/bodies.py BLOCK", file=sys.stderr)
        return 2
    block = arguments[0]
    lines = extracted.read_netlist(block, "bodies.py")
    if lines is None:
        return 1
    try:
        output, count, before, after = fold(lines)
    except BodyError as error:
        print(f"bodies.py: {block}.spice: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"bodies.py: no floating resistor body in {block}.spice", file=sys.stderr)
        return 1
    target = extracted.write_netlist(
        block, "bodies", f"with its {count} floating resistor bodies folded onto their units' ends, "
        "written by layout/bodies.py", output)
    print(f"{target}: {count} bodies folded, {1e15 * after:.1f} fF of {1e15 * before:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
