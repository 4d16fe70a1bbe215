"""The kit's KLayout DRC and LVS on one drawn block.

python3 layout/check.py BLOCK
  DRC: run_drc.py on build/layout/BLOCK.gds, one thread, density left to the chip
  LVS: run_lvs.py --run_mode=deep against a CDL copy of ip/BLOCK.sp (build/layout/BLOCK.cdl)
Reports go to build/layout/BLOCK_drc/ and build/layout/BLOCK_lvs/. Prints the DRC error count
and the LVS result; exits 1 on a DRC error or an LVS mismatch, 2 when a tool, a file or a
report is missing or cannot be read.
"""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DRC_SCRIPT = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
LVS_SCRIPT = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
TIMEOUT = 1800


class CheckError(Exception):
    """A check that could not run or whose report could not be read."""


def python():
    """The kit's Python with the klayout module ($PYTHON_EXE)."""
    path = os.environ.get("PYTHON_EXE", "")
    if not path or not Path(path).exists():
        raise CheckError("PYTHON_EXE is not set to a Python with the klayout module")
    return path


def run(command, log):
    """Run one tool, its output into log; a time-out or a missing tool is an error."""
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT, cwd=ROOT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"{command[1]}: {error}") from error
    return result.returncode


# X-called kit devices and the CDL element letter that the kit's LVS reader takes for each
ELEMENT = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M",
           "npn13G2": "Q", "rppd": "R", "rhigh": "R", "rsil": "R", "cap_cmim": "C"}


def cdl_copy(block):
    """Write build/layout/BLOCK.cdl from ip/BLOCK.sp for the kit's LVS reader.

    Kit devices called as subcircuits (X) become CDL elements (M, Q, R, C) with the same
    nets and sizes; continuation lines are joined and comments dropped; selft is dropped
    from npn13G2 (a simulation switch that the layout has no counterpart for) and its one
    emitter size is written out; wire loads
    (cw_*, rw_*) are left out, as they are no drawn devices. Any other line stops the check."""
    source = ROOT / "ip" / f"{block}.sp"
    if not source.exists():
        raise CheckError(f"no schematic {source}")
    lines = []
    for raw in source.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())
    kept, dropped = [], []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith((".subckt", ".ends")):
            kept.append(line)
            continue
        if name.startswith(("cw_", "rw_")):
            dropped.append(words[0])
            continue
        models = [word for word in words[1:] if word in ELEMENT]
        if not name.startswith("x") or len(models) != 1:
            raise CheckError(f"{source}: cannot copy line: {line}")
        model = models[0]
        parameters = [word for word in words[words.index(model) + 1:]
                      if not word.lower().startswith("selft=")]
        nets = words[1:words.index(model)]
        if model == "npn13G2" and not any(word.lower().startswith(("we=", "le="))
                                          for word in parameters):
            # npn13G2 comes in one emitter, 0.07 x 0.9 um, which the deck measures;
            # the model itself scales with Nx alone
            parameters += ["we=0.07u", "le=0.9u"]
        kept.append(" ".join([ELEMENT[model] + words[0], *nets, model, *parameters]))
    if not any(line.lower().startswith(".subckt") for line in kept):
        raise CheckError(f"{source}: no .subckt line")
    output = BUILD / f"{block}.cdl"
    header = [f"* CDL copy of ip/{block}.sp for the kit's LVS, written by layout/check.py"]
    if dropped:
        header.append("* wire loads left out: " + " ".join(dropped))
    output.write_text("\n".join(header + kept) + "\n")
    return output


def drc(block, gds):
    """The kit's DRC; returns the error count and the rules that failed."""
    folder = BUILD / f"{block}_drc"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    code = run([python(), str(DRC_SCRIPT), f"--path={gds}", f"--topcell={block}",
                f"--run_dir={folder}", "--mp=1", "--density_thr=1", "--no_density",
                "--run_mode=deep"], folder / "run_drc.log")
    reports = sorted(folder.glob("*_full.lyrdb")) or sorted(folder.glob("*.lyrdb"))
    if not reports:
        raise CheckError(f"DRC wrote no report (exit {code}); see {folder}/run_drc.log")
    counts = {}
    for report in reports:
        try:
            tree = ElementTree.parse(report)
        except ElementTree.ParseError as error:
            raise CheckError(f"{report}: {error}") from error
        items = tree.getroot().find("items")
        if items is None:
            raise CheckError(f"{report}: no items section")
        for item in items.findall("item"):
            category = item.findtext("category", "").strip("'")
            counts[category] = counts.get(category, 0) + 1
    errors = sum(counts.values())
    # run_drc.py exits 1 on violations and 0 when clean; anything else is a broken run
    if (code, errors > 0) not in ((0, False), (1, True)):
        raise CheckError(f"DRC exit {code} with {errors} errors in its report; "
                         f"see {folder}/run_drc.log")
    return errors, counts, code


def lvs(block, gds):
    """The kit's LVS in deep mode; returns True on a match."""
    folder = BUILD / f"{block}_lvs"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = cdl_copy(block)
    code = run([python(), str(LVS_SCRIPT), f"--layout={gds}", f"--netlist={netlist}",
                f"--topcell={block}", f"--run_dir={folder}", "--run_mode=deep"],
               folder / "run_lvs.log")
    logs = [path for path in folder.rglob("*.log") if path.name != "run_lvs.log"]
    text = "".join(path.read_text(errors="replace") for path in logs + [folder / "run_lvs.log"])
    if "Congratulations! Netlists match." in text:
        return True, code
    if "Netlists don't match" in text:
        return False, code
    raise CheckError(f"LVS gave no verdict (exit {code}); see {folder}")


def main(arguments):
    if len(arguments) != 1 or not re.fullmatch(r"[A-Za-z0-9_]+", arguments[0]):
        print("usage: python3 layout/check.py BLOCK", file=sys.stderr)
        return 2
    block = arguments[0]
    gds = BUILD / f"{block}.gds"
    try:
        if shutil.which("klayout") is None:
            raise CheckError("klayout is not on PATH")
        python()
        for path in (gds, DRC_SCRIPT, LVS_SCRIPT):
            if not path.exists():
                raise CheckError(f"missing {path}")
        errors, counts, _ = drc(block, gds)
        print(f"drc_errors = {errors}")
        for rule, count in sorted(counts.items()):
            print(f"  {rule}: {count}")
        match, _ = lvs(block, gds)
        print(f"lvs_match = {1 if match else 0}")
    except CheckError as error:
        print(f"check failed: {error}", file=sys.stderr)
        return 2
    verdict = errors == 0 and match
    print(f"{block}: {'DRC clean, LVS match' if verdict else 'FAIL'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
