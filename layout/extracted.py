"""Simulation netlists of extracted blocks, written beside Magic's.

python3 layout/extracted.py BLOCK
reads build/extracted/BLOCK.spice (from `signoff extract signoff/drawn.toml BLOCK`) and
writes build/extracted/BLOCK.selft0.spice, every npn13G2 with selft=0. The schematic sets
selft=0 because the kit's self-heating node stalls the operating point at 1 uA, where a unit
heats by microkelvin.

python3 layout/extracted.py --no-bodies BLOCK
writes build/extracted/BLOCK.nobody.spice without the resistor bodies. Magic extracts each
rhigh unit's poly body as a net of its own, on no device terminal, that the extraction marks
with an Rfloat line to 0; the kit's r3_cmc model already carries the body's capacitance (cax,
cpx), so those nets count it twice. The body nets go with every capacitor on them; every
capacitor between two other nets, and to the substrate (VSS, which ties it), stays. A floating net that is
on a device terminal or a port is tied to a real net and stays.

Exits 1 when the file cannot be read, has a line it cannot place, or holds nothing to change.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "extracted"
NPN = re.compile(r"^\s*x\S*\s.*\bnpn13g2\b", re.IGNORECASE)
SELFT = re.compile(r"\bselft\s*=\s*\S+", re.IGNORECASE)
# R name net 0 value: the extraction's mark on a net that no device touches
FLOAT_MARK = re.compile(r"^rfloat\S*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class Unplaced(Exception):
    """A netlist line or netlist that the script cannot read with confidence."""


def join_lines(text):
    """Logical SPICE lines: continuation lines (+) joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_selft(line):
    """The instance line with selft=0, replacing any selft it had."""
    if SELFT.search(line):
        return SELFT.sub("selft=0", line)
    return line.rstrip() + " selft=0"


def selft0(lines):
    """Lines with selft=0 on every npn13G2 instance, and how many there were."""
    count = 0
    output = []
    for line in lines:
        if NPN.match(line):
            words = line.split()
            model = [word for word in words if word.lower() == "npn13g2"]
            if len(model) != 1 or words.index(model[0]) != 5:
                raise Unplaced(f"npn13G2 line not of the form X c b e bn npn13G2: {line}")
            line = with_selft(line)
            count += 1
        output.append(line)
    if count == 0:
        raise Unplaced("no npn13G2")
    return output, f"selft=0 on {count} npn13G2"


def farads(word):
    """A capacitor's value as Magic writes it (2.5e-15, 2.5f)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)f?", word.lower())
    if not match or match.group(2) not in SCALE:
        raise ValueError(word)
    return float(match.group(1)) * SCALE[match.group(2)]


def without_bodies(lines):
    """Lines without the floating body nets and their capacitors, and what was kept.

    Returns (lines, note) where note gives the body count and, in fF, the capacitance
    kept to VSS, kept between other nets, and dropped with the bodies.
    """
    ports, devices, marks, rhigh = set(), set(), {}, 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports.update(words[2:])
        elif head[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            if not terminals:
                raise Unplaced(f"instance with no terminals: {line}")
            devices.update(terminals)
            rhigh += words[len(terminals) + 1].lower() == "rhigh"
        elif FLOAT_MARK.match(words[0]):
            if len(words) != 4 or words[2] != "0":
                raise Unplaced(f"floating-net mark not of the form Rfloat net 0 value: {line}")
            marks[words[1]] = line
    bodies = {net for net in marks if net not in devices and net not in ports}
    if not bodies:
        raise Unplaced("no floating body nets")
    if len(bodies) > rhigh:
        raise Unplaced(f"{len(bodies)} floating nets but {rhigh} rhigh units: "
                       "not every floating net can be a body")
    output = []
    kept_vss = kept_between = dropped = 0.0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if not words or head.startswith("*") or head in (".subckt", ".ends") or head[0] == "x":
            output.append(line)
        elif head[0] == "c":
            try:
                if len(words) != 4:
                    raise ValueError(line)
                value = farads(words[3])
            except ValueError:
                raise Unplaced(f"capacitor not of the form C a b value: {line}") from None
            if words[1] in bodies or words[2] in bodies:
                dropped += value
                continue
            if {"VSS", "0"} & set(words[1:3]):
                kept_vss += value
            else:
                kept_between += value
            output.append(line)
        elif FLOAT_MARK.match(words[0]):
            if words[1] not in bodies:
                output.append(line)
        else:
            raise Unplaced(f"line neither instance, capacitor nor floating-net mark: {line}")
    note = (f"{len(bodies)} body nets of {rhigh} rhigh units removed; capacitance kept to VSS "
            f"{kept_vss * 1e15:.1f} fF, kept between nets {kept_between * 1e15:.1f} fF, "
            f"dropped with the bodies {dropped * 1e15:.1f} fF")
    return output, note


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--no-bodies":
        step, suffix, what = without_bodies, "nobody", "without the floating rhigh bodies"
    elif len(arguments) == 1:
        step, suffix, what = selft0, "selft0", "with selft=0 on every npn13G2"
    else:
        print("usage: python3 layout/extracted.py [--no-bodies] BLOCK", file=sys.stderr)
        return 2
    block = arguments[-1]
    source = FOLDER / f"{block}.spice"
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"extracted.py: cannot read {source}: {error}", file=sys.stderr)
        return 1
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"extracted.py: {source} has no .subckt line", file=sys.stderr)
        return 1
    try:
        output, note = step(lines)
    except Unplaced as error:
        print(f"extracted.py: {source}: {error}", file=sys.stderr)
        return 1
    target = FOLDER / f"{block}.{suffix}.spice"
    target.write_text(f"* {block}: {source.name} {what}, written by layout/extracted.py\n"
                      + "\n".join(output) + "\n")
    print(f"{target}: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
