import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

FLOW_WORK = ROOT / "build" / "flow"
RESULTS = FLOW_WORK / "results" / "ihp-sg13g2" / "qtank_cal" / "base"
REPORTS = FLOW_WORK / "reports" / "ihp-sg13g2" / "qtank_cal" / "base"
LOGS = FLOW_WORK / "logs" / "ihp-sg13g2" / "qtank_cal" / "base"

SDC = ROOT / "flow" / "qtank_cal.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
LIBERTY = {
    "slow": FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
RTL = ROOT / "rtl" / "qtank_cal.sv"
TESTBENCH = ROOT / "rtl" / "qtank_cal_tb.sv"

# Clock tree synthesis leaves dummy loads (clkload0, ...) whose outputs drive no net, so they have
# no parasitics to annotate.
DUMMY_LOAD = re.compile(r"clkload\d+/\w+")


class ReportError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


# detailed routing

def count_drc_report(text):
    """Violations listed in the detailed router's DRC report. Every record starts with a
    'violation type:' line and continues on indented lines, so any other line is unparsed."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise ReportError(f"DRC report line {number} not understood: {line.strip()!r}")
    return count


def final_router_count(log):
    """The violation count of the router's last iteration, read from its log."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed routing log does not end its routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed routing log gives no violation count")
    return int(counts[-1])


def router_violations(report_text, log_text):
    listed = count_drc_report(report_text)
    logged = final_router_count(log_text)
    if listed != logged:
        raise ReportError(f"the DRC report lists {listed} violations and the router's log {logged}")
    return listed


# static timing

def sta_slacks(text):
    """Worst setup and hold slack from one timing session's log, after checking that every
    driver is annotated and that check_setup found nothing."""
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not unannotated or not partial:
        raise ReportError("no parasitic annotation report")
    if int(partial.group(1)):
        raise ReportError(f"{partial.group(1)} drivers partially unannotated")
    block = text[unannotated.end():partial.start()].split()
    if len(block) != int(unannotated.group(1)):
        raise ReportError("unannotated driver list not understood")
    stray = [pin for pin in block if not DUMMY_LOAD.fullmatch(pin)]
    if stray:
        raise ReportError(f"drivers without parasitics: {' '.join(stray)}")

    checks = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not checks:
        raise ReportError("no check_setup output")
    if checks.group(1).strip():
        found = [line.strip() for line in checks.group(1).splitlines() if line.strip()]
        raise ReportError("check_setup: " + " / ".join(found))

    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            slacks[kind] = float(found[0])
        except ValueError as error:
            raise ReportError(f"worst slack {kind} not a number: {found[0]!r}") from error
    return slacks["max"], slacks["min"]


def run_sta(corner, folder):
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(LIBERTY[corner]),
                       TIMING_NETLIST=str(RESULTS / "6_final.v"),
                       TIMING_SDC=str(SDC),
                       TIMING_SPEF=str(RESULTS / "6_final.spef"))
    for key in ("TIMING_LIBERTY", "TIMING_NETLIST", "TIMING_SPEF"):
        if not Path(environment[key]).is_file():
            raise ReportError(f"missing {environment[key]}")
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
                                stdout=output, stderr=subprocess.STDOUT, env=environment, timeout=600)
    text = read(log)
    if result.returncode:
        raise ReportError(f"sta exited with {result.returncode} at the {corner} corner, see {log}")
    return sta_slacks(text)


# flow summary

def flow_notes():
    time_line = read(FLOW_WORK / "flow.time").strip().splitlines()[-1]
    print(f"note: flow run {time_line}")
    report = read(LOGS / "6_report.log")
    area = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", report, re.M)
    total = re.search(r"^\s+Total\s+(\d+)\s+\S+$", report, re.M)
    fill = re.search(r"^\s+Fill cell\s+(\d+)\s+\S+$", report, re.M)
    if not area or not total or not fill:
        raise ReportError("the final report gives no design area or cell count")
    print(f"note: {int(total.group(1)) - int(fill.group(1))} cells besides fill, "
          f"{area.group(1)} um2, {area.group(2)}% of the core")


def timing(folder):
    flow_notes()
    violations = router_violations(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.log"))
    figure("router_violations", violations)
    for corner in ("slow", "fast"):
        setup, hold = run_sta(corner, folder)
        figure(f"setup_slack_{corner}_ns", setup)
        figure(f"hold_slack_{corner}_ns", hold)


# gate-level bench

def rtl_margin():
    found = re.search(r"parameter\s+int\s+MARGIN\s*=\s*(\d+)", read(RTL))
    if not found:
        raise ReportError(f"no MARGIN default in {RTL}")
    return int(found.group(1))


def netlist_with_margin(text, margin):
    """The routed netlist with a MARGIN parameter, so that the bench's instance binds. Synthesis
    folded the RTL's default into the gates; the parameter only lets the bench elaborate, and a
    bench that asks for another margin then fails its checks."""
    header = re.search(r"^module qtank_cal \([^;]*\);\n", text, re.M)
    if not header:
        raise ReportError("no module qtank_cal in the routed netlist")
    return text[:header.end()] + f" parameter MARGIN = {margin};\n" + text[header.end():]


def bench_failures(text):
    """The failure count of the self-checking bench; its last line must be its verdict."""
    lines = text.strip().splitlines()
    if not lines or lines[-1] not in ("BENCH PASS", "BENCH FAIL"):
        raise ReportError("the bench did not finish with its verdict")
    counts = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(counts) != 1:
        raise ReportError(f"expected one failure count, found {len(counts)}")
    failures = int(counts[0])
    if (failures == 0) != (lines[-1] == "BENCH PASS"):
        raise ReportError(f"{failures} failures and verdict {lines[-1]}")
    return failures


def routed(folder):
    netlist = folder / "qtank_cal_routed.v"
    netlist.write_text(netlist_with_margin(read(RESULTS / "6_final.v"), rtl_margin()))
    program = folder / "qtank_cal_routed_tb.vvp"

    # the netlist follows the bench, so it takes the bench's timescale
    sources = [TESTBENCH, netlist, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise ReportError(f"missing {source}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "qtank_cal_tb", "-o", str(program)] +
                              [str(source) for source in sources],
                              capture_output=True, text=True, timeout=600)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise ReportError(f"iverilog exited with {compiled.returncode}, see {folder / 'iverilog.log'}")

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ReportError(f"vvp exited with {run.returncode}, see {folder / 'vvp.log'}")
    cells = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", read(netlist), re.M))
    print(f"note: {cells} cells of the routed netlist, the kit's Verilog models without delays")
    figure("failures", bench_failures(run.stdout))


BENCHES = {"timing": timing, "routed": routed}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m qtank.logic_flow {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", FLOW_WORK / f"bench_{argv[0]}"))
    folder.mkdir(parents=True, exist_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        BENCHES[argv[0]](folder)
    except (ReportError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", (ended.ru_utime - started.ru_utime) + (ended.ru_stime - started.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(main())
