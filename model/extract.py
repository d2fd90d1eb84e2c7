import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ngspice  # noqa: E402


class ExtractionError(ngspice.SimulationError):
    pass


# SIMULATOR OUTPUT

def printed(text, names):
    """Last value of each ngspice 'name = number' line; every name must be there."""
    try:
        return ngspice.printed(text, names)
    except ngspice.SimulationError as error:
        raise ExtractionError(str(error)) from None


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ExtractionError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ExtractionError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ExtractionError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ExtractionError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(rows)):
        raise ExtractionError(f"{path} holds a value that is not finite")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ExtractionError(f"{path}: time does not increase")
    return {"time": time, **{name: rows[:, header.index(name)] for name in names}}


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ExtractionError(f"no samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return inside


def average(time, values, start, stop):
    inside = window(time, start, stop)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def first_crossing(time, values, level, rising=True, after=None):
    """Interpolated time of the first crossing of level, after a given time."""
    above = values >= level if rising else values <= level
    begin = 1 if after is None else max(1, int(np.searchsorted(time, after)))
    hits = np.nonzero(above[begin:] & ~above[begin - 1:-1])[0]
    if len(hits) == 0:
        return None
    k = begin + int(hits[0])
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


# RING

def envelope(time, signal):
    """Peak-to-peak swing between successive extrema, placed midway between them."""
    slope = np.sign(np.diff(signal))
    turns = np.nonzero(slope[1:] * slope[:-1] < 0)[0] + 1
    if len(turns) < 3:
        raise ExtractionError("the ring waveform has no oscillation")
    peaks = signal[turns]
    return (time[turns][1:] + time[turns][:-1]) / 2, np.abs(np.diff(peaks))


def frequency(time, signal, start, stop):
    inside = window(time, start, stop)
    t, s = time[inside], signal[inside] - np.mean(signal[inside])
    rising = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if len(rising) < 3:
        raise ExtractionError("fewer than three rising zero crossings in the frequency window")
    crossings = t[rising] - s[rising] * (t[rising + 1] - t[rising]) / (s[rising + 1] - s[rising])
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def growth(env_time, env, reference, start, low=0.01, high=0.3):
    """Rate and seed of the exponential start-up, fitted where the swing passes from low to high times reference.

    The seed is the fitted swing at start, the moment the ring is first supplied. The fit starts at 1% of the
    running swing, because a ring that grows threefold a half cycle passes from 2% to 30% in three samples.
    """
    over = np.nonzero(env >= high * reference)[0]
    if len(over) == 0:
        raise ExtractionError(f"the swing never reaches {high:.0%} of its running value")
    last = int(over[0])
    first = last
    while first > 0 and env[first - 1] >= low * reference:
        first -= 1
    if last - first < 3:
        raise ExtractionError("fewer than four swing samples on the start-up slope")
    rate, intercept = np.polyfit(env_time[first:last + 1], np.log(env[first:last + 1]), 1)
    if rate <= 0:
        raise ExtractionError("the swing does not grow on the start-up slope")
    return float(rate), float(np.exp(intercept + rate * start))


def decay(env_time, env, reference, after):
    """Time constant of the ring-down from half to a tenth of the running swing."""
    later = env_time > after
    half = np.nonzero(later & (env < 0.5 * reference))[0]
    tenth = np.nonzero(later & (env < 0.1 * reference))[0]
    if len(half) == 0 or len(tenth) == 0:
        raise ExtractionError("the ring does not ring down to a tenth of its swing")
    span = env_time[tenth[0]] - env_time[half[0]]
    if span <= 0:
        raise ExtractionError("the ring-down is faster than the waveform's resolution")
    return float(span / math.log(5))


def shut_off(gate, env_time, env):
    """Footer gate voltage at which the swing falls below half of its largest value."""
    peak = int(np.argmax(env))
    below = np.nonzero(env[peak:] < 0.5 * env[peak])[0]
    if len(below) == 0:
        raise ExtractionError("the ring keeps running at the lowest footer gate voltage")
    return float(np.interp(env_time[peak + below[0]], gate[0], gate[1]))


# PUMP

def plateaus(time, level, shortest):
    """(start, stop) of each stretch where level stays constant for at least shortest."""
    steady = np.abs(np.diff(level)) <= 1e-9 * max(1.0, float(np.max(np.abs(level))))
    found, begin = [], None
    for k, flat in enumerate(steady):
        if flat and begin is None:
            begin = k
        elif not flat and begin is not None:
            found.append((time[begin], time[k]))
            begin = None
    if begin is not None:
        found.append((time[begin], time[-1]))
    return [(start, stop) for start, stop in found if stop - start >= shortest]


def load_line(volts, amps):
    """Open-circuit voltage and output resistance of the straight line through the held points."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if len(volts) < 2 or len(set(volts.tolist())) < 2:
        raise ExtractionError("the load line needs at least two different rail voltages")
    slope, intercept = np.polyfit(volts, amps, 1)
    if slope >= 0:
        raise ExtractionError("the pump current does not fall as the rail rises")
    if intercept <= 0:
        raise ExtractionError("the pump delivers no current into a shorted rail")
    return float(-intercept / slope), float(-1 / slope)


def step_capacitance(time, current, steps):
    """Charge that each step of the held rail takes beyond the settled current, over the step.

    steps holds (step start, end of the next level, its settled current, voltage change).
    """
    values = []
    for start, stop, settled, change in steps:
        inside = window(time, start, stop)
        charge = np.trapezoid(settled - current[inside], time[inside])
        values.append(charge / change)
    capacitance = float(np.mean(values))
    if capacitance <= 0:
        raise ExtractionError("the rail takes no charge when it steps up")
    return capacitance


# FOOTER GATE

def per_cycle(samples, period):
    """Final level and time constant of a sequence that closes a fixed share of its gap each cycle."""
    samples = np.asarray(samples, float)
    if len(samples) < 4:
        raise ExtractionError("fewer than four pump cycles")
    ratio, offset = np.polyfit(samples[:-1], samples[1:], 1)
    if not 0 < ratio < 1:
        raise ExtractionError(f"the footer gate does not settle from cycle to cycle (ratio {ratio:.3f})")
    return float(offset / (1 - ratio)), float(-period / math.log(ratio))


def edges(time, values, level):
    """Interpolated times of every rising crossing of level."""
    above = values >= level
    k = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


# POWER-GOOD

def lag(time, vaux, trip, crossing):
    """Time constant of a first-order lag that makes vaux, so filtered, reach trip at crossing."""
    def filtered_at(tau):
        sensed = vaux[0]
        for k in range(1, len(time)):
            if time[k] > crossing:
                return sensed
            sensed += (vaux[k] - sensed) * (1 - math.exp(-(time[k] - time[k - 1]) / tau))
        return sensed

    if not time[0] < crossing <= time[-1]:
        raise ExtractionError("the power-good crossing lies outside the ramp")
    if np.interp(crossing, time, vaux) < trip:
        raise ExtractionError("power-good rose before the rail reached its slow-ramp trip")
    low, high = 1e-12, time[-1] - time[0]
    if filtered_at(high) > trip:
        raise ExtractionError("the power-good lag is longer than the ramp")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if filtered_at(middle) > trip:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# PARAMETER FILE

def write_parameters(path, values, comment):
    lines = [f"# {comment}"] + [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ExtractionError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(words[1])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: '{words[1]}' is not a number") from None
        if not math.isfinite(value) or words[0] in values:
            raise ExtractionError(f"{path}:{number}: {words[0]} is not finite or repeats")
        values[words[0]] = value
    return values
