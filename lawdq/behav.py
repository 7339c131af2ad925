"""Behavioural byte model and the first deskew by count imbalance."""

from dataclasses import dataclass, field

import numpy as np

from . import measure
from .prbs import prbs

UI = 100.0  # ps
BITS = 8
CODES = 64
MID = 32
VREF = 0.15  # V
QUADRATURE = 50.0  # ps, clk_q after clk_e

# PRBS7 repeats every 127 bits and the strobe every 2, so the byte pattern repeats every 254
PRBS_BITS = 127
PERIOD_BITS = 2 * PRBS_BITS

WORD_BITS = 16
WORD_NS = 1.6
WINDOW_WORDS = 8
PIPELINE_WORDS = 4
WINDOW_BITS = WINDOW_WORDS * WORD_BITS
STEP_BITS = (WINDOW_WORDS + PIPELINE_WORDS) * WORD_BITS
STEP_NS = (WINDOW_WORDS + PIPELINE_WORDS) * WORD_NS
MAX_STEPS = 40

# About four transitions of a 64-transition window
DEAD_BAND = 0.0625

JITTER = 1.0  # ps rms at the edge samplers


class TrainingError(RuntimeError):
    """Training failed: a code reached a rail, a bit showed no transitions, or a time-out."""


@dataclass
class Channel:
    """Pulse responses at the receiver pad, sampled every dt ps from the driver's launch.

    pulse is the victim's pad voltage for a 1-UI pulse of its own driver, xtalk the
    victim's pad voltage for a 1-UI pulse on one neighbour. The strobe lines use the
    data line's pulse unless strobe_pulse is given. dt must divide the 100 ps UI.
    """
    pulse: np.ndarray
    xtalk: np.ndarray
    dt: float
    strobe_pulse: np.ndarray = None


@dataclass
class Paths:
    """Block delays in ps at one corner.

    table is the delay line's delay against code, for the bit lines and the strobe
    replica alike. rx_delay is the pad to delay-line delay that both paths share, and
    fanout is how far clk_e lags dq_d at equal codes and equal pad edges.
    """
    table: np.ndarray
    rx_delay: float
    fanout: float
    quadrature: float = QUADRATURE


@dataclass
class Offsets:
    """Mismatch and trims: receiver offsets and trims in V, edge-sampler apertures in ps.

    aperture holds one row a bit, one column each for the clk_e and clk_eb samplers.
    """
    rx: np.ndarray = field(default_factory=lambda: np.zeros(BITS))
    rx_trim: np.ndarray = field(default_factory=lambda: np.zeros(BITS))
    dqs: float = 0.0
    dqs_trim: float = 0.0
    aperture: np.ndarray = field(default_factory=lambda: np.zeros((BITS, 2)))


@dataclass
class Trace:
    """Codes and imbalances as measured at every step."""
    phase: list
    codes: np.ndarray
    strobe: np.ndarray
    imbalance: np.ndarray
    mean: np.ndarray


@dataclass
class Training:
    """Trained codes and figures. imbalance comes from one more window at the final codes."""
    codes: np.ndarray
    strobe_code: int
    imbalance: np.ndarray
    transition_ps: np.ndarray
    residual_skew_ps: float
    steps: int
    time_ns: float
    trace: Trace


# draws

def draw_skews(seed=1, spread=15.0, bits=BITS):
    """Driver-side delays in ps, mean zero, within +-spread, the largest at +spread."""
    draw = np.random.default_rng(seed).uniform(-1.0, 1.0, bits)
    draw -= draw.mean()
    largest = np.argmax(np.abs(draw))
    return spread * draw / draw[largest]


def draw_offsets(seed=2, rx_sigma=0.0, dqs_sigma=0.0, aperture_sigma=0.0, bits=BITS):
    """Untrimmed mismatch: rx and rx_dqs offsets (V) and edge-sampler apertures (ps)."""
    rng = np.random.default_rng(seed)
    return Offsets(rx=rx_sigma * rng.standard_normal(bits),
                   dqs=float(dqs_sigma * rng.standard_normal()),
                   aperture=aperture_sigma * rng.standard_normal((bits, 2)))


# blocks

def pad(bits, pulse, dt, skew=0.0):
    """Pad voltage over one pattern period, v(t) = sum_k b[k] p(t - k UI - skew)."""
    per_ui = int(round(UI / dt))
    if abs(per_ui * dt - UI) > 1e-9 * UI:
        raise ValueError(f"time step {dt} ps does not divide the {UI} ps UI")
    samples = len(bits) * per_ui
    train = np.zeros(samples)
    train[::per_ui] = bits
    wrapped = np.zeros(samples)
    np.add.at(wrapped, np.arange(len(pulse)) % samples, pulse)
    frequency = np.fft.rfftfreq(samples, dt)
    spectrum = np.fft.rfft(train) * np.fft.rfft(wrapped) * np.exp(-2j * np.pi * frequency * skew)
    return np.fft.irfft(spectrum, samples)


def crossings(wave, dt, level):
    """Times (ps) and signed slopes (V/ps) where a periodic waveform crosses level."""
    following = np.roll(wave, -1)
    index = np.nonzero((wave > level) != (following > level))[0]
    rise = following[index] - wave[index]
    times = (index + (level - wave[index]) / rise) * dt
    return times, rise / dt


def rx(times, slopes, offset, trim):
    """Receiver output edges: an offset against the slope moves rising and falling edges apart."""
    return times + (offset - trim) / slopes


def dly(table, code):
    return float(table[code])


def latency(pulse, dt):
    """Launch to half swing of the step response built from the pulse."""
    per_ui = int(round(UI / dt))
    step = np.array(pulse, dtype=float)
    for shift in range(per_ui, len(pulse), per_ui):
        step[shift:] += pulse[:len(pulse) - shift]
    return float(np.argmax(step > step.max() / 2) * dt)


def level_at(times, values, at, period):
    """Logic level of a periodic waveform, given its sorted edge times and the level after each."""
    index = np.searchsorted(times, np.mod(at, period), side="right") - 1
    return values[index]


def strobe_edges(channel, paths, offsets):
    """clk_e edge at the start of every bit of the period, less the replica's own delay.

    The strobe is sent rising at the start of every even bit, so clk_e samples the even
    boundaries and clk_eb the odd ones.
    """
    pulse = channel.pulse if channel.strobe_pulse is None else channel.strobe_pulse
    sent = (np.arange(PERIOD_BITS) + 1) % 2
    times, slopes = crossings(pad(2 * sent - 1, pulse, channel.dt), channel.dt, 0.0)
    if len(times) != PERIOD_BITS:
        raise TrainingError(f"strobe shows {len(times)} edges in {PERIOD_BITS} bits")

    start = latency(pulse, channel.dt)
    boundary = np.rint((times - start) / UI).astype(int)
    wrapped = np.mod(boundary, PERIOD_BITS)
    if np.any((wrapped % 2 == 0) != (slopes > 0)) or len(set(wrapped)) != PERIOD_BITS:
        raise TrainingError("strobe edges do not fall one to a bit boundary")

    edges = np.empty(PERIOD_BITS)
    edges[wrapped] = (rx(times, slopes, offsets.dqs, offsets.dqs_trim)
                      + (wrapped - boundary) * UI + paths.rx_delay + paths.fanout)
    return edges


class Byte:
    """Eight bits and their strobe through channel, receivers, delay lines and samplers.

    Pad crossings and receiver edges do not depend on the codes, so they are worked out
    once over the 254-bit period. Receiver offsets and trims are applied as given and
    are not trained here.
    """

    def __init__(self, channel, paths, skews, offsets=None, patterns=None, jitter=JITTER, seed=7):
        self.paths = paths
        self.table = np.asarray(paths.table, dtype=float)
        if self.table.shape != (CODES,):
            raise ValueError(f"delay table needs {CODES} entries, got {self.table.shape}")
        self.skews = np.asarray(skews, dtype=float)
        if self.skews.shape != (BITS,):
            raise ValueError(f"skews need {BITS} entries, got {self.skews.shape}")
        self.offsets = Offsets() if offsets is None else offsets
        self.jitter = jitter
        self.rng = np.random.default_rng(seed)
        self.period = PERIOD_BITS * UI

        # each bit its own PRBS7 phase, bench sources beside the outer bits
        if patterns is None:
            patterns = [prbs(7, PRBS_BITS, 1 + 13 * index) for index in range(BITS)]
        streams = [np.tile(np.asarray(pattern, dtype=float), 2) for pattern in patterns]
        outer = [np.tile(prbs(7, PRBS_BITS, state).astype(float), 2) for state in (0x55, 0x2A)]
        sources = [outer[0]] + streams + [outer[1]]
        source_skews = np.concatenate(([0.0], self.skews, [0.0]))

        self.edges, self.levels = [], []
        for bit in range(BITS):
            wave = pad(streams[bit], channel.pulse, channel.dt, self.skews[bit])
            for neighbour in (bit, bit + 2):
                wave += pad(sources[neighbour], channel.xtalk, channel.dt, source_skews[neighbour])
            times, slopes = crossings(wave, channel.dt, VREF)
            times = np.mod(rx(times, slopes, self.offsets.rx[bit], self.offsets.rx_trim[bit]), self.period)
            order = np.argsort(times)
            self.edges.append(times[order])
            self.levels.append((slopes[order] > 0).astype(np.int8))

        self.clock = strobe_edges(channel, paths, self.offsets)

    def dq_delay(self, code):
        return self.paths.rx_delay + dly(self.table, code)

    def clk_e(self, strobe_code):
        return self.clock + dly(self.table, strobe_code)

    def imbalance(self, codes, strobe_code, first):
        """Early-late imbalance of every bit over the window starting at bit `first`."""
        boundary = first + np.arange(-1, WINDOW_BITS)
        edges = self.clk_e(strobe_code)[np.mod(boundary, PERIOD_BITS)]
        polarity = np.mod(boundary, 2)
        found = np.empty(BITS)
        for bit in range(BITS):
            if len(self.edges[bit]) == 0:
                raise TrainingError(f"bit {bit} shows no transitions")
            delay = self.dq_delay(codes[bit])
            aperture = self.offsets.aperture[bit][polarity]
            noise = self.jitter * self.rng.standard_normal(len(boundary))
            data = level_at(self.edges[bit], self.levels[bit], edges + self.paths.quadrature - delay, self.period)
            edge = level_at(self.edges[bit], self.levels[bit], edges + aperture + noise - delay, self.period)
            counts = measure.early_late(data, edge)
            if counts["transitions"] == 0:
                raise TrainingError(f"bit {bit} shows no transitions in the window at bit {first}")
            found[bit] = measure.imbalance(counts["early"], counts["late"], counts["transitions"])
        return found

    def transition_times(self, codes, strobe_code):
        """Every bit's mean dq_d transition time against the nearest clk_e or clk_eb edge (ps)."""
        clock = np.sort(self.clk_e(strobe_code))
        clock = np.concatenate((clock - self.period, clock, clock + self.period))
        found = np.empty(BITS)
        for bit in range(BITS):
            if len(self.edges[bit]) == 0:
                raise TrainingError(f"bit {bit} shows no transitions")
            arrival = np.mod(self.edges[bit] + self.dq_delay(codes[bit]), self.period)
            later = np.searchsorted(clock, arrival)
            nearest = np.where(arrival - clock[later - 1] < clock[later] - arrival,
                               clock[later - 1], clock[later])
            found[bit] = np.mean(arrival - nearest)
        return found


# training

class _BitLoop:
    """One bit's code: steps of 4 until the sign turns, then of 1 until it turns again."""

    def __init__(self, code):
        self.code = code
        self.step = 4
        self.sign = 0
        self.last = None
        self.frozen = False

    def settled(self, error, dead_band):
        return self.frozen or abs(error) <= dead_band

    def update(self, error, dead_band):
        if self.settled(error, dead_band):
            return
        sign = 1 if error > 0 else -1
        if self.sign and sign != self.sign:
            if self.step == 1:
                # a pair one code apart straddles zero: keep the better of the two
                code, previous = self.last
                if abs(previous) < abs(error):
                    self.code = code
                self.frozen = True
                return
            self.step = 1
        self.sign = sign
        self.last = (self.code, error)
        self.code = int(np.clip(self.code + sign * self.step, 0, CODES - 1))


class _StrobeLoop:
    """Strobe replica code, one step on the sign of c_bar; more early needs less delay."""

    def __init__(self, code):
        self.code = code
        self.sign = 0
        self.last = None

    def settled(self, mean, dead_band):
        if abs(mean) <= dead_band:
            return True
        # a one-code dither about zero is as close as the loop gets
        return self.sign != 0 and (1 if mean > 0 else -1) != self.sign

    def update(self, mean, dead_band):
        if abs(mean) <= dead_band:
            self.sign, self.last = 0, None
            return
        self.sign = 1 if mean > 0 else -1
        self.last = (self.code, mean)
        self.code -= self.sign

    def best(self, mean, dead_band):
        """Where the loop stops: the better code of a dither pair."""
        if abs(mean) > dead_band and self.last is not None and abs(self.last[1]) < abs(mean):
            return self.last[0]
        return self.code


def _check_rails(codes, strobe_code):
    for bit, code in enumerate(codes):
        if code <= 0 or code >= CODES - 1:
            raise TrainingError(f"bit {bit} code reached the rail at {code}")
    if strobe_code <= 0 or strobe_code >= CODES - 1:
        raise TrainingError(f"strobe code reached the rail at {strobe_code}")


def train(byte, dead_band=DEAD_BAND, max_steps=MAX_STEPS):
    """First deskew by count imbalance on continuous PRBS7 training reads.

    Every step counts early and late edge samples of each bit over an 8-word window,
    c_i = (early - late) / transitions and c_bar their mean. The strobe loop steps the
    replica code on the sign of c_bar, first alone, then beside the bit loops, which
    step each code on the sign of c_i - c_bar (4 codes until the sign turns, then 1) and
    freeze on the better code of the last pair. Then every bit code moves by
    -round(mean code - mid) and the strobe loop takes up the common part.

    The rx_dq, rx_dqs and sampler trims are not trained here: they stay as the byte's
    Offsets give them, zero offset unless the caller passes mismatch.

    Raises TrainingError when a code reaches 0 or 63, a bit shows no transitions in a
    window, or the deskew takes more than max_steps steps.
    """
    bits = [_BitLoop(MID) for _ in range(BITS)]
    strobe = _StrobeLoop(MID)
    phase = "strobe"
    rows = []

    for step in range(max_steps):
        codes = np.array([loop.code for loop in bits])
        found = byte.imbalance(codes, strobe.code, step * STEP_BITS)
        mean = found.mean()
        rows.append((phase, codes, strobe.code, found, mean))

        if phase == "strobe":
            if not strobe.settled(mean, dead_band):
                strobe.update(mean, dead_band)
                _check_rails(codes, strobe.code)
                continue
            phase = "deskew"

        if phase == "deskew":
            errors = found - mean
            if all(loop.settled(error, dead_band) for loop, error in zip(bits, errors)) \
                    and strobe.settled(mean, dead_band):
                strobe.code = strobe.best(mean, dead_band)
                shift = int(np.floor(codes.mean() - MID + 0.5))
                for loop in bits:
                    loop.code -= shift
                _check_rails([loop.code for loop in bits], strobe.code)
                phase = "recentre"
                strobe.sign, strobe.last = 0, None
                if shift == 0:
                    return _finish(byte, bits, strobe, step + 1, rows)
                continue
            for loop, error in zip(bits, errors):
                loop.update(error, dead_band)
            strobe.update(mean, dead_band)
            _check_rails([loop.code for loop in bits], strobe.code)
            continue

        if strobe.settled(mean, dead_band):
            strobe.code = strobe.best(mean, dead_band)
            return _finish(byte, bits, strobe, step + 1, rows)
        strobe.update(mean, dead_band)
        _check_rails(codes, strobe.code)

    raise TrainingError(f"deskew timed out after {max_steps} steps in phase {phase}")


def _finish(byte, bits, strobe, steps, rows):
    codes = np.array([loop.code for loop in bits])
    final = byte.imbalance(codes, strobe.code, steps * STEP_BITS)
    times = byte.transition_times(codes, strobe.code)
    trace = Trace(phase=[row[0] for row in rows],
                  codes=np.array([row[1] for row in rows]),
                  strobe=np.array([row[2] for row in rows]),
                  imbalance=np.array([row[3] for row in rows]),
                  mean=np.array([row[4] for row in rows]))
    return Training(codes=codes, strobe_code=int(strobe.code), imbalance=final,
                    transition_ps=times, residual_skew_ps=float(np.ptp(times)),
                    steps=steps, time_ns=steps * STEP_NS, trace=trace)
