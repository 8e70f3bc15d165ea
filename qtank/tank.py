from dataclasses import dataclass

import numpy as np

from . import decks, measure, ngspice
from .spice_io import read_wrdata

CODES = list(range(32))
BANDS = list(range(16))


@dataclass
class Damping:
    codes: list
    common: list
    differential: list
    common_zero: float
    differential_zero: float

    @property
    def lower_zero(self):
        return min(self.common_zero, self.differential_zero)


def response(folder, mode, band, code):
    table = read_wrdata(folder / f"ac_{mode}_{band}_{code}.txt", ["v(outp)", "v(outn)", "v(inp)", "v(inn)"],
                        complex_values=True)
    return table["frequency"], table


def net_conductance(freq, table):
    return measure.resonance_conductance(freq, table["v(outp)"])[1]


def zero_code(codes, dampings, mode):
    """Code of zero damping. Where the damping never changes sign the answer
    is one code past the end of the sweep, so that the benches still run and
    report a calibration that cannot work."""
    try:
        return measure.zero_crossing(codes, dampings)
    except ValueError:
        beyond = codes[-1] + 1 if dampings[-1] > 0 else codes[0] - 1
        print(f"note: the {mode} mode never crosses zero damping over codes {codes[0]} to "
              f"{codes[-1]}; taken as {beyond}")
        return float(beyond)


def damping_sweep(corner, band, codes=CODES):
    """Zero-damping codes of the common and differential modes at one band:
    where the net conductance of a tank at its resonance, seen by the probe
    current, goes through zero."""
    runs = [(mode, band, code) for mode in ("cm", "dm") for code in codes]
    ngspice.run(decks.analog_ac_deck(corner, runs), corner.folder, f"damping_band{band}")
    common, differential = [], []
    for code in codes:
        freq, table = response(corner.folder, "cm", band, code)
        common.append(net_conductance(freq, table))
        freq, table = response(corner.folder, "dm", band, code)
        differential.append(net_conductance(freq, table))
    return Damping(list(codes), common, differential,
                   zero_code(codes, common, "common"), zero_code(codes, differential, "differential"))


def operating_code(damping, margin=decks.MARGIN):
    """The code that calibration should reach: the lowest oscillating code less the margin."""
    lowest = int(np.floor(damping.lower_zero)) + 1
    return max(lowest - margin, 0)


def gain_response(folder, band, code):
    freq, table = response(folder, "gain", band, code)
    return freq, (table["v(outp)"] - table["v(outn)"]) / (table["v(inp)"] - table["v(inn)"])


def band_sweep(corner, code, bands=BANDS):
    """Peak frequency and gain of the differential response for each band code
    (no bandwidth: a lossy tank may have its half-power points off the sweep)."""
    runs = [("gain", band, code) for band in bands]
    ngspice.run(decks.analog_ac_deck(corner, runs), corner.folder, f"bands_code{code}")
    peaks = []
    for band in bands:
        freq, h = gain_response(corner.folder, band, code)
        peaks.append(measure.peak(freq, h))
    return peaks


def choose_band(peaks, target=decks.TARGET_HZ):
    distances = [abs(peak.frequency - target) for peak in peaks]
    return int(np.argmin(distances))
