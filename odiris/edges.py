"""Edge timing on waveforms that ngspice writes with wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or not what was asked for."""


def read_wrdata(path, names):
    """Read a wrdata file holding one (time, value) column pair per name.

    Returns a dict with the key "time" and one array per name. Every vector
    must share the first vector's time axis, which must never go backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if len(values) != 2 * len(names):
                raise WaveformError(
                    f"{path}:{number}: {len(values)} columns, expected {2 * len(names)} for {', '.join(names)}")
            rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    for index in range(1, len(names)):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-18):
            raise WaveformError(f"{path}: vector {names[index]} has its own time axis")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise" or "fall". A sample that sits exactly on the level
    counts once, on the sample where the crossing completes.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level if direction == "rise" else value < level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = edges, edges + 1
    span = value[end] - value[start]
    fraction = np.where(span != 0, (level - value[start]) / np.where(span != 0, span, 1), 1.0)
    return time[start] + fraction * (time[end] - time[start])


def intervals(time, value, level, below=True):
    """(start, end) times of the stretches where value is below (or above) level.

    A stretch still open at the end of the record ends at the last sample.
    """
    inside = value < level if below else value > level
    starts = list(crossings(time, value, level, "fall" if below else "rise"))
    ends = list(crossings(time, value, level, "rise" if below else "fall"))
    if inside[0]:
        starts.insert(0, time[0])
    if inside[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def pulses(time, current, floor):
    """Input pulses as (start, peak) pairs.

    A pulse is a stretch where current exceeds floor. Its start is taken
    from the 10 and 90% points of its own rising edge, extrapolated to
    zero, which is exact for a linear edge and independent of amplitude.
    """
    found = []
    for begin, end in intervals(time, current, floor, below=False):
        inside = (time >= begin) & (time <= end)
        peak = float(np.max(current[inside]))
        head = (time >= begin - 1e-9) & (time <= time[inside][np.argmax(current[inside])])
        t10 = crossings(time[head], current[head], 0.1 * peak, "rise")
        t90 = crossings(time[head], current[head], 0.9 * peak, "rise")
        if len(t10) == 0 or len(t90) == 0:
            raise WaveformError(f"pulse near {begin * 1e9:.3f} ns has no clean rising edge")
        found.append((t10[0] - (t90[0] - t10[0]) / 8, peak))
    return found


def crossing_slope(time, value, start, end):
    """Slope at the zero crossing that ends the first lobe of a pulse, in V/s.

    value is a differentiated pulse whose first lobe must be positive. Zero
    is its level at start, before the pulse, and the slope is taken over the
    two samples on either side of the first fall through that level after
    the lobe's peak. It is returned as a positive number.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4:
        raise WaveformError(f"fewer than four samples from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    times = time[inside]
    lobe = value[inside] - np.interp(start, time, value)
    size = np.max(np.abs(lobe))
    first = np.nonzero(np.abs(lobe) >= size / 2)[0][0] if size > 0 else 0
    if size == 0 or lobe[first] < 0:
        raise WaveformError(f"pulse at {start * 1e9:.3f} ns: first lobe is not positive")
    # the peak of the first lobe, before the signal first turns negative
    negative = np.nonzero(lobe[first:] < 0)[0]
    end_of_lobe = first + negative[0] if len(negative) else len(lobe)
    high = first + np.argmax(lobe[first:end_of_lobe])
    falls = np.nonzero((lobe[high:-1] >= 0) & (lobe[high + 1:] < 0))[0]
    if len(falls) == 0:
        raise WaveformError(f"pulse at {start * 1e9:.3f} ns: no zero crossing after its peak")
    at = high + falls[0]
    first, last = max(at - 1, 0), min(at + 2, len(times) - 1)
    return -(lobe[last] - lobe[first]) / (times[last] - times[first])
