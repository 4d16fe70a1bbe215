"""Give every npn13G2 of an extracted block selft=0, as in the schematic.

python3 layout/extracted.py BLOCK
reads build/extracted/BLOCK.spice (from `signoff extract signoff/drawn.toml BLOCK`) and
writes build/extracted/BLOCK.selft0.spice. The schematic sets selft=0 because the kit's
self-heating node stalls the operating point at 1 uA, where a unit heats by microkelvin.
Exits 1 when the file cannot be read, holds no npn13G2 or has a line it cannot place.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "extracted"
NPN = re.compile(r"^\s*x\S*\s.*\bnpn13g2\b", re.IGNORECASE)
SELFT = re.compile(r"\bselft\s*=\s*\S+", re.IGNORECASE)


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


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 layout/extracted.py BLOCK", file=sys.stderr)
        return 2
    block = arguments[0]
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
    count = 0
    output = []
    for line in lines:
        if NPN.match(line):
            words = line.split()
            model = [word for word in words if word.lower() == "npn13g2"]
            if len(model) != 1 or words.index(model[0]) != 5:
                print(f"extracted.py: npn13G2 line not of the form X c b e bn npn13G2: {line}",
                      file=sys.stderr)
                return 1
            line = with_selft(line)
            count += 1
        output.append(line)
    if count == 0:
        print(f"extracted.py: no npn13G2 in {source}", file=sys.stderr)
        return 1
    target = FOLDER / f"{block}.selft0.spice"
    target.write_text(f"* {block}: {source.name} with selft=0 on every npn13G2, "
                      "written by layout/extracted.py\n" + "\n".join(output) + "\n")
    print(f"{target}: selft=0 on {count} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
