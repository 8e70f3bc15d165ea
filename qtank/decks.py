from .ngspice import includes

BLOCK_FILES = ["qtank_analog.spice"]
TOP_FILES = ["qtank_logic.spice", "qtank_analog.spice", "qtank.spice"]

CLOCK_HZ = 20e6
TARGET_HZ = 2.4e9
SOURCE_OHM = 100.0
MARGIN = 5
CODE_BITS = 5
BAND_BITS = 4


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def supply(vdd, tone_vpp=0.0, tone_hz=10e6, ramp=None):
    """Supply, iref and output load. With ramp (seconds) the supply and iref
    rise together from zero at time zero, linearly over that time; their dc
    values are zero too, since ngspice takes the operating point from them."""
    if tone_vpp and ramp is not None:
        raise ValueError("a supply tone and a supply ramp are not combined")
    if tone_vpp:
        source = f"vsup vsrc 0 dc {vdd} sin({vdd} {tone_vpp / 2} {tone_hz})"
    elif ramp is not None:
        source = f"vsup vsrc 0 dc 0 pwl(0 0 {ramp} {vdd})"
    else:
        source = f"vsup vsrc 0 dc {vdd}"
    reference = "iref 0 irefpin 50u" if ramp is None else f"iref 0 irefpin dc 0 pwl(0 0 {ramp} 50u)"
    return "\n".join([
        "* supply through the package, with the logic's ripple at the pin",
        source,
        "rsup vsrc vs1 0.5",
        "lsup vs1 vddpin 1n",
        "iload vddpin 0 pulse(0 4m 0 0.1n 0.1n 1n 20n)",
        "vamm vddpin vdd 0",
        "* reference current",
        reference,
        "rir irefpin 0 1meg",
        "cir irefpin 0 1p",
        "* output load of the next stage",
        "cop outp 0 100f",
        "con outn 0 100f",
        "rload outp outn 5k",
    ])


def rf_source(positive, negative):
    """Two 50 ohm halves of the 100 ohm source; the EMF sources are given."""
    return "\n".join([
        "* noiseless source halves: the noise figure adds their 290 k noise itself",
        "rsp inp emfp 50 noisy=0",
        "rsn inn emfn 50 noisy=0",
        positive,
        negative,
    ])


def digital_pin(name, node, vdd, value=None, pulse=None):
    """A bench-driven logic pin: a source with real edges through 200 ohm."""
    if pulse is not None:
        source = f"v{name} {name}src 0 {pulse}"
    else:
        source = f"v{name} {name}src 0 dc {vdd * value}"
    return f"{source}\nr{name} {name}src {node} 200"


def coded_pins(name, count, vdd, param):
    lines = []
    for bit in range(count):
        weight = 2 ** bit
        lines.append(f"v{name}{bit} {name}{bit}src 0 dc {{{vdd}*(floor({param}/{weight})-2*floor({param}/{2 * weight}))}}")
        lines.append(f"r{name}{bit} {name}{bit}src {name}{bit} 200")
    return lines


def analog_ac_deck(corner, runs, sweep=(1.9e9, 2.9e9, 501), noise=None, vectors=()):
    """AC runs of the analog top at fixed band and gain codes. Each run is
    (mode, band, code), the mode being 'gain' (differential EMF), 'cm'
    (in-phase probe current into both tanks) or 'dm' (opposed probe). Each
    writes ac_MODE_BAND_CODE.txt; noise=(band, code) adds a .noise run.
    The probe modes hold done low, as the trials see the tanks with the input
    pins shorted; the gain and noise runs hold it high, as in operation."""
    vdd = corner.vdd
    lines = [f"* qtank analog top, ac at {corner.name}", includes(corner, *BLOCK_FILES)]
    lines.append(".param code=0 band=0 pg=0 pc=0 pd=0 done=1")
    lines.append(supply(vdd))
    lines.append(rf_source("vep emfp 0 dc 0 ac {pg/2}", "ven emfn 0 dc 0 ac {-pg/2}"))
    lines.append("icp 0 outp dc 0 ac {pc+pd}")
    lines.append("icn 0 outn dc 0 ac {pc-pd}")
    lines += coded_pins("band", BAND_BITS, vdd, "band")
    lines += coded_pins("code", CODE_BITS, vdd, "code")
    for name in ("quench", "kick", "strobe"):
        lines.append(digital_pin(name, name, vdd, 0))
    lines.append(f"vdone donesrc 0 dc {{{vdd}*done}}")
    lines.append("rdone donesrc done 200")
    lines.append("cosc osc 0 10f")
    lines.append("xdut inp inn outp outn vdd 0 irefpin band0 band1 band2 band3 "
                 "code0 code1 code2 code3 code4 quench kick strobe osc done qtank_analog")
    start, stop, points = sweep
    lines.append(".control")
    for mode, band, code in runs:
        gain, common, differential = {"gain": (1, 0, 0), "cm": (0, 1, 0), "dm": (0, 0, 1)}[mode]
        lines.append(f"alterparam code={code}")
        lines.append(f"alterparam band={band}")
        lines.append(f"alterparam pg={gain}")
        lines.append(f"alterparam pc={common}")
        lines.append(f"alterparam pd={differential}")
        lines.append(f"alterparam done={gain}")
        lines.append("reset")
        lines.append(f"ac lin {points} {start} {stop}")
        saved = " ".join(["v(outp)", "v(outn)", "v(inp)", "v(inn)", *vectors])
        lines.append(f"wrdata ac_{mode}_{band}_{code}.txt {saved}")
    if noise is not None:
        band, code = noise
        lines.append(f"alterparam code={code}")
        lines.append(f"alterparam band={band}")
        lines.append("alterparam pg=1")
        lines.append("alterparam pc=0")
        lines.append("alterparam pd=0")
        lines.append("alterparam done=1")
        lines.append("reset")
        lines.append("op")
        lines.append("echo supply_current $&i(vamm)")
        lines.append(f"noise v(outp,outn) vep lin 3 {TARGET_HZ * 0.99} {TARGET_HZ * 1.01}")
        lines.append("setplot noise1")
        lines.append("wrdata noise_spectrum.txt onoise_spectrum")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def burst(name, node, amplitude, frequency, start, stop):
    """An RF tone between start and stop, starting at a zero crossing."""
    return (f"b{name} {node} 0 v = (time > {start} && time < {stop}) ? "
            f"{amplitude} * sin(6.283185307179586 * {frequency} * (time - {start})) : 0")


class Schedule:
    """Times of one calibrated transient run, in seconds."""

    start = 100e-9
    expected_cycles = 26
    idle = 200e-9
    burst = 20e-9
    ringdown = 350e-9

    def __init__(self, tail=None, start=None):
        if start is not None:
            self.start = start
        period = 1 / CLOCK_HZ
        self.done_by = self.start + self.expected_cycles * period + 0.5 * period
        self.idle_end = self.done_by + self.idle
        self.burst_end = self.idle_end + self.burst
        self.stop = self.burst_end + (self.ringdown if tail is None else tail)


TRANSIENT_VECTORS = [
    "v(outp)", "v(outn)", "v(vdd)", "i(vamm)", "v(done)",
    "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)",
    "v(xdut.quench)", "v(xdut.kick)", "v(xdut.strobe)", "v(xdut.osc)",
    "v(xdut.lc0)", "v(xdut.lc1)", "v(xdut.lc2)", "v(xdut.lc3)", "v(xdut.lc4)",
]


def top_transient_deck(corner, band, schedule, rf_lines, tone_vpp=0.0, max_step=20e-12, ramp=None):
    """The whole IP, logic in the loop, from start through calibration and
    whatever rf_lines drive afterwards (they define vep and ven). With ramp
    the supply and iref rise from zero over that time, and the clock, which
    comes from logic on the same supply, runs from the end of the ramp."""
    vdd = corner.vdd
    period = 1 / CLOCK_HZ
    first_edge = period / 2 + (ramp or 0.0)
    lines = [f"* qtank with its calibration logic at {corner.name}", includes(corner, *TOP_FILES)]
    lines.append(supply(vdd, tone_vpp=tone_vpp, ramp=ramp))
    lines.append(rf_source(*rf_lines))
    clock = f"pulse(0 {vdd} {first_edge} 0.3n 0.3n {period / 2 - 0.3e-9} {period})"
    lines.append(digital_pin("clk", "clk", vdd, pulse=clock))
    lines.append(digital_pin("start", "start", vdd, pulse=f"pulse(0 {vdd} {schedule.start} 0.3n 0.3n 1 2)"))
    for bit, value in enumerate(bits(band, BAND_BITS)):
        lines.append(digital_pin(f"band{bit}", f"band{bit}", vdd, value))
    for name in ["done"] + [f"code{bit}" for bit in range(CODE_BITS)]:
        lines.append(f"c{name} {name} 0 10f")
    lines.append("xdut inp inn outp outn vdd 0 irefpin clk start band0 band1 band2 band3 "
                 "code0 code1 code2 code3 code4 done qtank")
    lines.append("* trapezoidal integration adds no damping of its own to the tanks, which")
    lines.append("* gear at this step would, and halves the run against gear at 10 ps")
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append("save " + " ".join(TRANSIENT_VECTORS))
    lines.append(f"tran 5p {schedule.stop} 0 {max_step}")
    lines.append("wrdata transient.txt " + " ".join(TRANSIENT_VECTORS))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"
