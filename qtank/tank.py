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
    """Zero-damping codes of the common and differential modes at one band:
    where the net conductance of a tank at its resonance, seen by the probe
    current, goes through zero."""
    common_zero, common_found = zero_code(codes, common, "common")
    differential_zero, differential_found = zero_code(codes, differential, "differential")
    return Damping(band, list(codes), list(common), list(differential), common_zero, differential_zero,
                   common_found, differential_found)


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


def estimate(codes, dampings, index):
    """Code at which the line through samples index and index + 1 crosses zero."""
    low, high = codes[index], codes[index + 1]
    return low + (high - low) * dampings[index] / (dampings[index] - dampings[index + 1])


def damping_search(corner, band, sweep, codes=CODES, step=COARSE_STEP):
    """The zero-damping codes that a sweep of every code finds, from fewer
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
            guess = math.floor(estimate(swept, dampings, index))
            inside = [code for code in codes if low < code < high]
            nearest = [code for code in inside if guess <= code <= guess + 1]
            wanted.update(nearest or inside[-1:])
        wanted -= set(measured)
        if not wanted:
            break
        for run in runs_of(sorted(wanted)):
            measured.update(zip(run, zip(*probe(corner, band, run, sweep))))

    swept = sorted(measured)
    return damping_from(band, swept, [measured[code][0] for code in swept],
                        [measured[code][1] for code in swept])


def next_codes(swept, dampings, window):
    """Codes of the window to sweep next for one mode, given the sorted codes
    swept so far. None once the zero lies between adjacent swept codes, or
    past an end of the window that was swept. Every code of the window where
    the damping rises between two swept codes, because only a sweep of every
    code then finds the same crossing."""
    undamped = [damping <= 0 for damping in dampings]
    if any(undamped[index] and not undamped[index + 1] for index in range(len(swept) - 1)):
        return list(window)

    # bracketed, or open towards one end of the window
    index = crossing_interval(dampings)
    if index is not None:
        low, high = swept[index], swept[index + 1]
        if high - low == 1:
            return []
    elif not undamped[-1]:
        if swept[-1] == window[-1]:
            return []
        index, low, high = len(swept) - 2, swept[-1], window[-1] + 1
    else:
        if swept[0] == window[0]:
            return []
        index, low, high = 0, window[0] - 1, swept[0]

    # the two codes around the linear estimate, else the end of the window
    inside = [code for code in window if low < code < high]
    if 0 <= index < len(swept) - 1 and dampings[index] > dampings[index + 1]:
        guess = math.ceil(estimate(swept, dampings, index)) - 1
        nearest = [code for code in inside if guess <= code <= guess + 1]
        if nearest:
            return nearest
    return inside[:1] if undamped[-1] else inside[-1:]


def seed_codes(predicted, window):
    """The two codes around the common zero predicted at the middle band,
    held inside the window."""
    first = math.floor(predicted.common_zero)
    return sorted({min(max(code, window[0]), window[-1]) for code in (first, first + 1)})


def window_search(corner, band, window, seeds, sweep):
    """The zero-damping codes that a sweep of every code of the window finds,
    from the seed codes and as few further codes as the zeros need. While the
    damping falls with the code, each zero comes from the same two adjacent
    codes, and a mode that does not cross is damped or undamped at the same
    end of the window."""
    window = list(window)
    measured = {}
    wanted = set(seeds)
    while wanted:
        for run in runs_of(sorted(wanted)):
            measured.update(zip(run, zip(*probe(corner, band, run, sweep))))
        swept = sorted(measured)
        wanted = set()
        for mode in (0, 1):
            wanted.update(next_codes(swept, [measured[code][mode] for code in swept], window))
        wanted -= set(measured)
    return damping_from(band, swept, [measured[code][0] for code in swept],
                        [measured[code][1] for code in swept])


def near_zero(corner, band, predicted, sweep):
    """Both modes again at the chosen band, searched over the window of codes
    near the zero that the middle band predicts. When the window does not
    hold the common zero, or the differential mode is already undamped at its
    lowest code, the search runs over every code instead."""
    width = WINDOW_CODES + WINDOW_PER_BAND * abs(band - predicted.band)
    lowest = max(int(math.floor(predicted.lower_zero - width)), CODES[0])
    highest = min(int(math.ceil(predicted.common_zero + width)), CODES[-1])
    window = list(range(lowest, highest + 1))
    damping = window_search(corner, band, window, seed_codes(predicted, window), sweep)
    below = not damping.differential_found and damping.differential[0] <= 0
    if (not damping.common_found or below) and window != CODES:
        print(f"note: codes {lowest} to {highest} at band {band} do not hold the zero; searching every code")
        damping = damping_search(corner, band, sweep)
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
    """Peak frequency and gain of the differential response for each of the
    consecutive band codes, from one run of the AC deck (no bandwidth: a
    lossy tank may have its half-power points off the sweep)."""
    bands = list(bands)
    name = f"band{bands[0]}" if len(bands) == 1 else f"bands{bands[0]}to{bands[-1]}"
    sweep.run(corner, f"{name}_code{code}", plan(bands[0], bands[-1], code, code, gain=1))
    peaks = []
    for band in bands:
        freq, h = gain_response(corner.folder, band, code)
        peaks.append(measure.peak(freq, h))
    return peaks


def bands_around(swept, frequencies, target, bands=BANDS):
    """Bands to sweep next for one target, given the sorted bands swept so far
    and their rising peaks. None once the target lies between the peaks of
    adjacent bands, or past the peak of an end band that was swept. Else the
    two bands around the target on the line through the two swept peaks that
    enclose it, or through the two nearest it, or the end band beyond them."""
    above = [index for index, frequency in enumerate(frequencies) if frequency > target]
    if not above:
        if swept[-1] == bands[-1]:
            return []
        index, low, high = len(swept) - 2, swept[-1], bands[-1] + 1
    elif above[0] == 0:
        if swept[0] == bands[0]:
            return []
        index, low, high = 0, bands[0] - 1, swept[0]
    else:
        index = above[0] - 1
        low, high = swept[index], swept[index + 1]
        if high - low == 1:
            return []

    inside = [band for band in bands if low < band < high]
    if 0 <= index < len(swept) - 1:
        fraction = (target - frequencies[index]) / (frequencies[index + 1] - frequencies[index])
        guess = math.floor(swept[index] + (swept[index + 1] - swept[index]) * fraction)
        nearest = [band for band in inside if guess <= band <= guess + 1]
        if nearest:
            return nearest
    return inside[:1] if above else inside[-1:]


def band_search(corner, code, sweep, targets=(TARGET_HZ,), bands=BANDS, first=(MIDDLE_BAND, MIDDLE_BAND + 1)):
    """Peaks of the bands that choose_band needs for each target. The first
    bands come from one run, then for each target the two bands around it on
    the line through the swept peaks, until adjacent bands enclose it. While
    the peak rises with the band code, choose_band then gives the band of a
    sweep of every band. Where the swept peaks do not rise, every band is
    swept."""
    bands = list(bands)
    peaks = {}
    wanted = set(first)
    while wanted:
        for run in runs_of(sorted(wanted)):
            peaks.update(zip(run, band_sweep(corner, code, sweep, run)))
        swept = sorted(peaks)
        frequencies = [peaks[band].frequency for band in swept]
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            wanted = set(bands) - set(peaks)
            if wanted:
                print(f"note: the peaks of bands {', '.join(map(str, swept))} at code {code} do not rise "
                      "with the band; sweeping every band")
            continue
        wanted = set()
        for target in targets:
            wanted.update(bands_around(swept, frequencies, target, bands))
        wanted -= set(peaks)
    return peaks


def choose_band(peaks, target=TARGET_HZ):
    """The band whose peak lies nearest the target, of the bands in peaks
    (band code to peak)."""
    bands = sorted(peaks)
    distances = [abs(peaks[band].frequency - target) for band in bands]
    return bands[int(np.argmin(distances))]
