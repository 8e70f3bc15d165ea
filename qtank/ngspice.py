import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
    re.compile(r"out of interval", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError(
                "the bench needs the corner from signoff; missing " + ", ".join(missing)
                + " (run it through 'signoff sim signoff/qtank.toml BENCH --corner tt')")
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ.get("SIGNOFF_PROCESS", ""),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi_folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    for name in OSDI:
        path = osdi_folder / name
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


BENCH = ROOT / "bench"
PARAMETER = re.compile(r"^(\.param\s+)(\w+)(\s*=\s*)(\S+)(.*)$", re.IGNORECASE)


def fill_parameters(text, values):
    """The deck text with the given .param lines set to new values. A name
    that the deck does not define is an error, so that a misspelt setting
    cannot pass unnoticed."""
    remaining = dict(values)
    lines = []
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match and match.group(2) in remaining:
            value = remaining.pop(match.group(2))
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{value:.12g}{match.group(5)}"
        lines.append(line)
    if remaining:
        raise SimulationError("the deck has no .param line for " + ", ".join(sorted(remaining)))
    return "\n".join(lines) + "\n"


def link(target, link_path):
    target = Path(target).resolve()
    link_path = Path(link_path)
    if link_path.resolve() == target:
        return
    link_path.parent.mkdir(parents=True, exist_ok=True)
    if link_path.is_symlink() or link_path.exists():
        link_path.unlink()
    link_path.symlink_to(target)


def prepare(folder, corner, logic=False):
    """Links that every deck under bench/ expects in its run folder."""
    link(corner.header, folder / "header.spice")
    link(corner.netlist, folder / "cells.spice")
    link(ROOT / "circuit", folder / "circuit")
    if logic:
        # d_cosim opens build/rtl/qtank_cal.vvp relative to the run folder
        built = ROOT / "build" / "rtl"
        if not (built / "qtank_cal.vvp").is_file():
            raise SimulationError(f"{built / 'qtank_cal.vvp'} does not exist (run 'make rtl')")
        link(built, folder / "build" / "rtl")


def run_deck(template, corner, name, values, timeout_s=3600):
    """Run bench/TEMPLATE in the corner's folder with its parameters set to
    values, and return the log text and the CPU seconds."""
    folder = Path(corner.folder)
    text = (BENCH / template).read_text()
    prepare(folder, corner, logic="qtank_logic" in text)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(fill_parameters(text, values))
    started = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from error
    ended = os.times()
    cpu = (ended.children_user - started.children_user) + (ended.children_system - started.children_system)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log, cpu


def subcircuits(text):
    """Each subcircuit of a netlist as its element lines, lowercased, with
    comments and continuations resolved, to compare netlists by content."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name, found[words[1]] = words[1], [" ".join(words)]
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name].append(" ".join(words))
    return found


def tagged(log, tag):
    """Rows that a deck echoed as 'tag v1 v2 ...', as lists of floats."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                rows.append([float(value) for value in parts[1:]])
            except ValueError as error:
                raise SimulationError(f"unparsed line: {line!r}") from error
    if not rows:
        raise SimulationError(f"the log holds no '{tag}' rows")
    return rows
