# ---------------------------------------------------------------------------
# analysis.py       waveform and sweep measures
# ---------------------------------------------------------------------------

import numpy as np

from measure import MeasureError


def _curve(x, y, name_x="x", name_y="y", least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name_x} and {name_y} must be 1-D and of equal length")
    if len(x) < least:
        raise MeasureError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name_x} or {name_y} holds NaN or infinite values")
    return x, y


# ---------------------------------------------------------------------------
# level crossings
# ---------------------------------------------------------------------------

def crossings(t, y, level, edge):
    """Interpolated times at which y crosses level on the given edge."""
    t, y = _curve(t, y, "t", "y")
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', not '{edge}'")
    above = y >= level
    if edge == "rising":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - y[hits]) / (y[hits + 1] - y[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


# ---------------------------------------------------------------------------
# settling time
# ---------------------------------------------------------------------------

def settling_time(t, y, start, band, final=None, end=None):
    """Time from start until y stays within band of its final value."""
    t, y = _curve(t, y, "t", "y")
    if band <= 0:
        raise MeasureError(f"band must be positive, not {band:g}")
    if end is None:
        end = t[-1]
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {end:g}")
    tw, yw = t[window], y[window]
    if final is None:
        final = yw[-1]

    error = np.abs(yw - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    if i == len(yw) - 1:
        raise MeasureError(f"signal is still outside the band at {tw[-1]:g}")

    # entry into the band, interpolated
    fraction = (error[i] - band) / (error[i] - error[i + 1])
    return float(tw[i] + fraction * (tw[i + 1] - tw[i]) - start)


# ---------------------------------------------------------------------------
# half-gain swing
# ---------------------------------------------------------------------------

def half_gain_swing(out, gain):
    """Lowest and highest OUT at which the gain is at least half its peak.

    The points around the peak that hold half the gain form the span, and each
    end is interpolated to the half-gain crossing. A span that reaches the end
    of the table stops at the last point, which is a bound and not a crossing.
    """
    out, gain = _curve(out, gain, "out", "gain", least=3)
    order = np.argsort(out)
    out, gain = out[order], gain[order]
    if np.any(gain < 0):
        raise MeasureError("gain magnitude is negative")
    peak_index = int(np.argmax(gain))
    half = gain[peak_index] / 2
    if half <= 0:
        raise MeasureError("gain is zero everywhere")

    low = peak_index
    while low > 0 and gain[low - 1] >= half:
        low -= 1
    high = peak_index
    while high < len(out) - 1 and gain[high + 1] >= half:
        high += 1

    def crossing(inside, outside):
        fraction = (gain[inside] - half) / (gain[inside] - gain[outside])
        return out[inside] + fraction * (out[outside] - out[inside])

    low_v = out[low] if low == 0 else crossing(low, low - 1)
    high_v = out[high] if high == len(out) - 1 else crossing(high, high + 1)
    return float(low_v), float(high_v)


# ---------------------------------------------------------------------------
# local gain
# ---------------------------------------------------------------------------

def local_gain(drop, out, low=0.5, high=2.5):
    """Least and greatest slope dOUT/d(drop) between points with OUT in [low, high]."""
    drop, out = _curve(drop, out, "drop", "out")
    order = np.argsort(drop)
    drop, out = drop[order], out[order]
    if np.any(np.diff(drop) <= 0):
        raise MeasureError("drop values repeat")

    inside = (out >= low) & (out <= high)
    pairs = inside[:-1] & inside[1:]
    if np.count_nonzero(pairs) < 1:
        raise MeasureError(f"no two neighbouring points with OUT in [{low:g}, {high:g}]")
    slopes = np.diff(out)[pairs] / np.diff(drop)[pairs]
    return float(np.min(slopes)), float(np.max(slopes))


# ---------------------------------------------------------------------------
# worst pick
# ---------------------------------------------------------------------------

def worst(values, mode="max", target=None):
    """Worst of several values: the least, the greatest, or the farthest from target."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinite entries")
    if mode == "min":
        return float(np.min(values))
    if mode == "max":
        return float(np.max(values))
    if mode == "far":
        if target is None:
            raise MeasureError("mode 'far' needs a target")
        return float(values[np.argmax(np.abs(values - target))])
    raise MeasureError(f"mode must be 'min', 'max' or 'far', not '{mode}'")
