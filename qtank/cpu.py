import argparse
import sys
from pathlib import Path

from .datasheet import DatasheetError, read_figures


class CpuError(RuntimeError):
    pass


def bench_cpu(folder):
    """CPU seconds of every run of every bench in a signoff run folder, as
    each run printed them in cpu_s, keyed by bench and corner or sample,
    and the benches whose runs print no cpu_s (plain decks, logic benches)."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CpuError(f"{spec} does not exist")
    runs, unmeasured = {}, []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise CpuError(f"{bench} holds no run")
        for run in folders:
            log = run / "command.log"
            try:
                figures = read_figures(log) if log.is_file() else {}
            except DatasheetError as error:
                raise CpuError(str(error)) from None
            if "cpu_s" not in figures:
                if bench.name in runs:
                    raise CpuError(f"{run} prints no cpu_s while other runs of {bench.name} do")
                unmeasured.append(bench.name)
                break
            runs.setdefault(bench.name, {})[run.name] = figures["cpu_s"]
    if not runs:
        raise CpuError(f"{spec} holds no bench run that prints cpu_s")
    return runs, unmeasured


def table(runs, reference_s):
    """Runs, total, longest run and units of the reference job for each bench."""
    lines = ["| Bench | Runs | CPU s | Longest run s | Units | Longest run, units |", "|---|---|---|---|---|---|"]
    total = 0.0
    for bench, cpu in sorted(runs.items(), key=lambda item: -sum(item[1].values())):
        spent = sum(cpu.values())
        longest = max(cpu.values())
        total += spent
        lines.append(f"| {bench} | {len(cpu)} | {spent:.0f} | {longest:.0f} | {spent / reference_s:.2f} | "
                     f"{longest / reference_s:.2f} |")
    lines.append(f"| all | {sum(len(cpu) for cpu in runs.values())} | {total:.0f} | | "
                 f"{total / reference_s:.2f} | |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.cpu",
                                     description="CPU of each bench of a signoff run, in units of a reference job")
    parser.add_argument("folder", help="signoff run folder, for example build/signoff/qtank")
    parser.add_argument("--reference", type=float, required=True,
                        help="CPU seconds of the reference job on the same host")
    arguments = parser.parse_args(argv)
    if not arguments.reference > 0:
        parser.error("--reference must be a positive number of seconds")
    try:
        runs, unmeasured = bench_cpu(arguments.folder)
    except CpuError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(runs, arguments.reference)))
    if unmeasured:
        print(f"\nNot in the sums, because their runs print no cpu_s: {', '.join(unmeasured)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
