CLOCK_HZ = 20e6
TARGET_HZ = 2.4e9
SOURCE_OHM = 100.0
MARGIN = 3
CODE_BITS = 5
BAND_BITS = 4


class Schedule:
    """Times of one calibrated transient run, in seconds. The supply and iref
    ramp from zero, and start rises the shortest allowed wait after them.
    A powered run starts from the operating point with the supply and iref
    long settled, as for a calibration requested after power-up, and start
    rises two clocks after the clock starts."""

    ramp = 100e-9
    start_wait = 500e-9
    expected_cycles = 21
    idle = 200e-9
    burst = 20e-9
    ringdown = 350e-9

    def __init__(self, tail=None, powered=False, burst=True):
        self.powered = powered
        if not burst:
            self.burst = 0.0
        if powered:
            self.ramp = 10e-9
            self.start_wait = 2 / CLOCK_HZ
        self.period = 1 / CLOCK_HZ
        self.first_edge = self.ramp + self.period / 2
        self.start = self.ramp + self.start_wait
        self.done_by = self.start + (self.expected_cycles + 0.5) * self.period
        self.idle_end = self.done_by + self.idle
        self.burst_end = self.idle_end + self.burst
        self.stop = self.burst_end + (self.ringdown if tail is None else tail)

    def parameters(self):
        """Values of the transient deck's schedule parameters; the carrier
        stands at the input from power-up until done."""
        return {
            "ramp": self.ramp,
            "powered": int(self.powered),
            "start_wait": self.start_wait,
            "clock_hz": CLOCK_HZ,
            "stop": self.stop,
            "carrier_on": 0.0,
            "carrier_off": self.done_by,
            "burst_on": self.idle_end,
            "burst_off": self.burst_end,
        }
