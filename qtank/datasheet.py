import argparse
import csv
import fnmatch
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .ngspice import ROOT

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
MODEL_BENCH = "model"
EXTRACTED, SCHEMATIC, MODEL, LOGIC, LAYOUT = "extracted core", "schematic", "model", "logic", "layout"
UNLISTED = "rows without a bench"
VIEWS = [EXTRACTED, SCHEMATIC, MODEL, LOGIC, LAYOUT, UNLISTED]
NOMINAL = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str = ""
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None

    def judges(self, where):
        return self.corners is None or where.split(" sample ")[0] in self.corners

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}{unit}"
        if self.low is not None:
            return f"at least {number(self.low)}{unit}"
        if self.high is not None:
            return f"at most {number(self.high)}{unit}"
        return ""

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass
class Config:
    name: str
    path: Path
    rows: list
    benches: dict
    drawn: set
    corners: dict


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: str = ""


@dataclass
class Run:
    label: str
    folder: Path
    command: str
    commit: str
    date: str
    values: list = field(default_factory=list)


def number(value, digits=4):
    if value is None:
        return ""
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.{digits}g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


# configuration

def _merge(into, extra):
    for key, value in extra.items():
        if key in into and isinstance(value, list):
            into[key] = into[key] + value
        elif key in into and isinstance(value, dict):
            into[key] = {**into[key], **value}
        else:
            into[key] = value


def load_config(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for include in [data.pop("include")] if "include" in data else []:
        extra = tomllib.loads((ROOT / include).read_text())
        _merge(data, extra)
    name = data.get("name", path.stem)
    rows = []
    for spec in data.get("spec", []):
        rows.append(Row(name, spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                        spec.get("corners")))
    benches = {}
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = {"cells": [cells] if isinstance(cells, str) else list(cells),
                                  "command": bench.get("command"), "no_corners": "no_corners" in bench}
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell and "extracted" in cell}
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    return Config(name, path, rows, benches, drawn, corners)


def bench_view(config, name):
    """The view that a bench simulates: the model, the logic (no corner
    reaches it), a layout measurement, the extracted core when the bench
    holds a drawn cell, which signoff simulates from its extraction, else
    the schematic."""
    if name == MODEL_BENCH:
        return MODEL
    bench = config.benches.get(name)
    if bench is None:
        return UNLISTED
    if not bench["cells"]:
        return LOGIC
    if bench["no_corners"]:
        return LAYOUT
    if set(bench["cells"]) & config.drawn:
        return EXTRACTED
    return SCHEMATIC


def view_of(config, row):
    return bench_view(config, row.bench)


# run outputs

def read_values(path):
    """Rows of signoff's spec/values.csv. A missing file, another header or a
    line that does not read as row, where, number, unit, netlist fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number_, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number_}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{number_}: unreadable line {','.join(fields)!r}")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


def read_figures(path):
    """Figures that a bench printed as 'name = number' in its log."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} does not exist") from None
    figures = {}
    for number_, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: unparsed figure line {line!r}") from None
    return figures


def read_pending(path):
    pending = {}
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    """The pending row of a spec row: NAME:spec:ROW, or stretch_ROW, the project's own key for a
    stretch row, which gates nothing and so may not stand under a signoff key."""
    for key, reason in pending.items():
        if key == f"stretch_{row}":
            return reason
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def where_order(where):
    corner, _, sample = where.partition(" sample ")
    rank = NOMINAL.index(corner) if corner in NOMINAL else len(NOMINAL)
    return rank, corner, int(sample) if sample.isdigit() else 0


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def run_commit(folder):
    """The commit of a run: a commit file that the make target wrote beside
    the run, or HEAD when the inputs that signoff hashed into report.json
    equal HEAD's files. Otherwise it is not recorded."""
    stamp = folder / "commit"
    if stamp.is_file():
        return stamp.read_text().split()[0]
    report = folder / "report.json"
    if report.is_file():
        import json
        inputs = json.loads(report.read_text()).get("inputs", {})
        head = git("rev-parse", "--short", "HEAD").strip()
        for name, digest in inputs.items():
            result = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=ROOT, capture_output=True)
            if result.returncode != 0 or hashlib.sha256(result.stdout).hexdigest() != digest:
                return "not recorded (inputs differ from HEAD)"
        return head
    return "not recorded"


def run_command(folder, config_path):
    """The signoff command that leaves this folder, from what it holds."""
    if (folder / "report.json").is_file():
        return f"signoff run {config_path}"
    benches = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir())
    corners = sorted({path.name.split("_sample_")[0] for bench in benches
                      for path in (folder / "spec" / bench).iterdir() if path.is_dir()}, key=where_order)
    samples = sorted({int(path.name.split("_sample_")[1]) for bench in benches
                      for path in (folder / "spec" / bench).iterdir() if "_sample_" in path.name})
    text = f"signoff sim {config_path} {' '.join(benches)} --corner {','.join(corners)}"
    if samples:
        text += f" --samples {samples[-1]}"
    return text + f" --out {out_text(folder)}"


def out_text(folder):
    """A run folder as the command gave it: from build/ on where it lies in a
    checkout's build folder (this one or another of the same commit)."""
    if folder.is_relative_to(ROOT):
        return str(folder.relative_to(ROOT))
    parts = folder.parts
    if "build" in parts:
        return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))
    return str(folder)


def load_run(label, folder, config_path):
    folder = Path(folder).resolve()
    values_path = folder / "spec" / "values.csv"
    values = read_values(values_path)
    stamp = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc)
    run = Run(label, folder, run_command(folder, config_path), run_commit(folder),
              stamp.strftime("%Y-%m-%d %H:%M UTC"), values)
    for value in values:
        value.run = label
    return run


def bench_folders(runs, bench):
    """Run folder of a bench at each corner or sample; where two runs hold one, the earlier run given."""
    found = {}
    for run in runs:
        base = run.folder / "spec" / bench
        if not base.is_dir():
            continue
        for folder in base.iterdir():
            if folder.is_dir() and ((folder / "command.log").is_file() or (folder / "run.log").is_file()):
                where = folder.name.replace("_sample_", " sample ")
                found.setdefault(where, (run, folder))
    return dict(sorted(found.items(), key=lambda item: where_order(item[0])))


# rows

@dataclass
class Summary:
    row: Row
    view: str
    least: float
    typical: float
    greatest: float
    status: str
    runs: list


def summarize(row, values, pending_text, view):
    """Least, typical (tt) and greatest value of a row and its status."""
    mine = [value for value in values if value.row == row.name and row.judges(value.where)]
    typical = next((value.value for value in mine if value.where == "tt"), None)
    if not mine:
        status = "pending" if pending_text is not None else "not run"
        least = greatest = None
    else:
        numbers = [value.value for value in mine]
        least, greatest = min(numbers), max(numbers)
        status = "met" if all(row.holds(number_) for number_ in numbers) else "unmet"
        if status == "unmet" and pending_text is not None:
            status = "unmet, pending"
    if row.stretch:
        status = f"stretch, {status}"
    runs = sorted({value.run for value in mine})
    return Summary(row, view, least, typical, greatest, status, runs)


def row_summaries(config, runs, pending):
    values = [value for run in runs for value in run.values]
    seen = {}
    for value in values:
        key = (value.row, value.where)
        if key in seen:
            raise DatasheetError(f"{config.name}: row {value.row} at {value.where} is in runs "
                                 f"{seen[key]} and {value.run}")
        seen[key] = value.run
    known = {row.name for row in config.rows}
    strays = sorted({value.row for value in values} - known)
    if strays:
        raise DatasheetError(f"{config.name}: values of rows that the configuration lacks: {', '.join(strays)}")
    summaries = []
    for row in config.rows:
        summaries.append(summarize(row, values, pending_reason(pending, config.name, row.name),
                                   view_of(config, row)))
    return summaries


def row_table(entries):
    lines = ["| Row | Description | Min | Typ | Max | Limit | Status | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for prefix, item in entries:
        row = item.row
        unit = f" {row.unit}" if row.unit and item.least is not None else ""
        cells = [f"{prefix}{row.name}", row.about,
                 number(item.least) + (unit if item.least is not None else ""),
                 number(item.typical) + (unit if item.typical is not None else ""),
                 number(item.greatest) + (unit if item.greatest is not None else ""),
                 row.limit_text(), item.status, ", ".join(item.runs) or "none"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


# per-corner calibration

CORNER_FIGURES = [("band", "Band", ""), ("code", "Code", ""), ("gain_reset_db", "Gain before calibration", "dB"),
                  ("gain_db", "Gain after calibration", "dB"), ("bw_mhz", "-3 dB bandwidth", "MHz"),
                  ("nf_db", "Noise figure", "dB"), ("offset_mv", "Output offset before the burst", "mV"),
                  ("residual_mv", "Ring-down residual", "mV")]


def corner_table(folders):
    """Band, code, gain before and after calibration, bandwidth, noise
    figure, output offset and ring-down residual of each calibrated run; a
    figure that the bench did not print reads 'not measured'."""
    lines = ["| Corner | " + " | ".join(label for _, label, _ in CORNER_FIGURES) + " | Run |",
             "|---" * (len(CORNER_FIGURES) + 2) + "|"]
    missing = set()
    for where, (run, folder) in folders.items():
        figures = read_figures(folder / "command.log")
        cells = [where]
        for name, _, unit in CORNER_FIGURES:
            if name in figures:
                cells.append(number(figures[name]) + (f" {unit}" if unit else ""))
            else:
                cells.append("not measured")
                missing.add(name)
        lines.append("| " + " | ".join(cells + [run.label]) + " |")
    return lines, sorted(missing)


# plots

GENERATED = {"Software": "qtank/datasheet.py of elevated-q-tank",
             "Comment": "generated file: python3 -m qtank.datasheet (make datasheet)"}


def save(figure, path):
    figure.savefig(path, metadata=GENERATED)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def final_gain(folder):
    """Frequency and differential gain from the source EMF of the final AC run
    at the band and code that the calibrated run printed."""
    from .spice_io import read_wrdata
    from .tank import VECTORS
    figures = read_figures(folder / "command.log")
    for name in ("band", "code"):
        if name not in figures:
            raise DatasheetError(f"{folder / 'command.log'} holds no {name}")
    band, code = int(figures["band"]), int(figures["code"])
    if not (folder / f"final_band{band}_code{code}.log").is_file():
        raise DatasheetError(f"{folder} holds no final AC run at band {band}, code {code}")
    table = read_wrdata(folder / f"ac_gain_{band}_{code}.txt", VECTORS, complex_values=True)
    return table["frequency"], table["v(outp)"] - table["v(outn)"], band, code


def plot_gain(folders, path):
    import numpy as np
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for where, (_, folder) in folders.items():
        if " sample " in where:
            continue
        freq, h, band, code = final_gain(folder)
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(h)), label=f"{where} (band {band}, code {code})")
    axes.axvline(2.4, color="grey", linewidth=0.8)
    axes.axhline(12, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain from source EMF (dB)")
    axes.set_xlim(2.0, 2.8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


def read_transient(folder):
    from .calibration import TRANSIENT_VECTORS
    from .spice_io import read_wrdata
    table = read_wrdata(folder / "transient.txt", TRANSIENT_VECTORS)
    return table["time"], table


def plot_calibration(folder, vdd, path):
    from types import SimpleNamespace

    from .calibration import read_calibration
    from .schedule import Schedule
    pyplot = _pyplot()
    t, table = read_transient(folder)
    schedule = Schedule()
    calibration = read_calibration(t, table, SimpleNamespace(vdd=vdd), schedule)
    if not calibration.trials:
        raise DatasheetError(f"{folder / 'transient.txt'} holds no trial")
    shown = (t >= schedule.start - 50e-9) & (t <= calibration.done_time + 100e-9)
    micro = t[shown] * 1e6
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    top.plot(micro, 1e3 * (table["v(outp)"] - table["v(outn)"])[shown], linewidth=0.5, label="differential")
    top.plot(micro, 1e3 * (table["v(outp)"] - table["v(vdd)"])[shown], linewidth=0.5, alpha=0.6,
             label="outp against vdd")
    top.set_ylabel("output (mV)")
    top.legend(fontsize=7, loc="lower left")
    top.grid(alpha=0.3)
    from .calibration import crossings
    strobes = [edge for edge in crossings(t, table["v(xdut.strobe)"], vdd / 2) if edge <= calibration.done_time]
    limit = top.get_ylim()[1]
    for edge, (code, oscillates) in zip(strobes, calibration.trials):
        top.axvline(edge * 1e6, color="grey", linewidth=0.6)
        top.text(edge * 1e6, limit, f"{code}:{int(oscillates)}", fontsize=7, ha="center", va="bottom")
    for offset, name, label in ((3, "v(xdut.quench)", "quench"), (2, "v(xdut.kick)", "kick"),
                                (1, "v(xdut.strobe)", "strobe"), (0, "v(xdut.osc)", "osc")):
        bottom.plot(micro, offset * 1.5 + table[name][shown] / vdd, linewidth=0.7)
        bottom.text(micro[0], offset * 1.5 + 0.3, label, fontsize=7, ha="right", va="center")
    bottom.plot(micro, -1.5 + table["v(done)"][shown] / vdd, linewidth=0.7)
    bottom.text(micro[0], -1.2, "done", fontsize=7, ha="right", va="center")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    top.set_title(f"trials code:oscillates, final code {calibration.code}", fontsize=8, pad=14)
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


def plot_ringdown(folder, path, limit_mv=1.0):
    import numpy as np

    from .schedule import Schedule
    pyplot = _pyplot()
    t, table = read_transient(folder)
    schedule = Schedule()
    shown = (t >= schedule.idle_end - 20e-9) & (t <= schedule.stop)
    nano = (t[shown] - schedule.burst_end) * 1e9
    magnitude = np.abs(table["v(outp)"] - table["v(outn)"])[shown] * 1e3
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.semilogy(nano, np.maximum(magnitude, 1e-5), linewidth=0.5)
    axes.axhline(limit_mv, color="red", linewidth=0.8, linestyle="--", label=f"{number(limit_mv)} mV")
    axes.axvspan(150, 350, color="grey", alpha=0.15, label="judged window")
    axes.set_ylim(1e-4, None)
    axes.set_xlabel("time after the end of the burst (ns)")
    axes.set_ylabel("|differential output| (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


def plot_mismatch(folders, path):
    """Histograms of the code and the gain over the valid samples; the
    samples whose calibration was not valid are returned with their codes."""
    pyplot = _pyplot()
    codes, gains, invalid = [], [], []
    for where, (_, folder) in folders.items():
        if " sample " not in where:
            continue
        figures = read_figures(folder / "command.log")
        if "code" not in figures or "valid" not in figures:
            raise DatasheetError(f"{folder / 'command.log'} holds no code or valid")
        if figures["valid"] != 1:
            invalid.append((where, int(figures["code"])))
            continue
        if "gain_db" not in figures:
            raise DatasheetError(f"{folder / 'command.log'} holds a valid calibration but no gain_db")
        codes.append(int(figures["code"]))
        gains.append(figures["gain_db"])
    if not codes:
        raise DatasheetError("the mismatch run holds no valid sample")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    low, high = min(codes), max(codes)
    left.hist(codes, bins=[code - 0.5 for code in range(low, high + 2)], rwidth=0.8)
    left.set_xticks(range(low, high + 1))
    left.set_xlabel("calibrated code")
    left.set_ylabel("seeds")
    right.hist(gains, bins=10)
    right.axvline(12, color="red", linewidth=0.8, linestyle="--")
    right.set_xlabel("gain at 2.4 GHz (dB)")
    figure.suptitle(f"{len(codes)} valid mismatch seeds at tt", fontsize=8)
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)
    return codes, gains, invalid


# document

DESCRIPTION = """\
elevated-q-tank is a 2.4 GHz differential band-pass gain stage on IHP SG13G2,
built from sg13_lv devices on a 1.2 V supply that it shares with logic. A
common-source input pair drives two tanks. Each input device has its own
tail half, and 11 pF joins the two sources at RF, so that the pair's DC
current difference, and with it the output offset, is set by the long tail
devices. Each tank is the primary of a
lumped transformer (L1 = L2 = 1.6 nH, Q 5 at 2.4 GHz, k 0.8) with a 4-bit
switched varicap bank across it. A cascode pmos transconductor drives each
secondary, so that the mutual inductance returns energy to the primary and
cancels most of the coil loss. A 5-bit DAC sets the transconductor current.

At start-up the calibration logic searches for the lowest gain code at which
the tanks oscillate and backs off by {margin} codes, which leaves a high but
stable Q. Each trial quenches the tanks, loads the trial code, kicks both
tanks by cycling the input pair's tail for one clock, and reads the
envelope detector's comparator. Five trials and the final quench take 20
clocks of 20 MHz. The code is then held until start falls.
"""

DIAGRAM = """\
```
            vdd                 vdd                          vdd
             |                   |                            |
  inp -||- M1 ------+------ outp --- L1 ====k 0.8==== L2 ... gm DAC -> pmos source (bypassed)
  inn -||- M2 ----+-|------ outn     |                |       pmos gate <-||- outp
   sources:       | |                varicaps          +---- cascode drain
   a tail half    | |                (band[3:0])      vss
   and a kick     | |
   switch each,   | +-> follower envelope detector -> StrongARM -> calibration logic
   11 pF between  |                           logic -> code[4:0], quench, kick, strobe
```
"""

PORTS = [
    ("inp, inn", "in", "RF from a 100 ohm differential source, AC-coupled on chip and shorted together until done"),
    ("outp, outn", "out", "RF into the next stage, DC at vdd"),
    ("vdd, vss", "supply", "1.08 to 1.32 V, shared with logic"),
    ("iref", "in", "50 uA reference current into the IP"),
    ("clk", "in", "20 MHz calibration clock"),
    ("start", "in", "low holds the logic in reset, quenched at code 0. A rise starts one calibration, "
                    "at least 500 ns after vdd and iref are valid"),
    ("band[3:0]", "in", "varicap band code, a higher code gives a higher frequency"),
    ("code[4:0]", "out", "calibrated gain code, held while start is high"),
    ("done", "out", "high once the code is final"),
]

CONDITIONS = [
    ("Supply (vdd)", "1.08 to 1.32 V. The code keeps the tanks damped only near the supply at which it was found: "
                     "a later rise of the supply can make them oscillate and a fall lowers the gain, so the supply "
                     "must stay at its calibration level, apart from its ripple, or the IP must be calibrated again"),
    ("Supply source in the testbenches", "0.5 ohm and 1 nH, with 4 mA logic current pulses (1 ns, every 20 ns) at the pin"),
    ("Temperature", "-20 to 85 C"),
    ("Reference current (iref)", "50 uA, with 1 Mohm and 1 pF in parallel in the testbenches"),
    ("Calibration clock (clk)", "20 MHz"),
    ("Start", "at least 500 ns after vdd and iref are valid"),
    ("RF source", "100 ohm differential (two 50 ohm halves)"),
    ("RF input until done", "at most -30 dBm available from the source, the level of the calibrated bench, "
                            "because a stronger input can end the search on a low code"),
    ("RF load", "100 fF from each output to vss and 5 kohm between outp and outn"),
    ("Digital pins", "driven through 200 ohm with 0.3 ns edges, outputs loaded with 10 fF"),
    ("Band code", "chosen at each corner for the gain peak nearest 2.4 GHz"),
]

VIEW_TEXT = {
    EXTRACTED: "These benches simulate the input pair and the transconductor pair from their extracted "
               "netlists (capacitance only) and every other block from its transistor-level schematic, "
               "with the logic in the loop where the bench calibrates.",
    SCHEMATIC: "These benches simulate transistor-level schematics alone, with estimated wire loads.",
    MODEL: "The model row compares the Verilog-A model with the transistors at the calibrated code.",
    LOGIC: "These rows come from the calibration logic's RTL in Icarus and from the kit's OpenROAD flow.",
    LAYOUT: "These rows are measured on the drawn layouts.",
    UNLISTED: "These rows name a bench that the configuration does not list, so no view made them.",
}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


@dataclass
class Sources:
    config: Config
    runs: list
    cells: list
    pending: dict
    model: Run = None
    mismatch: Run = None
    drift: list = field(default_factory=list)
    records: Config = None
    figures: Path = None
    missing: list = field(default_factory=list)


def optional_run(label, folder, config_path, missing, what):
    folder = Path(folder)
    if not (folder / "spec" / "values.csv").is_file():
        missing.append(f"{what} ({folder}) was not run")
        return None
    return load_run(label, folder, config_path)


def figure_link(sources, name):
    return f"![{name}]({Path('figures') / name})"


def write_figure(sources, name, plot, *arguments):
    """Draw one plot into the figures folder; a plot that cannot be drawn is
    named as missing in the datasheet and the figure is left out."""
    try:
        result = plot(*arguments, sources.figures / name)
    except (DatasheetError, ValueError, OSError) as error:
        sources.missing.append(f"figure {name} was not drawn: {error}")
        return None, None
    return figure_link(sources, name), result


def corner_rows(config):
    rows = []
    for name, corner in config.corners.items():
        rows.append((name, corner["process"], corner.get("res", "typical"), f"{number(corner['vdd'])} V",
                     f"{number(corner['temp'])} C"))
    return rows


def drift_section(sources):
    lines = ["## Temperature drift after calibration", ""]
    if not sources.drift:
        return lines + ["The drift record (`make drift`) was not run.", ""]
    lines += [
        "The drift record holds the band and the gain code fixed at each corner and changes the",
        "temperature of every device, the coils' resistance with it, in AC. The code is the AC prediction of the",
        "calibrated code (the lower zero-damping code less the margin, as the dac bench finds it), which",
        "calibration matches within one code by the validity rule. The rise and fall are the temperature",
        "changes at which the first mode, common or differential, reaches zero damping at that code. A",
        "change marked \"more than\" was not reached within -40 to 125 C. The lowest gain is that at the",
        "fixed code between -20 and 85 C.",
        f"The drift bench simulates the {bench_view(sources.records, 'drift')} view.",
        "",
    ]
    rows, limits, record_codes = [], [], {}
    for where, (run, folder) in bench_folders(sources.drift, "drift").items():
        figures = read_figures(folder / "command.log")
        if "code" in figures:
            record_codes[where] = figures["code"]
        corner = sources.config.corners.get(where, {})
        cells = [where, f"{number(corner.get('temp'))} C" if corner else "", number(figures.get("band")),
                 number(figures.get("code"))]
        for name in ("drift_up", "drift_down"):
            if f"{name}_k" in figures:
                limits.append((where, figures[name + "_k"], "rise" if name == "drift_up" else "fall"))
                cells.append(f"{figures[name + '_k']:.1f} K")
            elif f"{name}_beyond_k" in figures:
                cells.append(f"more than {number(figures[name + '_beyond_k'])} K")
            else:
                cells.append("not measured")
        cells.append(f"{figures['gain_min_db']:.2f} dB" if "gain_min_db" in figures else "not measured")
        rows.append(cells + [run.label])
    lines += table(["Corner", "Calibrated at", "Band", "Code", "Rise", "Fall", "Lowest gain", "Run"], rows)
    lines.append("")
    found = [(change, name, where) for where, change, name in limits if change is not None]
    smallest = min(found) if found else None
    if smallest:
        change, name, where = smallest
        lines += [f"At the codes of this record the smallest change that undamps a mode is a {name} of "
                  f"{change:.1f} K", f"({where}, code {number(record_codes[where])})."]
    lines += bound_sentences(sources, record_codes, smallest)
    lines += ["With the code held the gain also falls as the die warms (the lowest gain column), so the gain",
              "row holds at the temperature of calibration, and a rise calls for a new calibration as well.", ""]
    return lines


def codes_above_the_record(sources, record_codes):
    """Codes that calibration ended on in the named runs above the drift record's code at the
    same corner, as {corner: {code: [run labels]}}, whether any calibrated run was read, and the
    calibrated runs that printed no code."""
    above, read, silent = {}, False, []
    for run in [*sources.runs, *([sources.mismatch] if sources.mismatch else [])]:
        for where, (_, folder) in bench_folders([run], "calibrated").items():
            figures = read_figures(folder / "command.log")
            if "code" not in figures:
                silent.append(f"{where} ({run.label})")
                continue
            read = True
            corner = where.partition(" sample ")[0]
            if corner in record_codes and figures["code"] > record_codes[corner]:
                labels = above.setdefault(corner, {}).setdefault(figures["code"], [])
                if run.label not in labels:
                    labels.append(run.label)
    return above, read, silent


def bound_sentences(sources, record_codes, smallest):
    """Whether the record's smallest fall or rise, (change, name, corner) or None, bounds every
    calibration that the named runs made: a code above the record's cancels more of the loss and
    loses its damping after a smaller fall."""
    above, read, silent = codes_above_the_record(sources, record_codes)
    if not read:
        return ["No calibrated run was read, so the record bounds no change for the codes that calibration",
                "ends on."]
    if silent and not above:
        return [f"The calibrated runs {', '.join(silent)} printed no code, so the record bounds no change",
                "for every calibration."]
    if not above:
        if smallest is None:
            return []
        change, name, _ = smallest
        return ["No named run ended calibration above the record's code, so the tanks stay damped until the",
                f"temperature has {'risen' if name == 'rise' else 'fallen'} {change:.0f} K from that of the last "
                "calibration."]
    parts = []
    for corner in sorted(above, key=where_order):
        for code, labels in sorted(above[corner].items()):
            parts.append(f"code {number(code)} at {corner} ({', '.join(labels)})")
    listed = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
    return ["Calibration in the named runs also ended above the record's code:", f"{listed}.",
            "A higher code cancels more of the loss and loses its damping after a smaller fall, which this",
            "record does not give, so the record sets no fall within which every calibrated code stays damped,",
            "and a fall calls for a new calibration."]


MODEL_FIGURES = [("band", "Band", ""), ("code", "Code", ""), ("model_peak_gain_db", "Model peak gain", "dB"),
                 ("transistor_peak_gain_db", "Transistor peak gain", "dB"),
                 ("peak_gain_error_db", "Peak gain error", "dB"), ("model_sweep_cpu_s", "Model sweep CPU", "s"),
                 ("transistor_sweep_cpu_s", "Transistor sweep CPU", "s"), ("sweep_cpu_ratio", "CPU ratio", "")]


def model_rows(folders):
    rows = []
    for where, (run, folder) in folders.items():
        figures = read_figures(folder / "command.log")
        cells = [where]
        for name, _, unit in MODEL_FIGURES:
            cells.append(number(figures[name], 4) if name in figures else "not measured")
        rows.append(cells + [run.label])
    return rows


def plot_model_gain(folder, path):
    """The model's gain against frequency at the calibrated band and code,
    with the transistors' final AC run at the same band and code."""
    import numpy as np

    from .spice_io import read_wrdata
    pyplot = _pyplot()
    freq, h, band, code = final_gain(folder)
    modelled = folder / "model_gain.txt"
    if not modelled.is_file():
        raise DatasheetError(f"{modelled} does not exist")
    table = read_wrdata(modelled, ["v(outp)", "v(outn)"], complex_values=True)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(h)), label="transistors")
    axes.plot(table["frequency"] / 1e9, 20 * np.log10(np.abs(table["v(outp)"] - table["v(outn)"])), "--",
              label="model")
    axes.axvline(2.4, color="grey", linewidth=0.8)
    axes.set_xlim(2.0, 2.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain from source EMF (dB)")
    axes.set_title(f"{folder.name}, band {band}, code {code}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)
    pyplot.close(figure)


STRETCH_FIGURES = {
    "band_edges": [("gain_2g3_db", "Gain at 2.3 GHz", "dB"), ("gain_2g5_db", "Gain at 2.5 GHz", "dB")],
    "two_tone": [("fundamental_slope", "Fundamental slope", "dB/dB"), ("im3_slope", "IM3 slope", "dB/dB"),
                 ("im3_above_floor_db", "IM3 above the empty bins", "dB"), ("iip3_dbm", "IIP3", "dBm")],
}


TONE_LEVEL = re.compile(r"^note: at (-?[0-9.]+) dBm a tone", re.MULTILINE)


def stretch_section(sources):
    """The stretch rows' benches at each corner that ran them, with the
    figures that show how far each is from its limit."""
    lines = ["## Stretch rows", "",
             "The stretch rows gate nothing. The band edges bench calibrates at the band whose peak lies",
             "nearest 2.3 GHz and reads the gain there, then does the same at 2.5 GHz (at least 12 dB each).",
             "The two-tone bench",
             "calibrates, then applies tones at 2.39 and 2.41 GHz at two levels, and gives IIP3 only when",
             "the fundamental's slope is near 1, the IM3 slope near 3 and the IM3 products stand 20 dB above",
             "the empty bins beside them; otherwise it prints its slopes and no IIP3.", ""]
    for bench, figures_wanted in STRETCH_FIGURES.items():
        # every run of the bench is listed, so that a second run at other tone levels stands beside the first
        rows = []
        for run in sources.runs:
            for where, (_, folder) in bench_folders([run], bench).items():
                log = folder / "command.log"
                figures = read_figures(log)
                levels = [] if bench != "two_tone" else TONE_LEVEL.findall(log.read_text())
                rows.append([where] + ([" and ".join(levels) + " dBm"] if bench == "two_tone" else [])
                            + [number(figures[name], 3) + (f" {unit}" if unit else "") if name in figures
                               else "not measured" for name, _, unit in figures_wanted] + [run.label])
        if not rows:
            lines += [f"The {bench} bench was not run.", ""]
            continue
        header = ["Corner"] + (["Tone levels"] if bench == "two_tone" else [])
        lines += table(header + [label for _, label, _ in figures_wanted] + ["Run"], rows) + [""]
    for key, reason in sources.pending.items():
        if key.startswith("stretch_"):
            lines += [f"Pending, row {key.removeprefix('stretch_')} (signoff/pending): {reason}", ""]
    return lines


def model_section(sources, views):
    lines = ["## Model", "",
             "model/qtank.va gives the differential small-signal gain from the source EMF against frequency,",
             "gain code, band code and supply. Its parameters come from block runs at the same corner, and",
             "the model bench compares its peak gain with the transistors' at the code that calibration",
             "finds (row model_agreement, at typical). The CPU columns are the analysis seconds of the same",
             "1001-point sweep of gain against frequency on the model and on the transistors.", ""]
    tt = bench_folders(sources.runs, MODEL_BENCH).get("tt")
    if tt is not None:
        link, _ = write_figure(sources, "model_gain_tt.png", plot_model_gain, tt[1])
        if link:
            lines += [f"Gain against frequency at tt, model and transistors (run {tt[0].label}):", "", link, ""]
    folders = {} if sources.model is None else bench_folders([sources.model], MODEL_BENCH)
    if tt is not None and "tt" not in folders:
        folders = {"tt": tt, **folders}
    if folders:
        lines += table(["Corner"] + [label + (f" ({unit})" if unit else "") for _, label, unit in MODEL_FIGURES]
                       + ["Run"], model_rows(folders))
        lines += [""]
    if sources.model is None:
        lines += ["The model bench was not run at every corner (`make model-corners`).", ""]
    plots = [name for name in ("model_gain_code.png", "model_gain_supply.png")
             if (sources.figures / name).is_file()]
    if plots:
        lines += ["Gain against code at several bands, model and transistors, and the model's gain against",
                  "supply at the calibrated code and band, both at tt (`make model-sweeps`, model/plot_sweeps.py;",
                  "the run is named in the note on the model):", ""]
        lines += [figure_link(sources, name) for name in plots]
    else:
        lines.append("The model's plots (`make model-sweeps`) were not made.")
    return lines + [""]


def build(sources):
    config = sources.config
    lines = ["# elevated-q-tank datasheet", "",
             "This file was generated by `python3 -m qtank.datasheet` (qtank/datasheet.py) from the runs "
             "listed under Runs.", ""]
    from .schedule import MARGIN
    lines += ["## Description", "", DESCRIPTION.format(margin=MARGIN), DIAGRAM]
    lines += ["## Ports", ""] + table(["Port", "Direction", "Description"], PORTS) + [""]
    lines += ["## Operating conditions", ""] + table(["Parameter", "Value"], CONDITIONS) + [""]
    lines += ["Every row is simulated at these corners, with the passives' own corners:", ""]
    lines += table(["Corner", "Process", "Passives", "vdd", "Temperature"], corner_rows(config)) + [""]

    # calibrated performance
    calibrated = bench_folders(sources.runs, "calibrated")
    lines += ["## Calibrated performance", "",
              "Each calibrated run chooses the band by AC searches, then calibrates with the logic in the loop",
              "and a -30 dBm carrier at the input, and runs AC and .noise at the code found. At the five corners",
              "the supply and iref ramp from zero and start rises 500 ns later; the mismatch seeds start from",
              "the operating point with the supply up and raise start two clocks in. The output offset is the",
              "mean differential output over the 100 ns before the burst, and the ring-down residual the peak",
              "from 150 to 350 ns after it. Gain",
              "is referred to the differential EMF of the 100 ohm source, at 2.4 GHz. The gain before",
              "calibration is that at code 0 with the transconductors on, at the chosen band. The noise",
              "figure is an estimate from .noise at the calibrated bias, because ngspice has no periodic",
              f"noise analysis. The calibrated bench simulates the {bench_view(config, 'calibrated')} view.", ""]
    if calibrated:
        table_lines, missing = corner_table(calibrated)
        lines += table_lines + [""]
        if missing:
            lines += [f"The calibrated runs print no {', '.join(missing)}.", ""]
        link, _ = write_figure(sources, "gain_corners.png", plot_gain, calibrated)
        if link:
            lines += ["Calibrated gain against frequency at each corner, from the final AC run:", "", link, ""]
    else:
        lines += ["The calibrated bench was not run.", ""]

    # rows by view
    summaries = []
    for item_config, runs in [(config, sources.runs)] + sources.cells:
        prefix = "" if item_config is config else f"{item_config.name}: "
        summaries += [(prefix, item) for item in row_summaries(item_config, runs, sources.pending)]
    lines += ["## Specification rows", "",
              "Each row is listed under the view that simulated it. Min and max are taken over every corner",
              "and mismatch sample of the row, and typ is the value at tt. A row is met when every value",
              "holds its limit, pending when it is on the pending list, and not run when no run gave it a",
              "value. Stretch rows gate nothing.", ""]
    for view in VIEWS:
        chosen = [(prefix, item) for prefix, item in summaries if item.view == view]
        if chosen:
            lines += [f"### {view[0].upper()}{view[1:]}", "", VIEW_TEXT[view], ""] + row_table(chosen) + [""]

    # calibration
    lines += ["## Calibration", ""]
    tt = calibrated.get("tt")
    if tt is None:
        lines += ["The calibrated bench was not run at tt.", ""]
    else:
        vdd = config.corners["tt"]["vdd"]
        link, _ = write_figure(sources, "calibration_tt.png", plot_calibration, tt[1], vdd)
        if link:
            lines += ["One calibration at tt. Each trial is marked at its strobe with the trial code and",
                      "the comparator's decision (1 when the tanks oscillate).", "", link, ""]
        link, _ = write_figure(sources, "ringdown_tt.png", plot_ringdown, tt[1])
        if link:
            lines += ["Ring-down at tt after the 10 mVpp 20 ns burst. The row judges the peak from 150 to",
                      "350 ns after the burst against 1 mV.", "", link, ""]
        lines += [f"Run {tt[0].label}.", ""]

    # mismatch
    lines += ["## Mismatch", ""]
    if sources.mismatch is None:
        lines += ["The mismatch record (`make mismatch`) was not run.", ""]
    else:
        folders = bench_folders([sources.mismatch], "calibrated")
        link, result = write_figure(sources, "mismatch_tt.png", plot_mismatch, folders)
        if link:
            codes, gains, invalid = result
            lines += [f"Calibrated code and gain at {len(codes)} valid fixed mismatch seeds at tt: code "
                      f"{min(codes)} to {max(codes)}, gain {min(gains):.2f} to {max(gains):.2f} dB (run "
                      f"{sources.mismatch.label})."]
            if invalid:
                lines += [f"Not valid: {', '.join(f'{where} (code {code})' for where, code in invalid)}, "
                          "listed in signoff/pending."]
            lines += ["", link, ""]

    lines += drift_section(sources)

    # layout
    lines += ["## Layout", "",
              "The input pair and the transconductor pair are drawn. Every other block stays schematic.", ""]
    for cell in ("qtank_input_pair", "qtank_gm_pair"):
        picture = ROOT / "doc" / f"layout_{cell}.png"
        lines.append(f"![{cell}](layout_{cell}.png)" if picture.is_file() else f"The picture of {cell} is missing.")
    lines.append("")
    routed = ROOT / "doc" / "figures" / "logic_routed.png"
    lines += ["The calibration logic, routed by the kit's OpenROAD flow at 20 MHz (`make flow-png`):", "",
              "![logic_routed](figures/logic_routed.png)" if routed.is_file() else "The picture of the routed logic is missing.", ""]

    lines += stretch_section(sources)
    lines += model_section(sources, VIEWS)

    if sources.missing:
        lines += ["## Not run", ""] + [f"- {text[0].upper()}{text[1:]}." for text in sources.missing] + [""]

    runs = sources.runs + [run for _, runs in sources.cells for run in runs]
    runs += [run for run in (sources.model, sources.mismatch) if run is not None] + sources.drift
    lines += ["## Runs", ""]
    lines += table(["Run", "Command", "Commit", "Written"],
                   [(run.label, f"`{run.command}`", run.commit, run.date) for run in runs])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.datasheet")
    parser.add_argument("--config", default="signoff/qtank.toml")
    parser.add_argument("--run", action="append", required=True,
                        help="a folder left by signoff run or signoff sim of the configuration (repeatable)")
    parser.add_argument("--cell", action="append", default=[], metavar="CONFIG=FOLDER",
                        help="a drawn cell's configuration and its run")
    parser.add_argument("--model", default="build/model-corners")
    parser.add_argument("--mismatch", default="build/mismatch")
    parser.add_argument("--drift", action="append", help="a drift record folder (repeatable; default build/drift)")
    parser.add_argument("--records", default="bench/records.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--figures", default="doc/figures")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        config = load_config(arguments.config)
        runs = [load_run(f"R{index}", folder, arguments.config) for index, folder in enumerate(arguments.run, 1)]
        missing = []
        cells = []
        label = len(runs)
        for entry in arguments.cell:
            cell_config, _, folder = entry.partition("=")
            label += 1
            run = optional_run(f"R{label}", folder, cell_config, missing, f"the configuration {cell_config}")
            cells.append((load_config(cell_config), [run] if run else []))
        label += 1
        model = optional_run(f"R{label}", arguments.model, arguments.config, missing, "the model at every corner")
        label += model is not None
        mismatch = optional_run(f"R{label}", arguments.mismatch, arguments.config, missing, "the mismatch record")
        label += mismatch is not None
        drift = []
        for folder in arguments.drift or ["build/drift"]:
            run = optional_run(f"R{label}", folder, arguments.records, missing, "the drift record")
            if run is not None:
                drift.append(run)
                label += 1
        figures = Path(arguments.figures)
        figures.mkdir(parents=True, exist_ok=True)
        sources = Sources(config, runs, cells, read_pending(arguments.pending), model, mismatch, drift,
                          load_config(arguments.records), figures, missing)
        text = build(sources)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    for text in missing:
        print(f"note: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
