import math
from dataclasses import dataclass

import numpy as np

from . import measure, ngspice
from .schedule import MARGIN, TARGET_HZ
from .spice_io import read_wrdata

CODES = list(range(32))
BANDS = list(range(16))
MIDDLE_BAND = 8

# codes either side of the predicted zero in the sweep at the chosen band:
# two, and half a code more for every band step from the middle band
WINDOW_CODES = 2.0
WINDOW_PER_BAND = 0.5

# coarse step of the search at the middle band
COARSE_STEP = 4

VECTORS = ["v(outp)", "v(outn)", "v(inp)", "v(inn)"]


@dataclass
class Damping:
    band: int
    codes: list
    common: list
    differential: list
    common_zero: float
    differential_zero: float
    common_found: bool
    differential_found: bool

    @property
    def lower_zero(self):
        return min(self.common_zero, self.differential_zero)


@dataclass
class Sweep:
    """Accumulated CPU seconds of the AC decks of one bench run."""
    cpu: float = 0.0

    def run(self, corner, name, values):
        log, cpu = ngspice.run_deck("ac_noise.sp", corner, name, values)
        self.cpu += cpu
        return log


def plan(band_first, band_last, code_first, code_last, code_step=1, probe=0, gain=0, zin=0, final=0,
         sweep=(1.9e9, 2.9e9, 501)):
    start, stop, points = sweep
    return {"band_first": band_first, "band_last": band_last, "code_first": code_first,
            "code_last": code_last, "code_step": code_step, "probe_runs": probe, "gain_runs": gain,
            "zin_runs": zin, "final_run": final, "start_hz": start, "stop_hz": stop, "points": points}


def response(folder, mode, band, code):
    table = read_wrdata(folder / f"ac_{mode}_{band}_{code}.txt", VECTORS, complex_values=True)
    return table["frequency"], table


def net_conductance(freq, table):
    return measure.resonance_conductance(freq, table["v(outp)"])[1]


def zero_code(codes, dampings, mode):
    """Code of zero damping and whether the sweep holds it. Where the damping
    never changes sign the answer is one code past the end of the sweep."""
    try:
        return measure.zero_crossing(codes, dampings), True
    except ValueError:
        beyond = codes[-1] + 1 if dampings[-1] > 0 else codes[0] - 1
        print(f"note: the {mode} mode never crosses zero damping over codes {codes[0]} to "
              f"{codes[-1]}; taken as {beyond}")
        return float(beyond), False


def probe(corner, band, codes, sweep):
    """Net conductance at resonance of the common and of the differential
    mode at evenly spaced codes, from one run of the AC deck."""
    codes = list(codes)
    step = codes[1] - codes[0] if len(codes) > 1 else 1
    if len(codes) == 1:
        name = f"damping_band{band}_code{codes[0]}"
    else:
        name = f"damping_band{band}_codes{codes[0]}to{codes[-1]}" + (f"by{step}" if step != 1 else "")
    sweep.run(corner, name, plan(band, band, codes[0], codes[-1], step, probe=1))
    common, differential = [], []
    for code in codes:
        freq, table = response(corner.folder, "cm", band, code)
        common.append(net_conductance(freq, table))
        freq, table = response(corner.folder, "dm", band, code)
        differential.append(net_conductance(freq, table))
    return common, differential


def damping_from(band, codes, common, differential):
    common_zero, common_found = zero_code(codes, common, "common")
    differential_zero, differential_found = zero_code(codes, differential, "differential")
    return Damping(band, list(codes), list(common), list(differential), common_zero, differential_zero,
                   common_found, differential_found)


def damping_sweep(corner, band, codes, sweep):
    """Zero-damping codes of the common and differential modes at one band:
    where the net conductance of a tank at its resonance, seen by the probe
    current, goes through zero."""
    codes = list(codes)
    common, differential = probe(corner, band, codes, sweep)
    return damping_from(band, codes, common, differential)


def crossing_interval(dampings):
    """Index of the first sample after which the damping goes from positive
    to zero or negative, the pair that measure.zero_crossing reads."""
    for index in range(len(dampings) - 1):
        if dampings[index] > 0 and dampings[index + 1] <= 0:
            return index
    return None


def runs_of(codes):
    """Sorted codes split into runs of consecutive codes."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    return runs


def damping_search(corner, band, sweep, codes=CODES, step=COARSE_STEP):
    """The zero-damping codes that damping_sweep finds over codes, from fewer
    AC runs. Every step-th code is swept first. Where a mode crosses between
    two swept codes that are not adjacent, the two codes around the linear
    estimate of its zero are swept next, until it crosses between adjacent
    codes. A mode still damped at the last coarse code takes every code past
    it. While the damping falls with the code, each zero comes from the same
    two codes as in a sweep of every code."""
    codes = list(codes)
    coarse = codes[::step]
    measured = dict(zip(coarse, zip(*probe(corner, band, coarse, sweep))))
    tail = [code for code in codes if code > coarse[-1]]

    # narrow each crossing
    while True:
        swept = sorted(measured)
        wanted = set()
        for mode in (0, 1):
            dampings = [measured[code][mode] for code in swept]
            index = crossing_interval(dampings)
            if index is None:
                if dampings[-1] > 0:
                    wanted.update(tail)
                continue
            low, high = swept[index], swept[index + 1]
            if high - low == 1:
                continue
            estimate = low + (high - low) * dampings[index] / (dampings[index] - dampings[index + 1])
            inside = [code for code in codes if low < code < high]
            nearest = [code for code in inside if math.floor(estimate) <= code <= math.floor(estimate) + 1]
            wanted.update(nearest or inside[-1:])
        wanted -= set(measured)
        if not wanted:
            break
        for run in runs_of(sorted(wanted)):
            measured.update(zip(run, zip(*probe(corner, band, run, sweep))))

    swept = sorted(measured)
    return damping_from(band, swept, [measured[code][0] for code in swept],
                        [measured[code][1] for code in swept])


def near_zero(corner, band, predicted, sweep):
    """Both modes again at the chosen band, over the codes near the zero that
    the sweep at the middle band predicts. The window opens to every code
    when it does not hold the common zero, or when the differential mode is
    already undamped at its lowest code."""
    width = WINDOW_CODES + WINDOW_PER_BAND * abs(band - predicted.band)
    lowest = max(int(math.floor(predicted.lower_zero - width)), CODES[0])
    highest = min(int(math.ceil(predicted.common_zero + width)), CODES[-1])
    damping = damping_sweep(corner, band, range(lowest, highest + 1), sweep)
    below = not damping.differential_found and damping.differential[0] <= 0
    if (not damping.common_found or below) and (lowest, highest) != (CODES[0], CODES[-1]):
        print(f"note: codes {lowest} to {highest} at band {band} do not hold the zero; sweeping every code")
        damping = damping_sweep(corner, band, CODES, sweep)
    return damping


def operating_code(damping, margin=MARGIN):
    """The code that calibration should reach: the lowest oscillating code less the margin."""
    lowest = int(np.floor(damping.lower_zero)) + 1
    return max(lowest - margin, 0)


def gain_response(folder, band, code):
    """Differential output over the differential EMF of the 100 ohm source,
    which the gain runs drive at 1 V."""
    freq, table = response(folder, "gain", band, code)
    return freq, table["v(outp)"] - table["v(outn)"]


def band_sweep(corner, code, sweep, bands=BANDS):
    """Peak frequency and gain of the differential response for each band code
    (no bandwidth: a lossy tank may have its half-power points off the sweep)."""
    sweep.run(corner, f"bands_code{code}", plan(bands[0], bands[-1], code, code, gain=1))
    peaks = []
    for band in bands:
        freq, h = gain_response(corner.folder, band, code)
        peaks.append(measure.peak(freq, h))
    return peaks


def choose_band(peaks, target=TARGET_HZ):
    distances = [abs(peak.frequency - target) for peak in peaks]
    return int(np.argmin(distances))
