"""Write doc/datasheet.md and its plots from recorded results; it simulates nothing.

python3 doc/datasheet.py [--run build/signoff/tinyrailwatch] [--sweeps build/model/sweeps]
reads what `signoff run signoff/tinyrailwatch.toml` left in its run folder (spec/values.csv,
the benches' curves and waveforms, report.json), the model's records of make model-sweeps,
and the layout pictures in doc/. The run must have been made on the sources of the checkout's
HEAD: every tracked input that report.json lists must hash as that commit's file does.
Exits 1 when a result is missing, garbled or from other sources.
"""

import argparse
import csv
import hashlib
import json
import math
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings_doc import make_variable  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "tinyrailwatch.toml"
CORNERS = ("tt", "slow", "fast")
DPI = 80
SIZE = (6.4, 3.4)


class DatasheetError(Exception):
    """A recorded result is missing, garbled or was made on other sources."""


# recorded results

def git(*arguments, binary=False):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode().strip()


def run_commit(run):
    """HEAD's short hash, once every tracked input of the run hashes as HEAD's file does."""
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}: run make check (or signoff run) first")
    inputs = json.loads(report.read_text()).get("inputs")
    if not inputs:
        raise DatasheetError(f"{report} lists no inputs")
    tracked = set(git("ls-files").splitlines())
    differ = [path for path, digest in inputs.items() if path in tracked and
              hashlib.sha256(git("show", f"HEAD:{path}", binary=True)).hexdigest() != digest]
    if differ:
        raise DatasheetError(f"the run in {run} was made on other sources than HEAD: "
                             f"{', '.join(sorted(differ))}")
    return git("rev-parse", "--short", "HEAD")


def read_values(run):
    """Rows of spec/values.csv as {row: [(where, value)]}; every value must be a number."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames[:3] != ["row", "where", "value"]:
            raise DatasheetError(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {record['row']} {record['where']} is not a number") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_columns(path, names):
    """Named columns of an ngspice wrdata file (wr_vecnames, wr_singlescale)."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing or len(lines) < 3:
        raise DatasheetError(f"{path}: lacks {', '.join(missing) or 'samples'}")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise DatasheetError(f"{path}: a sample line is not numeric") from None
    return [[row[header.index(name)] for row in rows] for name in names]


def read_sweeps(folder):
    """The model's records per corner: rows of CORNER.csv as dicts."""
    sweeps = {}
    for corner in CORNERS:
        path = folder / f"{corner}.csv"
        if not path.is_file():
            raise DatasheetError(f"no {path}: run make model-sweeps first")
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        rows = list(csv.DictReader(lines))
        if not rows or "vfall_v" not in rows[0] or "temp_c" not in rows[0]:
            raise DatasheetError(f"{path}: no vfall_v and temp_c columns")
        sweeps[corner] = rows
    return sweeps


def spec_rows():
    """Every [[spec]] row of the configuration and its locked include, in order."""
    config = tomllib.loads(CONFIG.read_text())
    rows = []
    include = config.get("include")
    if include:
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return rows + config.get("spec", [])


def extracted_benches(run):
    """Benches whose decks held extracted leaves (Magic's netlist in their cells)."""
    benches = set()
    for cells in (run / "spec").glob("*/*/cells.spice"):
        if "extracted by Magic" in cells.read_text():
            benches.add(cells.parent.parent.name)
    return benches


# the table

def where_fields(where):
    corner, *rest = where.split()
    return corner, dict(item.split("=", 1) for item in rest if "=" in item)


def typical(entries):
    """The value at tt, 27 C and the 500 us ramp where the row has those, else at tt."""
    at_tt = [(fields, value) for where, value in entries
             for corner, fields in [where_fields(where)] if corner == "tt" and "sample" not in where]
    for fields, value in at_tt:
        if fields.get("temp", "27") in ("27", "27.0") and fields.get("tramp", "0.0005") == "0.0005" \
                and fields.get("vdd", "3.3") in ("3.3",):
            return value
    return at_tt[0][1] if at_tt else None


def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def status(row, entries):
    if not entries:
        return "not measured"
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    met = all(low <= value <= high for _, value in entries)
    word = "met" if met else "missed"
    return word + (" (stretch)" if row.get("stretch") else "")


def source(row, extracted):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against extracted" if row["figure"].endswith("_err_mv") else "model"
    return "extracted leaves" if bench in extracted else "schematic"


def table(values, extracted, commit):
    lines = ["| parameter | limit | min | typ | max | unit | from | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        entries = values.get(row["name"], [])
        numbers = [value for _, value in entries]
        if row.get("samples"):
            typ = statistics.median(numbers) if numbers else None
        else:
            typ = typical(entries)
        lines.append(f"| {row.get('about', row['name'])} ({row['name']}) | {limit_text(row)} | "
                     f"{number(min(numbers)) if numbers else ''} | {number(typ)} | "
                     f"{number(max(numbers)) if numbers else ''} | {row.get('unit', '')} | "
                     f"{source(row, extracted)} | {status(row, entries)} |")
    return lines


# plots

def finish(figure, axes, xlabel, ylabel, title, name, legend=None):
    """Label the axes, add the grid and legend, and write the figure into doc/."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    if legend is not None:
        axes.legend(**legend)
    return save(figure, name)


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_vbg(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        # the bench sweeps from the corner's temperature out to each end it is not at
        folder = run / "spec" / "bgtemp" / corner
        points = []
        for name in ("vbg_hot.txt", "vbg_cold.txt"):
            if (folder / name).is_file():
                temps, vbg = read_columns(folder / name, ["temp-sweep", "v(vbg)"])
                points += zip(temps, vbg)
        points.sort()
        if not points or points[0][0] > -39.5 or points[-1][0] < 124.5:
            raise DatasheetError(f"{folder}: the vbg sweeps do not span -40 to 125 C")
        axes.plot([t for t, _ in points], [1e3 * v for _, v in points], label=corner)
    return finish(figure, axes, "temperature (C)", "vbg (mV)",
                  "Bandgap output, bench bgtemp (extracted leaves)", "datasheet_vbg.png", legend={})


def plot_thresholds(values, sweeps):
    figure, axes = plt.subplots(figsize=SIZE)
    colours = dict(zip(CORNERS, ("C0", "C1", "C2")))
    for corner in CORNERS:
        rows = [row for row in sweeps[corner] if row.get("sweep", "temperature") == "temperature"]
        axes.plot([float(row["temp_c"]) for row in rows], [float(row["vfall_v"]) for row in rows],
                  color=colours[corner], label=f"vfall, model, {corner}")
        for name, marker in (("vfall", "o"), ("vrise", "^")):
            points = [(float(fields["temp"]), value) for where, value in values.get(name, [])
                      for found, fields in [where_fields(where)]
                      if found == corner and fields.get("tramp") == "0.0005" and "temp" in fields]
            axes.plot([t for t, _ in points], [v for _, v in points], marker, color=colours[corner],
                      label=f"{name}, transistors, {corner}")
    return finish(figure, axes, "temperature (C)", "rail (V)", "Thresholds, 500 us ramp",
                  "datasheet_thresholds.png", legend={"fontsize": 6, "ncol": 3})


def plot_ramp(run):
    wave = run / "spec" / "ramp" / "tt_temp_27_tramp_5e-06" / "wave.txt"
    time, rail, vbg, nrst = read_columns(wave, ["time", "v(pin)", "v(x1.vbg)", "v(nrst)"])
    figure, axes = plt.subplots(figsize=SIZE)
    shown = [index for index, moment in enumerate(time) if moment <= 60e-6]
    for signal, label in ((rail, "rail (VDD pin)"), (vbg, "vbg"), (nrst, "nRST")):
        axes.plot([1e6 * time[index] for index in shown], [signal[index] for index in shown], label=label)
    return finish(figure, axes, "time (us)", "V", "Cold 5 us ramp at tt, 27 C, bench ramp (extracted leaves)",
                  "datasheet_ramp.png", legend={})


def plot_warning(run):
    wave = run / "spec" / "ramp" / "tt_temp_27_tramp_5e-06" / "wave.txt"
    time, rail, nrst, npfw = read_columns(wave, ["time", "v(pin)", "v(nrst)", "v(npfw)"])
    figure, axes = plt.subplots(figsize=SIZE)
    shown = [index for index, moment in enumerate(time) if moment >= 100e-6]
    for signal, label in ((rail, "rail (VDD pin)"), (npfw, "NPFW"), (nrst, "nRST")):
        axes.plot([1e3 * time[index] for index in shown], [signal[index] for index in shown], label=label)
    return finish(figure, axes, "time (ms)", "V",
                  "Slow fall and rise at tt, 27 C, bench ramp (extracted leaves)", "datasheet_warning.png", legend={})


def plot_manual_reset(run):
    wave = run / "spec" / "mr" / "tt_temp_27" / "wave.txt"
    time, nmr, nrst = read_columns(wave, ["time", "v(nmr)", "v(nrst)"])
    figure, axes = plt.subplots(figsize=SIZE)
    shown = [index for index, moment in enumerate(time) if 80e-6 <= moment <= 135e-6]
    for signal, label in ((nmr, "NMR"), (nrst, "nRST")):
        axes.plot([1e6 * time[index] for index in shown], [signal[index] for index in shown], label=label)
    return finish(figure, axes, "time (us)", "V",
                  "NMR pressed and released at tt, 27 C, bench mr (extracted leaves)", "datasheet_mr.png",
                  legend={})


def plot_loop(run):
    frequency, gain, phase = read_columns(run / "spec" / "bgloop" / "tt_vdd_3.3" / "loop.txt",
                                          ["frequency", "loop_db", "loop_ph"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, gain, color="C0")
    other = axes.twinx()
    other.semilogx(frequency, phase, color="C1")
    other.set_ylabel("phase (deg)", color="C1")
    return finish(figure, axes, "frequency (Hz)", "loop gain (dB)",
                  "Bandgap loop gain at tt, 3.3 V, bench bgloop (extracted leaves)", "datasheet_loop.png")


def read_samples(run, bench="thresh", figure="vfall_v"):
    """{corner: [value of each mismatch sample]} from the post logs of a bench's sample runs."""
    samples = {}
    for corner in CORNERS:
        for folder in sorted((run / "spec" / bench).glob(f"{corner}_sample_*")):
            log = folder / "post.log"
            lines = log.read_text().splitlines() if log.is_file() else []
            found = [line.split("=", 1)[1] for line in lines if line.split("=", 1)[0].strip() == figure]
            if len(found) != 1:
                raise DatasheetError(f"{folder}: {len(found)} lines of {figure}")
            try:
                samples.setdefault(corner, []).append(float(found[0]))
            except ValueError:
                raise DatasheetError(f"{folder}: {figure} is not a number") from None
    missing = [corner for corner in CORNERS if len(samples.get(corner, [])) < 2]
    if missing:
        raise DatasheetError(f"{run}: no {bench} mismatch samples at {', '.join(missing)}")
    return samples


def plot_mismatch(run):
    samples = read_samples(run)
    row = next((row for row in spec_rows() if row["name"] == "vfall_3s"), None)
    if row is None or "min" not in row or "max" not in row:
        raise DatasheetError("the configuration has no vfall_3s row with both limits")
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        values = samples[corner]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        axes.plot(values, [index] * len(values), "o", color=f"C{index}", alpha=0.6, markersize=4)
        axes.errorbar([mean], [index + 0.25], xerr=[[3 * sigma], [3 * sigma]], fmt="s", color=f"C{index}",
                      capsize=4)
    for limit in (row["min"], row["max"]):
        axes.axvline(limit, color="C3", linestyle="--")
    axes.set_yticks(range(len(CORNERS)), [f"{corner}, {len(samples[corner])}" for corner in CORNERS])
    axes.set_ylim(-0.6, len(CORNERS) - 0.2)
    return finish(figure, axes, "vfall (V)", "corner, samples",
                  "vfall over mismatch, bench thresh (extracted leaves)",
                  "datasheet_mismatch.png")


# the document

def block_size(block):
    """Width and height of a drawn block, from its GDS in build/layout."""
    path = ROOT / "build" / "layout" / f"{block}.gds"
    if not path.is_file():
        raise DatasheetError(f"no {path}; run make layout first")
    import gdstk
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if block not in cells:
        raise DatasheetError(f"{path} has no cell {block}")
    (x0, y0), (x1, y1) = cells[block].bounding_box()
    return f"{x1 - x0:.0f} x {y1 - y0:.0f} um"


def model_lines(values, sweeps):
    lines = ["| corner | vfall, model, -40 to 125 C | after a 10 ms ramp | after a 100 ms ramp |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        temperature = [float(row["vfall_v"]) for row in sweeps[corner] if row.get("sweep") == "temperature"]
        ramps = {float(row["tramp_s"]): float(row["vfall_v"]) for row in sweeps[corner]
                 if row.get("sweep") == "cold ramp"}
        if not temperature or 10e-3 not in ramps or 100e-3 not in ramps:
            raise DatasheetError(f"the model's records at {corner} lack the temperature sweep or a ramp")
        lines.append(f"| {corner} | {min(temperature):.4f} to {max(temperature):.4f} V | "
                     f"{ramps[10e-3]:.4f} V | {ramps[100e-3]:.4f} V |")
    return lines


def document(commit, values, extracted, sweeps):
    run_name = f"the `signoff run` of commit {commit} that make check made"
    model_run = "make model-sweeps on the parameters that make model fitted, on the same sources"
    out = [
        "# tinyrailwatch datasheet",
        "",
        "Generated by doc/datasheet.py (make datasheet) from recorded results, with no",
        f"simulation of its own. Transistor figures come from {run_name}; \"extracted leaves\"",
        "means bg_core, bg_amp, bias, comp and mr_in from their extracted layouts and rail_div,",
        "bg_start, rel_timer and rst_logic from their schematics (rail_div is drawn and checked on",
        f"its own). Model figures come from {model_run}.",
        "",
        "tinyrailwatch is a brown-out and power-on reset monitor for a 3.3 V rail in IHP SG13G2.",
        "It holds its active-low output nRST low whenever the rail is below its falling threshold,",
        "from a cold ramp upward, and releases it 10 to 40 us after the rail rises past its rising",
        "threshold. After a fast cold ramp that stops between the falling and rising thresholds, the",
        "first release can come with the rail under the rising threshold. A bandgap of npn13G2",
        "transistors sets both thresholds through an rhigh divider of the rail, a comparator and a",
        "release timer. It has no trim and needs no bias, clock or enable: it runs from the rail it",
        "watches.",
        "",
        "Two modes come with the reset. NMR, an active-low manual reset input, resets at once when",
        "held low and releases nRST a whole release delay after it rises; open, it is held high",
        "inside. NPFW, an active-low power-fail warning, goes low while the rail is below a warning",
        "threshold about 140 mV above the falling threshold, from the same bandgap through a second",
        "tap and comparator, so firmware can save its state before the reset.",
        "",
        "## Pins",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
        "| VDD | supply | the monitored rail, 3.0 to 3.6 V in operation |",
        "| VSS | supply | ground |",
        "| NRST | output | active-low reset, push-pull from VDD to VSS |",
        "| NMR | input | active-low manual reset; pulled up inside (strong while the bandgap starts, a "
        "0.46 uA keeper after), pulses under about 100 ns ignored |",
        "| NPFW | output | active-low power-fail warning, push-pull from VDD to VSS, no delay |",
        "",
        "## Operating conditions",
        "",
        "| condition | range |",
        "|---|---|",
        "| rail (VDD) | 3.0 to 3.6 V in operation; monitored from 0 V |",
        "| temperature | -40 to 125 C |",
        "| rail source | 10 ohm and 1 nH, 20 pF at the pin (as in every bench) |",
        "| nRST and NPFW loads | each four sg13_hv inverters (Wn 1 um, Wp 2 um, L 0.45 um) and 200 fF |",
        "| NMR | open into 3 pF, or driven from the rail (a 50 ns pulse, a press) in bench mr |",
        "| rail ramps | 5 us to 100 ms from 0 V |",
        "",
        "## Electrical characteristics",
        "",
        "Min and max are over the corners tt (tt MOS, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C,",
        "worst-case passives and HBTs) and fast (ff, 3.6 V, 125 C, best-case), each also at -40,",
        "27 and 125 C and on 5 us and 500 us ramps where the parameter says so. Typ is tt at 27 C",
        "on the 500 us ramp (the median for the mismatch rows). Rows marked stretch gate nothing.",
        "",
        *table(values, extracted, commit),
        "",
        "## Falling threshold from the model",
        "",
        "The Verilog-A model (model/tinyrailwatch.va) is fitted at each corner from block",
        "simulations and held to the transistors by the row model_vfall above. Its records reach",
        "where CI does not: every 5 C from -40 to 125 C and cold ramps of 10 ms and 100 ms.",
        "",
        *model_lines(values, sweeps),
        "",
        "## Curves",
        "",
    ]
    return out


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "tinyrailwatch"))
    parser.add_argument("--sweeps", default=str(ROOT / "build" / "model" / "sweeps"))
    args = parser.parse_args(arguments)
    run = Path(args.run)
    try:
        commit = run_commit(run)
        values = read_values(run)
        extracted = extracted_benches(run)
        sweeps = read_sweeps(Path(args.sweeps))
        out = document(commit, values, extracted, sweeps)
        sizes = {block: block_size(block) for block in make_variable("DRAWN")}
        plots = [
            (plot_vbg(run), "vbg against temperature at the three corners (bench bgtemp)."),
            (plot_thresholds(values, sweeps), "Falling and rising thresholds against temperature: "
             "transistors (bench ramp, points) and the model's falling threshold (lines)."),
            (plot_ramp(run), "Cold 5 us ramp at tt, 27 C: rail at the pin, vbg and nRST. vbg "
             "overshoots while the start-up kick drives the core and then settles (row bg_start); nRST "
             "stays low through it, because vbg above the tap reads as a low rail."),
            (plot_warning(run), "Slow fall to 2.5 V and rise back at 1 V/ms at tt, 27 C: NPFW falls "
             "at the warning threshold, about 140 mV above the rail at which nRST falls. On the rise, "
             "nRST is released a release delay after the rail passes the rising threshold, and NPFW "
             "rises without delay once the rail passes the warning's rising threshold, about 70 mV "
             "higher."),
            (plot_manual_reset(run), "NMR pressed for 15 us and released at tt, 27 C: nRST falls within "
             "the filter's 0.2 us and is released a whole release delay after NMR rises (rows mr_response "
             "and mr_delay)."),
            (plot_loop(run), "Bandgap loop gain and phase at tt, 3.3 V (bench bgloop)."),
            (plot_mismatch(run), "Falling threshold of each of the 30 mismatch samples at tt, slow and "
             "fast (points), their mean +- 3 sigma (bars) and the specification's limits."),
        ]
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    for number, (path, caption) in enumerate(plots, 1):
        out += [f"![Figure {number}]({path.name})", "", f"Figure {number}. {caption}", ""]
    out += ["## Layout", "",
            "The drawn leaves, from the kit's own cells, DRC clean and LVS matched in the same",
            "make check: " + ", ".join(f"{block} ({size})" for block, size in sizes.items()) + ".", ""]
    for block in sizes:
        out += [f"![{block} layout]({block}_layout.png)", ""]
    (DOC / "datasheet.md").write_text("\n".join(out).rstrip() + "\n")
    print(f"{DOC / 'datasheet.md'}: from the run of {commit}, {len(plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
