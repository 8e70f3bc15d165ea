"""Gain of the model against code at several bands and against supply, from the
parameters that a model bench run at tt fitted, with transistor points from AC
runs on the same corner. Writes the CSV data and the plots
doc/figures/model_gain_code.png and doc/figures/model_gain_supply.png, which
this script made.

usage: plot_sweeps.py BENCH_RUN_FOLDER DATA_FOLDER FIGURE_FOLDER
"""
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qtank import measure, model, ngspice, tank  # noqa: E402
from qtank.schedule import TARGET_HZ  # noqa: E402

BANDS = [0, 5, 10, 15]
TRANSISTOR_CODES = [4, 8, 12, 16, 20]
SUPPLY_POINTS = np.round(np.arange(1.08, 1.3201, 0.02), 3)
GENERATED = {"Software": "model/plot_sweeps.py of elevated-q-tank", "Comment": "generated file: make model-sweeps"}


def point(freq, h):
    peak = measure.peak(freq, h)
    return peak.gain_db, peak.frequency / 1e6, measure.gain_at(freq, h, TARGET_HZ)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run, data, figures = (Path(arg) for arg in argv)
    record = json.loads((run / model.PARAMETER_FILE).read_text())
    parameters, celsius = record["parameters"], record["celsius"]
    nominal = parameters["vdd_nominal"]
    folder = data / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    corner = ngspice.Corner(record["corner"], "", nominal, celsius, "", run / "header.spice",
                            run / "cells.spice", folder)
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} does not exist")
    bands = sorted(set(BANDS + [record["band"]]))

    # model against code, while the differential mode stays damped
    code_rows = []
    for band in bands:
        for code in range(32):
            if model.net_conductance(parameters, code, band, nominal, celsius) <= 0:
                break
            freq, h, _ = model.run_model(corner, parameters, code, band, nominal)
            code_rows.append(["model", band, code, *point(freq, h)])

    # transistors at a few codes
    sweep = tank.Sweep()
    for band in bands:
        codes = TRANSISTOR_CODES
        sweep.run(corner, f"transistor_gain_band{band}",
                  tank.plan(band, band, codes[0], codes[-1], codes[1] - codes[0], gain=1, sweep=model.GAIN_SWEEP))
        for code in codes:
            freq, h = tank.gain_response(folder, band, code)
            code_rows.append(["transistors", band, code, *point(freq, h)])

    # model against supply at the calibrated code and band
    supply_rows = []
    for supply in SUPPLY_POINTS:
        freq, h, _ = model.run_model(corner, parameters, record["code"], record["band"], float(supply))
        supply_rows.append([float(supply), record["code"], record["band"], *point(freq, h)])

    with open(data / "gain_code.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "band", "code", "peak_gain_db", "peak_mhz", "gain_2g4_db"])
        writer.writerows(code_rows)
    with open(data / "gain_supply.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["supply_v", "code", "band", "peak_gain_db", "peak_mhz", "gain_2g4_db"])
        writer.writerows(supply_rows)

    figures.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index, band in enumerate(bands):
        color = f"C{index}"
        rows = [row for row in code_rows if row[1] == band]
        modelled = [row for row in rows if row[0] == "model"]
        measured = [row for row in rows if row[0] == "transistors"]
        axes.plot([row[2] for row in modelled], [row[3] for row in modelled], color=color, label=f"band {band}, model")
        axes.plot([row[2] for row in measured], [row[3] for row in measured], "o", color=color,
                  label=f"band {band}, transistors")
    axes.axvline(record["code"], color="grey", linestyle=":", label=f"calibrated code {record['code']}")
    axes.set_xlabel("gain code")
    axes.set_ylabel("peak gain from the source EMF (dB)")
    axes.set_title(f"Gain against code, model and transistors, {record['corner']}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(figures / "model_gain_code.png", metadata=GENERATED)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([row[0] for row in supply_rows], [row[3] for row in supply_rows], label="peak gain")
    axes.plot([row[0] for row in supply_rows], [row[5] for row in supply_rows], label="gain at 2.4 GHz")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("gain from the source EMF (dB)")
    axes.set_title(f"Model gain against supply, code {record['code']} and band {record['band']} held, "
                   f"{record['corner']}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(figures / "model_gain_supply.png", metadata=GENERATED)
    plt.close(figure)
    print(f"wrote {data / 'gain_code.csv'}, {data / 'gain_supply.csv'} and the plots in {figures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
