"""Measurements on ngspice waveforms and captured bits, shared by the benches."""

import math
from pathlib import Path

import numpy as np


# input checks

def _series(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _time_axis(name, values):
    time = _series(name, values, minimum=2)
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return time


def _matching(name, values, time):
    array = _series(name, values)
    if array.size != time.size:
        raise ValueError(f"{name} has {array.size} points against {time.size} time points")
    return array


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _count(name, value):
    number = _number(name, value)
    if number != int(number):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    return int(number)


def _bits(name, values, minimum=1):
    array = _series(name, values, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return array.astype(np.int8)


# waveforms

def crossings(time, value, level, direction=0):
    """Times where `value` crosses `level`, linearly interpolated between samples.

    `level` is a number or a waveform on the same time points. `direction` is +1 for
    rising crossings only, -1 for falling only and 0 for both. A signal that touches the
    level and turns back does not cross it; one that rests on it for a few samples and
    goes through is given the middle of the resting samples. Returns (times, directions).
    """
    time = _time_axis("time", time)
    value = _matching("value", value, time)
    if np.ndim(level) == 0:
        level = _number("level", level)
    else:
        level = _matching("level", level, time)
    if direction not in (-1, 0, 1) or isinstance(direction, bool):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")

    difference = value - level
    sign = np.sign(difference)
    off_level = np.flatnonzero(sign)
    before, after = off_level[:-1], off_level[1:]
    flipped = sign[before] != sign[after]
    before, after = before[flipped], after[flipped]

    times = np.empty(before.size)
    adjacent = after == before + 1
    low, high = before[adjacent], after[adjacent]
    fraction = difference[low] / (difference[low] - difference[high])
    times[adjacent] = time[low] + fraction * (time[high] - time[low])
    low, high = before[~adjacent], after[~adjacent]
    times[~adjacent] = 0.5 * (time[low + 1] + time[high - 1])

    directions = sign[after].astype(np.int8)
    if direction:
        keep = directions == direction
        times, directions = times[keep], directions[keep]
    return times, directions


def _nearest_offsets(data_times, edges, ui, kind):
    """Each crossing less its nearest edge on either side. A crossing with no edge within one UI
    lies outside the clocked part of the record and fails."""
    following = np.searchsorted(edges, data_times)
    right = np.minimum(following, edges.size - 1)
    left = np.maximum(following - 1, 0)
    to_left = data_times - edges[left]
    to_right = data_times - edges[right]
    offsets = np.where(np.abs(to_left) <= np.abs(to_right), to_left, to_right)
    stray = np.abs(offsets) > ui
    if np.any(stray):
        raise ValueError(f"no {kind} within one UI of the data crossing at {data_times[stray][0]:.6g} s")
    return offsets


def eye_width(time, data, ref, clock_time, clock_value, clock_level, ui,
              start=None, stop=None):
    """Eye width in ps: the UI less the peak-to-peak spread of the data crossings.

    Every crossing of `ref` by `data` in [start, stop] is timed against the nearest
    clock edge, rising or falling, because the strobe is half-rate. Times and `ui` are
    in seconds as ngspice writes them. Returns (eye_ps, offsets_ps), the offsets being
    crossing time less edge time.

    The clock must sit near the data transitions, as clk_e does. Crossings that cluster
    about half a UI from the edges split between two edges and read as a closed eye.
    """
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    time = _time_axis("time", time)
    if ui >= time[-1] - time[0]:
        raise ValueError("ui is longer than the data record (times and ui are in seconds)")

    data_times, _ = crossings(time, data, ref)
    if start is not None or stop is not None:
        first = time[0] if start is None else _number("start", start)
        last = time[-1] if stop is None else _number("stop", stop)
        if first >= last:
            raise ValueError(f"start {first} is not before stop {last}")
        data_times = data_times[(data_times >= first) & (data_times <= last)]
    if data_times.size < 2:
        raise ValueError(f"{data_times.size} data crossing(s) in the window, need at least 2")

    edges, _ = crossings(clock_time, clock_value, clock_level)
    if edges.size == 0:
        raise ValueError("the clock has no edge")

    offsets = _nearest_offsets(data_times, edges, ui, "clock edge")

    spread = offsets.max() - offsets.min()
    return (ui - spread) * 1e12, offsets * 1e12


def sampling_eye(time, data, ref, clocks, level, ui, start, stop):
    """Eye width in ps against the sampling edges: the rising edges of every clock in `clocks`.

    The edge samplers of a bit clock on rising clk_e and rising clk_eb, so a falling clk_e edge
    samples nothing and must not set the eye. Each crossing of `ref` by `data` in [start, stop]
    is timed against the nearest rising edge of any of the clocks. Returns (eye_ps, offsets_ps).
    """
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    time = _time_axis("time", time)
    first, last = _number("start", start), _number("stop", stop)
    if first >= last:
        raise ValueError(f"start {first} is not before stop {last}")
    data_times, _ = crossings(time, data, ref)
    data_times = data_times[(data_times >= first) & (data_times <= last)]
    if data_times.size < 2:
        raise ValueError(f"{data_times.size} data crossing(s) in the window, need at least 2")
    if not clocks:
        raise ValueError("no clock given")
    edges = np.sort(np.concatenate([crossings(time, clock, level, direction=1)[0] for clock in clocks]))
    if edges.size == 0:
        raise ValueError("the clocks have no rising edge")

    offsets = _nearest_offsets(data_times, edges, ui, "sampling edge")
    return (ui - np.ptp(offsets)) * 1e12, offsets * 1e12


def first_order(time, value, tau):
    """Response of y' = (value - y) / tau, exact for a value linear between time points, y
    starting at the first value. The model's receiver takes the same response."""
    time = _time_axis("time", time)
    value = _matching("value", value, time)
    tau = _number("tau", tau)
    if tau < 0:
        raise ValueError(f"tau must not be negative, got {tau}")
    if tau == 0:
        return value.copy()
    step = np.diff(time)
    decay = np.exp(-step / tau)
    slope = np.diff(value) / step
    output = np.empty_like(value)
    output[0] = value[0]
    for m in range(1, value.size):
        output[m] = (decay[m - 1] * output[m - 1] + (1 - decay[m - 1]) * value[m - 1]
                     + slope[m - 1] * (step[m - 1] - tau * (1 - decay[m - 1])))
    return output


def fit_first_order(time, value, ref, outputs, senses, taus, skipped=0, after=None):
    """The time constant of a first-order input response that best explains an output's timing.

    `outputs` and `senses` are an output's crossing times and directions, one for each crossing
    of `ref` by `value` in order, from the first crossing after `after` on. For each tau of `taus` the input's
    response crosses `ref` at times t; the output's delay behind t is split by direction, and
    the tau with the least spread of the delays about their direction's mean is taken, the
    first `skipped` crossings left out because the input's mean level still settles. Returns
    (tau, mean rising delay, mean falling delay, largest deviation from those means), in the
    units of `time`. A best tau at either end of `taus` fails, since the fit did not close.
    """
    outputs = _series("outputs", outputs, minimum=4)
    senses = np.asarray(senses)
    if senses.shape != outputs.shape or not np.all(np.abs(senses) == 1):
        raise ValueError("senses must be +1 or -1, one for each output crossing")
    skipped = _count("skipped", skipped)
    if skipped < 0 or outputs.size - skipped < 4:
        raise ValueError(f"{outputs.size} crossings leave too few after skipping {skipped}")
    kept = np.arange(outputs.size) >= skipped
    if not (np.any(senses[kept] > 0) and np.any(senses[kept] < 0)):
        raise ValueError("the output needs rising and falling crossings")
    taus = _series("taus", taus, minimum=3)
    found = []
    for tau in taus:
        inputs, directions = crossings(time, first_order(time, value, tau), ref)
        if after is not None:
            inputs, directions = inputs[inputs >= after], directions[inputs >= after]
        if inputs.size < outputs.size:
            found.append((np.inf, tau, 0.0, 0.0, 0.0))
            continue
        inputs, directions = inputs[:outputs.size], directions[:outputs.size]
        if np.any(directions != senses):
            raise ValueError(f"at tau {tau:.4g} the input and output crossings differ in direction")
        delays = (outputs - inputs)[kept]
        rising = senses[kept] > 0
        rise, fall = delays[rising].mean(), delays[~rising].mean()
        residual = delays - np.where(rising, rise, fall)
        found.append((float(np.sum(residual ** 2)), tau, rise, fall, float(np.max(np.abs(residual)))))
    best = min(range(len(found)), key=lambda index: found[index][0])
    if not np.isfinite(found[best][0]):
        raise ValueError("the input's response lost crossings at every tau")
    if best in (0, len(found) - 1):
        raise ValueError(f"the best tau {found[best][1]:.4g} lies at the end of the range tried")
    return found[best][1:]


def energy_pj_per_bit(time, current, volts, start, stop, bits):
    """Supply energy over [start, stop] divided by `bits`, in pJ.

    `current` is the current drawn from the supply, positive into the circuit. ngspice
    gives a voltage source's current the other way round, so pass -i(vsource). `volts`
    is the supply voltage, a number or a waveform. Times are in seconds.
    """
    time = _time_axis("time", time)
    current = _matching("current", current, time)
    if np.ndim(volts) == 0:
        volts = _number("volts", volts)
    else:
        volts = _matching("volts", volts, time)
    start = _number("start", start)
    stop = _number("stop", stop)
    if start >= stop:
        raise ValueError(f"start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s runs past the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    bits = _count("bits", bits)
    if bits <= 0:
        raise ValueError(f"bits must be positive, got {bits}")

    power = volts * current
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(([np.interp(start, time, power)], power[inside],
                                   [np.interp(stop, time, power)]))
    energy = float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)))

    # Net power returned to the supply means the current sign was not flipped.
    if energy < 0:
        raise ValueError("supply energy is negative: pass the current drawn from the supply, "
                         "-i(vsource) in ngspice")
    return energy / bits * 1e12


# counts


def early_late(data, edges):
    """Bang-bang phase counts from data samples d[k] and edge samples e[k].

    e[k] is taken at the start of bit k, between d[k-1] and d[k]. For every k >= 1
    with a transition, e[k] == d[k] counts early and e[k] == d[k-1] late. Returns a
    dict with early, late and transitions, and the same split into rising and
    falling transitions (early_rise, late_rise, rises, early_fall, late_fall, falls).
    """
    data = _bits("data", data, minimum=2)
    edges = _bits("edges", edges, minimum=2)
    if data.size != edges.size:
        raise ValueError(f"{data.size} data samples against {edges.size} edge samples")

    previous, current, edge = data[:-1], data[1:], edges[1:]
    rise = (previous == 0) & (current == 1)
    fall = (previous == 1) & (current == 0)
    early = edge == current
    counts = {
        "early_rise": int(np.count_nonzero(rise & early)),
        "late_rise": int(np.count_nonzero(rise & ~early)),
        "rises": int(np.count_nonzero(rise)),
        "early_fall": int(np.count_nonzero(fall & early)),
        "late_fall": int(np.count_nonzero(fall & ~early)),
        "falls": int(np.count_nonzero(fall)),
    }
    counts["early"] = counts["early_rise"] + counts["early_fall"]
    counts["late"] = counts["late_rise"] + counts["late_fall"]
    counts["transitions"] = counts["rises"] + counts["falls"]
    return counts


def imbalance(early, late, transitions):
    """Early-late imbalance (early - late) / transitions, from -1 (late) to +1 (early)."""
    early = _count("early", early)
    late = _count("late", late)
    transitions = _count("transitions", transitions)
    if early < 0 or late < 0:
        raise ValueError(f"counts must not be negative, got early {early} and late {late}")
    if transitions <= 0:
        raise ValueError(f"transitions must be positive, got {transitions}")
    if early + late > transitions:
        raise ValueError(f"early {early} plus late {late} exceed {transitions} transitions")
    return (early - late) / transitions


# ngspice files

def _parses(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column(header, name):
    wanted = {name.lower()}
    if name.lower().startswith("v(") and name.endswith(")"):
        wanted.add(name[2:-1].lower())
    else:
        wanted.add(f"v({name.lower()})")
    found = [index for index, column in enumerate(header) if column.lower() in wanted]
    if not found:
        raise ValueError(f"no column {name!r} among {header}")
    if len(found) > 1:
        raise ValueError(f"column {name!r} appears {len(found)} times")
    return found[0]


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_vecnames set.

    Both layouts are read: one scale column then the vectors (wr_singlescale set), or
    a scale and value pair for each vector. A node may be named with or without v().
    Returns a dict holding the scale under its own name (normally 'time') and each
    requested vector under the name asked for.
    """
    if isinstance(names, str):
        names = [names]
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read wrdata file {path}: {error.strerror}") from None

    # header
    header = lines[0].split() if lines else []
    if not header:
        raise ValueError(f"{path} is empty or has no header line")
    if _parses(header[0]):
        raise ValueError(f"{path} has no vector names (set wr_vecnames before wrdata)")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, "
                             f"header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: cannot parse {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")

    # scale layout
    scale = header[0]
    paired = (len(header) > 2 and len(header) % 2 == 0
              and all(column == scale for column in header[::2]))
    if paired:
        for index in range(2, len(header), 2):
            if not np.array_equal(table[:, index], table[:, 0]):
                raise ValueError(f"{path}: scale column {index + 1} differs from the first")
        header = [scale] + header[1::2]
        table = np.column_stack([table[:, 0]] + [table[:, index] for index in
                                                 range(1, table.shape[1], 2)])

    result = {scale: table[:, 0].copy()}
    for name in names:
        if not isinstance(name, str) or not name:
            raise ValueError(f"vector name must be a non-empty string, got {name!r}")
        index = 0 if name.lower() == scale.lower() else _column(header[1:], name) + 1
        result[name] = table[:, index].copy()
    return result


# captured words

def edges_in(time, clock, level, windows):
    """The clock's edges, both directions, inside each window (start, stop, count).

    A window that holds another number of edges than its count fails, because a missing
    or extra strobe edge shifts every later bit.
    """
    edges, _ = crossings(time, clock, level)
    found = []
    for start, stop, count in windows:
        start, stop = _number("start", start), _number("stop", stop)
        if start >= stop:
            raise ValueError(f"window start {start} is not before its stop {stop}")
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size != _count("count", count):
            raise ValueError(f"the clock shows {inside.size} edges in a window that needs {count}")
        found.append(inside)
    return found


# demux words at the retimer's write side

def held_words(time, outputs, level, instants, setup, hold):
    """A demux's word at each instant, q0 in bit 0, and whether every output held still.

    An output holds when it does not cross `level` from `setup` before the instant to
    `hold` after it, so a word read while the demux moves is flagged, not trusted.
    Returns (words, held) as arrays of the instants' length.
    """
    time = _time_axis("time", time)
    if not outputs:
        raise ValueError("no demux outputs given")
    outputs = [_matching(f"output {index}", output, time) for index, output in enumerate(outputs)]
    level = _number("level", level)
    setup, hold = _number("setup", setup), _number("hold", hold)
    if setup < 0 or hold < 0:
        raise ValueError(f"setup {setup} and hold {hold} must not be negative")
    instants = _series("instants", instants)
    if np.any(np.diff(instants) <= 0):
        raise ValueError("instants are not strictly increasing")
    if instants[0] - setup < time[0] or instants[-1] + hold > time[-1]:
        raise ValueError("a read window lies outside the record")

    words = np.zeros(instants.size, dtype=np.int64)
    held = np.ones(instants.size, dtype=bool)
    for index, output in enumerate(outputs):
        words |= (np.interp(instants, time, output) > level).astype(np.int64) << index
        moves, _ = crossings(time, output, level)
        for position, at in enumerate(instants):
            if np.any((moves > at - setup) & (moves < at + hold)):
                held[position] = False
    return words, held


def word_edges(edges, words, first):
    """Which write-clock edge of an open gate reads each word of a burst, at the fixed alignment.

    Word j is read on edge j + first (edge 1 the first), given as an index into the burst's
    `edges` write-clock edges. The final word, where no edge is left for it, is read on the
    synchronised gate-close flag and gets None. Any other word without an edge fails, because
    the write side would lose it.
    """
    edges, words, first = _count("edges", edges), _count("words", words), _count("first", first)
    if edges < 0 or words < 1 or first < 1:
        raise ValueError(f"edges {edges}, words {words} and first {first} are out of range")
    found = [j + first - 1 if j + first - 1 < edges else None for j in range(words)]
    if None in found[:-1]:
        raise ValueError(f"{edges} write-clock edges in the open gate read only {edges - first + 1} of {words} words")
    return found


def interleave(even, odd):
    """Bits in sample time order from the two phases' 4-bit words, word by word.

    Bit 8j + 2m is bit m of even[j], and bit 8j + 2m + 1 is bit m of odd[j].
    """
    even = np.asarray(even, dtype=np.int64)
    odd = np.asarray(odd, dtype=np.int64)
    if even.ndim != 1 or even.shape != odd.shape or even.size == 0:
        raise ValueError(f"the two phases hold {even.shape} and {odd.shape} words")
    if np.any((even < 0) | (even > 15) | (odd < 0) | (odd > 15)):
        raise ValueError("a word lies outside 0 to 15")
    bits = np.zeros(8 * even.size, dtype=np.int8)
    for m in range(4):
        bits[2 * m::8] = (even >> m) & 1
        bits[2 * m + 1::8] = (odd >> m) & 1
    return bits
